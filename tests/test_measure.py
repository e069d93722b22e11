import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cmult import measure

CASES = Path(__file__).parent / "cases"


def simulate(tmp_path, case, **params):
    """Run a case deck in tmp_path, with .param values replaced, and return the folder."""
    text = (CASES / case).read_text()
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=[^\s]+", f"{name}={value}", text)
        assert count == 1, f"{case} has no single .param {name}"
    deck = tmp_path / case
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    return tmp_path


def args(**values):
    defaults = dict(frequency=5e3, periods=4, start=0.0, clock=32768.0, vdd=1.8, window=100e-6, temp=27.0)
    defaults.update(values)
    return type("Args", (), defaults)


# ZS
def network_q(frequency, c=20e-12, gm=10e-6, cpar=2e-12, m=20, rp=1e9):
    """|Q| of the ideal network, computed from its admittance."""
    s = 2j * math.pi * frequency
    y_in = gm + s * cpar
    branch = 1 / (1 / (s * c) + 1 / y_in)
    y = branch * (1 + m * gm / y_in) + 1 / rp
    z = 1 / y
    return abs(z.imag / z.real), 1 / (2 * math.pi * frequency * abs(z)) / c


def test_zs_figures_match_network(tmp_path):
    figures = measure.run("zs", simulate(tmp_path, "zs_network.sp"), args())
    q_band = min(network_q(f)[0] for f in (1e3, 5e3))
    assert figures["k_2k"] == pytest.approx(network_q(2e3)[1], rel=1e-3)
    assert figures["q_min_band"] == pytest.approx(q_band, rel=1e-3)
    assert figures["q_min_wide"] == pytest.approx(network_q(7e3)[0], rel=1e-3)
    assert figures["gm_in_us"] == pytest.approx(10, rel=1e-3)
    assert figures["cpar_in_pf"] == pytest.approx(2, rel=1e-2)
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-3)


def test_zs_least_q_at_low_edge(tmp_path):
    # a low Rp makes the low end of the band the worst
    figures = measure.run("zs", simulate(tmp_path, "zs_network.sp", rp="5meg"), args())
    low, high = network_q(1e3, rp=5e6)[0], network_q(5e3, rp=5e6)[0]
    assert low < high
    assert figures["q_min_band"] == pytest.approx(low, rel=1e-3)


def test_zs_peaking_of_negative_resistance(tmp_path):
    # only a pin resistance below -5 kOhm lifts the driven pin above the source
    folder = simulate(tmp_path, "zs_network.sp", rp="-20k")
    figures = measure.run("zs", folder, args())
    frequencies = [10 ** (k / 200) for k in range(0, 1601)]
    worst = 0.0
    for f in frequencies:
        s_ = 2j * math.pi * f
        y_in = 10e-6 + s_ * 2e-12
        z = 1 / (1 / (1 / (s_ * 20e-12) + 1 / y_in) * (1 + 20 * 10e-6 / y_in) - 1 / 20e3)
        worst = max(worst, abs(z / (z + 10e3)))
    assert figures["peaking_db"] > 3
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(worst), abs=0.05)


@pytest.mark.parametrize("offsets, expected", [
    (("0.3m", "-0.7m", "0.1m"), 0.7),
    (("-0.7m", "0.3m", "0.1m"), 0.7),
    (("0.1m", "0.3m", "0.9m"), 0.9),
])
def test_zs_qfg_offset_largest_of_three(tmp_path, offsets, expected):
    folder = simulate(tmp_path, "zs_network.sp", obp=offsets[0], ocp=offsets[1], ocn=offsets[2])
    assert measure.run("zs", folder, args())["qfg_offset_mv"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("current", [100e-9, -250e-9])
def test_zs_pin_offset_current_and_sign(tmp_path, current):
    folder = simulate(tmp_path, "zs_network.sp", ioff=f"{current:g}", rp="1t")
    figures = measure.run("zs", folder, args())
    assert figures["pin_offset_na"] == pytest.approx(1e9 * current, rel=1e-3)
    assert figures["pin_offset_abs_na"] == pytest.approx(abs(1e9 * current), rel=1e-3)


@pytest.mark.parametrize("current, expected", [("200n", 0.0), ("201n", 0.5), ("198n", -1.0)])
def test_zs_bench_reference_error(tmp_path, current, expected):
    folder = simulate(tmp_path, "zs_network.sp", iref=current)
    assert measure.run("zs", folder, args())["iref_error_pct"] == pytest.approx(expected, abs=1e-6)


# LARGE
def test_large_thd_and_k_drift_of_cubic_conductance(tmp_path):
    figures = measure.run("large", simulate(tmp_path, "large_network.sp"), args())
    w, amplitude, g3 = 2 * math.pi * 5e3, 0.4, 2e-5
    first = complex(0.75 * g3 * amplitude ** 3, w * 420e-12 * amplitude)
    third = 0.25 * g3 * amplitude ** 3
    assert figures["thd_pct"] == pytest.approx(100 * third / abs(first), rel=1e-2)
    assert figures["k_small"] == pytest.approx(21, rel=1e-3)
    assert figures["k_dev_pct"] == pytest.approx(100 * (abs(first) / (w * 420e-12 * amplitude) - 1), rel=1e-2)


def test_large_linear_capacitor_has_no_distortion(tmp_path):
    figures = measure.run("large", simulate(tmp_path, "large_network.sp", g3="0"), args())
    assert figures["thd_pct"] < 0.01
    assert figures["k_dev_pct"] < 0.01


# POWER AND POWER-DOWN
def test_power_mean_over_whole_periods(tmp_path):
    folder = simulate(tmp_path, "supply_network.sp")
    shutil.copy(folder / "supply_tran.dat", folder / "power_tran.dat")
    figures = measure.run("power", folder, args(start=30e-6, periods=4, vdd=1.8))
    # 5 uA plus a quarter of 20 uA on VDD, 10 uA on VDDO
    assert figures["p_uw"] == pytest.approx(1.8 * 20, rel=1e-3)
    assert figures["i_array_ua"] == pytest.approx(10, rel=1e-3)


def test_pd_total_and_sequencer_share(tmp_path):
    folder = simulate(tmp_path, "supply_network.sp", base="20n", ripple="80n")
    shutil.copy(folder / "supply_tran.dat", folder / "pd_tran.dat")
    figures = measure.run("pd", folder, args(start=30e-6, periods=4))
    assert figures["i_vdd_na"] == pytest.approx(20 + 20 + 40, rel=1e-3)
    assert figures["i_seq_na"] == pytest.approx(0.2 + 0.2, rel=1e-3)


def test_power_window_past_the_record_fails(tmp_path):
    folder = simulate(tmp_path, "supply_network.sp")
    shutil.copy(folder / "supply_tran.dat", folder / "power_tran.dat")
    with pytest.raises(measure.MeasureError):
        measure.run("power", folder, args(start=30e-6, periods=8))


# WAKE
@pytest.mark.parametrize("tau_p, tau_n", [("10u", "20u"), ("20u", "10u")])
def test_wake_takes_the_slower_half(tmp_path, tau_p, tau_n):
    figures = measure.run("wake", simulate(tmp_path, "wake_network.sp", tau_p=tau_p, tau_n=tau_n), args())
    assert figures["t_wake_us"] == pytest.approx(20 * math.log(20), rel=1e-2)
    assert figures["t_pre_us"] == pytest.approx(30, abs=0.05)
    assert figures["in_error_mv"] == pytest.approx(10, rel=1e-2)


@pytest.mark.parametrize("half", ["final_p", "final_n"])
def test_wake_six_percent_off_is_not_settled(tmp_path, half):
    folder = simulate(tmp_path, "wake_network.sp", **{half: "1.06"})
    with pytest.raises(measure.MeasureError, match="settled"):
        measure.run("wake", folder, args())


def test_wake_ignores_nanosecond_spike(tmp_path):
    figures = measure.run("wake", simulate(tmp_path, "wake_network.sp", spike="0.5"), args())
    assert figures["t_wake_us"] == pytest.approx(20 * math.log(20), rel=1e-2)


def test_wake_four_percent_off_is_settled(tmp_path):
    figures = measure.run("wake", simulate(tmp_path, "wake_network.sp", final_n="1.04"), args())
    assert figures["t_wake_us"] < 20 * math.log(20)


@pytest.mark.parametrize("offsets", [("0.01", "0.03"), ("-0.03", "0.01")])
def test_wake_live_takes_the_worse_half(tmp_path, offsets):
    folder = simulate(tmp_path, "live_network.sp", off_p=offsets[0], off_n=offsets[1])
    assert measure.run("wake_live", folder, args(window=100e-6))["live_error_pct"] == pytest.approx(3, rel=1e-3)


# WAKE AGAINST ITS OWN SETTLED STATE
@pytest.mark.parametrize("excess_p, excess_n", [("0.08", "-0.03"), ("-0.03", "0.08")])
def test_wake_mc_judges_each_half_against_its_own_tail(tmp_path, excess_p, excess_n):
    # the record ends 0.15% above the settled value of the half that starts 8% high
    folder = simulate(tmp_path, "wake_mc_network.sp", excess_p=excess_p, excess_n=excess_n)
    figures = measure.run("wake_mc", folder, args())
    assert figures["ip_settled_ua"] == pytest.approx(4.8, rel=1e-4)
    assert figures["in_settled_ua"] == pytest.approx(4.9, rel=1e-4)
    assert figures["t_wake_us"] == pytest.approx(10e3 * math.log(0.08 / 0.05), rel=1e-2)
    assert figures["in_error_mv"] == pytest.approx(2 * math.exp(-30e-6 / 10e-3), rel=1e-3)
    assert figures["frozen_error_pct"] == pytest.approx(8 * math.exp(-75e-6 / 10e-3), rel=1e-3)


def test_wake_mc_unsettled_record_fails(tmp_path):
    folder = simulate(tmp_path, "wake_mc_network.sp", tau_slow="100m")
    with pytest.raises(measure.MeasureError, match="settled value"):
        measure.run("wake_mc", folder, args())


def test_wake_mc_growing_tail_fails(tmp_path):
    folder = simulate(tmp_path, "wake_mc_network.sp", tau_slow="-100m")
    with pytest.raises(measure.MeasureError, match="decaying tail"):
        measure.run("wake_mc", folder, args())


def test_wake_mc_sequencer_leaving_the_run_state_fails(tmp_path):
    folder = simulate(tmp_path, "wake_mc_network.sp", pre_again="20m")
    with pytest.raises(measure.MeasureError, match="PRE is high again"):
        measure.run("wake_mc", folder, args())


# SUPPLY STEP
@pytest.mark.parametrize("tau_p, tau_n", [("5m", "2m"), ("2m", "5m")])
def test_supply_falling_step_of_the_slower_half(tmp_path, tau_p, tau_n):
    folder = simulate(tmp_path, "supply_step_network.sp", tau_p=tau_p, tau_n=tau_n)
    figures = measure.run("supply", folder, args())
    assert figures["t_fall_ms"] == pytest.approx(5 * math.log(10), rel=1e-2)
    assert figures["t_rise_ms"] == pytest.approx(3 * math.log(10), rel=1e-2)
    assert figures["t_recover_ms"] == pytest.approx(figures["t_fall_ms"], rel=1e-9)
    assert figures["step_error_pct"] == pytest.approx(50, rel=1e-2)


def test_supply_rising_step_slower(tmp_path):
    folder = simulate(tmp_path, "supply_step_network.sp", tau_p="2m", tau_rise="8m")
    figures = measure.run("supply", folder, args())
    assert figures["t_rise_ms"] == pytest.approx(8 * math.log(10), rel=1e-2)
    assert figures["t_recover_ms"] == pytest.approx(figures["t_rise_ms"], rel=1e-9)


def test_supply_not_recovered_fails(tmp_path):
    folder = simulate(tmp_path, "supply_step_network.sp", tau_rise="100m")
    with pytest.raises(measure.MeasureError, match="settled"):
        measure.run("supply", folder, args())


def test_supply_without_its_settled_state_fails(tmp_path):
    folder = simulate(tmp_path, "supply_step_network.sp", vref="1.7")
    with pytest.raises(measure.MeasureError, match="no settled state at 1.8 V"):
        measure.run("supply", folder, args())


def test_supply_stepping_one_way_fails(tmp_path):
    folder = simulate(tmp_path, "supply_step_network.sp")
    data = folder / "supply_tran.dat"
    lines = data.read_text().splitlines()
    # cut the record before the rising step
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < 20e-3]
    data.write_text("\n".join(kept) + "\n")
    with pytest.raises(measure.MeasureError, match="never steps up"):
        measure.run("supply", folder, args())


def test_supply_missing_supply_vector_fails(tmp_path):
    folder = simulate(tmp_path, "supply_step_network.sp")
    data = folder / "supply_tran.dat"
    lines = [" ".join(line.split()[:1] + line.split()[2:]) for line in data.read_text().splitlines()]
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="missing vector vdd"):
        measure.run("supply", folder, args())


# FUNCTION
def test_function_k_of_ideal_capacitor(tmp_path):
    figures = measure.run("function", simulate(tmp_path, "function_network.sp"), args(frequency=2e3, periods=2))
    assert figures["k_tran"] == pytest.approx(21, rel=1e-3)


def test_function_k_scales_with_load(tmp_path):
    folder = simulate(tmp_path, "function_network.sp", ceq="210p")
    assert measure.run("function", folder, args(frequency=2e3, periods=2))["k_tran"] == pytest.approx(10.5, rel=1e-3)


# NOISE
def thermal_current(resistance, temperature=27):
    return math.sqrt(4 * 1.380649e-23 * (temperature + 273.15) / resistance)


def test_noise_of_resistor_at_the_pin(tmp_path):
    figures = measure.run("noise", simulate(tmp_path, "noise_network.sp"), args(temp=27))
    density = thermal_current(1e6)
    band = math.sqrt(500 * (math.atan(100e3 / 500) - math.atan(10 / 500)))
    for name in ("in_10_pa", "in_1k_pa", "in_100k_pa"):
        assert figures[name] == pytest.approx(1e12 * density, rel=1e-3)
    assert figures["in_filter_na"] == pytest.approx(1e9 * density * band, rel=1e-2)
    for name in ("bpq_noise_ratio", "cpq_noise_ratio", "cnq_noise_ratio", "pseudo_noise_ratio"):
        assert figures[name] == pytest.approx(1, rel=1e-3)


def test_noise_density_scales_with_resistance(tmp_path):
    figures = measure.run("noise", simulate(tmp_path, "noise_network.sp", rpin="4meg"), args(temp=27))
    assert figures["in_1k_pa"] == pytest.approx(1e12 * thermal_current(4e6), rel=1e-3)


def probe(ratio, temperature=27):
    """A noise run of a node whose noise power is `ratio` times 4kT Re(Z), with Z = 100 MOhm."""
    impedance = 1e8
    out = math.sqrt(ratio * 4 * 1.380649e-23 * (temperature + 273.15) * impedance)
    return {"scale": np.array([0.1, 1.0]), "out": np.array([out, out]), "in": np.array([out / impedance] * 2)}


@pytest.mark.parametrize("ratios", [(0.5, 0.9, 0.8), (0.9, 0.8, 0.5)])
def test_noise_takes_the_quietest_node(ratios):
    pin = {"scale": np.array([10.0, 1e5]), "in_density": np.array([1e-12, 1e-12])}
    probes = {}
    for node, ratio in zip(("bpq", "cpq", "cnq"), ratios):
        data = probe(ratio)
        probes[node] = {"scale": data["scale"], f"{node}_out": data["out"], f"{node}_in": data["in"]}
    figures = measure.noise_figures(pin, probes, 27)
    assert figures["pseudo_noise_ratio"] == pytest.approx(0.5, rel=1e-6)
    assert figures["bpq_noise_ratio"] == pytest.approx(ratios[0], rel=1e-6)


def test_noise_needs_a_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(SystemExit):
        measure.main(["noise", "--dir", str(tmp_path)])


# FILTER
def test_filter_of_ideal_network(tmp_path):
    figures = measure.run("filter", simulate(tmp_path, "filter_network.sp"), args(temp=27))
    assert figures["dc_gain"] == pytest.approx(1, abs=1e-6)
    assert figures["f_3db_hz"] == pytest.approx(500, rel=2e-3)
    assert figures["r_op_kohm"] == pytest.approx(1000, rel=1e-4)
    assert figures["out_offset_mv"] == pytest.approx(-10, rel=1e-4)
    # kT/C over 0.1 Hz to 100 kHz, all of it from the resistor
    kt_c = math.sqrt(1.380649e-23 * 300.15 / 318.31e-12)
    assert figures["noise_uv"] == pytest.approx(1e6 * kt_c * math.sqrt(2 / math.pi * math.atan(100e3 / 500)), rel=1e-2)
    assert figures["noise_1hz_uv"] < figures["noise_uv"]
    assert figures["noise_resistor_uv"] == pytest.approx(figures["noise_uv"], rel=1e-2)
    assert figures["poly_noise_ratio"] == pytest.approx(1, rel=1e-2)


def test_filter_corner_and_offset_sign(tmp_path):
    figures = measure.run("filter", simulate(tmp_path, "filter_network.sp", r="2meg", ioff="-10n"), args(temp=27))
    assert figures["f_3db_hz"] == pytest.approx(250, rel=2e-3)
    assert figures["out_offset_mv"] == pytest.approx(20, rel=1e-4)


def test_filter_dc_loss_and_corner_against_dc_gain(tmp_path):
    # 50 MOhm at the output: gain 50/51 at DC, and the pole moves to 1/(2 pi C (R || Rp))
    figures = measure.run("filter", simulate(tmp_path, "filter_network.sp", rp="50meg"), args(temp=27))
    assert figures["dc_gain"] == pytest.approx(50 / 51, rel=1e-6)
    assert figures["dc_loss_pct"] == pytest.approx(100 / 51, rel=1e-4)
    assert figures["f_3db_hz"] == pytest.approx(500 * 51 / 50, rel=2e-3)


def test_filter_stopband_floor_of_a_zero(tmp_path):
    # 5 kOhm in series with the capacitor: the response falls to Rz / (R + Rz)
    figures = measure.run("filter", simulate(tmp_path, "filter_network.sp", rz="5k"), args(temp=27))

    def response_db(f):
        z = 5e3 + 1 / (2j * math.pi * f * 318.31e-12)
        return 20 * math.log10(abs(z / (1e6 + z)))

    assert response_db(1e6) < response_db(100e3)
    assert figures["stopband_floor_db"] == pytest.approx(response_db(1e6), abs=0.02)
    assert figures["stopband_max_db"] == pytest.approx(response_db(100e3), abs=0.02)


def test_filter_without_stopband_fails(tmp_path):
    folder = simulate(tmp_path, "filter_network.sp")
    data = folder / "filter_ac.dat"
    lines = data.read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= 200e3]
    data.write_text("\n".join(kept) + "\n")
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.run("filter", folder, args(temp=27))


def test_filter_missing_dc_gain_fails(tmp_path):
    folder = simulate(tmp_path, "filter_network.sp")
    (folder / "filter_dc.dat").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.run("filter", folder, args(temp=27))


def test_filter_without_resistor_noise_listed_fails(tmp_path):
    folder = simulate(tmp_path, "filter_network.sp")
    summary = folder / "filter_noise_sum.txt"
    summary.write_text("\n".join(line for line in summary.read_text().splitlines() if "xfilter" not in line) + "\n")
    with pytest.raises(measure.MeasureError, match="lists no device"):
        measure.run("filter", folder, args(temp=27))


def test_filter_missing_summary_fails(tmp_path):
    folder = simulate(tmp_path, "filter_network.sp")
    (folder / "filter_noise_sum.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.run("filter", folder, args(temp=27))


def kicked_rc(kick, band=1e-3, tau=318.31e-6, resistance=1e6, width=10e-6, delay=10e-6):
    """Peak of the output after the pulse, and the time from EN until it stays within band."""
    peak = kick * resistance * (1 - math.exp(-width / tau))
    return peak, delay + width + tau * math.log(abs(peak) / band)


@pytest.mark.parametrize("kick, offkick", [("3u", "-1.5u"), ("-1.5u", "3u")])
def test_filter_wake_of_kicked_rc(tmp_path, kick, offkick):
    figures = measure.run("filter_wake", simulate(tmp_path, "filter_wake_network.sp", kick=kick, offkick=offkick), args())
    peak, settle = kicked_rc(float(kick[:-1]) * 1e-6)
    off_peak, _ = kicked_rc(float(offkick[:-1]) * 1e-6)
    assert figures["pin_excursion_mv"] == pytest.approx(1e3 * peak, rel=1e-2)
    assert figures["wake_excursion_mv"] == pytest.approx(1e3 * abs(peak), rel=1e-2)
    assert figures["off_excursion_mv"] == pytest.approx(1e3 * abs(off_peak), rel=1e-2)
    assert figures["t_settle_us"] == pytest.approx(1e6 * settle, rel=1e-2)


def test_filter_wake_without_power_down_gives_no_off_figure(tmp_path):
    figures = measure.run("filter_wake", simulate(tmp_path, "filter_wake_network.sp", off="10m"), args())
    peak, _ = kicked_rc(3e-6)
    assert figures["wake_excursion_mv"] == pytest.approx(1e3 * peak, rel=1e-2)
    assert "off_excursion_mv" not in figures


def slow_driver(t, slow, tau_slow=5e-3, tau=318.31e-6):
    """Output deviation from 0.9 V behind the RC when the driver relaxes from 0.9 V + slow, from its DC point."""
    lead = slow * tau_slow / (tau_slow - tau)
    return lead * math.exp(-t / tau_slow) - (lead - slow) * math.exp(-t / tau)


@pytest.mark.parametrize("slow", [4e-3, -4e-3])
def test_filter_wake_end_settles_on_the_slow_tail(tmp_path, slow):
    folder = simulate(tmp_path, "filter_wake_end_network.sp", slow=slow)
    figures = measure.run("filter_wake_end", folder, args())
    # the end value is the mean over the last millisecond, 1.4 uV off 0.9 V
    end = sum(slow_driver(39e-3 + k * 1e-5, slow) for k in range(101)) / 101
    lead = slow * 5e-3 / (5e-3 - 318.31e-6)
    exit_time = 5e-3 * math.log(abs(lead) / (1e-3 + math.copysign(end, slow)))
    assert figures["t_settle_us"] == pytest.approx(1e6 * (exit_time - 50e-6), rel=1e-2)
    assert figures["vpin_end_v"] == pytest.approx(0.9 + end, abs=1e-6)
    peak, _ = kicked_rc(3e-6)
    assert figures["pin_excursion_mv"] == pytest.approx(1e3 * (peak + slow_driver(70e-6, slow) - end), rel=1e-2)
    assert abs(figures["end_drift_mv"]) < 0.02


def test_filter_wake_end_still_moving_fails(tmp_path):
    folder = simulate(tmp_path, "filter_wake_end_network.sp", tau_slow="50m")
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.run("filter_wake_end", folder, args())


def test_filter_wake_end_needs_no_reference(tmp_path):
    folder = simulate(tmp_path, "filter_wake_end_network.sp", slow="0")
    assert not (folder / "filter_wake_ref.dat").exists()
    peak, settle = kicked_rc(3e-6)
    assert measure.run("filter_wake_end", folder, args())["t_settle_us"] == pytest.approx(1e6 * settle, rel=1e-2)


def test_filter_wake_false_operating_point_fails(tmp_path):
    folder = simulate(tmp_path, "filter_wake_network.sp", kick="3u")
    reference = folder / "filter_wake_ref.dat"
    lines = reference.read_text().splitlines()
    # a power-down output 0.2 V from the drive, as the string's false operating point gives
    words = lines[1].split()
    lines[1] = " ".join(words[:2] + [f"{float(words[2]) + 0.2:.10e}"])
    reference.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="false operating point"):
        measure.run("filter_wake", folder, args())


def test_filter_wake_unsettled_fails(tmp_path):
    folder = simulate(tmp_path, "filter_wake_network.sp", kick="1m")
    with pytest.raises(measure.MeasureError, match="ends"):
        measure.run("filter_wake", folder, args())


def kicked_offset_rc(kick, offset, resistance=1e6, tau=318.31e-6):
    """Output of the kicked network with an offset current from EN rising at 50 us, on a fine grid to 3 ms."""
    t = np.linspace(50e-6, 3e-3, 300001)
    settling = offset * resistance * (1 - np.exp(-(t - 50e-6) / tau))
    during = (t > 60e-6) & (t <= 70e-6)
    after = t > 70e-6
    pulse = np.zeros_like(t)
    pulse[during] = kick * resistance * (1 - np.exp(-(t[during] - 60e-6) / tau))
    pulse[after] = kick * resistance * (1 - math.exp(-10e-6 / tau)) * np.exp(-(t[after] - 70e-6) / tau)
    return 0.9 + settling + pulse


@pytest.mark.parametrize("kick, offset", [("3u", "5n"), ("3u", "-5n"), ("-1.5u", "5n"), ("-1.5u", "-5n")])
def test_filter_wake_glitch_counts_only_what_leaves_the_band(tmp_path, kick, offset):
    folder = simulate(tmp_path, "filter_wake_network.sp", kick=kick, offset=offset, off="10m")
    figures = measure.run("filter_wake", folder, args())
    vpin = kicked_offset_rc(float(kick[:-1]) * 1e-6, float(offset[:-1]) * 1e-9)
    settled = 0.9 + float(offset[:-1]) * 1e-3
    expected = max(np.max(vpin) - max(0.9, settled), min(0.9, settled) - np.min(vpin))
    assert figures["glitch_mv"] == pytest.approx(1e3 * expected, rel=1e-2)
    assert figures["wake_excursion_mv"] >= figures["glitch_mv"]


def test_filter_wake_glitch_inside_the_band_is_zero(tmp_path):
    # 50 mV of offset and a kick of about 15 mV that stays below the settled level
    folder = simulate(tmp_path, "filter_wake_network.sp", kick="0.5u", offset="50n", off="10m")
    figures = measure.run("filter_wake", folder, args())
    assert figures["glitch_mv"] == 0
    assert figures["wake_excursion_mv"] == pytest.approx(50, rel=1e-2)


def test_filter_wake_glitch_after_power_down(tmp_path):
    # no offset, so the band is one level, and the pulse after EN falls is the larger
    folder = simulate(tmp_path, "filter_wake_network.sp", kick="0.5u", offkick="-2u")
    off_peak, _ = kicked_rc(-2e-6)
    assert measure.run("filter_wake", folder, args())["glitch_mv"] == pytest.approx(1e3 * abs(off_peak), rel=1e-2)


@pytest.mark.parametrize("dip, gap", [("22m", "3m"), ("-4m", "-1.5m")])
def test_filter_wake_plate_figures(tmp_path, dip, gap):
    figures = measure.run("filter_wake", simulate(tmp_path, "filter_wake_network.sp", dip=dip, gap=gap), args())
    assert figures["plate_move_mv"] == pytest.approx(-float(dip[:-1]), abs=1e-3)
    assert figures["plate_at_conn_mv"] == pytest.approx(float(gap[:-1]), abs=1e-3)


def test_filter_wake_without_plate_fails(tmp_path):
    folder = simulate(tmp_path, "filter_wake_network.sp")
    data = folder / "filter_wake_tran.dat"
    rows = [line.split() for line in data.read_text().splitlines()]
    column = rows[0].index("vplate")
    data.write_text("\n".join(" ".join(row[:column] + row[column + 1:]) for row in rows) + "\n")
    with pytest.raises(measure.MeasureError, match="missing vector vplate"):
        measure.run("filter_wake", folder, args())


def test_filter_wake_gates_never_closing_fails(tmp_path):
    folder = simulate(tmp_path, "filter_wake_network.sp")
    data = folder / "filter_wake_tran.dat"
    rows = [line.split() for line in data.read_text().splitlines()]
    column = rows[0].index("vconn")
    for row in rows[1:]:
        row[column] = "0"
    data.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(measure.MeasureError, match="a control stays"):
        measure.run("filter_wake", folder, args())


def test_filter_wake_end_false_operating_point_fails(tmp_path):
    folder = simulate(tmp_path, "filter_wake_end_network.sp")
    data = folder / "filter_wake_tran.dat"
    lines = data.read_text().splitlines()
    fields = lines[1].split()
    lines[1] = " ".join(fields[:-1] + ["4.5e+02"])
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="false operating point"):
        measure.run("filter_wake_end", folder, args())


# SUPPLY REJECTION
def high_pass(follow, f, corner=500.0):
    """Output over supply for a capacitor referred to a node at follow times VDD, behind the low-pass."""
    x = 1j * f / corner
    return follow * x / (1 + x)


@pytest.mark.parametrize("follow", [0.4, -0.4])
def test_psrr_of_referred_capacitor(tmp_path, follow):
    figures = measure.run("psrr", simulate(tmp_path, "psrr_network.sp", follow=follow), args())
    for label, f in (("100", 100), ("1k", 1e3), ("10k", 10e3)):
        assert figures[f"gain_gnd_{label}"] == pytest.approx(abs(high_pass(follow, f)), rel=1e-3)
        assert figures[f"gain_half_{label}"] == pytest.approx(abs(high_pass(follow, f) - 0.5), rel=1e-3)
    assert figures["in_gain_10k"] == pytest.approx(0.4, rel=1e-6)
    assert figures["ripple_gnd_mv"] == pytest.approx(1 / abs(high_pass(follow, 100e3)), rel=1e-3)
    # against half the supply the worst is at 10 Hz when IN follows VDD, at 100 kHz when it follows -VDD
    worst = max(abs(high_pass(follow, 10) - 0.5), abs(high_pass(follow, 100e3) - 0.5))
    assert figures["ripple_half_mv"] == pytest.approx(1 / worst, rel=1e-3)


def test_psrr_missing_input_node_fails(tmp_path):
    folder = simulate(tmp_path, "psrr_network.sp")
    data = folder / "psrr_ac.dat"
    lines = [" ".join(line.split()[:-2]) for line in data.read_text().splitlines()]
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="missing vector vin"):
        measure.run("psrr", folder, args())


def test_psrr_false_operating_point_fails(tmp_path):
    folder = simulate(tmp_path, "psrr_network.sp")
    (folder / "psrr_op.dat").write_text("xfilter.mid xfilter.mid\n-9.3e+04 -9.3e+04\n")
    with pytest.raises(measure.MeasureError, match="false operating point"):
        measure.run("psrr", folder, args())


# BROKEN INPUTS
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.run("zs", tmp_path, args())


def test_garbled_file_fails(tmp_path):
    folder = simulate(tmp_path, "function_network.sp")
    data = folder / "function_tran.dat"
    lines = data.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.run("function", folder, args(frequency=2e3, periods=2))


def test_missing_vector_fails(tmp_path):
    folder = simulate(tmp_path, "function_network.sp")
    data = folder / "function_tran.dat"
    lines = [" ".join(line.split()[:-1]) for line in data.read_text().splitlines()]
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="missing vector irep"):
        measure.run("function", folder, args(frequency=2e3, periods=2))


def test_command_line_exits_non_zero_on_missing_data(tmp_path, capsys):
    assert measure.main(["zs", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
