"""Offset trim of one part: the TRIM code found at 27 C, the pin offset it leaves at -40 C and 85 C,
and the supply gain through the datasheet filter with and without it.

Every operating point of a sample runs in one ngspice process, driven through its pipe, because
a new run would draw the sample's mismatch again.
"""
import argparse
import contextlib
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BITS = 6
MIDDLE = 1 << (BITS - 1)
TRIM_TEMPERATURE = 27.0
CHECK_TEMPERATURES = (-40.0, 85.0)
DRIVER_OHM = 10e3
OPEN_OHM = 1e15
CLOSED_OHM = 1e-3
REPEAT_LIMIT_NA = 0.05
RIPPLE_FREQUENCY = 100.0
RETRY_GMIN_STEPS = 20
PIN_PROBE = "@m.xprobe.msky130_fd_pr__nfet_01v8[vgs]"
COMMAND_TIMEOUT = 300

# A failed gmin step is followed by the next method, so only the end of the chain is a failure.
FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|no convergence"
                     r"|source stepping failed|transient op", re.I | re.M)
PRINTED = re.compile(r"^(\S+) = (\S+)\s*$", re.M)


class TrimError(Exception):
    pass


# SEARCH
def search(offset_at, bits=BITS):
    """Code nearest a zero pin offset, by bisection on the sign of `offset_at(code)`.

    The offset must rise with the code. The first step is the middle code, so the untrimmed offset
    is measured on the way. Returns the code and every offset measured, by code. A search that
    meets no sign change returns the end code that it reached.
    """
    measured = {}
    low, high = -1, 1 << bits
    while high - low > 1:
        code = (low + high + 1) // 2
        measured[code] = offset_at(code)
        if measured[code] < 0:
            low = code
        else:
            high = code
    candidates = [code for code in (low, high) if code in measured]
    return min(candidates, key=lambda code: abs(measured[code])), measured


def margin(code, bits=BITS):
    """Steps from the code to the nearer end of the range."""
    return min(code, (1 << bits) - 1 - code)


def bit_levels(code, vdd, bits=BITS):
    """Voltage of each TRIM bit, MSB first."""
    if not 0 <= code < 1 << bits:
        raise TrimError(f"code {code} is outside 0 to {(1 << bits) - 1}")
    return [vdd if code >> bit & 1 else 0.0 for bit in range(bits - 1, -1, -1)]


def printed_value(output, name):
    """The value that ngspice's print gave for `name`."""
    values = [value for found, value in PRINTED.findall(output) if found.lower() == name.lower()]
    if len(values) != 1:
        raise TrimError(f"ngspice printed {len(values)} values for {name}")
    try:
        value = float(values[0])
    except ValueError:
        raise TrimError(f"ngspice printed {values[0]!r} for {name}") from None
    if not math.isfinite(value):
        raise TrimError(f"ngspice printed {values[0]} for {name}")
    return value


# DECK
def deck_opening(title, header, netlist, vdd, parts, supply_ac=False):
    """Title, includes, supplies, the bench reference and each TRIM bit on its own source at 100000.

    A part is included only where the netlist lacks one of its subcircuits, as signoff does for a deck.
    """
    defined = set(name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    lines = [title, f".include {header}", f".include {netlist}"]
    for part in parts:
        names = set(name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", (ROOT / part).read_text(), re.M | re.I))
        if not names <= defined:
            lines.append(f".include {ROOT / part}")
    return lines + [
        "",
        "* SUPPLIES AND REFERENCE",
        *(("* VDD and VDDO carry the same 1 V AC.", f"Vvdd vdd 0 dc {vdd} ac 1", f"Vvddo vddo 0 dc {vdd} ac 1") if supply_ac
          else (f"Vvdd vdd 0 {vdd}", f"Vvddo vddo 0 {vdd}")),
        "Vvsso vsso 0 0",
        "Xiref iref 0 bench_iref",
        "",
        "* TRIM CODE",
        *(f"Vt{bit} t{bit} 0 {level}" for bit, level in zip(range(BITS - 1, -1, -1), bit_levels(MIDDLE, vdd))),
        "",
    ]


def deck(header, netlist, vdd):
    """The zs bench's DC circuit with each TRIM bit on its own source, and the datasheet filter switched out."""
    bits = " ".join(f"t{bit}" for bit in range(BITS - 1, -1, -1))
    lines = deck_opening("trim search of the pin offset", header, netlist, vdd, ("spice/cmult.spice", "benches/parts.spice"),
                         supply_ac=True)
    lines += [
        "* DEVICE, RUN STATE",
        f"Xdut vdd 0 vddo vsso pin iref 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 {bits} cmult",
        "",
        "* PIN DRIVER",
        f"Vsrc src 0 {vdd / 2}",
        f"Rdrv src pin {DRIVER_OHM:g}",
        "",
        "* DATASHEET FILTER",
        "* Switched in only for its own operating points, with the 10 kOhm driver opened, because the",
        "* res_xhigh_po string beside the driver gave false operating points during the search.",
        f"Rfilter src filter_in {OPEN_OHM:g}",
        "Vfilter filter_in filter_drive 0",
        "Xfilter filter_drive pin 0 lowpass_500",
        "",
        "* PIN PROBE",
        "* An AC analysis keeps no DC vector, but this gate keeps the pin's DC voltage in its device",
        "* state, so the operating point under each AC analysis can be checked.",
        "Xprobe 0 pin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# NGSPICE THROUGH ITS PIPE
class Ngspice:
    def __init__(self, folder, deck_text):
        self.folder = folder
        (folder / "trim.sp").write_text(deck_text)
        self.log = (folder / "trim.log").open("w")
        command = ["ngspice", "-p"]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL", *command]
        try:
            self.process = subprocess.Popen(command, cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise TrimError("ngspice is not installed") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.count = 0
        self.run("source trim.sp")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, command):
        """Output of one command, up to a marker echoed after it."""
        self.count += 1
        marker = f"@@trim {self.count}"
        self.process.stdin.write(f"{command}\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        deadline = time.monotonic() + COMMAND_TIMEOUT
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                raise TrimError(f"{command}: no answer from ngspice in {COMMAND_TIMEOUT} s") from None
            if line is None:
                raise TrimError(f"{command}: ngspice ended")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        if FAILURE.search(text):
            raise TrimError(f"{command}: ngspice failed, see {self.folder / 'trim.log'}")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


class Part:
    """One mismatch sample in one ngspice process."""

    def __init__(self, spice, vdd):
        self.spice = spice
        self.vdd = vdd
        self.code = None
        self.temperature = None

    def set(self, code, temperature):
        if code != self.code:
            for bit, level in zip(range(BITS - 1, -1, -1), bit_levels(code, self.vdd)):
                self.spice.run(f"alter vt{bit} dc = {level}")
            self.code = code
        if temperature != self.temperature:
            self.spice.run(f"option temp = {temperature:g}")
            self.temperature = temperature

    def operating_point(self, current):
        """The pin's offset voltage in mV and the given current in nA, after one operating point."""
        self.spice.run("op")
        self.spice.run("let pin_mv = 1e3 * (v(pin) - v(src))")
        self.spice.run(f"let pin_na = 1e9 * ({current})")
        output = self.spice.run("print pin_mv pin_na")
        offset = printed_value(output, "pin_mv")
        if abs(offset) > 500 * self.vdd:
            where = "the deck's temperature" if self.temperature is None else f"{self.temperature:g} C"
            raise TrimError(f"code {self.code} at {where}: the pin sits {offset:.4g} mV off its driver")
        return offset, printed_value(output, "pin_na")

    def offset_na(self, code, temperature=TRIM_TEMPERATURE):
        """DC current into the pin at VDD/2 through the driver, in nA."""
        self.set(code, temperature)
        return self.retried(lambda: self.operating_point(f"(v(src) - v(pin)) / {DRIVER_OHM:g}")[1])

    def retried(self, step):
        """`step()`, and once more with stepped gmin if it fails.

        Dynamic gmin stepping now and then ends in a transient operating point, or in a false one of
        the filter's res_xhigh_po body with its inner nodes at tens of kilovolts. Stepped gmin takes
        another path, and its result must pass the same checks.
        """
        try:
            return step()
        except TrimError as error:
            first = error
        self.spice.run(f"option gminsteps={RETRY_GMIN_STEPS}")
        try:
            return step()
        except TrimError as error:
            raise TrimError(f"{first}, and again with {RETRY_GMIN_STEPS} gmin steps: {error}") from None
        finally:
            self.spice.run("option gminsteps=1")

    def filter_offset_mv(self, code):
        """Filter output against its driver with the 10 kOhm driver opened, at the trim temperature."""
        with self.filtered(code, TRIM_TEMPERATURE):
            return self.operating_point("i(vfilter)")[0]

    def supply_gain(self, code, temperature):
        """|V(pin)/V(vdd)| at RIPPLE_FREQUENCY through the datasheet filter, at the filter's own operating point."""
        with self.filtered(code, temperature):
            return self.retried(lambda: self._supply_gain(code, temperature))

    def _supply_gain(self, code, temperature):
        self.spice.run(f"ac lin 1 {RIPPLE_FREQUENCY:g} {RIPPLE_FREQUENCY:g}")
        self.spice.run("let ripple_gain = mag(v(pin)) / mag(v(vdd))")
        self.spice.run(f"let pin_mv = 1e3 * ({PIN_PROBE} - {self.vdd / 2:g})")
        output = self.spice.run("print ripple_gain pin_mv")
        gain, offset = printed_value(output, "ripple_gain"), printed_value(output, "pin_mv")
        if abs(offset) > 500 * self.vdd:
            raise TrimError(f"code {code} at {temperature:g} C: the pin sits {offset:.4g} mV off its driver")
        if gain <= 0:
            raise TrimError(f"code {code} at {temperature:g} C: no supply ripple reached the filter output")
        return gain

    @contextlib.contextmanager
    def filtered(self, code, temperature):
        self.set(code, temperature)
        self.spice.run(f"alter rdrv = {OPEN_OHM:g}")
        self.spice.run(f"alter rfilter = {CLOSED_OHM:g}")
        try:
            yield
        finally:
            self.spice.run(f"alter rfilter = {OPEN_OHM:g}")
            self.spice.run(f"alter rdrv = {DRIVER_OHM:g}")


def trim(part, with_filter=False):
    code, measured = search(part.offset_na)
    figures = {"offset_untrimmed_na": measured[MIDDLE], "trim_code": code}
    figures["code_margin"] = margin(code)
    figures["offset_trim_na"] = measured[code]
    figures["search_steps"] = len(measured)
    for temperature, name in zip(CHECK_TEMPERATURES, ("offset_cold_na", "offset_hot_na")):
        figures[name] = part.offset_na(code, temperature)

    # 85 C first, so that the temperature changes twice
    figures["gain_gnd_100_hot"] = part.supply_gain(code, CHECK_TEMPERATURES[1])
    figures["gain_gnd_100_cold"] = part.supply_gain(code, CHECK_TEMPERATURES[0])
    figures["gain_gnd_100_trim"] = part.supply_gain(code, TRIM_TEMPERATURE)
    figures["gain_gnd_100"] = part.supply_gain(MIDDLE, TRIM_TEMPERATURE)
    if with_filter:
        figures["filter_offset_untrimmed_mv"] = part.filter_offset_mv(MIDDLE)
        figures["filter_offset_trim_mv"] = part.filter_offset_mv(code)

    repeat = part.offset_na(code, TRIM_TEMPERATURE)
    figures["repeat_error_na"] = abs(repeat - figures["offset_trim_na"])
    if figures["repeat_error_na"] > REPEAT_LIMIT_NA:
        raise TrimError(f"the 27 C offset at code {code} moved from {figures['offset_trim_na']:.4f} nA to {repeat:.4f} nA "
                        "over the run, so the sample's mismatch was not kept")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset trim of one mismatch sample.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--filter", action="store_true", help="add the filter output offsets")
    args = parser.parse_args(argv)
    for name in ("dir", "header", "netlist"):
        if not getattr(args, name):
            parser.error(f"needs --{name} or SIGNOFF_{name.upper()}")
    if not math.isfinite(args.vdd):
        parser.error("needs --vdd or SIGNOFF_VDD")
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            print(f"trim: {path} is missing", file=sys.stderr)
            return 1

    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    spice = None
    try:
        spice = Ngspice(folder, deck(Path(args.header).resolve(), Path(args.netlist).resolve(), args.vdd))
        figures = trim(Part(spice, args.vdd), args.filter)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        if spice:
            spice.close()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"trim: {figures['search_steps']} search steps in {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
