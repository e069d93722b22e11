import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import seq_netlist  # noqa: E402

CASE = Path(__file__).parent / "cases" / "seq_openroad.v"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / seq_netlist.KIT_SPICE


def convert(tmp_path, text=None, ports=None):
    netlist = tmp_path / "case.v"
    netlist.write_text(CASE.read_text() if text is None else text)
    output = tmp_path / "case.spice"
    argv = [str(netlist), str(output), "--kit", str(KIT)]
    if ports:
        argv += ["--ports", ports]
    status = seq_netlist.main(argv)
    return status, output


def instances(output):
    return {line.split()[0]: line.split()[1:] for line in output.read_text().splitlines() if line.startswith("X")}


def test_openroad_netlist(tmp_path):
    status, output = convert(tmp_path)
    assert status == 0
    lines = instances(output)

    # power pins sit where the kit puts them: CLK D RESET_B VGND VNB VPB VPWR Q
    assert lines["Xstage_one__DFF_PN0_"] == ["clknet_0_clk", "net1", "tie_hi", "VSS", "VSS", "VDD", "VDD", "stage_one", "sky130_fd_sc_hd__dfrtp_1"]
    assert lines["Xclkbuf_0_clk"] == ["CLK", "VSS", "VSS", "VDD", "VDD", "clknet_0_clk", "sky130_fd_sc_hd__clkbuf_4"]
    assert lines["Xoutput2"] == ["stage_0_", "VSS", "VSS", "VDD", "VDD", "Q", "sky130_fd_sc_hd__inv_1"]
    assert lines["Xtie"] == ["VSS", "VSS", "VDD", "VDD", "tie_hi", "tie_LO_open", "sky130_fd_sc_hd__conb_1"]

    # tap, fill and decap cells are left out
    assert set(lines) == {"Xclkbuf_0_clk", "Xstage_one__DFF_PN0_", "Xtie", "Xinput1", "X_1_", "Xoutput2"}
    assert ".subckt seq_case VDD VSS CLK D Q" in output.read_text()


def test_port_order(tmp_path):
    status, output = convert(tmp_path, ports="q,d,clk")
    assert status == 0
    assert ".subckt seq_case VDD VSS Q D CLK" in output.read_text()


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__buf_1 input1", "sky130_fd_sc_hd__nokit_1 input1", "not in the kit"),
    (".A(d)", ".A()", "input A of sky130_fd_sc_hd__buf_1 is not connected"),
    (".RESET_B(tie_hi)", ".RESET_B(1'b1)", "constant input"),
    ("net1", "stage_one", "both become stage_one"),
    (".X(net1)", ".X(NET1)", "both become"),
    ("FILLER_0_2 ()", "FILLER_0_2 (.VPWR(d))", "no signal pin but is connected"),
    (" wire net1;", " wire [1:0] net1;", "bus not supported"),
    ("endmodule", "", "expected one flat module"),
])
def test_refused(tmp_path, capsys, old, new, message):
    text = CASE.read_text()
    assert old in text
    status, output = convert(tmp_path, text.replace(old, new))
    assert status == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_wrong_port_order(tmp_path):
    status, output = convert(tmp_path, ports="q,d")
    assert status == 1
    assert not output.exists()


def test_missing_netlist(tmp_path):
    assert seq_netlist.main([str(tmp_path / "none.v"), str(tmp_path / "out.spice"), "--kit", str(KIT)]) == 1
