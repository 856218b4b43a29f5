# Datasheet curve tests

from pathlib import Path

import numpy as np
import pytest

from ldo_measure import plots
from ldo_measure.core import MeasureError

CASES = Path(__file__).parent / "cases"


def write_noise_run(run):
    frequency = np.logspace(2, 7, 101)
    for corner in plots.CORNERS:
        folder = run / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        for name, _ in plots.NOISE_LOADS:
            rows = np.column_stack([frequency, 300e-9 / np.sqrt(1 + (frequency / 1e6) ** 2)])
            np.savetxt(folder / f"noise_{name}.txt", rows)


def test_pending_rows_come_from_the_spec_entries():
    print("plots: rows of the pending list")
    assert plots.pending_rows(CASES / "pending_model_only.txt") == {"model_undershoot"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        plots.pending_rows(tmp_path / "pending")


def test_noise_curve_is_drawn(tmp_path):
    print("plots: noise curve from a run of three corners")
    write_noise_run(tmp_path / "run")
    plots.draw(str(tmp_path / "run"), str(tmp_path / "out"), ["noise"], set())
    assert (tmp_path / "out" / "datasheet_noise.png").stat().st_size > 0


def test_curve_of_a_pending_row_may_be_missing(tmp_path, capsys):
    print("plots: a model step missing while model_undershoot is pending")
    write_noise_run(tmp_path / "run")
    pending = plots.pending_rows(CASES / "pending_model_only.txt")
    plots.draw(str(tmp_path / "run"), str(tmp_path / "out"), ["model_step", "noise"], pending)
    assert "model_step not drawn" in capsys.readouterr().out
    assert not (tmp_path / "out" / "datasheet_model_step.png").exists()
    assert (tmp_path / "out" / "datasheet_noise.png").exists()


def test_curve_of_a_row_not_pending_must_be_drawn(tmp_path):
    write_noise_run(tmp_path / "run")
    pending = plots.pending_rows(CASES / "pending_model_only.txt")
    with pytest.raises(MeasureError, match="no psrr bench at tt"):
        plots.draw(str(tmp_path / "run"), str(tmp_path / "out"), ["psrr", "noise"], pending)
    assert not (tmp_path / "out").exists()


def test_missing_noise_bench_fails_whatever_is_pending(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(MeasureError, match="no noise bench at tt"):
        plots.draw(str(tmp_path / "run"), str(tmp_path / "out"), ["noise"], {"model_undershoot", "psrr_10khz"})


def test_main_fails_on_a_run_without_the_curves(tmp_path, capsys):
    (tmp_path / "run").mkdir()
    assert plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "out"),
                       "--pending", str(CASES / "pending_model_only.txt")]) == 1
    assert "error: plots: load_step" in capsys.readouterr().err
