#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK", "Z"}  # may be left open
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


def kit_ports(path):
    """Port names of every subcircuit in the kit file, continuation lines joined."""
    ports = {}
    statement = ""
    for line in Path(path).read_text().splitlines() + [""]:
        if line.startswith("+"):
            statement += " " + line[1:]
            continue
        words = statement.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
        statement = line
    return ports


def spice_name(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


# VERILOG READER
# Accepts a flat structural netlist as Yosys (write_verilog -noattr -noexpr) or
# OpenROAD (write_verilog) writes it: scalar ports and wires, escaped names, cell
# instances with named connections, plain assigns.

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def read_netlist(path):
    text = strip_comments(Path(path).read_text())
    modules = re.findall(r"\bmodule\s+(" + IDENT + r")\s*\((.*?)\)\s*;(.*?)\bendmodule", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"{path}: expected one flat module, found {len(modules)}")
    name, header, body = modules[0]
    ports = [p.strip() for p in header.split(",") if p.strip()]
    statements = [s.strip() for s in body.split(";") if s.strip()]

    directions = {}
    assigns = []
    instances = []
    for statement in statements:
        words = statement.split(None, 1)
        if words[0] in ("input", "output", "inout", "wire"):
            if re.match(r"\w+\s*\[", statement):
                raise NetlistError(f"bus not supported: {statement}")
            if words[0] != "wire":
                for port in words[1].split(","):
                    directions[port.strip()] = words[0]
            continue
        if words[0] == "assign":
            match = re.fullmatch(r"assign\s+(" + IDENT + r")\s*=\s*(" + IDENT + r"|\d+'[hbd][0-9a-fA-FxXzZ]+)", statement)
            if not match:
                raise NetlistError(f"unsupported assign: {statement}")
            assigns.append((match.group(1), match.group(2)))
            continue
        match = re.fullmatch(r"(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise NetlistError(f"unsupported statement: {statement}")
        cell, instance, body_pins = match.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(" + IDENT + r"|\d+'[hbd][0-9a-fA-FxXzZ]+)?\s*\)", body_pins):
            if pin in pins:
                raise NetlistError(f"{instance}: pin {pin} connected twice")
            pins[pin] = net.strip() if net else None
        instances.append((cell, instance, pins))

    missing = [p for p in ports if p not in directions]
    if missing:
        raise NetlistError(f"ports without direction: {missing}")
    return name, ports, assigns, instances


# NET NAMES
# Ports keep their names in capitals. An assign between two ports would need a
# device in SPICE, so it is refused rather than shorted.

def resolve_nets(ports, assigns):
    alias = {p: p.upper() for p in ports}
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in assigns:
        if "'" in right:
            raise NetlistError(f"constant on {left}: map constants to tie cells before writing")
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in alias and b in alias:
            raise NetlistError(f"ports {left} and {right} are the same net")
        if a in alias:
            parent[b] = a
        else:
            parent[a] = b

    def net_name(net):
        root = find(net)
        return alias.get(root, spice_name(root))

    return net_name, find


def check_unique(kind, names):
    """Refuse two Verilog names that become one SPICE name, which ngspice reads without case."""
    seen = {}
    for verilog, spice in names:
        other = seen.setdefault(spice.lower(), verilog)
        if other != verilog:
            raise NetlistError(f"{kind} {other} and {verilog} both become {spice}")


def order_ports(ports, order):
    """The ports in the given order, which must name each of them once."""
    if not order:
        return ports
    if sorted(order) != sorted(ports):
        raise NetlistError(f"port order {order} does not match the netlist's ports {sorted(ports)}")
    return order


def write_subckt(module, ports, instances, nets, cells, source, out):
    net_name, net_root = nets
    lines = [
        f"* Generated by tools/seq_netlist.py from {source}; do not edit.",
        f".subckt {module} {' '.join(SUPPLIES + tuple(p.upper() for p in ports))}",
    ]
    names = []
    kept = []
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{instance}: cell {cell} not in the kit netlist")

        # Tap, fill and decap cells have supply pins alone and carry no logic, so they are left out.
        if all(pin in POWER_PINS for pin in cells[cell]):
            if any(pins.values()):
                raise NetlistError(f"{instance}: {cell} has no signal pin but is connected")
            continue

        kept.append((cell, instance, pins))
        names += [(net_root(net), net_name(net)) for net in pins.values() if net and "'" not in net]
    check_unique("nets", names)
    check_unique("instances", [(instance, spice_name(instance)) for _, instance, _ in kept])

    for cell, instance, pins in kept:
        unknown = set(pins) - set(cells[cell])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {sorted(unknown)}")
        nodes = []
        for pin in cells[cell]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pins.get(pin):
                if "'" in pins[pin]:
                    raise NetlistError(f"{instance}.{pin}: constant input, map it to a tie cell")
                nodes.append(net_name(pins[pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(f"{spice_name(instance)}_{pin}_open")
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        lines.append(f"X{spice_name(instance)} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module}")
    out.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a gate netlist to a SPICE subcircuit on sky130_fd_sc_hd cells.")
    parser.add_argument("netlist", help="flat structural Verilog from OpenROAD's or Yosys's write_verilog")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", help="kit cell netlist (default: $PDK_ROOT/" + KIT_SPICE + ")")
    parser.add_argument("--ports", help="comma-separated port order of the subcircuit (default: the netlist's)")
    args = parser.parse_args(argv)

    kit = args.kit or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE)
    try:
        cells = kit_ports(kit)
        module, ports, assigns, instances = read_netlist(args.netlist)
        nets = resolve_nets(ports, assigns)
        ports = order_ports(ports, args.ports.split(",") if args.ports else None)
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        with open(args.output, "w") as out:
            write_subckt(module, ports, instances, nets, cells, args.netlist, out)
    except (NetlistError, OSError) as error:
        print(f"seq_netlist: {error}", file=sys.stderr)
        if os.path.exists(args.output):
            os.remove(args.output)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
