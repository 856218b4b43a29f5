# Logic bench runner tests

import os
import subprocess
from pathlib import Path

import pytest

from ldo_measure import logic
from ldo_measure.logic import LogicError

ROOT = Path(__file__).parent.parent
CASES = "tests/cases"
FAULT = ROOT / "tests" / "faults" / "sar_keep_polarity.patch"


@pytest.fixture
def empty_path(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))


# figure lines

def test_read_figure_takes_the_count():
    text = "case 1 of 2: ok\ncase 2 of 2: ok\nfailures = 3\n"
    assert logic.read_figure(text, "failures") == 3


def test_read_figure_rejects_missing_line():
    with pytest.raises(LogicError, match="no 'failures = N' line"):
        logic.read_figure("case 1 of 1: ok\n", "failures")


@pytest.mark.parametrize("line", ["failures = several", "failures = -1", "failures = 2.5", "failures 0", "failures = 0 1"])
def test_read_figure_rejects_garbled_line(line):
    with pytest.raises(LogicError, match="cannot read"):
        logic.read_figure(f"case 1 of 1: ok\n{line}\n", "failures")


def test_read_figure_rejects_two_lines():
    with pytest.raises(LogicError, match="2 lines"):
        logic.read_figure("failures = 0\nfailures = 0\n", "failures")


# tools and compilation

def test_missing_iverilog_fails(empty_path, tmp_path):
    with pytest.raises(LogicError, match="iverilog is not installed"):
        logic.compile_bench("trim_sar_tb", [], str(tmp_path / "bench.vvp"))


def test_main_without_iverilog_exits_nonzero(empty_path, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "iverilog is not installed" in captured.err
    assert "failures =" not in captured.out


def test_compile_error_fails(tmp_path):
    print("compiling a design with a syntax error")
    with pytest.raises(LogicError, match="could not compile"):
        logic.run_bench("trim_sar_tb", "benches/logic/trim_sar_tb.sv", "failures", str(tmp_path),
                        design=[f"{CASES}/trim_sar_broken.sv"])


def test_bench_without_figure_fails(tmp_path):
    with pytest.raises(LogicError, match="no 'failures = N' line"):
        logic.run_bench("logic_silent_tb", f"{CASES}/logic_silent_tb.sv", "failures", str(tmp_path), design=[])


def test_bench_with_garbled_figure_fails(tmp_path):
    with pytest.raises(LogicError, match="cannot read"):
        logic.run_bench("logic_garbled_tb", f"{CASES}/logic_garbled_tb.sv", "failures", str(tmp_path), design=[])


# whole runs

def test_clean_design_passes(tmp_path, monkeypatch, capsys):
    print("running the logic bench and the reset test on rtl/trim_sar.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-2:] == ["failures = 0", "x_outputs = 0"]
    assert "case 165 of 165" in captured.err


def test_planted_fault_is_found(tmp_path):
    print("running the logic bench on trim_sar with the planted polarity slip")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "trim_sar.sv").write_text((ROOT / "rtl" / "trim_sar.sv").read_text())
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    top, bench, figure = logic.BENCHES[0]
    failures = logic.run_bench(top, bench, figure, str(tmp_path), design=[str(tmp_path / "rtl" / "trim_sar.sv")])
    assert failures > 0
