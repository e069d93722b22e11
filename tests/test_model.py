import math

import numpy as np
import pytest

from cmult.measure import MeasureError, read_wrdata
from model import zs
from model.zs import Parameters

NOMINAL = Parameters(gm_in=10e-6, c_par_in=2e-12, c_base=20e-12, m=20, r_p=50e6)
SWEEP = 10 ** (np.arange(0, 401) / 50)  # 1 Hz to 100 MHz, 50 points a decade


def write_wrdata(path, frequency, **vectors):
    """A wrdata file as ngspice writes it with wr_vecnames and wr_singlescale, complex as two columns."""
    names, columns = ["frequency"], [frequency]
    for name, values in vectors.items():
        values = np.asarray(values, dtype=complex)
        names += [name, name]
        columns += [values.real, values.imag]
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    return path


# EQUATIONS
@pytest.mark.parametrize("frequency", [100, 2e3, 50e3, 3e6])
def test_ideal_mirror_is_scaled_capacitor_and_resistor(frequency):
    p = Parameters(gm_in=10e-6, c_par_in=0.0, c_base=20e-12, m=20, r_p=math.inf)
    s = 2j * math.pi * frequency
    assert zs.pin_impedance(s, p) == pytest.approx((1 / 21) * (1 / (s * 20e-12) + 1 / 10e-6), rel=1e-12)


@pytest.mark.parametrize("frequency", [1, 30, 2e3, 70e3, 5e6, 50e6])
def test_admittance_form_matches_polynomial_form(frequency):
    p, s = NOMINAL, 2j * math.pi * frequency
    c, cp, gm, m, rp = p.c_base, p.c_par_in, p.gm_in, p.m, p.r_p
    polynomial = rp * (gm + s * (c + cp)) / (s * s * rp * c * cp + s * ((c + cp) + rp * c * (1 + m) * gm) + gm)
    assert zs.pin_impedance(s, p) == pytest.approx(polynomial, rel=1e-9)


def test_zero_and_poles_by_hand():
    # zero gm/(2 pi (C + Cp)); poles near 1/(2 pi Rp C (1+m)) and (1+m) gm/(2 pi Cp)
    assert zs.zero_frequency(NOMINAL) == pytest.approx(10e-6 / (2 * math.pi * 22e-12), rel=1e-12)
    low, high = zs.pole_frequencies(NOMINAL)
    assert low == pytest.approx(7.5788, rel=1e-3)
    assert high == pytest.approx(16.713e6, rel=1e-3)


def test_zero_and_poles_are_roots_of_the_polynomial_form():
    c, cp, gm, m, rp = NOMINAL.c_base, NOMINAL.c_par_in, NOMINAL.gm_in, NOMINAL.m, NOMINAL.r_p
    s = -2 * math.pi * zs.zero_frequency(NOMINAL)
    assert abs(gm + s * (c + cp)) < 1e-12 * gm
    for pole in zs.pole_frequencies(NOMINAL):
        s = -2 * math.pi * pole
        terms = (s * s * rp * c * cp, s * ((c + cp) + rp * c * (1 + m) * gm), gm)
        assert abs(sum(terms)) < 1e-9 * max(abs(term) for term in terms)


def test_no_parasitic_leaves_one_pole():
    p = Parameters(gm_in=10e-6, c_par_in=0.0, c_base=20e-12, m=20, r_p=50e6)
    low, high = zs.pole_frequencies(p)
    assert high == math.inf
    assert low == pytest.approx(10e-6 / (2 * math.pi * (20e-12 + 50e6 * 20e-12 * 21 * 10e-6)), rel=1e-12)


def test_k_at_mid_band_is_one_plus_m():
    # a factor of 2 in m, or m in place of 1 + m, moves k far outside this
    assert zs.multiplication(2e3, NOMINAL) == pytest.approx(21, rel=2e-3)
    assert zs.multiplication(2e3, Parameters(10e-6, 2e-12, 20e-12, 40, 50e6)) == pytest.approx(41, rel=2e-3)


def test_q_at_mid_band():
    # 1/Q = w (C + (m/(1+m)) Cp)/gm = 2 pi 2 kHz (20 pF + 1.905 pF)/10 uS
    p = Parameters(gm_in=10e-6, c_par_in=2e-12, c_base=20e-12, m=20, r_p=math.inf)
    assert zs.mid_band_quality(2e3, p) == pytest.approx(36.330, rel=1e-4)
    assert zs.quality(2e3, p) == pytest.approx(36.330, rel=2e-3)
    assert zs.quality(2e3, NOMINAL) > 0


def test_rp_lowers_q_at_low_frequency():
    lossy = Parameters(10e-6, 2e-12, 20e-12, 20, 5e6)
    assert zs.quality(200, lossy) < 0.5 * zs.quality(200, NOMINAL)


def test_negative_rp_fails():
    with pytest.raises(MeasureError):
        zs.pole_frequencies(Parameters(10e-6, 2e-12, 20e-12, 20, -1e3))


# EXTRACTION
def input_run(tmp_path, gm=9.8e-6, cpar=2.3e-12, c=20e-12, m=20.0, lag=0.0, corner=50.0, array_sign=1):
    """Vectors of the input-stage run for an ideal network driven with 1 A at IN.

    `lag` adds the QFG susceptance, lag x (corner/f) on the branch conductance, mirrored by the array.
    """
    s = 2j * math.pi * SWEEP
    branch = gm * (1 + 1j * lag * corner / SWEEP)
    y_in = branch + s * (c + cpar)
    vin = 1 / y_in
    bpq = vin * 0.89 / (1 - 1j * corner / SWEEP)
    path = write_wrdata(tmp_path / "model_input_ac.dat", SWEEP, vin=vin, idrive=np.ones_like(vin), ibranch=branch * vin,
                        iarray=array_sign * m * branch * vin, bpq=bpq, vrep=np.ones_like(vin), irep=s * c)
    return read_wrdata(path)


def test_input_parameters_of_ideal_network(tmp_path):
    values = zs.input_parameters(input_run(tmp_path))
    assert values["gm_in"] == pytest.approx(9.8e-6, rel=1e-6)
    assert values["c_par_in"] == pytest.approx(2.3e-12, rel=1e-4)
    assert values["c_base"] == pytest.approx(20e-12, rel=1e-6)
    assert values["m"] == pytest.approx(20, rel=1e-6)


def test_qfg_susceptance_stays_out_of_cpar_at_100k(tmp_path):
    # a lag of 0.015 gm at 2 kHz reads as 12 pF there and as 5 fF at 100 kHz
    ac = input_run(tmp_path, lag=0.015 * 2e3 / 50)
    assert zs.input_parameters(ac)["c_par_in"] == pytest.approx(2.3e-12, abs=0.01e-12)
    assert zs.input_parameters(ac, at=2e3)["c_par_in"] > 5e-12


def test_swapped_array_current_fails(tmp_path):
    with pytest.raises(MeasureError):
        zs.input_parameters(input_run(tmp_path, array_sign=-1))


@pytest.mark.parametrize("corner", [29.0, 67.0])
def test_qfg_corner(tmp_path, corner):
    assert zs.qfg_corner(input_run(tmp_path, corner=corner)) == pytest.approx(corner, rel=2e-3)


def test_array_resistance_of_rc(tmp_path):
    s = 2j * math.pi * SWEEP
    vpin = np.ones_like(s)
    ac = read_wrdata(write_wrdata(tmp_path / "out.dat", SWEEP, vpin=vpin, ipin=(1 / 43.6e6 + s * 0.14e-12) * vpin))
    assert zs.array_resistance(ac) == pytest.approx(43.6e6, rel=1e-6)


def test_negative_output_conductance_fails(tmp_path):
    s = 2j * math.pi * SWEEP
    ac = read_wrdata(write_wrdata(tmp_path / "out.dat", SWEEP, vpin=np.ones_like(s), ipin=-1 / 43.6e6 + s * 0.14e-12))
    with pytest.raises(MeasureError):
        zs.array_resistance(ac)


@pytest.mark.parametrize("factor", [1.03, 0.97])
def test_error_both_ways(factor):
    s = 2j * math.pi * SWEEP
    impedance = factor * zs.pin_impedance(s, NOMINAL)
    result = zs.figures(NOMINAL, 50.0, SWEEP, impedance)
    assert result["zs_error_pct"] == pytest.approx(100 * abs(1 / factor - 1), rel=1e-3)
    assert result["k_transistor"] == pytest.approx(result["k_model"] / factor, rel=1e-4)
    assert result["f_valid_low_hz"] == pytest.approx(500)


@pytest.mark.parametrize("factor", [1.08, 0.92])
def test_band_q_error_both_ways(factor):
    # a resistive part scaled by the factor scales Q by its inverse at every frequency
    s = 2j * math.pi * SWEEP
    ideal = zs.pin_impedance(s, NOMINAL)
    result = zs.figures(NOMINAL, 50.0, SWEEP, ideal.real * factor + 1j * ideal.imag)
    assert result["q_band_model"] == pytest.approx(zs.quality(5e3, NOMINAL), rel=1e-3)
    assert result["q_band_transistor"] == pytest.approx(result["q_band_model"] / factor, rel=1e-3)
    assert result["q_band_error_pct"] == pytest.approx(100 * abs(factor - 1), rel=1e-2)


def test_band_q_is_least_inside_the_band():
    # Rp makes Q rise and then fall with frequency, so the least over 1 kHz to 5 kHz is at an edge
    p = Parameters(gm_in=10e-6, c_par_in=2e-12, c_base=20e-12, m=20, r_p=2e6)
    s = 2j * math.pi * SWEEP
    model, transistor = zs.least_band_quality(p, SWEEP, zs.pin_impedance(s, p))
    assert model == pytest.approx(min(zs.quality(1e3, p), zs.quality(5e3, p)), rel=1e-6)
    assert transistor == pytest.approx(model, rel=1e-3)


def test_band_outside_sweep_fails():
    low = SWEEP[SWEEP <= 2e3]
    with pytest.raises(MeasureError):
        zs.least_band_quality(NOMINAL, low, zs.pin_impedance(2j * math.pi * low, NOMINAL))


def test_pin_load_adds_its_share_to_k():
    # 10 pF beside a 20 pF base capacitor adds 0.5 to k; a factor of 2 or a sign slip moves it by 0.5
    p = Parameters(gm_in=10e-6, c_par_in=2e-12, c_base=20e-12, m=20, r_p=50e6, c_pin=10e-12)
    assert zs.multiplication(2e3, p) == pytest.approx(zs.multiplication(2e3, NOMINAL) + 0.5, rel=1e-3)


def test_pin_load_of_a_capacitor(tmp_path):
    s = 2j * math.pi * SWEEP
    ac = read_wrdata(write_wrdata(tmp_path / "out.dat", SWEEP, vpin=np.ones_like(s), ipin=1 / 43.6e6 + s * 0.14e-12,
                                  iswitch=s * 10e-12))
    assert zs.pin_load(ac) == pytest.approx(10e-12, rel=1e-6)
    assert zs.array_resistance(ac) == pytest.approx(43.6e6, rel=1e-6)


def test_pin_load_missing_fails(tmp_path):
    s = 2j * math.pi * SWEEP
    ac = read_wrdata(write_wrdata(tmp_path / "out.dat", SWEEP, vpin=np.ones_like(s), ipin=1 / 43.6e6 + s * 0.14e-12))
    with pytest.raises(MeasureError):
        zs.pin_load(ac)


def test_missing_vector_fails(tmp_path):
    ac = read_wrdata(write_wrdata(tmp_path / "in.dat", SWEEP, vin=np.ones_like(SWEEP)))
    with pytest.raises(MeasureError):
        zs.input_parameters(ac)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "model_input_ac.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "model_output_ac.dat"
    path.write_text("frequency vpin vpin ipin ipin\n1 1 0 2.2e-8 nan\n10 1 0 x 0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


# DECKS AND COMMAND
def test_macro_deck_keeps_cells_missing_from_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cmult_cbase PIN IN VSS\n.ends cmult_cbase\n")
    deck = zs.macro_deck(tmp_path / "header.spice", netlist)
    assert "cmult_cbase.spice" not in deck
    assert "spice/cmult.spice" in deck and "benches/parts.spice" in deck
    assert "$ROOT" not in deck


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(MeasureError):
        zs.simulate(tmp_path, "broken", "broken deck\n.include nokit.spice\n.end\n")


def test_command_without_header_fails(tmp_path, capsys):
    assert zs.main(["--dir", str(tmp_path), "--header", str(tmp_path / "none.spice"), "--netlist", str(tmp_path / "none.spice")]) != 0
