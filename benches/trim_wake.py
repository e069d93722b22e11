"""Wake-up of one trimmed part behind the datasheet filter, with the code found on the same instances.

The trim search and the wake-up share one ngspice process, because a new run would draw the
sample's mismatch again.
"""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402
from cmult import measure  # noqa: E402
from trim import BITS, REPEAT_LIMIT_NA, Ngspice, Part, TrimError, deck_opening, printed_value, search  # noqa: E402

PERIOD = 30.517578e-6
EN_RISE = 5e-6 + PERIOD + 0.5e-6
RECORD = 5e-3
TICK_END = 160e-6
TRANSIENT_TIMEOUT = 1500
LOGIC_LOW = 0.1
LOGIC_HIGH = 0.9
STATE_LIMIT = 1e-6
FLOP = re.compile(r"^(X\S+)\s.*\s(\S+)\s+sky130_fd_sc_hd__dfrt[pn]_1\s*$", re.M | re.I)

# Node levels of a kit flop holding a one with a one at D. Both flop types share the node names.
FLOP_ONE = {"a_448_47#": 0, "a_543_47#": 0, "a_761_289#": 1, "a_1108_47#": 1, "a_1283_21#": 0}
WAKE_NODES = {"ven": "en", "vpin": "pin", "vpd": "xtop.pd", "vpre": "xtop.pre", "vconn": "xtop.conn",
              "vplate": "xtop.xanalog.plate", "vin": "xtop.xanalog.in"}
RUN_LOW = ("pd", "pre", "boost", "boostl", "conn_n")
RUN_HIGH = ("pd_n", "pre_n", "boost_n", "boostl_n", "conn")


# DECK
def sequencer_flops(netlist):
    """Instance and Q net of each flop in cmult_seq."""
    found = re.search(r"^\.subckt\s+cmult_seq\s.*?^\.ends", netlist, re.M | re.I | re.S)
    if not found:
        raise TrimError("the netlist holds no cmult_seq")
    flops = FLOP.findall(found[0])
    if not flops:
        raise TrimError("cmult_seq holds no flops")
    return [(instance.lower(), q.lower()) for instance, q in flops]


def flop_levels(flops, vdd):
    """Node levels of every flop of the sequencer holding a one, which is its state once the wake-up has ended."""
    levels = {}
    for instance, q in flops:
        levels[f"xtop.xseq.{q}"] = vdd
        for node, level in FLOP_ONE.items():
            levels[f"xtop.xseq.{instance}.{node}"] = level * vdd
    return levels


def holds(levels):
    return [f"Bstate{index} {node} 0 i = (v({node}) - {level:g}) * 1m * v(state)"
            for index, (node, level) in enumerate(levels.items(), 1)]


def deck(header, netlist, vdd, levels):
    bits = " ".join(f"t{bit}" for bit in range(BITS - 1, -1, -1))
    lines = deck_opening("trimmed wake-up behind the 500 Hz low-pass", header, netlist, vdd,
                         ("spice/cmult.spice", "spice/cmult_top.spice", "benches/parts.spice"))
    lines += [
        "* CONTROLS",
        "* EN rises 0.5 us after a rising CLK edge and the clock stops low after five periods, as in the",
        "* filter_wake bench. Vrun_en and Vrun_rst add the supply to EN and RST_N for the run-state",
        "* operating points alone, with CLK low.",
        "Xclock clk bench_clock_burst",
        f"Vrst rst_wave 0 pwl(0 0 2u 0 2.005u {vdd})",
        "Vrun_rst rst_src rst_wave 0",
        "Rrst rst_src rst_n 1k",
        f"Ven en_wave 0 pwl(0 0 {EN_RISE:.9g} 0 {EN_RISE + 5e-9:.9g} {vdd})",
        "Vrun_en en_src en_wave 0",
        "Ren en_src en 1k",
        "",
        "* DEVICE AND FILTER",
        f"Xtop vdd 0 vddo vsso pin iref en rst_n clk {bits} cmult_top",
        f"Vsrc src 0 {vdd / 2}",
        "Vfilter src filter_in 0",
        "Xfilter filter_in pin 0 lowpass_500",
        "",
        "* SEQUENCER IN ITS RUN STATE",
        "* With EN high and CLK steady, each flop's holding latch is bistable, and gmin stepping leaves the",
        "* positive-edge ones at zero whatever .nodeset says. Vstate holds every flop node at its run-state",
        "* level through 1 mS for those operating points alone, and each point is refused unless the",
        "* latches hold the same levels on their own, so that the holds carry no current.",
        "Vstate state 0 0",
        *holds(levels),
        "",
        "* STEP LIMIT WHILE THE SEQUENCE RUNS",
        "* As in the filter_wake bench, a 3 MHz sine on an unconnected RC holds the step near 50 ns, here",
        "* from 1 us before EN rises, since the flops sit in reset until then, to TICK_END.",
        f"Btick tick 0 v = (time > {EN_RISE - 1e-6:.9g} && time < {TICK_END:g}) ? sin(2 * pi * 3meg * time) : 0",
        "Rtick tick tick_rc 1k",
        "Ctick tick_rc 0 1p",
        ".option trtol=1",
        "",
        "* PIN HOLD",
        "* The power-down operating point holds the pin at the driver through 1 mS, as in the filter_wake",
        "* bench, against the string's false solution. Vhold takes it away for the run-state points.",
        "Vhold hold 0 1",
        "Bhold src pin i = (time <= 0) ? (v(src) - v(pin)) * 1m * v(hold) : 0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUN STATE
class AwakePart(Part):
    """One sample of cmult_top with its sequencer held in the run state for operating points."""

    def __init__(self, spice, vdd, levels):
        super().__init__(spice, vdd)
        self.levels = levels
        self.running = False
        self.worst_hold = 0.0

    def run_state(self, running):
        if running != self.running:
            level = self.vdd if running else 0
            self.spice.run(f"alter vrun_en dc = {level}")
            self.spice.run(f"alter vrun_rst dc = {level}")
            self.spice.run(f"alter vhold dc = {0 if running else 1}")
            self.spice.run(f"alter vstate dc = {1 if running else 0}")
            self.running = running

    def check_controls(self):
        """Refuses an operating point whose sequencer outputs are not those of the run state."""
        names = RUN_LOW + RUN_HIGH
        output = self.spice.run("print " + " ".join(f"v(xtop.{name})" for name in names))
        for name in names:
            level = printed_value(output, f"v(xtop.{name})") / self.vdd
            wanted = LOGIC_LOW if name in RUN_LOW else LOGIC_HIGH
            if (name in RUN_LOW and level > wanted) or (name in RUN_HIGH and level < wanted):
                raise TrimError(f"{name.upper()} at {level * self.vdd:.3f} V at the run-state operating point")

        output = self.spice.run("print " + " ".join(f"v({node})" for node in self.levels))
        worst = max(abs(printed_value(output, f"v({node})") - level) for node, level in self.levels.items())
        if worst > STATE_LIMIT:
            raise TrimError(f"a sequencer flop sits {1e3 * worst:.3g} mV off its held level, so it holds another state")
        return worst

    def awake_point(self, code):
        """Filter current into the pin in nA and the pin voltage, at the run-state operating point."""
        self.run_state(True)
        self.set(code, None)

        def checked():
            _, current = self.operating_point("i(vfilter)")
            return current, self.check_controls()

        current, worst = self.retried(checked)
        self.worst_hold = max(self.worst_hold, worst)
        pin = printed_value(self.spice.run("print v(pin)"), "v(pin)")
        return current, pin

    def wake(self, code, stop=RECORD):
        """Transient from the power-down operating point, EN rising at EN_RISE, written to trim_wake_tran.dat."""
        # No reset here: it reloads the deck, which puts the code back to its middle value.
        self.run_state(False)
        self.set(code, None)
        self.spice.run("save " + " ".join(f"v({node})" for node in WAKE_NODES.values()))
        self.spice.run(f"tran 0.1u {stop:g} 0 5u")
        for name, node in WAKE_NODES.items():
            self.spice.run(f"let {name} = v({node})")
        self.spice.run("wrdata trim_wake_tran.dat " + " ".join(WAKE_NODES))
        # The save list would otherwise hold for the operating points that follow.
        self.spice.run("delete all")
        return measure.read_wrdata(self.spice.folder / "trim_wake_tran.dat")


def trim_wake(part):
    points = {}

    def offset(code):
        points[code] = part.awake_point(code)
        return points[code][0]

    code, measured = search(offset)
    offset_na, final = points[code]
    tran = part.wake(code)
    figures = measure.filter_wake_figures(tran, {"vpin": np.array([final]), "vdrv": np.array([part.vdd / 2])})

    repeat_na, _ = part.awake_point(code)
    figures["repeat_error_na"] = abs(repeat_na - offset_na)
    if figures["repeat_error_na"] > REPEAT_LIMIT_NA:
        raise TrimError(f"the run-state offset at code {code} moved from {offset_na:.4f} nA to {repeat_na:.4f} nA "
                        "over the run, so the sample's mismatch was not kept")
    return {
        "trim_code": code,
        "offset_untrimmed_na": measured[1 << (BITS - 1)],
        "offset_trim_na": offset_na,
        "final_v": final,
        "final_offset_mv": 1e3 * (final - part.vdd / 2),
        "end_error_mv": 1e3 * (float(tran["vpin"][-1]) - final),
        "state_hold_uv": 1e6 * part.worst_hold,
        **figures,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim and wake-up of one mismatch sample behind the datasheet filter.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    for name in ("dir", "header", "netlist"):
        if not getattr(args, name):
            parser.error(f"needs --{name} or SIGNOFF_{name.upper()}")
    if not math.isfinite(args.vdd):
        parser.error("needs --vdd or SIGNOFF_VDD")
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            print(f"trim_wake: {path} is missing", file=sys.stderr)
            return 1

    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    trim.COMMAND_TIMEOUT = TRANSIENT_TIMEOUT
    start = time.monotonic()
    spice = None
    try:
        netlist = Path(args.netlist).resolve()
        levels = flop_levels(sequencer_flops(netlist.read_text()), args.vdd)
        spice = Ngspice(folder, deck(Path(args.header).resolve(), netlist, args.vdd, levels))
        figures = trim_wake(AwakePart(spice, args.vdd, levels))
    except (TrimError, measure.MeasureError) as error:
        print(f"trim_wake: {error}", file=sys.stderr)
        return 1
    finally:
        if spice:
            spice.close()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"trim_wake: {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
