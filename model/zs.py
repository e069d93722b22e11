"""Pin impedance Zs(s) of the capacitance multiplier, from parameters of block runs.

The model is that of "±0.25-V Class-AB CMOS Capacitance Multiplier and Precision Rectifiers",
Section II-A, equations 7 to 13. The base capacitor C lies between PIN and IN. The input branch
loads IN as a diode for the signal (gmIN) in parallel with CparIN, and the output array returns
m times the input branch's current to PIN through its output resistance Rp:

    ic      = V_IN (gmIN + s CparIN)
    I_array = m gmIN V_IN
    V_PIN   = V_IN + ic / (sC)
    Y0(s)   = sC [(1+m) gmIN + s CparIN] / [gmIN + s (C + CparIN)]
    Zs(s)   = Rp || 1/Y0 || 1/(s Cpin)
            = Rp [gmIN + s (C + CparIN)] / {s^2 Rp C CparIN + s [(C + CparIN) + Rp C (1+m) gmIN] + gmIN}, Cpin aside

Cpin is the switch block's own load on PIN, mostly the hold capacitor that keeps the pin quiet while
the wake-up gates are open, and it adds Cpin/C to k.

gmIN is gmn + a gmp, with a = C2/(C2 + Cbpq) the share of the IN swing that reaches BPQ. The offset
trim's copies of Mp and Mn in the bias block hang on BPQ and IN, so Cbpq holds their 7 um2 on BPQ
beside the 21 PMOS gates, and CparIN their 2.2 um2 on IN. The input-stage run holds the bias block
with both nodes wired, so gmIN and CparIN are read with that load in them.

The equations leave out the high-pass through which the quasi-floating gates follow IN, and the
array's own poles. The model therefore holds from VALID_FACTOR times the BPQ corner that the
input-stage run measures (50 Hz at tt) up to a VALID_FACTOR-th of its second pole, and the bench
prints both edges. In the model bench's run at tt the model is within 2.2% of the transistors
in |Zs| from 10 Hz to 3 MHz and 6% off at 10 MHz.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cmult.measure import MeasureError, interpolate_log, need, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
INPUT_DECK = ROOT / "benches/model_input.sp"
OUTPUT_DECK = ROOT / "benches/model_output.sp"
MACRO_DECK = ROOT / "benches/zs.sp"

JUDGED_FREQUENCY = 2e3
Q_BAND = (1e3, 5e3)
Q_BAND_POINTS = 161
# Block parameters are read at 100 kHz. The QFG high-pass adds a susceptance at IN that falls as
# 1/f^2 and would read as CparIN (8.9 pF at 2 kHz, 5 fF at 100 kHz in the model bench's input-stage
# run at tt), while the real parts differ by under 0.05% between 2 kHz and 100 kHz. PIN is held in
# the block runs, so the zero of Zs plays no part there.
EXTRACTION_FREQUENCY = 100e3
VALID_FACTOR = 10
CURVE_BAND = (10.0, 10e6)
NGSPICE_TIMEOUT = 900


@dataclass(frozen=True)
class Parameters:
    gm_in: float       # S
    c_par_in: float    # F
    c_base: float      # F
    m: float
    r_p: float         # Ohm, math.inf for none
    c_pin: float = 0.0  # F


# MODEL
def pin_admittance(s, p):
    """Y0(s) of the mirror and the base capacitor, without Rp."""
    return s * p.c_base * ((1 + p.m) * p.gm_in + s * p.c_par_in) / (p.gm_in + s * (p.c_base + p.c_par_in))


def pin_impedance(s, p):
    """Zs(s) = Rp || 1/Y0(s) || 1/(s Cpin)."""
    return 1 / (pin_admittance(s, p) + 1 / p.r_p + s * p.c_pin)


def zero_frequency(p):
    return p.gm_in / (2 * math.pi * (p.c_base + p.c_par_in))


def pole_frequencies(p):
    """Both poles of Zs without Cpin, low first, from its denominator divided by Rp.

    s^2 C CparIN + s [(C + CparIN)/Rp + C (1+m) gmIN] + gmIN/Rp. With no CparIN the second pole
    is infinite, and with no Rp the first is at zero.
    """
    a2 = p.c_base * p.c_par_in
    a1 = (p.c_base + p.c_par_in) / p.r_p + p.c_base * (1 + p.m) * p.gm_in
    a0 = p.gm_in / p.r_p
    if a1 <= 0:
        raise MeasureError("the denominator of Zs has no positive s term")
    if a2 == 0:
        return a0 / a1 / (2 * math.pi), math.inf
    discriminant = a1 * a1 - 4 * a2 * a0
    if discriminant < 0:
        raise MeasureError("the poles of Zs are complex, which needs a parameter of the wrong sign")
    root = math.sqrt(discriminant)
    # the larger root first, then the smaller from their product, to avoid cancellation
    high = (a1 + root) / (2 * a2)
    low = a0 / (a2 * high)
    return low / (2 * math.pi), high / (2 * math.pi)


def multiplication(frequency, p):
    """k = 1/(w |Zs|) over C."""
    w = 2 * math.pi * frequency
    return 1 / (w * abs(pin_impedance(1j * w, p))) / p.c_base


def quality(frequency, p):
    """Q = -Im(Zs)/Re(Zs), positive for a capacitor."""
    z = pin_impedance(2j * math.pi * frequency, p)
    return -z.imag / z.real


def mid_band_quality(frequency, p):
    """Q between the poles and below the zero: 1/Q = w (C + (m/(1+m)) CparIN) / gmIN."""
    w = 2 * math.pi * frequency
    return p.gm_in / (w * (p.c_base + p.m / (1 + p.m) * p.c_par_in))


# PARAMETERS FROM BLOCK RUNS
def flat(frequency, values, at):
    """A quantity that is nearly flat in frequency, read at `at`."""
    return float(interpolate_log(frequency, np.asarray(values, dtype=complex), at).real)


def input_parameters(ac, at=EXTRACTION_FREQUENCY):
    """gmIN, CparIN, C and m from the input-stage run.

    IN is driven with PIN held, so its admittance is gmIN + jw (C + CparIN). C is the CBASE
    replica's, driven on its top plate, and m compares the array's current at PIN with the input
    branch's current for the same IN swing, conductive parts only.
    """
    frequency = ac["scale"].real
    vin, idrive, ibranch, iarray, vrep, irep = need(ac, "vin", "idrive", "ibranch", "iarray", "vrep", "irep")
    if np.any(vin == 0) or np.any(vrep == 0):
        raise MeasureError("no IN or replica swing")
    w = 2 * math.pi * frequency
    y_in = idrive / vin
    c_base = flat(frequency, (irep / vrep).imag / w, at)
    branch = flat(frequency, (ibranch / vin).real, at)
    if branch <= 0:
        raise MeasureError("the input branch takes no current from IN")
    values = {
        "gm_in": flat(frequency, y_in.real, at),
        "c_par_in": flat(frequency, y_in.imag / w, at) - c_base,
        "c_base": c_base,
        "m": flat(frequency, (iarray / vin).real, at) / branch,
    }
    if values["gm_in"] <= 0 or values["m"] <= 0 or c_base <= 0:
        raise MeasureError("gmIN, m or C is not positive: " + ", ".join(f"{k} {v:.4g}" for k, v in values.items()))
    return values


def array_resistance(ac, at=EXTRACTION_FREQUENCY):
    """Rp = 1/Re(Y) at PIN of the output array with its gates held."""
    frequency = ac["scale"].real
    vpin, ipin = need(ac, "vpin", "ipin")
    if np.any(vpin == 0):
        raise MeasureError("no PIN swing")
    conductance = flat(frequency, (ipin / vpin).real, at)
    if conductance <= 0:
        raise MeasureError("the array's output conductance is not positive")
    return 1 / conductance


def pin_load(ac, at=EXTRACTION_FREQUENCY):
    """Cpin, the switch block's capacitance at PIN, from its metered current in the output run."""
    frequency = ac["scale"].real
    vpin, iswitch = need(ac, "vpin", "iswitch")
    if np.any(vpin == 0):
        raise MeasureError("no PIN swing")
    capacitance = flat(frequency, (iswitch / vpin).imag / (2 * math.pi * frequency), at)
    if capacitance < 0:
        raise MeasureError("the switch block's capacitance at PIN is negative")
    return capacitance


def qfg_corner(ac, at=EXTRACTION_FREQUENCY):
    """Frequency where the share of the IN swing on BPQ has fallen to 1/sqrt(2) of its value at `at`."""
    frequency = ac["scale"].real
    vin, bpq = need(ac, "vin", "bpq")
    share = np.abs(bpq / vin)
    ratio = share / flat(frequency, share, at) * math.sqrt(2)
    below = np.nonzero((ratio < 1) & (frequency < at))[0]
    if len(below) == 0 or below[-1] + 1 >= len(frequency):
        raise MeasureError("the sweep does not reach below the QFG corner")
    low, high = below[-1], below[-1] + 1
    if ratio[high] < 1:
        raise MeasureError("the BPQ share does not rise through the corner")
    logs = np.log(frequency[[low, high]])
    return float(np.exp(np.interp(0.0, np.log(ratio[[low, high]]), logs)))


def operating_point(op):
    """DC voltages of the array's gates, for the output-array run."""
    values = dict(zip(("in_dc", "bpq_dc", "cpq_dc", "cnq_dc"), (float(v[0]) for v in need(op, "vin", "bpq", "cpq", "cnq"))))
    (iarray,) = need(op, "iarray")
    if not iarray[0] > 0:
        raise MeasureError("the array carries no quiescent current")
    return values


def pin_impedance_of_run(ac):
    """Frequencies and Zs of the zs bench's run."""
    vpin, ipin = need(ac, "vpin", "ipin")
    if np.any(ipin == 0):
        raise MeasureError("no pin current")
    return ac["scale"].real, vpin / ipin


def impedance_at(frequency, impedance, at):
    """Zs at `at`, interpolated as Y/(jw), which is nearly flat."""
    w = 2j * math.pi * frequency
    capacitance = interpolate_log(frequency, 1 / (w * impedance), at)
    return 1 / (2j * math.pi * at * capacitance)


def least_band_quality(p, frequency, impedance, band=Q_BAND):
    """Least Q over the band of the model and of the transistors, on one log grid through both edges."""
    if not frequency[0] <= band[0] < band[1] <= frequency[-1]:
        raise MeasureError(f"the sweep does not cover {band[0]:g} Hz to {band[1]:g} Hz")
    grid = np.geomspace(band[0], band[1], Q_BAND_POINTS)
    model = min(quality(f, p) for f in grid)
    measured = []
    for f in grid:
        z = impedance_at(frequency, impedance, f)
        measured.append(-z.imag / z.real)
    return model, min(measured)


def figures(p, corner_hz, frequency, impedance):
    transistor = impedance_at(frequency, impedance, JUDGED_FREQUENCY)
    model = pin_impedance(2j * math.pi * JUDGED_FREQUENCY, p)
    zero = zero_frequency(p)
    pole1, pole2 = pole_frequencies(p)
    q_band_model, q_band_transistor = least_band_quality(p, frequency, impedance)
    if q_band_transistor <= 0:
        raise MeasureError("the transistors' least Q over the band is not positive")
    return {
        "zs_error_pct": 100 * abs(abs(model) - abs(transistor)) / abs(transistor),
        "q_band_error_pct": 100 * abs(q_band_model - q_band_transistor) / q_band_transistor,
        "q_band_model": q_band_model,
        "q_band_transistor": q_band_transistor,
        "k_model": multiplication(JUDGED_FREQUENCY, p),
        "k_transistor": 1 / (2 * math.pi * JUDGED_FREQUENCY * abs(transistor)) / p.c_base,
        "q_model": quality(JUDGED_FREQUENCY, p),
        "q_transistor": -transistor.imag / transistor.real,
        "gm_in_us": 1e6 * p.gm_in,
        "cpar_in_pf": 1e12 * p.c_par_in,
        "c_base_pf": 1e12 * p.c_base,
        "c_pin_pf": 1e12 * p.c_pin,
        "m_gain": p.m,
        "rp_mohm": 1e-6 * p.r_p,
        "f_zero_hz": zero,
        "f_pole1_hz": pole1,
        "f_pole2_hz": pole2,
        "f_qfg_hz": corner_hz,
        "f_valid_low_hz": VALID_FACTOR * corner_hz,
        "f_valid_high_hz": pole2 / VALID_FACTOR,
    }


def write_curves(path, p, frequency, impedance, corner, band):
    inside = (frequency >= CURVE_BAND[0] * (1 - 1e-9)) & (frequency <= CURVE_BAND[1] * (1 + 1e-9))
    if not np.any(inside):
        raise MeasureError("the zs sweep does not cover the curve band")
    model = pin_impedance(2j * math.pi * frequency[inside], p)
    lines = [f"# generated by model/zs.py at corner {corner}, model valid from {band[0]:.4g} Hz to {band[1]:.4g} Hz",
             "frequency_hz,model_ohm,model_deg,transistor_ohm,transistor_deg"]
    for f, zm, zt in zip(frequency[inside], model, impedance[inside]):
        lines.append(f"{f:.6g},{abs(zm):.6g},{math.degrees(np.angle(zm)):.4f},{abs(zt):.6g},{math.degrees(np.angle(zt)):.4f}")
    path.write_text("\n".join(lines) + "\n")


# DECKS
def fill(template, header, netlist):
    text = template.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    return text.replace("$ROOT", str(ROOT))


def macro_deck(header, netlist):
    """The zs bench's deck with the sign-off header and netlist in place of its own cells.

    An include is dropped when every subcircuit in it is already in the netlist, as signoff does
    for a plain deck, because CBASE's schematic is in both.
    """
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    title, body = MACRO_DECK.read_text().split("\n", 1)
    lines = [f"model run of the whole macro, {title.strip()}", f".include {header}", f".include {netlist}"]
    for line in body.splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if found:
            path = Path(found.group(1).replace("$ROOT", str(ROOT)))
            if not path.is_file():
                raise MeasureError(f"{MACRO_DECK.name} includes {path}, which is missing")
            names = set(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I))
            if names and names <= defined:
                continue
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines) + "\n"


FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix|no convergence", re.I | re.M)


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(log):
        raise MeasureError(f"{name}: ngspice failed, see {folder / (name + '.log')}")


def run(folder, header, netlist, corner):
    folder.mkdir(parents=True, exist_ok=True)

    simulate(folder, "model_input", fill(INPUT_DECK.read_text(), header, netlist))
    block = read_wrdata(folder / "model_input_ac.dat")
    values = input_parameters(block)
    corner_hz = qfg_corner(block)

    gates = operating_point(read_wrdata(folder / "model_input_op.dat"))
    (folder / "model_gates.spice").write_text("* generated by model/zs.py from model_input_op.dat\n.param "
                                              + " ".join(f"{name}={value:.9g}" for name, value in gates.items()) + "\n")
    simulate(folder, "model_output", fill(OUTPUT_DECK.read_text(), header, netlist))
    output = read_wrdata(folder / "model_output_ac.dat")
    values["r_p"] = array_resistance(output)
    values["c_pin"] = pin_load(output)
    p = Parameters(**values)

    simulate(folder, "model_macro", macro_deck(header, netlist))
    frequency, impedance = pin_impedance_of_run(read_wrdata(folder / "zs_ac.dat"))

    result = figures(p, corner_hz, frequency, impedance)
    write_curves(folder / "zs_model.csv", p, frequency, impedance, corner, (result["f_valid_low_hz"], result["f_valid_high_hz"]))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Zs model from block runs, against the whole macro.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "unnamed"))
    args = parser.parse_args(argv)
    for name in ("dir", "header", "netlist"):
        if not getattr(args, name):
            parser.error(f"needs --{name} or SIGNOFF_{name.upper()}")
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            print(f"model: {path} is missing", file=sys.stderr)
            return 1

    start = time.monotonic()
    try:
        result = run(Path(args.dir).resolve(), Path(args.header).resolve(), Path(args.netlist).resolve(), args.corner)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"model: three runs in {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
