"""Figures of the capacitance multiplier, computed from the vectors that each bench writes with wrdata.

Each bench runs this module as its post script, in the project's root, with SIGNOFF_DIR set to the
run folder (or --dir). It prints one `name = value` line a figure and exits non-zero when a vector
is missing, malformed or does not allow the figure to be taken.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

SETTLE_BAND = 0.05
SETTLE_WINDOW = 1e-6
TAIL_WINDOW = 2e-3
TAIL_SPACING = 5e-3
TAIL_LIMIT = 0.005
FLAT_TAIL = 1e-5
SAMPLES_PER_PERIOD = 512
HARMONICS = 10


class MeasureError(Exception):
    pass


# WRDATA FILES
def read_wrdata(path):
    """Vectors of a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector is written as two columns of the same name (real, imaginary).
    The first column is the scale and is returned under the name 'scale'.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path.name}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path.name}: unparsed value ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path.name}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path.name}: value not finite")

    vectors = {"scale": rows[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            vectors[name] = rows[:, column]
            column += 1
    return vectors


def need(vectors, *names):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError("missing vector " + ", ".join(missing))
    return [vectors[name] for name in names]


# SPECTRA
def interpolate_log(frequency, values, at):
    """Complex values at frequency `at`, linear in log frequency between the two nearest points."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    logs = np.log(frequency)
    return np.interp(math.log(at), logs, values.real) + 1j * np.interp(math.log(at), logs, values.imag)


def resample(time, signal, start, stop, points):
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"transient covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, signal)


def spectrum(time, signal, frequency, start, periods):
    """Complex amplitudes of harmonics 0..HARMONICS over whole periods from `start`."""
    if periods < 1:
        raise MeasureError("needs at least one whole period")
    points = SAMPLES_PER_PERIOD * periods
    samples = resample(time, signal, start, start + periods / frequency, points)
    bins = np.fft.rfft(samples) / points
    amplitudes = 2 * bins[[periods * harmonic for harmonic in range(HARMONICS + 1)]]
    amplitudes[0] /= 2
    return amplitudes


def thd_percent(amplitudes):
    fundamental = abs(amplitudes[1])
    if fundamental == 0:
        raise MeasureError("no fundamental")
    return 100 * math.sqrt(sum(abs(a) ** 2 for a in amplitudes[2:])) / fundamental


def capacitance(current, voltage, frequency):
    """Capacitance of an admittance current/voltage (phasors) at frequency, from its magnitude."""
    if abs(voltage) == 0:
        raise MeasureError("no voltage across the capacitor")
    return abs(current) / (2 * math.pi * frequency * abs(voltage))


# ZS BENCH
BENCH_IREF = 200e-9


def zs_figures(ac, op):
    """Small-signal figures of the pin: k at 2 kHz, least |Q| in two bands, peaking, QFG offset, CparIN."""
    frequency = ac["scale"].real
    vsrc, vpin, ipin, vrep, irep = need(ac, "vsrc", "vpin", "ipin", "vrep", "irep")
    if np.any(ipin == 0):
        raise MeasureError("no pin current")
    impedance = vpin / ipin
    replica = irep / (1j * 2 * math.pi * frequency * vrep)

    def k_at(f):
        z = interpolate_log(frequency, impedance, f)
        c = interpolate_log(frequency, replica, f).real
        return 1 / (2 * math.pi * f * abs(z)) / c

    def least_q(low, high):
        inside = frequency[(frequency > low) & (frequency < high)]
        points = np.concatenate(([low], inside, [high]))
        values = np.array([interpolate_log(frequency, impedance, f) for f in points])
        if np.any(values.real == 0):
            return math.inf
        return float(np.min(np.abs(values.imag / values.real)))

    response = np.abs(vpin / vsrc)
    figures = {
        "k_2k": k_at(2e3),
        "k_5k": k_at(5e3),
        "q_min_band": least_q(1e3, 5e3),
        "q_min_wide": least_q(500, 7e3),
        "peaking_db": max(0.0, 20 * math.log10(np.max(response))),
    }

    pairs = (("bpq", "vbp"), ("cpq", "vcp"), ("cnq", "vcn"))
    offsets = [abs(node - line) for node, line in (need(op, a, b) for a, b in pairs)]
    figures["qfg_offset_mv"] = 1e3 * float(max(np.max(offset) for offset in offsets))
    figures["i_array_ua"] = 1e6 * float(need(op, "ip")[0][0])
    figures["pin_offset_na"] = 1e9 * float(need(op, "ioffset")[0][0])
    figures["pin_offset_abs_na"] = abs(figures["pin_offset_na"])
    # The bench reference against the 200 nA that the specification's IREF asks for.
    figures["iref_error_pct"] = 100 * (float(need(op, "iref")[0][0]) / BENCH_IREF - 1)

    # IN admittance from the CBASE current it takes: gmIN + jw CparIN. Read at 20 kHz, because
    # below a few kilohertz the QFG high-pass adds a susceptance that would read as CparIN.
    (vin,) = need(ac, "vin")
    w = 2 * math.pi * 20e3
    c_base = interpolate_log(frequency, replica, 2e3).real
    v_in = interpolate_log(frequency, vin, 20e3)
    y_in = 1j * w * interpolate_log(frequency, replica, 20e3).real * (interpolate_log(frequency, vpin, 20e3) - v_in) / v_in
    figures["gm_in_us"] = 1e6 * y_in.real
    figures["cpar_in_pf"] = 1e12 * y_in.imag / w
    figures["cbase_pf"] = 1e12 * c_base
    figures["rp_mohm"] = 1e-6 / (1 / impedance[0]).real
    return figures


# LARGE BENCH
def large_figures(ac, tran, frequency, periods):
    """THD of the source current and the drift of k under a large sine, against the small-signal k."""
    f_ac = ac["scale"].real
    vpin, ipin, vrep, irep = need(ac, "vpin", "ipin", "vrep", "irep")
    c_rep = capacitance(interpolate_log(f_ac, irep, frequency), interpolate_log(f_ac, vrep, frequency), frequency)
    k_small = capacitance(interpolate_log(f_ac, ipin, frequency), interpolate_log(f_ac, vpin, frequency), frequency) / c_rep

    time = tran["scale"]
    start = time[-1] - periods / frequency
    voltage = spectrum(time, need(tran, "vpin")[0], frequency, start, periods)
    current = spectrum(time, need(tran, "ipin")[0], frequency, start, periods)
    k_large = capacitance(current[1], voltage[1], frequency) / c_rep
    return {
        "thd_pct": thd_percent(current),
        "k_dev_pct": 100 * abs(k_large / k_small - 1),
        "k_large": k_large,
        "k_small": k_small,
        "vpin_peak_v": abs(voltage[1]),
    }


# POWER AND POWER-DOWN BENCHES
def mean_current(time, current, start, stop):
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"transient covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    # integrate on the simulator's own points, so that edge spikes of a nanosecond count in full
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points) / (stop - start))


def power_figures(tran, vdd, start, periods, clock):
    time = tran["scale"]
    stop = start + periods / clock
    supply, array = (mean_current(time, v, start, stop) for v in need(tran, "ivdd", "ivddo"))
    return {
        "p_uw": 1e6 * vdd * (supply + array),
        "i_array_ua": 1e6 * array,
    }


def pd_figures(tran, start, periods, clock):
    time = tran["scale"]
    stop = start + periods / clock
    supply, array, sequencer = (mean_current(time, v, start, stop) for v in need(tran, "ivdd", "ivddo", "iseq"))
    return {
        "i_vdd_na": 1e9 * (supply + array),
        "i_seq_na": 1e9 * sequencer,
    }


# WAKE BENCH
def crossing(time, signal, level, rising, after=0.0):
    """First time after `after` at which signal crosses level in the given direction."""
    above = signal > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if len(edges) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    i = edges[0]
    return float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))


def smoothed(time, signal, window=SETTLE_WINDOW, step=10e-9):
    """Centred moving average over `window`, on a uniform grid of `step`.

    The switching edges of the controls put displacement spikes of a nanosecond or less on the
    array's supply currents. They are no quiescent current, so the average removes them.
    """
    grid = np.arange(time[0], time[-1], step)
    values = np.interp(grid, time, signal)
    width = max(1, int(round(window / step)))
    kernel = np.ones(width) / width
    averaged = np.convolve(values, kernel, mode="same")
    # the ends lack half a window of data: keep them unaveraged
    half = width // 2
    averaged[:half] = values[:half]
    averaged[len(values) - half:] = values[len(values) - half:]
    return grid, averaged


def settling_time(time, current, settled, band=SETTLE_BAND):
    """Time after which current stays within band of settled; an error if it never does."""
    if settled <= 0:
        raise MeasureError("settled current is not positive")
    grid, averaged = smoothed(time, current)
    outside = np.abs(averaged / settled - 1) > band
    if outside[-1]:
        raise MeasureError(f"current ends {100 * (averaged[-1] / settled - 1):+.1f}% from its settled value")
    if not np.any(outside):
        return float(grid[0])
    return float(grid[np.nonzero(outside)[0][-1] + 1])


def settled_current(reference, name):
    """Run-state current of one array half, from the reference operating point."""
    (values,) = need(reference, name)
    settled = float(values[0])
    if settled <= 0:
        raise MeasureError("settled current is not positive")
    return settled


def wake_figures(tran, reference, vdd):
    """Wake-up time of both array halves against the DC point of the run state, and IN at PRE release."""
    time = tran["scale"]
    enable, pre, vin, source, sink = need(tran, "ven", "vpre", "vin", "ip", "in")
    source_ref, sink_ref = settled_current(reference, "ip"), settled_current(reference, "in")
    vin_ref = float(need(reference, "vin")[0][0])
    start = crossing(time, enable, vdd / 2, rising=True)
    release = crossing(time, pre, vdd / 2, rising=False, after=start)
    settled = max(settling_time(time, source, source_ref), settling_time(time, sink, sink_ref))
    return {
        "t_wake_us": 1e6 * (max(settled, start) - start),
        "in_error_mv": 1e3 * abs(float(np.interp(release, time, vin) - vin_ref)),
        "t_pre_us": 1e6 * (release - start),
    }


def tail_value(time, signal, window=TAIL_WINDOW, spacing=TAIL_SPACING, limit=TAIL_LIMIT):
    """Final value of a record that ends on a decaying exponential tail.

    The means over three windows at the end of the record, `spacing` apart, fix one exponential,
    and its asymptote is returned (Aitken's extrapolation). A record that is flat at its end gives
    its last mean. The extrapolation must not move the value by more than `limit`.
    """
    end = time[-1]
    if end - time[0] < window + 2 * spacing:
        raise MeasureError(f"record of {end - time[0]:g} s is too short for its tail")
    first, second, last = (mean_current(time, signal, end - window - k * spacing, end - k * spacing) for k in (2, 1, 0))
    early, late = second - first, last - second
    if max(abs(early), abs(late)) <= FLAT_TAIL * abs(last):
        return last
    if early * late <= 0 or abs(late) >= abs(early):
        raise MeasureError("the record does not end on a decaying tail")
    value = last - late ** 2 / (late - early)
    if abs(value - last) > limit * abs(value):
        raise MeasureError(f"the record ends {100 * (last / value - 1):+.2f}% from its settled value")
    return value


def wake_mc_figures(tran, vdd):
    """Wake-up time of both array halves, each against its own settled current.

    The same instance runs on in the run state until its quasi-floating gates have relaxed, so a
    mismatch sample is judged against its own DC point, and the settled values are extrapolated
    from the tail of the record.
    """
    time = tran["scale"]
    enable, pre, boost, pd, vin, source, sink = need(tran, "ven", "vpre", "vboost", "vpd", "vin", "ip", "in")
    start = crossing(time, enable, vdd / 2, rising=True)
    awake = crossing(time, pd, vdd / 2, rising=False, after=start)
    release = crossing(time, pre, vdd / 2, rising=False, after=start)
    boost_end = crossing(time, boost, vdd / 2, rising=False, after=release)
    for name, signal, since in (("PD", pd, awake), ("PRE", pre, release), ("BOOST", boost, boost_end)):
        high = (time > since) & (signal > vdd / 2)
        if np.any(high):
            raise MeasureError(f"{name} is high again at {time[np.nonzero(high)[0][0]]:g} s")

    halves = []
    for current in (source, sink):
        settled = tail_value(time, current)
        if settled <= 0:
            raise MeasureError("settled current is not positive")
        frozen = mean_current(time, current, boost_end + 20e-6, boost_end + 40e-6) / settled - 1
        halves.append((settled, settling_time(time, current, settled), frozen))
    vin_settled = tail_value(time, vin)
    return {
        "t_wake_us": 1e6 * (max(max(half[1] for half in halves), start) - start),
        "in_error_mv": 1e3 * abs(float(np.interp(release, time, vin)) - vin_settled),
        "frozen_error_pct": 100 * max(abs(half[2]) for half in halves),
        "ip_settled_ua": 1e6 * halves[0][0],
        "in_settled_ua": 1e6 * halves[1][0],
    }


def wake_live_figures(tran, reference, window):
    """Error of each half's mean current over the last `window` of the record, after a live signal."""
    time = tran["scale"]
    start = time[-1] - window
    errors = []
    for name in ("ip", "in"):
        (current,) = need(tran, name)
        errors.append(abs(mean_current(time, current, start, time[-1]) / settled_current(reference, name) - 1))
    return {"live_error_pct": 100 * max(errors)}


# SUPPLY STEP BENCH
STEP_LEAST = 0.02
SUPPLY_MATCH = 1e-3


def supply_steps(time, supply):
    """Time of each supply step, where it crosses halfway between its two levels, and the level it steps to."""
    low, high = float(np.min(supply)), float(np.max(supply))
    if high - low < STEP_LEAST:
        raise MeasureError("the supply does not step")
    middle = (low + high) / 2
    above = supply > middle
    steps = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        edge = time[i] + (middle - supply[i]) * (time[i + 1] - time[i]) / (supply[i + 1] - supply[i])
        steps.append((float(edge), high if above[i + 1] else low))
    return steps


def supply_figures(tran, reference):
    """Recovery of both array halves after each supply step, against the settled state at the step's final supply.

    The settled states are the reference operating point and the start of the record, each at its
    own supply. t_recover_ms is the slower of the falling and the rising step.
    """
    time = tran["scale"]
    supply, source, sink = need(tran, "vdd", "ip", "in")
    states = [(float(need(reference, "vdd")[0][0]), settled_current(reference, "ip"), settled_current(reference, "in")),
              (float(supply[0]), float(source[0]), float(sink[0]))]
    steps = supply_steps(time, supply)
    high = float(np.max(supply))

    figures, worst = {"t_fall_ms": None, "t_rise_ms": None}, 0.0
    for index, (edge, final) in enumerate(steps):
        end = steps[index + 1][0] if index + 1 < len(steps) else time[-1]
        matches = [state for state in states if abs(state[0] - final) < SUPPLY_MATCH]
        if not matches:
            raise MeasureError(f"no settled state at {final:g} V")
        # the window ends where the supply leaves the level, before the next edge
        window = (time >= edge) & (time < end)
        resting = np.nonzero(window & (np.abs(supply - final) < SUPPLY_MATCH))[0]
        if len(resting) == 0:
            raise MeasureError(f"the supply never rests at {final:g} V")
        window &= np.arange(len(time)) <= resting[-1]
        recovered = []
        for current, settled in zip((source, sink), matches[0][1:]):
            if settled <= 0:
                raise MeasureError("settled current is not positive")
            worst = max(worst, float(np.max(np.abs(current[window] / settled - 1))))
            recovered.append(settling_time(time[window], current[window], settled))
        name = "t_rise_ms" if final == high else "t_fall_ms"
        figures[name] = max(figures[name] or 0.0, 1e3 * (max(recovered) - edge))
    for name, value in figures.items():
        if value is None:
            raise MeasureError(f"the supply never steps {'up' if name == 't_rise_ms' else 'down'}")
    figures["t_recover_ms"] = max(figures["t_fall_ms"], figures["t_rise_ms"])
    figures["step_error_pct"] = 100 * worst
    return figures


# FUNCTION BENCH
def function_figures(tran, frequency, periods):
    time = tran["scale"]
    start = time[-1] - periods / frequency
    vpin, ipin, vrep, irep = (spectrum(time, v, frequency, start, periods)[1] for v in need(tran, "vpin", "ipin", "vrep", "irep"))
    return {"k_tran": capacitance(ipin, vpin, frequency) / capacitance(irep, vrep, frequency)}


# NOISE BENCH
BOLTZMANN = 1.380649e-23
FILTER_CORNER = 500.0
FILTER_WAKE_BAND = 1e-3
FILTER_END_WINDOW = 1e-3
FILTER_DRIFT_SPAN = 10e-3
FILTER_DRIFT_LIMIT = 0.1
FILTER_POWER_DOWN_LIMIT = 0.05
CONTROL_SWING = 0.5
PD_START = 0.9
CONN_START = 0.1
STOPBAND = (100e3, 1e6)
# A false operating point of res_xhigh_po puts its inner nodes at hundreds of volts or more.
STRING_LIMIT = 2.0
NOISE_FROM_1HZ = 1.0
DENSITY_POINTS = {"10": 10.0, "100": 100.0, "1k": 1e3, "10k": 10e3, "100k": 100e3}


def thermal_density(temperature):
    """4kT in W/Hz at a temperature in C."""
    return 4 * BOLTZMANN * (temperature + 273.15)


def integrate(frequency, power):
    """Integral of a power density over frequency, trapezoids on the sweep's own points."""
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not increasing")
    return float(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2))


def density_at(frequency, density, at):
    """Noise density at `at`, linear in log-log between the two nearest points."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the noise sweep")
    return math.exp(np.interp(math.log(at), np.log(frequency), np.log(density)))


def noise_ratio(probe, output, source, temperature):
    """Noise power of a node over 4kT Re(Z) of the same node, at the probe's lowest frequency.

    The probe is a noise run whose input is a current source into the node, so output over input
    density is |Z|. Far below the QFG corner the node's phase is under 2 degrees and |Z| stands
    for Re(Z). A node held by a resistor in equilibrium gives 1.
    """
    out, into = need(probe, output, source)
    if into[0] <= 0:
        raise MeasureError(f"{source}: no input-referred noise")
    return float(out[0] * into[0] / thermal_density(temperature))


def noise_figures(pin, probes, temperature):
    """Current noise density at the pin, its integral through the 500 Hz filter, and the pseudo-resistor check."""
    frequency = pin["scale"].real
    (density,) = need(pin, "in_density")
    if np.any(density <= 0):
        raise MeasureError("in_density: not positive")
    figures = {f"in_{label}_pa": 1e12 * density_at(frequency, density, at) for label, at in DENSITY_POINTS.items()}
    weight = 1 / (1 + (frequency / FILTER_CORNER) ** 2)
    figures["in_filter_na"] = 1e9 * math.sqrt(integrate(frequency, density ** 2 * weight))

    ratios = {node: noise_ratio(probe, f"{node}_out", f"{node}_in", temperature) for node, probe in probes.items()}
    for node, ratio in ratios.items():
        figures[f"{node}_noise_ratio"] = ratio
    figures["pseudo_noise_ratio"] = min(ratios.values())
    return figures


# FILTER BENCH
def filter_contributions(summary, instance):
    """Integrated output noise, in V, of every device of `instance` that the noise summary lists."""
    total = 0.0
    found = 0
    for line in summary.splitlines():
        match = re.match(r"^onoise_total_\w*?\.?(\S+?) = (\S+)$", line.strip())
        if not match or f".{instance}." not in f".{match[1]}" or match[1].endswith(("_thermal", "_1overf")):
            continue
        total += float(match[2]) ** 2
        found += 1
    return math.sqrt(total), found


def band_response_db(frequency, response, low, high):
    """Least and greatest response in dB from `low` to `high`, the band's edges interpolated."""
    inside = frequency[(frequency > low) & (frequency < high)]
    points = np.concatenate(([low], inside, [high]))
    values = np.array([abs(interpolate_log(frequency, response, f)) for f in points])
    if np.any(values <= 0):
        raise MeasureError("no response in the stopband")
    decibels = 20 * np.log10(values)
    return float(decibels.min()), float(decibels.max())


def string_voltage(vectors):
    """Largest inner node voltage of the filter resistor; an error if it is a false operating point."""
    string = [float(np.max(np.abs(values))) for name, values in vectors.items() if name.startswith("xfilter.")]
    if not string:
        raise MeasureError("no inner node of the filter resistor")
    highest = max(string)
    if highest > STRING_LIMIT:
        raise MeasureError(f"filter resistor node at {highest:g} V, a false operating point")
    return highest


def filter_figures(op, dc, ac, noise, summary, temperature):
    """DC gain, corner, stopband, offset, resistor operating point and output noise of the 500 Hz low-pass."""
    vdrv, vpin, idrv = (float(value[0]) for value in need(op, "vdrv", "vpin", "idrv"))
    if idrv == 0:
        raise MeasureError("no current in the filter resistor")
    resistance = (vdrv - vpin) / idrv
    # A false operating point of res_xhigh_po puts its inner nodes at hundreds of volts.
    string = [float(values[0]) for name, values in op.items() if name.startswith("xfilter.")]
    if not string:
        raise MeasureError("no inner node of the filter resistor")
    highest = max(abs(value) for value in string + [vdrv, vpin])

    dc_gain = float(need(dc, "dc_gain")[0][0])
    if not 0 < dc_gain <= 1.001:
        raise MeasureError(f"DC gain of {dc_gain:g} is no low-pass")
    frequency = ac["scale"].real
    transfer = need(ac, "vpin")[0] / need(ac, "vdrv")[0]
    response = np.abs(transfer)
    corner = math.exp(crossing(np.log(frequency), response, dc_gain / math.sqrt(2), rising=False, after=-math.inf))
    floor, worst = band_response_db(frequency, transfer, STOPBAND[0], STOPBAND[1])

    noise_frequency = noise["scale"].real
    (density,) = need(noise, "vn")
    total = math.sqrt(integrate(noise_frequency, density ** 2))
    above = noise_frequency >= NOISE_FROM_1HZ
    from_1hz = math.sqrt(integrate(noise_frequency[above], density[above] ** 2))
    # Check that the string makes the 4kT R of its resistance at the operating point.
    gain = np.interp(np.log(noise_frequency), np.log(frequency), response)
    expected = math.sqrt(thermal_density(temperature) * resistance * integrate(noise_frequency, gain ** 2))
    listed, count = filter_contributions(summary, "xfilter")
    if count == 0:
        raise MeasureError("the noise summary lists no device of the filter resistor")

    return {
        "dc_gain": dc_gain,
        "dc_loss_pct": 100 * (1 - dc_gain),
        "f_3db_hz": corner,
        "stopband_floor_db": floor,
        "stopband_max_db": worst,
        "r_op_kohm": 1e-3 * resistance,
        "string_max_v": highest,
        "out_offset_mv": 1e3 * (vpin - vdrv),
        "noise_uv": 1e6 * total,
        "noise_1hz_uv": 1e6 * from_1hz,
        "noise_resistor_uv": 1e6 * listed,
        "poly_noise_ratio": listed / expected,
    }


def band_settling(time, signal, settled, start, band):
    """Largest deviation of signal from settled after `start`, and the time from `start` until it stays within band."""
    after = time >= start
    deviation = signal[after] - settled
    worst = float(deviation[int(np.argmax(np.abs(deviation)))])
    outside = np.abs(deviation) > band
    if outside[-1]:
        raise MeasureError(f"output ends {1e3 * deviation[-1]:+.2f} mV from its settled value")
    last = np.nonzero(outside)[0]
    if len(last) == 0:
        return worst, 0.0
    # interpolate the last exit from the band
    i = last[-1]
    times = time[after]
    edge = math.copysign(band, deviation[i])
    return worst, times[i] + (edge - deviation[i]) * (times[i + 1] - times[i]) / (deviation[i + 1] - deviation[i]) - start


def enable_edge(time, enable):
    level = (float(np.max(enable)) + float(np.min(enable))) / 2
    return crossing(time, enable, level, rising=True)


def control_edge(time, control, rising, after=0.0, fraction=0.5):
    """Time at which a control crosses `fraction` of its own swing in the given direction."""
    low, high = float(np.min(control)), float(np.max(control))
    if high - low < CONTROL_SWING:
        raise MeasureError(f"a control stays between {low:.3f} V and {high:.3f} V")
    return crossing(time, control, low + fraction * (high - low), rising, after)


def glitch(vpin, start_level, settled):
    """Largest distance of vpin outside the band between start_level and settled, zero inside it."""
    low, high = min(start_level, settled), max(start_level, settled)
    return max(0.0, float(np.max(vpin - high)), float(np.max(low - vpin)))


def plate_figures(tran, start):
    """The open plate of the base capacitor through the wake-up.

    plate_move is the largest move of the plate, signed, from PD falling to PRE release, while the
    plate floats. plate_at_conn is the plate against IN as CONN starts to rise, before its gate conducts.
    """
    time = tran["scale"]
    pd, pre, conn, plate, vin = need(tran, "vpd", "vpre", "vconn", "vplate", "vin")
    bias_on = control_edge(time, pd, rising=False, after=start, fraction=PD_START)
    release = control_edge(time, pre, rising=False, after=bias_on)
    closing = control_edge(time, conn, rising=True, after=release, fraction=CONN_START)
    window = (time > bias_on) & (time < release)
    start_level = float(np.interp(bias_on, time, plate))
    moves = np.concatenate(([start_level], plate[window])) - start_level
    return {
        "plate_move_mv": 1e3 * float(moves[int(np.argmax(np.abs(moves)))]),
        "plate_at_conn_mv": 1e3 * float(np.interp(closing, time, plate - vin)),
    }


def filter_wake_figures(tran, reference, band=FILTER_WAKE_BAND):
    """Moves of the filter output after EN rises and after it falls, and the time until it stays within `band`
    of the reference macro's output.

    The wake-up runs from EN rising to EN falling, or to the end of the record. Each excursion is the
    largest distance from the output's value when EN changed. The power-down figure is only given
    when EN falls inside the record. The glitch counts only what lies outside the band between the
    power-down level and the settled level, over the whole record after EN rises, so that a part's
    own offset is not counted as a glitch.
    """
    time = tran["scale"]
    enable, vpin = need(tran, "ven", "vpin")
    settled = float(need(reference, "vpin")[0][0])
    level = (float(np.max(enable)) + float(np.min(enable))) / 2
    start = crossing(time, enable, level, rising=True)
    try:
        stop = crossing(time, enable, level, rising=False, after=start)
    except MeasureError:
        stop = None
    awake = (time >= start) & (time < stop) if stop is not None else time >= start
    if np.count_nonzero(awake) < 2:
        raise MeasureError("no samples between EN rising and EN falling")
    excursion, settle = band_settling(time[awake], vpin[awake], settled, start, band)

    at_start = float(np.interp(start, time, vpin))
    drive = float(need(reference, "vdrv")[0][0])
    if abs(at_start - drive) > FILTER_POWER_DOWN_LIMIT:
        raise MeasureError(f"output {at_start:.3f} V in power-down against a drive of {drive:.3f} V, a false operating point")
    figures = {
        "pin_excursion_mv": 1e3 * excursion,
        "wake_excursion_mv": 1e3 * float(np.max(np.abs(vpin[awake] - at_start))),
        "glitch_mv": 1e3 * glitch(vpin[time >= start], at_start, settled),
        "t_settle_us": 1e6 * settle,
        **plate_figures(tran, start),
    }
    if stop is not None:
        after = time >= stop
        if np.count_nonzero(after) < 2:
            raise MeasureError("no samples after EN falls")
        at_stop = float(np.interp(stop, time, vpin))
        figures["off_excursion_mv"] = 1e3 * float(np.max(np.abs(vpin[after] - at_stop)))
    return figures


def filter_wake_end_figures(tran, band=FILTER_WAKE_BAND):
    """The same, against the output's own mean over the end of the record.

    A mismatch sample needs its own settled value, because a second macro in the deck draws another
    mismatch. The record must outlast the relaxation of the gates, so the end value may move by at
    most FILTER_DRIFT_LIMIT of the band over the last FILTER_DRIFT_SPAN. With the gates' 15 to 29 ms
    that leaves the end within a quarter of the band of the final value.
    """
    time = tran["scale"]
    enable, vpin = need(tran, "ven", "vpin")
    string_voltage({name: values[:1] for name, values in tran.items()})
    end = time[-1]
    if end - time[0] < FILTER_DRIFT_SPAN + FILTER_END_WINDOW:
        raise MeasureError(f"record of {end - time[0]:g} s is too short for its end value")
    settled = mean_current(time, vpin, end - FILTER_END_WINDOW, end)
    drift = settled - mean_current(time, vpin, end - FILTER_DRIFT_SPAN - FILTER_END_WINDOW, end - FILTER_DRIFT_SPAN)
    if abs(drift) > FILTER_DRIFT_LIMIT * band:
        raise MeasureError(f"output still moves {1e3 * drift:+.2f} mV over the last {1e3 * FILTER_DRIFT_SPAN:g} ms")
    excursion, settle = band_settling(time, vpin, settled, enable_edge(time, enable), band)
    return {
        "pin_excursion_mv": 1e3 * excursion,
        "t_settle_us": 1e6 * settle,
        "end_drift_mv": 1e3 * drift,
        "vpin_end_v": settled,
    }


# SUPPLY REJECTION BENCH
SUPPLY_POINTS = {"100": 100.0, "1k": 1e3, "10k": 10e3}
SUPPLY_BAND = (10.0, 100e3)
RIPPLE_OUTPUT = 1e-3


def psrr_figures(op, ac):
    """Gain from the supply to the filter output, against ground and against half the supply.

    The ripple figures are the supply ripple that moves the output by 1 mV at the worst
    frequency of SUPPLY_BAND.
    """
    string_voltage(op)
    frequency = ac["scale"].real
    vdd, vpin, vin = need(ac, "vdd", "vpin", "vin")
    if np.any(vdd == 0):
        raise MeasureError("no AC on the supply")
    references = {"gnd": vpin / vdd, "half": (vpin - vdd / 2) / vdd}
    figures = {}
    for reference, gain in references.items():
        for label, at in SUPPLY_POINTS.items():
            figures[f"gain_{reference}_{label}"] = abs(interpolate_log(frequency, gain, at))
    figures["in_gain_10k"] = abs(interpolate_log(frequency, vin / vdd, 10e3))
    low, high = SUPPLY_BAND
    inside = frequency[(frequency > low) & (frequency < high)]
    points = np.concatenate(([low], inside, [high]))
    for reference, gain in references.items():
        worst = max(abs(interpolate_log(frequency, gain, f)) for f in points)
        if worst == 0:
            raise MeasureError("the output does not follow the supply at all")
        figures[f"ripple_{reference}_mv"] = 1e3 * RIPPLE_OUTPUT / worst
    return figures


# COMMAND LINE
def run(bench, folder, args):
    folder = Path(folder)
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench {bench}")
    return BENCHES[bench](folder, args)


BENCHES = {
    "zs": lambda folder, args: zs_figures(read_wrdata(folder / "zs_ac.dat"), read_wrdata(folder / "zs_op.dat")),
    "large": lambda folder, args: large_figures(read_wrdata(folder / "large_ac.dat"), read_wrdata(folder / "large_tran.dat"),
                                                args.frequency, args.periods),
    "power": lambda folder, args: power_figures(read_wrdata(folder / "power_tran.dat"), args.vdd, args.start, args.periods, args.clock),
    "pd": lambda folder, args: pd_figures(read_wrdata(folder / "pd_tran.dat"), args.start, args.periods, args.clock),
    "wake": lambda folder, args: wake_figures(read_wrdata(folder / "wake_tran.dat"), read_wrdata(folder / "wake_ref.dat"), args.vdd),
    "wake_mc": lambda folder, args: wake_mc_figures(read_wrdata(folder / "wake_mc_tran.dat"), args.vdd),
    "wake_live": lambda folder, args: wake_live_figures(read_wrdata(folder / "wake_live.dat"), read_wrdata(folder / "wake_ref.dat"),
                                                        args.window),
    "supply": lambda folder, args: supply_figures(read_wrdata(folder / "supply_tran.dat"), read_wrdata(folder / "supply_ref.dat")),
    "function": lambda folder, args: function_figures(read_wrdata(folder / "function_tran.dat"), args.frequency, args.periods),
    "noise": lambda folder, args: noise_figures(read_wrdata(folder / "noise_pin.dat"),
                                                {node: read_wrdata(folder / f"noise_{node}.dat") for node in ("bpq", "cpq", "cnq")},
                                                args.temp),
    "filter_wake": lambda folder, args: filter_wake_figures(read_wrdata(folder / "filter_wake_tran.dat"),
                                                            read_wrdata(folder / "filter_wake_ref.dat")),
    "filter_wake_end": lambda folder, args: filter_wake_end_figures(read_wrdata(folder / "filter_wake_tran.dat")),
    "psrr": lambda folder, args: psrr_figures(read_wrdata(folder / "psrr_op.dat"), read_wrdata(folder / "psrr_ac.dat")),
    "filter": lambda folder, args: filter_figures(read_wrdata(folder / "filter_op.dat"), read_wrdata(folder / "filter_dc.dat"),
                                                  read_wrdata(folder / "filter_ac.dat"), read_wrdata(folder / "filter_noise.dat"),
                                                  read_text(folder / "filter_noise_sum.txt"), args.temp),
}


def read_text(path):
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of one bench run.")
    parser.add_argument("bench", choices=tuple(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--frequency", type=float, default=5e3)
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--clock", type=float, default=32768.0)
    parser.add_argument("--window", type=float, default=100e-6)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    args = parser.parse_args(argv)
    if args.bench in ("power", "wake", "wake_mc") and not math.isfinite(args.vdd):
        parser.error("needs --vdd or SIGNOFF_VDD")
    if args.bench in ("noise", "filter") and not math.isfinite(args.temp):
        parser.error("needs --temp or SIGNOFF_TEMP")

    try:
        figures = run(args.bench, args.dir, args)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure {args.bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
