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



ON, OFF, BACK = 0.5e-6, 5.0e-6, 5.5e-6


def write_reenable(folder, vout, ready=None, enable=None):
    if ready is None:
        ready = np.where(((TIME > ON + 0.3e-6) & (TIME < OFF + 50e-9)) | (TIME > BACK + 0.3e-6), SUPPLY, 0.0)
    if enable is None:
        enable = np.interp(TIME, [0, ON - 5e-9, ON + 5e-9, OFF - 5e-9, OFF + 5e-9, BACK - 5e-9, BACK + 5e-9, 25e-6],
                           [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    rows = [" ".join(f"{t:.10e} {column[k]:.10e}" for column in (vout, ready, enable))
            for k, t in enumerate(TIME)]
    (folder / "reenable.txt").write_text("\n".join(rows) + "\n")


def sag_and_return(peak=1.2, settled=1.2):
    """VOUT up to `settled`, sagging to 1.0 V while disabled, back up through `peak` within 1 us of EN."""
    return np.interp(TIME, [0, ON, 3e-6, OFF, BACK, BACK + 0.2e-6, BACK + 1e-6, 25e-6],
                     [0, 0, settled, settled, 1.0, peak, 1.2, 1.2])


def test_reenable_without_overshoot(run_folder):
    print("re-enable: VOUT returns to 1.2 V without passing it")
    write_reenable(run_folder, sag_and_return())
    figures = post.reenable()
    assert figures["peak_v"] == pytest.approx(1.2)
    assert figures["return_v"] == pytest.approx(1.0, abs=1e-3)
    assert figures["before_v"] == pytest.approx(1.2)
    assert figures["ready_us"] == pytest.approx(0.3, abs=0.011)
    # 1.0 V rising 1 V/us reaches 1.176 V, the 2 % band, 0.176 us after EN returns
    assert figures["settle_us"] == pytest.approx(0.176, abs=0.011)


def test_reenable_jump_gives_its_peak(run_folder):
    print("re-enable: a 1.9 V jump after EN returns")
    write_reenable(run_folder, sag_and_return(peak=1.9))
    figures = post.reenable()
    assert figures["peak_v"] == pytest.approx(1.9)
    # the jump falls 0.7 V in 0.8 us and enters the band at 1.224 V 0.973 us after EN returns
    assert figures["settle_us"] == pytest.approx(0.2 + 0.8 * (1.9 - 1.224) / 0.7, abs=0.011)


def test_reenable_peak_before_disable_is_not_counted(run_folder):
    print("re-enable: a high VOUT before EN falls")
    vout = sag_and_return()
    vout[(TIME > 3.3e-6) & (TIME < 3.4e-6)] = 1.5
    write_reenable(run_folder, vout)
    assert post.reenable()["peak_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("first, second", [(1.3, 1.6), (1.6, 1.3)])
def test_reenable_larger_of_two_peaks_in_either_order(run_folder, first, second):
    print(f"re-enable: peaks of {first} and {second} V")
    vout = sag_and_return()
    for start, level in ((BACK + 2e-6, first), (BACK + 4e-6, second)):
        vout[(TIME >= start) & (TIME < start + 0.1e-6)] = level
    write_reenable(run_folder, vout)
    assert post.reenable()["peak_v"] == pytest.approx(max(first, second))


@pytest.mark.parametrize("case", ["not running when EN falls", "ready stays high", "en never returns",
                                  "ready never returns", "not settled", "short run"])
def test_reenable_bad_runs_fail(run_folder, case):
    print(f"re-enable: {case}")
    vout, ready, enable = sag_and_return(), None, None
    if case == "not running when EN falls":
        ready = np.where(TIME > BACK + 0.3e-6, SUPPLY, 0.0)
    elif case == "ready stays high":
        ready = np.where(TIME > ON + 0.3e-6, SUPPLY, 0.0)
    elif case == "en never returns":
        enable = np.where((TIME > ON) & (TIME < OFF), 1.2, 0.0)
    elif case == "ready never returns":
        ready = np.where((TIME > ON + 0.3e-6) & (TIME < OFF + 50e-9), SUPPLY, 0.0)
    elif case == "not settled":
        vout = sag_and_return(settled=1.1)
    elif case == "short run":
        enable = np.where(((TIME > ON) & (TIME < OFF)) | (TIME > 12e-6), 1.2, 0.0)
    write_reenable(run_folder, vout, ready=ready, enable=enable)
    with pytest.raises(MeasureError):
        post.reenable()


def test_reenable_missing_or_garbled_file_fails(run_folder):
    print("re-enable: missing and garbled files")
    with pytest.raises(MeasureError):
        post.reenable()
    (run_folder / "reenable.txt").write_text("0 1.2 0 3.3 0 1.2\nnot numbers\n")
    with pytest.raises(MeasureError):
        post.reenable()
