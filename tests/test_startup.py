# Start-up post tests

import numpy as np
import pytest

from ldo_measure import post
from ldo_measure.core import MeasureError

TIME = np.arange(0.0, 25e-6 + 1e-12, 10e-9)
SUPPLY = 3.3


def write_startup(folder, vout, ready=None, deto=None, pullu=None):
    ready = np.where(TIME < 1.2e-6, 0.0, SUPPLY) if ready is None else ready
    deto = np.full(TIME.size, 0.64) if deto is None else deto
    pullu = np.full(TIME.size, 3.1) if pullu is None else pullu
    rows = [" ".join(f"{t:.10e} {column[k]:.10e}" for column in (vout, ready, deto, pullu))
            for k, t in enumerate(TIME)]
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")


def ramp():
    """VOUT rising as 2.4 (1 - exp(-t / 2.5 us)) from 1.2 us, capped at 1.2 V."""
    since = np.clip(TIME - 1.2e-6, 0.0, None)
    return np.minimum(2.4 * (1 - np.exp(-since / 2.5e-6)), 1.2)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    return tmp_path


def test_smooth_ramp_has_no_dip(run_folder):
    print("start-up: smooth ramp")
    write_startup(run_folder, ramp())
    figures = post.startup()
    assert figures["dip_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["ready_us"] == pytest.approx(0.2, abs=0.011)
    # 2.4 (1 - exp(-t / tau)) reaches 1.2 * 0.98 at tau * ln(2.4 / 1.224) = 1.683 us after 1.2 us
    assert figures["settle_us"] == pytest.approx(0.2 + 1.683, abs=0.02)


def test_jump_and_fall_gives_the_fall(run_folder):
    print("start-up: 0.54 V jump falling to 0.30 V")
    vout = np.interp(TIME, [0, 1.2e-6, 1.25e-6, 1.75e-6, 6e-6, 25e-6], [0, 0, 0.54, 0.30, 1.2, 1.2])
    write_startup(run_folder, vout)
    assert post.startup()["dip_mv"] == pytest.approx(240, abs=0.5)


def test_dip_after_settling_is_not_counted(run_folder):
    print("start-up: a fall once VOUT has settled")
    vout = ramp()
    vout[(TIME > 20e-6) & (TIME < 20.5e-6)] -= 0.015
    write_startup(run_folder, vout)
    assert post.startup()["dip_mv"] == pytest.approx(0.0, abs=0.01)


def test_driver_extremes_after_ready_only(run_folder):
    print("start-up: DETO and PULLU read after READY")
    deto = np.where(TIME < 1.1e-6, 2.0, np.where(TIME < 3e-6, 0.9, 0.64))
    pullu = np.where(TIME < 1.1e-6, 0.5, np.where(TIME < 3e-6, 2.5, 3.2))
    write_startup(run_folder, ramp(), deto=deto, pullu=pullu)
    figures = post.startup()
    assert figures["deto_max_v"] == pytest.approx(0.9)
    assert figures["deto_min_v"] == pytest.approx(0.64)
    assert figures["pullu_min_v"] == pytest.approx(2.5)
    assert figures["pullu_drive_v"] == pytest.approx(SUPPLY - 2.5)


def test_ready_never_rising_fails(run_folder):
    print("start-up: READY stays low")
    write_startup(run_folder, ramp(), ready=np.zeros(TIME.size))
    with pytest.raises(MeasureError):
        post.startup()


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_larger_of_two_falls_in_either_order(run_folder, first, second):
    print(f"start-up: falls of {first * 1e3:.0f} and {second * 1e3:.0f} mV")
    vout = ramp()
    for start, depth in ((1.5e-6, first), (2.0e-6, second)):
        window = (TIME >= start) & (TIME < start + 0.2e-6)
        vout[window] = vout[TIME < start][-1] - depth
    write_startup(run_folder, vout)
    assert post.startup()["dip_mv"] == pytest.approx(max(first, second) * 1e3, abs=0.5)


def test_missing_or_garbled_file_fails(run_folder):
    print("start-up: missing and garbled files")
    with pytest.raises(MeasureError):
        post.startup()
    (run_folder / "startup.txt").write_text("0 1.2 0 3.3\nnot numbers\n")
    with pytest.raises(MeasureError):
        post.startup()
    # only VOUT, as the deck wrote it before the driver nodes were added
    rows = [f"{t:.10e} 1.2" for t in TIME]
    (run_folder / "startup.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        post.startup()
