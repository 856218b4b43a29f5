# Recovery post tests

import numpy as np
import pytest

from ldo_measure import post
from ldo_measure.core import MeasureError
from test_measure import write_wrdata


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    write_wrdata(tmp_path / "recovery_op.txt", [0.0], [[3.3]])
    return tmp_path


def decay(tau, held=1.5, final=1.2, release=1e-6, stop=9e-6, opens=True):
    """VOUT held until the release, then an exponential fall to its final value."""
    time = np.arange(0.0, stop + 1e-12, 5e-9)
    vout = np.where(time < release, held, final + (held - final) * np.exp(-(time - release) / tau))
    hold = np.where(time < release + 5e-9, 1.0, 0.0) if opens else np.ones(time.size)
    return time, [vout, hold]


def test_recovery_known_time_constant(run_folder):
    # 0.3 V decays into a 24 mV band after tau * ln(300 / 24)
    time, columns = decay(0.5e-6)
    write_wrdata(run_folder / "recovery.txt", time, columns)
    figures = post.recovery()
    assert figures["recover_us"] == pytest.approx(0.5 * np.log(0.3 / 0.024), rel=0.02)
    assert figures["held_v"] == pytest.approx(1.5, rel=1e-3)


def test_recovery_doubles_with_time_constant(run_folder):
    time, columns = decay(1e-6)
    write_wrdata(run_folder / "recovery.txt", time, columns)
    slow = post.recovery()["recover_us"]
    time, columns = decay(0.5e-6)
    write_wrdata(run_folder / "recovery.txt", time, columns)
    fast = post.recovery()["recover_us"]
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_recovery_switch_never_opens_fails(run_folder):
    time, columns = decay(0.5e-6, opens=False)
    write_wrdata(run_folder / "recovery.txt", time, columns)
    with pytest.raises(MeasureError, match="does not open"):
        post.recovery()


def test_recovery_not_held_high_fails(run_folder):
    time, columns = decay(0.5e-6, held=1.21)
    write_wrdata(run_folder / "recovery.txt", time, columns)
    with pytest.raises(MeasureError, match="no high VOUT"):
        post.recovery()


def test_recovery_short_run_fails(run_folder):
    time, columns = decay(0.5e-6, stop=5e-6)
    write_wrdata(run_folder / "recovery.txt", time, columns)
    with pytest.raises(MeasureError, match="less than"):
        post.recovery()


def test_recovery_unsettled_fails(run_folder):
    time, columns = decay(0.5e-6)
    columns[0] = columns[0] + 0.05 * np.sin(2 * np.pi * 2e6 * time) * (time > 1e-6)
    write_wrdata(run_folder / "recovery.txt", time, columns)
    with pytest.raises(MeasureError):
        post.recovery()


def test_recovery_missing_file_fails(run_folder):
    with pytest.raises(MeasureError):
        post.recovery()


def test_recovery_ready_low_fails(run_folder):
    write_wrdata(run_folder / "recovery_op.txt", [0.0], [[0.2]])
    time, columns = decay(0.5e-6)
    write_wrdata(run_folder / "recovery.txt", time, columns)
    with pytest.raises(MeasureError, match="READY"):
        post.recovery()
