import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim_wake  # noqa: E402
from trim import TrimError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


class FakeSpice:
    """Answers print commands from a table of node voltages."""

    def __init__(self, voltages):
        self.voltages = voltages

    def run(self, command):
        if not command.startswith("print "):
            return ""
        return "".join(f"{name} = {self.voltages[name]:e}\n" for name in command.split()[1:])


def run_state(levels, **changed):
    voltages = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", (CASES / "trim_wake_print.txt").read_text(), re.M)}
    voltages.update({f"v({node})": level for node, level in levels.items()})
    voltages.update(changed)
    return voltages


@pytest.fixture
def levels():
    return trim_wake.flop_levels(trim_wake.sequencer_flops((CASES / "trim_wake_seq.spice").read_text()), VDD)


# SEQUENCER FLOPS
def test_every_flop_of_the_routed_sequencer_is_found():
    flops = trim_wake.sequencer_flops((CASES / "trim_wake_seq.spice").read_text())
    assert sorted(q for _, q in flops) == ["boost_done", "connected", "half", "net10", "net12"]
    assert ("xpd_n__dff_pn0_", "net10") in flops


def test_a_netlist_without_the_sequencer_is_refused():
    with pytest.raises(TrimError, match="no cmult_seq"):
        trim_wake.sequencer_flops(".subckt cmult_bias VDD VSS\n.ends\n")


def test_a_sequencer_without_flops_is_refused():
    with pytest.raises(TrimError, match="no flops"):
        trim_wake.sequencer_flops(".subckt cmult_seq VDD VSS\nX1 a VSS VSS VDD VDD b sky130_fd_sc_hd__inv_1\n.ends\n")


def test_each_flop_holds_a_one_with_its_latches_in_agreement(levels):
    assert levels["xtop.xseq.net12"] == VDD
    assert levels["xtop.xseq.xpre_n__dff_pn0_.a_1108_47#"] == VDD
    assert levels["xtop.xseq.xpre_n__dff_pn0_.a_1283_21#"] == 0
    assert levels["xtop.xseq.xhalf__dff_nn0_.a_761_289#"] == VDD
    assert len(levels) == 5 * (1 + len(trim_wake.FLOP_ONE))


def test_each_held_node_gets_one_source_switched_by_the_state_line(levels):
    lines = trim_wake.holds(levels)
    assert len(lines) == len(levels)
    assert all("* v(state)" in line for line in lines)
    assert "Bstate1 xtop.xseq.boost_done 0 i = (v(xtop.xseq.boost_done) - 1.8) * 1m * v(state)" in lines


# RUN-STATE CHECK
def test_the_run_state_passes(levels):
    part = trim_wake.AwakePart(FakeSpice(run_state(levels)), VDD, levels)
    assert part.check_controls() == 0


@pytest.mark.parametrize("name, level", [("v(xtop.pd)", VDD), ("v(xtop.pre)", 0.3), ("v(xtop.conn)", 1.5), ("v(xtop.boostl_n)", 0.0)])
def test_a_control_out_of_the_run_state_is_refused(levels, name, level):
    part = trim_wake.AwakePart(FakeSpice(run_state(levels, **{name: level})), VDD, levels)
    with pytest.raises(TrimError, match=name[7:-1].upper()):
        part.check_controls()


def test_a_flop_that_fights_its_hold_is_refused(levels):
    fought = {"v(xtop.xseq.xconnected__dff_pn0_.a_1108_47#)": VDD - 0.2}
    part = trim_wake.AwakePart(FakeSpice(run_state(levels, **fought)), VDD, levels)
    with pytest.raises(TrimError, match="another state"):
        part.check_controls()
