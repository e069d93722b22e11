import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402
from trim import TrimError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LSB = 35.0


def linear(untrimmed, lsb=LSB):
    return lambda code: untrimmed + lsb * (code - trim.MIDDLE)


class FakePart:
    """Offsets of a linear DAC, with the offset at each temperature scaled from the one at 27 C."""

    def __init__(self, untrimmed, scale=None, drift_after=None):
        self.untrimmed = untrimmed
        self.scale = scale or {}
        self.drift_after = drift_after
        self.calls = 0

    def offset_na(self, code, temperature=trim.TRIM_TEMPERATURE):
        self.calls += 1
        value = linear(self.untrimmed)(code) * self.scale.get(temperature, 1.0)
        if self.drift_after is not None and self.calls > self.drift_after:
            value += 3.0
        return value

    def supply_gain(self, code, temperature):
        """A nominal gain by temperature, plus 0.01 V/V for each nA of offset left."""
        nominal = {-40.0: 0.18, 27.0: 0.13, 85.0: 0.11}[temperature]
        return nominal + 0.01 * abs(linear(self.untrimmed)(code) * self.scale.get(temperature, 1.0))


# SEARCH
@pytest.mark.parametrize("untrimmed, expected", [(0.0, 32), (100.0, 29), (-100.0, 35), (700.0, 12), (-700.0, 52)])
def test_search_finds_the_code_nearest_zero(untrimmed, expected):
    code, measured = trim.search(linear(untrimmed))
    assert code == expected
    assert abs(measured[code]) <= LSB / 2
    assert len(measured) == trim.BITS


def test_search_starts_at_the_middle_code():
    order = []
    trim.search(lambda code: order.append(code) or linear(50.0)(code))
    assert order[0] == trim.MIDDLE


@pytest.mark.parametrize("untrimmed, expected", [(20.0, 31), (15.0, 32), (-15.0, 32), (-20.0, 33)])
def test_search_takes_the_nearer_of_the_codes_around_zero(untrimmed, expected):
    assert trim.search(linear(untrimmed))[0] == expected


def test_search_stops_at_the_ends_out_of_range():
    assert trim.search(linear(5000.0))[0] == 0
    assert trim.search(linear(-5000.0))[0] == 63


def test_search_with_the_sign_swapped_ends_at_a_range_end():
    code, _ = trim.search(lambda code: -linear(100.0)(code))
    assert trim.margin(code) == 0


def test_margin():
    assert [trim.margin(code) for code in (0, 1, 2, 31, 32, 61, 62, 63)] == [0, 1, 2, 31, 31, 2, 1, 0]


def test_bit_levels_are_msb_first():
    assert trim.bit_levels(32, 1.8) == [1.8, 0, 0, 0, 0, 0]
    assert trim.bit_levels(1, 1.8) == [0, 0, 0, 0, 0, 1.8]
    assert trim.bit_levels(0b101100, 1.62) == [1.62, 0, 1.62, 1.62, 0, 0]
    with pytest.raises(TrimError):
        trim.bit_levels(64, 1.8)
    with pytest.raises(TrimError):
        trim.bit_levels(-1, 1.8)


# NGSPICE OUTPUT
def test_printed_value_reads_each_name():
    text = (CASES / "trim_print.txt").read_text()
    assert trim.printed_value(text, "pin_mv") == pytest.approx(5.557016)
    assert trim.printed_value(text, "pin_na") == pytest.approx(-555.702)


def test_printed_value_fails_on_a_missing_or_garbled_value():
    text = (CASES / "trim_print.txt").read_text()
    with pytest.raises(TrimError):
        trim.printed_value(text, "pin_ua")
    with pytest.raises(TrimError):
        trim.printed_value(text.replace("-5.55702e+02", "-5.55x702e+02"), "pin_na")
    with pytest.raises(TrimError):
        trim.printed_value(text.replace("5.557016e+00", "nan"), "pin_mv")
    with pytest.raises(TrimError):
        trim.printed_value(text + "pin_na = 1.0\n", "pin_na")


def test_failed_operating_point_is_caught():
    assert trim.FAILURE.search((CASES / "trim_op_failed.txt").read_text())
    assert trim.FAILURE.search("Error: no circuit loaded\n")


def test_operating_point_found_by_a_later_method_passes():
    assert not trim.FAILURE.search((CASES / "trim_op_stepped.txt").read_text())
    assert not trim.FAILURE.search((CASES / "trim_print.txt").read_text())


# WHOLE TRIM
def test_trim_figures_of_a_linear_part():
    part = FakePart(-100.0, scale={-40.0: 1.2, 85.0: 0.9})
    figures = trim.trim(part)
    assert figures["offset_untrimmed_na"] == pytest.approx(-100.0)
    assert figures["trim_code"] == 35
    assert figures["code_margin"] == 28
    assert figures["offset_trim_na"] == pytest.approx(5.0)
    assert figures["offset_cold_na"] == pytest.approx(6.0)
    assert figures["offset_hot_na"] == pytest.approx(4.5)
    assert figures["repeat_error_na"] == 0


def test_trim_supply_gains_by_temperature_and_code():
    # untrimmed 100 nA adds 1 V/V, trimmed 5 nA adds 0.05, 6 at -40 C and 4.5 at 85 C
    figures = trim.trim(FakePart(-100.0, scale={-40.0: 1.2, 85.0: 0.9}))
    assert figures["gain_gnd_100"] == pytest.approx(1.13)
    assert figures["gain_gnd_100_trim"] == pytest.approx(0.18)
    assert figures["gain_gnd_100_cold"] == pytest.approx(0.24)
    assert figures["gain_gnd_100_hot"] == pytest.approx(0.155)


def test_trim_fails_when_the_repeated_point_moves():
    part = FakePart(-100.0, drift_after=trim.BITS + 2)
    with pytest.raises(TrimError):
        trim.trim(part)


class FakeSpice:
    """Answers every command with the same printed values."""

    def __init__(self, printed):
        self.printed = printed
        self.commands = []

    def run(self, command):
        self.commands.append(command)
        return self.printed if command.startswith("print") else ""


def test_part_sets_bits_msb_first_and_reads_the_current():
    spice = FakeSpice("pin_mv = -0.35\npin_na = 35.0\n")
    part = trim.Part(spice, 1.8)
    assert part.offset_na(33) == pytest.approx(35.0)
    assert "alter vt5 dc = 1.8" in spice.commands and "alter vt0 dc = 1.8" in spice.commands
    assert "alter vt4 dc = 0.0" in spice.commands
    assert "option temp = 27" in spice.commands


class ScriptedSpice(FakeSpice):
    """Answers each print command with the next text of a list, and every other command with nothing."""

    def __init__(self, *printed):
        super().__init__("")
        self.printed = list(printed)

    def run(self, command):
        self.commands.append(command)
        return self.printed.pop(0) if command.startswith("print") else ""


RIPPLE = (CASES / "trim_ripple_print.txt").read_text()


def test_supply_gain_reads_the_ac_point_through_the_filter():
    spice = ScriptedSpice(RIPPLE)
    part = trim.Part(spice, 1.8)
    assert part.supply_gain(40, 85.0) == pytest.approx(0.12762593214)
    assert "option temp = 85" in spice.commands
    assert "alter vt3 dc = 1.8" in spice.commands
    ac = spice.commands.index("ac lin 1 100 100")
    assert spice.commands.index(f"alter rdrv = {trim.OPEN_OHM:g}") < ac
    assert spice.commands.index(f"alter rfilter = {trim.CLOSED_OHM:g}") < ac
    assert spice.commands[-2:] == [f"alter rfilter = {trim.OPEN_OHM:g}", f"alter rdrv = {trim.DRIVER_OHM:g}"]
    assert not any("gminsteps" in command for command in spice.commands)


@pytest.mark.parametrize("old, new", [("1.2762593214e-01", "0.0"), ("1.2762593214e-01", "1.27x62593214e-01"),
                                      ("pin_mv = -5.301495645e+00", ""), ("-5.301495645e+00", "1.1080366747e+03")])
def test_supply_gain_fails_on_a_zero_garbled_or_false_ac_point(old, new):
    bad = RIPPLE.replace(old, new)
    part = trim.Part(ScriptedSpice(bad, bad), 1.8)
    with pytest.raises(TrimError):
        part.supply_gain(32, 27.0)


def test_supply_gain_takes_a_second_try_with_stepped_gmin():
    false_point = RIPPLE.replace("-5.301495645e+00", "1.1080366747e+03")
    spice = ScriptedSpice(false_point, RIPPLE)
    assert trim.Part(spice, 1.8).supply_gain(27, 27.0) == pytest.approx(0.12762593214)
    retry = spice.commands.index(f"option gminsteps={trim.RETRY_GMIN_STEPS}")
    assert spice.commands.index("ac lin 1 100 100") < retry < len(spice.commands) - 1 - spice.commands[::-1].index("ac lin 1 100 100")
    assert spice.commands[-3:] == ["option gminsteps=1", f"alter rfilter = {trim.OPEN_OHM:g}", f"alter rdrv = {trim.DRIVER_OHM:g}"]


def test_offset_takes_a_second_try_with_stepped_gmin():
    spice = ScriptedSpice("pin_mv = -1473.26\npin_na = -4588620\n", "pin_mv = -0.35\npin_na = 35.0\n")
    assert trim.Part(spice, 1.8).offset_na(33) == pytest.approx(35.0)
    assert spice.commands[-1] == "option gminsteps=1"


def test_part_fails_on_a_false_operating_point():
    part = trim.Part(FakeSpice("pin_mv = -1473.26\npin_na = -4588620\n"), 1.8)
    with pytest.raises(TrimError):
        part.offset_na(48)


def test_false_operating_point_at_the_decks_own_temperature_is_a_trim_error():
    part = trim.Part(FakeSpice("pin_mv = -1473.26\npin_na = -4588620\n"), 1.8)
    part.set(32, None)
    with pytest.raises(TrimError, match="deck's temperature"):
        part.operating_point("i(vfilter)")
