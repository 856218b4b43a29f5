# Load-step and loop post tests

import shutil
from pathlib import Path

import numpy as np
import pytest

from ldo_measure import post
from ldo_measure.core import MeasureError

CASES = Path(__file__).parent / "cases"


def write_columns(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def step_trace(dip=0.1, bump=0.08, tau_rise=0.3e-6, tau_fall=0.6e-6, ring=0.0, ready=3.3, end=12.5e-6):
    """VOUT that dips at the rising load edge and bumps at the falling one, each decaying with its own tau."""
    time = np.linspace(0, end, 25001)
    load = np.interp(time, [0, 0.5e-6, 0.6e-6, 6.5e-6, 6.6e-6, end], [1e-4, 1e-4, 1e-2, 1e-2, 1e-4, 1e-4])
    vout = np.full_like(time, 1.2)
    after_rise = (time > 0.51e-6) & (time < 6.5e-6)
    vout[after_rise] -= dip * np.exp(-(time[after_rise] - 0.51e-6) / tau_rise)
    after_fall = time > 6.51e-6
    vout[after_fall] += bump * np.exp(-(time[after_fall] - 6.51e-6) / tau_fall)
    vout += ring * np.sin(2 * np.pi * 20e6 * time) * (time > 0.5e-6)
    return time, vout, np.full_like(time, ready), load


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return tmp_path


# load step

def test_loadstep_known_dip_and_settling(run_folder):
    print("loadstep: dip of 100 mV, bump of 80 mV, settling set by the slower edge")
    time, vout, ready, load = step_trace()
    write_columns(run_folder / "loadstep.txt", time, vout, ready, load)
    figures = post.loadstep()
    assert figures["undershoot_mv"] == pytest.approx(100, abs=1)
    assert figures["overshoot_mv"] == pytest.approx(80, abs=1)
    assert figures["peak_v"] == pytest.approx(1.28, abs=1e-3)
    # 1 % of 1.2 V is 12 mV: t = tau ln(dip / band)
    assert figures["settle_rise_us"] == pytest.approx(0.3 * np.log(100 / 12), rel=0.02)
    assert figures["settle_fall_us"] == pytest.approx(0.6 * np.log(80 / 12), rel=0.02)
    assert figures["settle_us"] == figures["settle_fall_us"]
    assert figures["settled"] == 1


def test_loadstep_worst_edge_in_both_orders(run_folder):
    print("loadstep: the slower edge is picked whichever edge it is")
    time, vout, ready, load = step_trace(tau_rise=0.9e-6, tau_fall=0.2e-6)
    write_columns(run_folder / "loadstep.txt", time, vout, ready, load)
    figures = post.loadstep()
    assert figures["settle_us"] == figures["settle_rise_us"]
    assert figures["settle_rise_us"] > 2 * figures["settle_fall_us"]


def test_loadstep_swapped_sign_is_not_an_undershoot(run_folder):
    print("loadstep: a rise at the rising edge gives no undershoot")
    time, vout, ready, load = step_trace(dip=-0.05)
    write_columns(run_folder / "loadstep.txt", time, vout, ready, load)
    figures = post.loadstep()
    assert figures["undershoot_mv"] == pytest.approx(0, abs=0.5)
    assert figures["peak_v"] == pytest.approx(1.28, abs=1e-3)


def test_loadstep_ringing_fails_settling(run_folder, capsys):
    print("loadstep: a ring that never dies reports the whole window and settled = 0")
    time, vout, ready, load = step_trace(ring=0.05)
    write_columns(run_folder / "loadstep.txt", time, vout, ready, load)
    figures = post.loadstep()
    assert figures["settled"] == 0
    assert figures["settle_us"] == pytest.approx(6.0, abs=0.01)
    assert figures["settle_us"] > 5
    assert "has not settled" in capsys.readouterr().err


def test_loadstep_stopped_run_fails_settling(run_folder, capsys):
    print("loadstep: a run stopped by a runaway keeps its dip and peak and fails settling")
    time, vout, ready, load = step_trace()
    keep = time <= 1.0e-6
    vout = np.where(time > 0.8e-6, 1.2 + (time - 0.8e-6) * 3e6, vout)
    write_columns(run_folder / "loadstep.txt", time[keep], vout[keep], ready[keep], load[keep])
    figures = post.loadstep()
    assert figures["peak_v"] >= post.STOP_LEVEL
    assert figures["undershoot_mv"] > 50
    assert figures["settled"] == 0
    assert figures["settle_us"] > 5
    assert "stopped" in capsys.readouterr().err


def test_loadstep_bias_not_started_fails(run_folder):
    print("loadstep: READY low at the start is an error")
    time, vout, ready, load = step_trace(ready=0.1)
    write_columns(run_folder / "loadstep.txt", time, vout, ready, load)
    with pytest.raises(MeasureError, match="bias did not start"):
        post.loadstep()


def test_loadstep_short_window_fails(run_folder):
    print("loadstep: a window shorter than the settling limit is an error")
    time, vout, ready, load = step_trace(end=9e-6)
    write_columns(run_folder / "loadstep.txt", time, vout, ready, load)
    with pytest.raises(MeasureError, match="to settle"):
        post.loadstep()


def test_loadstep_missing_file_fails(run_folder):
    print("loadstep: no file")
    with pytest.raises(MeasureError, match="cannot read"):
        post.loadstep()


def test_loadstep_garbled_file_fails(run_folder):
    print("loadstep: a short row")
    shutil.copy(CASES / "loadstep_short_row.txt", run_folder / "loadstep.txt")
    with pytest.raises(MeasureError):
        post.loadstep()


def test_loadstep_main_exits_nonzero_on_error(run_folder, capsys):
    print("loadstep: main reports the error and exits 1")
    assert post.main(["loadstep"]) == 1
    assert "error: loadstep" in capsys.readouterr().err


# fine load step

def fine_trace(dips=((0.11, 14e-9),), step=0.25e-9, end=1.2e-6, fall=None, ready=1.8):
    """VOUT at 1.2 V with a narrow dip of each (depth, delay after the edge), the load rising at 0.2 us."""
    time = np.arange(0.0, end + step / 2, step)
    corners = [0, 0.2e-6, 0.3e-6, end]
    levels = [1e-4, 1e-4, 1e-2, 1e-2]
    if fall is not None:
        corners = [0, 0.2e-6, 0.3e-6, fall, fall + 0.1e-6, max(end, fall + 0.2e-6)]
        levels = [1e-4, 1e-4, 1e-2, 1e-2, 1e-4, 1e-4]
    load = np.interp(time, corners, levels)
    vout = np.full_like(time, 1.2)
    for depth, delay in dips:
        vout -= depth * np.exp(-((time - 0.2e-6 - delay) / 3e-9) ** 2)
    return time, vout, np.full_like(time, ready), load


def test_loadstep_fine_known_dip(run_folder, monkeypatch):
    print("loadstep_fine: a dip of 110 mV at 14 ns, where the load is near 1.5 mA")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_columns(run_folder / "loadstep_fine.txt", *fine_trace())
    figures = post.loadstep_fine()
    assert figures["undershoot_mv"] == pytest.approx(110, abs=0.5)
    # the edge is found one step after 1 % of the swing, about 1 ns late
    assert figures["dip_ns"] == pytest.approx(13.2, abs=0.3)
    # 0.1 mA plus 14 % of the 9.9 mA ramp
    assert figures["dip_load_ma"] == pytest.approx(1.486, abs=0.02)
    assert figures["step_ns"] == pytest.approx(0.25, abs=1e-3)


def test_loadstep_fine_deeper_dip_in_both_orders(run_folder, monkeypatch):
    print("loadstep_fine: the deeper of two dips is taken whichever comes first")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for dips, delay in ((((0.11, 14e-9), (0.06, 60e-9)), 14), (((0.06, 14e-9), (0.11, 60e-9)), 60)):
        write_columns(run_folder / "loadstep_fine.txt", *fine_trace(dips))
        figures = post.loadstep_fine()
        assert figures["undershoot_mv"] == pytest.approx(110, abs=0.5)
        assert figures["dip_ns"] == pytest.approx(delay - 0.8, abs=0.3)


def test_loadstep_fine_swapped_sign_is_not_an_undershoot(run_folder, monkeypatch):
    print("loadstep_fine: a bump at the edge gives no undershoot")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_columns(run_folder / "loadstep_fine.txt", *fine_trace(((-0.05, 14e-9),)))
    assert post.loadstep_fine()["undershoot_mv"] == pytest.approx(0, abs=0.1)


def test_loadstep_fine_coarse_step_fails(run_folder, monkeypatch):
    print("loadstep_fine: a run in 1 ns steps is refused")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_columns(run_folder / "loadstep_fine.txt", *fine_trace(step=1e-9))
    with pytest.raises(MeasureError, match="step of 1.000 ns"):
        post.loadstep_fine()


def test_loadstep_fine_late_dip_fails(run_folder, monkeypatch):
    print("loadstep_fine: a dip in the later half of the window may still be deepening")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_columns(run_folder / "loadstep_fine.txt", *fine_trace(((0.05, 14e-9), (0.08, 0.7e-6))))
    with pytest.raises(MeasureError, match="later half"):
        post.loadstep_fine()


def test_loadstep_fine_short_run_fails(run_folder, monkeypatch):
    print("loadstep_fine: a run that ends 0.5 us after the edge is refused")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_columns(run_folder / "loadstep_fine.txt", *fine_trace(end=0.7e-6))
    with pytest.raises(MeasureError, match="after the edge"):
        post.loadstep_fine()


def test_loadstep_fine_falling_edge_fails(run_folder, monkeypatch):
    print("loadstep_fine: a trace whose load falls again is refused")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_columns(run_folder / "loadstep_fine.txt", *fine_trace(fall=1.0e-6, end=1.3e-6))
    with pytest.raises(MeasureError, match="falls again"):
        post.loadstep_fine()


def test_loadstep_fine_bias_not_started_fails(run_folder, monkeypatch):
    print("loadstep_fine: READY low at the start is an error")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_columns(run_folder / "loadstep_fine.txt", *fine_trace(ready=0.1))
    with pytest.raises(MeasureError, match="bias did not start"):
        post.loadstep_fine()


def test_loadstep_fine_missing_file_fails(run_folder):
    print("loadstep_fine: no file")
    with pytest.raises(MeasureError, match="cannot read"):
        post.loadstep_fine()


def test_loadstep_fine_garbled_file_fails(run_folder):
    print("loadstep_fine: a word among the numbers")
    shutil.copy(CASES / "loadstep_fine_garbled.txt", run_folder / "loadstep_fine.txt")
    with pytest.raises(MeasureError, match="not a table"):
        post.loadstep_fine()


# loop

def resistive_break(gain, source=1e3, load=4e3):
    """Tian's two runs at a break whose return side is a source -gain * v_x behind `source` ohms,
    loaded on the forward side by `load` ohms. Its return ratio is gain * load / (load + source)."""
    v_forward = -1 / (gain + 1 + source / load)
    voltage_run = (v_forward + 1, v_forward / load)
    v_node = 1 / (1 / load + (1 + gain) / source)
    current_run = (v_node, v_node / load)
    return voltage_run, current_run


def test_tian_known_return_ratio():
    print("loop: Tian's ratio of a resistive break")
    gain = np.array([100.0, 10.0, 2.0])
    ratio = post.tian_return_ratio(*resistive_break(gain))
    assert np.allclose(ratio, gain * 0.8)


def test_tian_inverted_loop_changes_sign():
    print("loop: a positive-feedback break gives a negative ratio")
    ratio = post.tian_return_ratio(*resistive_break(np.array([-50.0])))
    assert ratio[0] == pytest.approx(-40.0)


def one_pole_break(frequency, dc_gain, pole, second_pole):
    """Tian's runs for a break with return ratio dc_gain / ((1 + s/pole)(1 + s/second_pole)) and a
    1 kohm source against a 4 kohm load, so the measured ratio is 0.8 of the source's gain."""
    s = 1j * frequency
    gain = dc_gain / 0.8 / ((1 + s / pole) * (1 + s / second_pole))
    return resistive_break(gain)


def write_complex(path, frequency, *vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, np.real(vector), np.imag(vector)]
    np.savetxt(path, np.column_stack(columns))


def write_loop_files(folder, frequency, regulation, drain, zout):
    np.savetxt(folder / "loop_op.txt", np.array([[0.0, 3.3]]))
    for name, (voltage_run, current_run) in (("loop_fb.txt", regulation), ("loop_drain.txt", drain)):
        write_complex(folder / name, frequency, *voltage_run, *current_run)
    write_complex(folder / "loop_zout.txt", frequency, zout)


def test_loop_takes_the_smaller_margin_in_both_orders(run_folder):
    print("loop: pm_deg is the smaller margin, whichever break has it")
    frequency = np.logspace(-1, 9, 401)
    dc_gain = 1e4
    pole = 1e6 / dc_gain
    low_margin = one_pole_break(frequency, dc_gain, pole, 1e6)   # second pole at the crossover region
    high_margin = one_pole_break(frequency, dc_gain, pole, 1e8)
    zout = 1 / (2j * np.pi * frequency * 50e-12)
    for regulation, drain, low_name in ((low_margin, high_margin, "regulation"), (high_margin, low_margin, "drain")):
        write_loop_files(run_folder, frequency, regulation, drain, zout)
        figures = post.loop()
        high_name = "drain" if low_name == "regulation" else "regulation"
        assert figures["pm_deg"] == figures[f"pm_{low_name}_deg"]
        assert figures[f"pm_{low_name}_deg"] < 60 < figures[f"pm_{high_name}_deg"]
        assert figures[f"crossover_{high_name}_mhz"] == pytest.approx(1.0, rel=0.05)
        assert figures["zout_peak_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_loop_sweep_must_start_at_one_hertz(run_folder):
    print("loop: a sweep from 100 Hz is refused")
    frequency = np.logspace(2, 9, 141)
    data = one_pole_break(frequency, 1e4, 100.0, 1e8)
    write_loop_files(run_folder, frequency, data, data, np.ones_like(frequency))
    with pytest.raises(MeasureError, match="1 Hz"):
        post.loop()


def test_loop_missing_drain_file_fails(run_folder):
    print("loop: no drain file")
    frequency = np.logspace(-1, 9, 201)
    data = one_pole_break(frequency, 1e4, 100.0, 1e8)
    write_loop_files(run_folder, frequency, data, data, np.ones_like(frequency))
    (run_folder / "loop_drain.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.loop()


def test_output_impedance_peak_of_resonance():
    print("loop: a peak of twice the bare capacitor's impedance at 20 MHz")
    frequency = np.logspace(5, 9, 4001)
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * 20e6
    zeta = 0.25
    bare = 1 / (s * 50e-12)
    impedance = bare * omega ** 2 / (s ** 2 + 2 * zeta * omega * s + omega ** 2)
    ratio, at = post.output_impedance_peak(frequency, impedance, 50e-12)
    assert ratio == pytest.approx(1 / (2 * zeta * np.sqrt(1 - zeta ** 2)), rel=0.01)
    assert at == pytest.approx(20e6 * np.sqrt(1 - 2 * zeta ** 2), rel=0.01)
