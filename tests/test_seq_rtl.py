import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "seq_rtl.py"
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("seq_rtl", SCRIPT)
seq_rtl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_rtl)

CASE_LINE = "case EN rising, phase sweep, duty 40%      8204 checks     3 failed   0 unknown"


def summary(checks=1080708, failures=3, unknown=2, end=True):
    lines = [CASE_LINE, f"checks = {checks}", f"failures = {failures}", f"unknown_outputs = {unknown}"]
    if end:
        lines.append(seq_rtl.END)
    lines.append("cmult_seq_tb.sv:598: $finish called at 387855528216000 (1fs)")
    return "\n".join(lines) + "\n"


# KNOWN SUMMARY
def test_figures_read_exactly():
    assert seq_rtl.parse(summary()) == {"checks": 1080708, "failures": 3, "unknown_outputs": 2}


def test_failures_and_unknown_not_swapped():
    figures = seq_rtl.parse(summary(failures=0, unknown=7))
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 7
    figures = seq_rtl.parse(summary(failures=7, unknown=0))
    assert figures["failures"] == 7
    assert figures["unknown_outputs"] == 0


def test_case_lines_are_not_figures():
    assert seq_rtl.parse(summary(failures=0))["failures"] == 0


# MISSING OR GARBLED SUMMARY
def test_bench_that_stopped_early_fails():
    with pytest.raises(seq_rtl.BenchError, match="did not reach its end"):
        seq_rtl.parse(summary(end=False))


def test_empty_log_fails():
    with pytest.raises(seq_rtl.BenchError):
        seq_rtl.parse("")


@pytest.mark.parametrize("name", ["checks", "failures", "unknown_outputs"])
def test_missing_figure_fails(name):
    log = "\n".join(line for line in summary().splitlines() if not line.startswith(name + " "))
    with pytest.raises(seq_rtl.BenchError, match="no summary line"):
        seq_rtl.parse(log)


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures: 0", "failures = 0 0",
                                  "failures = 1e3", "unknown_outputs =", "checks = 12.5"])
def test_garbled_figure_fails(line):
    name = line.split()[0].rstrip(":")
    log = "\n".join(line if text.startswith(name + " ") else text for text in summary().splitlines())
    with pytest.raises(seq_rtl.BenchError):
        seq_rtl.parse(log)


def test_figure_printed_twice_fails():
    log = summary().replace("failures = 3\n", "failures = 3\nfailures = 0\n")
    with pytest.raises(seq_rtl.BenchError, match="twice"):
        seq_rtl.parse(log)


def test_figure_after_the_end_fails():
    log = summary(failures=0).replace("failures = 0\n", "") + "failures = 0\n"
    with pytest.raises(seq_rtl.BenchError, match="after the closing line"):
        seq_rtl.parse(log)


def test_bench_with_no_check_fails():
    with pytest.raises(seq_rtl.BenchError, match="no check"):
        seq_rtl.parse(summary(checks=0, failures=0, unknown=0))


# SIMULATOR RUNS
def test_known_summary_through_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(seq_rtl, "BENCH", CASES / "seq_summary_tb.sv")
    assert seq_rtl.parse(seq_rtl.run(tmp_path)) == {"checks": 5, "failures": 3, "unknown_outputs": 2}


def test_bench_that_exits_with_an_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(seq_rtl, "BENCH", CASES / "seq_fatal_tb.sv")
    with pytest.raises(seq_rtl.BenchError, match="vvp failed"):
        seq_rtl.run(tmp_path)


def test_bench_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module cmult_seq_tb;\n  initial $display(\"checks = 1\")\nendmodule\n")
    monkeypatch.setattr(seq_rtl, "BENCH", broken)
    with pytest.raises(seq_rtl.BenchError, match="iverilog failed"):
        seq_rtl.run(tmp_path / "run")


def test_missing_iverilog_fails_and_prints_no_figure(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path / "run")],
                            capture_output=True, text=True, env={"PATH": str(empty)})
    assert result.returncode != 0
    assert "iverilog is not on the path" in result.stderr
    assert "failures" not in result.stdout
    assert "unknown_outputs" not in result.stdout
