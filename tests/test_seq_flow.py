import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import seq_flow  # noqa: E402
from seq_flow import FlowError  # noqa: E402

SLACK_LOG = """\
[INFO DRT-0176] GCELLGRID X 0 DO 10 STEP 6900 ;
slack slow max 1.525750e-05
slack slow min 2.000000e-10
slack fast max 1.525745e-05
slack fast min 1.525793e-05
drc_markers 2
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net:VDD net:clknet_0_clk
\tbbox = (30.0000, 47.7900) - (30.5000, 48.0900) on Layer met3
violation type: Short
\tsrcs: net:VDD net:clk
\tbbox = (30.0000, 49.8300) - (30.5000, 50.1300) on Layer met3
"""

SDC = """\
create_clock -name clk -period 30517.578 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
"""

PRINTED = """\
CORNERS: slow fast
SLOW_LIB_FILES: /kit/ss.lib
FAST_LIB_FILES: /kit/ff.lib
RESULTS_DIR: /work/results
SDC_FILE: /work/flow/cmult_seq.sdc
"""


# SLACK
def test_slack_in_ns():
    slacks = seq_flow.parse_slack(SLACK_LOG)
    assert slacks[("slow", "max")] == pytest.approx(15257.50)
    assert slacks[("slow", "min")] == pytest.approx(0.2)
    assert slacks[("fast", "max")] == pytest.approx(15257.45)


@pytest.mark.parametrize("slow, fast, corner", [(0.3, 0.1, "fast"), (0.1, 0.3, "slow"), (-0.2, 0.1, "slow")])
def test_worst_either_order(slow, fast, corner):
    slacks = {("slow", "min"): slow, ("fast", "min"): fast}
    assert seq_flow.worst(slacks, "min") == (min(slow, fast), corner)


@pytest.mark.parametrize("old, new", [
    ("slack fast min 1.525793e-05\n", ""),                               # missing
    ("1.525793e-05", "1.5257x3e-05"),                                    # garbled number
    ("slack fast min", "slack typical min"),                             # unknown corner
    ("slack slow min 2.000000e-10", "slack slow min 1.000000e+30"),      # nothing timed
    ("slack fast max 1.525745e-05\n", "slack fast max 1.525745e-05\nslack fast max 1e-9\n"),
])
def test_slack_refused(old, new):
    with pytest.raises(FlowError):
        seq_flow.parse_slack(SLACK_LOG.replace(old, new))


def test_markers():
    assert seq_flow.parse_markers(SLACK_LOG) == 2
    with pytest.raises(FlowError):
        seq_flow.parse_markers(SLACK_LOG.replace("drc_markers 2", "drc_markers"))


# DRC REPORT
def test_drc_report():
    assert seq_flow.parse_drc_report(DRC_REPORT) == 2
    assert seq_flow.parse_drc_report("") == 0


@pytest.mark.parametrize("text", [
    DRC_REPORT.rsplit("\n", 2)[0] + "\n",                     # cut inside a violation
    DRC_REPORT.replace("on Layer met3", "on met3"),
    DRC_REPORT + "Number of violations = 0\n",
    "violation type: Short\nviolation type: Short\n",
])
def test_drc_report_refused(text):
    with pytest.raises(FlowError):
        seq_flow.parse_drc_report(text)


# SETTINGS
def test_derate():
    seq_flow.check_derate(SDC)


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -late 1.05\n", ""),
    ("-early 0.95", "-early 0.90"),
    ("-late 1.05", "-late 1.5"),
    ("-late 1.05", "-late 1.05x"),
])
def test_derate_refused(old, new):
    with pytest.raises(FlowError):
        seq_flow.check_derate(SDC.replace(old, new))


def test_flow_variables():
    values = seq_flow.flow_variables(PRINTED)
    assert values["SLOW_LIB_FILES"] == "/kit/ss.lib"
    assert values["RESULTS_DIR"] == "/work/results"


@pytest.mark.parametrize("old, new", [
    ("FAST_LIB_FILES: /kit/ff.lib\n", ""),
    ("CORNERS: slow fast", "CORNERS: slow"),
    ("SDC_FILE: /work/flow/cmult_seq.sdc", "SDC_FILE: "),
])
def test_flow_variables_refused(old, new):
    with pytest.raises(FlowError):
        seq_flow.flow_variables(PRINTED.replace(old, new))


# WHOLE RUN
def test_missing_flow_products(tmp_path, capsys):
    status = seq_flow.main(["--out", str(tmp_path / "run"), "--work", str(tmp_path / "flow")])
    printed = capsys.readouterr()
    assert status == 1
    assert "missing flow products" in printed.err
    assert " = " not in printed.out
