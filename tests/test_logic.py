# Logic bench runner tests

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ldo_measure import logic
from ldo_measure.core import MeasureError
from ldo_measure.logic import CardError, LogicError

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
    assert logic.main([]) == 1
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
    print("running the logic bench, the reset test and the model trims on rtl/trim_sar.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "CARDS", str(known_cards(tmp_path / "cards")))
    assert logic.main([]) == 0
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-3:] == ["failures = 0", "x_outputs = 0", "model_failures = 0"]
    assert "case 165 of 165" in captured.err
    assert "0 of 9 model trims failed" in captured.err


def test_planted_fault_is_found(tmp_path):
    print("running the logic bench on trim_sar with the planted polarity slip")
    design = patched_design(tmp_path)
    top, bench, figure = logic.BENCHES[0]
    failures = logic.run_bench(top, bench, figure, str(tmp_path), design=[str(design)])
    assert failures > 0


def test_planted_fault_is_found_by_the_model_trims(tmp_path):
    print("running the model trims on trim_sar with the planted polarity slip")
    design = patched_design(tmp_path)
    cards = known_cards(tmp_path / "cards")
    failures = logic.run_model_cases(str(tmp_path / "model"), [str(ROOT / "rtl" / "trim_sar_cosim.sv"), str(design)],
                                     str(cards))
    assert failures == 9


def patched_design(folder):
    (folder / "rtl").mkdir()
    (folder / "rtl" / "trim_sar.sv").write_text((ROOT / "rtl" / "trim_sar.sv").read_text())
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=folder, check=True, capture_output=True)
    return folder / "rtl" / "trim_sar.sv"


def known_cards(folder):
    folder.mkdir()
    for corner in logic.CORNERS:
        shutil.copy(ROOT / CASES / "logic_card_known.spice", folder / f"{corner}.spice")
    return folder


# cards

def test_known_card_reads():
    card = logic.read_card(ROOT / CASES / "logic_card_known.spice")
    assert card == {"g16": 2.0, "lsb": 0.01, "voff": -0.01}


def test_fitted_card_reads_with_its_transient_parameters():
    card = logic.read_card(ROOT / CASES / "logic_card_transient.spice")
    assert card["g16"] == 2.0 and card["lsb"] == 0.007 and card["cgate"] == 3.4e-12


@pytest.mark.parametrize("name, says", [
    ("logic_card_garbled.spice", "lsb=seven is not a number"),
    ("logic_card_other_model.spice", "cannot read"),
    ("logic_card_no_lsb.spice", "no lsb"),
    ("logic_card_two_lines.spice", "2 lines besides comments"),
    ("logic_card_absent.spice", "cannot read"),
])
def test_bad_card_fails(name, says):
    with pytest.raises(CardError, match=says):
        logic.read_card(ROOT / CASES / name)


def test_law_of_known_card():
    card = logic.read_card(ROOT / CASES / "logic_card_known.spice")
    assert logic.law_vout(card, 0.6, 16) == pytest.approx(1.190)
    assert logic.law_vout(card, 0.6, 17) == pytest.approx(1.202)
    assert logic.law_vout(card, 0.645, 10) == pytest.approx(1.2026)


@pytest.mark.parametrize("vref, pair", [(0.6, (16, 17)), (0.645, (9, 10))])
def test_straddling_pair_of_known_card(vref, pair):
    card = logic.read_card(ROOT / CASES / "logic_card_known.spice")
    assert logic.accepted_codes(card, vref) == pair


@pytest.mark.parametrize("vref, code", [(0.8, 0), (0.45, 31)])
def test_target_beyond_the_range_takes_the_end_code(vref, code):
    card = logic.read_card(ROOT / CASES / "logic_card_known.spice")
    assert logic.accepted_codes(card, vref) == (code,)


@pytest.mark.parametrize("code, accepted", [(15, False), (16, True), (17, True), (18, False)])
def test_judge_takes_either_code_of_the_pair(code, accepted):
    card = logic.read_card(ROOT / CASES / "logic_card_known.spice")
    verdict = logic.judge(card, 0.6, code, logic.law_vout(card, 0.6, code))
    assert (verdict is None) == accepted
    if not accepted:
        assert "outside the straddling pair 16 and 17" in verdict


def test_judge_refuses_vout_off_the_law():
    card = logic.read_card(ROOT / CASES / "logic_card_known.spice")
    verdict = logic.judge(card, 0.6, 16, 1.195)
    assert "the card's law gives 1.19000 V" in verdict


# model runs

@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    print("running one model trim with the known card")
    folder = tmp_path_factory.mktemp("known_run")
    cards = known_cards(folder / "cards")
    model = folder / "model"
    model.mkdir()
    image = logic.build_cosim(str(model))
    (model / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {logic.OSDI}\n")
    failures = logic.model_case(str(model), "tt", "nominal", 1.0, image, str(cards))
    return failures, model / "model_tt_nominal.txt", model / "model_tt_nominal.log"


def test_known_card_trims_to_its_pair(known_run):
    failures, data, _ = known_run
    assert failures == 0
    code, vout = logic.read_model_run(str(data))
    assert code in (16, 17)
    assert vout == pytest.approx(1.19 if code == 16 else 1.202, abs=1e-3)


def test_cut_short_run_fails(known_run, tmp_path):
    _, data, _ = known_run
    rows = data.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    with pytest.raises(MeasureError, match="the run stops at"):
        logic.read_model_run(str(short))


def test_run_that_never_finishes_fails(known_run, tmp_path):
    _, data, _ = known_run
    table = np.loadtxt(data)
    table[:, 13] = 0.0
    stuck = tmp_path / "stuck.txt"
    np.savetxt(stuck, table)
    with pytest.raises(MeasureError, match="did not finish"):
        logic.read_model_run(str(stuck))


def test_garbled_run_fails():
    with pytest.raises(MeasureError):
        logic.read_model_run(str(ROOT / CASES / "logic_model_garbled.txt"))


def test_missing_card_counts_as_a_failure(tmp_path, capsys):
    failures = logic.model_case(str(tmp_path), "tt", "nominal", 1.0, str(tmp_path / "unused"), str(tmp_path))
    assert failures == 1
    assert "FAILED" in capsys.readouterr().err


def test_ngspice_error_counts_as_a_failure(tmp_path, capsys):
    (tmp_path / "cards").mkdir()
    (tmp_path / "cards" / "tt.spice").write_text((ROOT / CASES / "logic_card_known.spice").read_text())
    (tmp_path / "model").mkdir()
    image = logic.build_cosim(str(tmp_path / "model"))
    # no .spiceinit, so ngspice does not know the model
    failures = logic.model_case(str(tmp_path / "model"), "tt", "nominal", 1.0, image, str(tmp_path / "cards"))
    assert failures == 1
    assert "FAILED" in capsys.readouterr().err


def test_stale_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "OSDI", str(tmp_path / "ldo.osdi"))
    with pytest.raises(LogicError, match="make model"):
        logic.run_model_cases(str(tmp_path / "model"))


# card generation

def run_folder(tmp_path, corner, files):
    bench = tmp_path / "run" / "spec" / "model" / corner
    bench.mkdir(parents=True)
    for source, name in files:
        shutil.copy(ROOT / CASES / source, bench / name)
    return tmp_path / "run"


def test_card_from_a_fitted_run(tmp_path):
    folder = run_folder(tmp_path, "tt", [("logic_card_transient.spice", "ldo_fitted.spice")])
    path = logic.write_card("tt", str(folder), str(tmp_path / "cards"))
    text = Path(path).read_text()
    assert text.startswith("* ldo_fitted card at tt, generated by make cards")
    assert logic.read_card(path) == logic.read_card(ROOT / CASES / "logic_card_transient.spice")


def test_run_without_fit_keeps_the_old_card(tmp_path):
    folder = run_folder(tmp_path, "fast_hot", [("logic_model_command_early.log", "command.log")])
    cards = tmp_path / "cards"
    cards.mkdir()
    old = (ROOT / CASES / "logic_card_known.spice").read_text()
    (cards / "fast_hot.spice").write_text(old)
    with pytest.raises(CardError, match="cannot read"):
        logic.write_card("fast_hot", str(folder), str(cards))
    assert (cards / "fast_hot.spice").read_text() == old
    assert sorted(os.listdir(cards)) == ["fast_hot.spice"]


def test_card_command_refuses_unknown_corner(capsys):
    assert logic.main(["card", "nokit_corner", "build/cards/tt"]) == 2
    assert "usage" in capsys.readouterr().err
