# Waveform measurement tests

import shutil
from pathlib import Path

import numpy as np
import pytest

from ldo_measure import post
from ldo_measure.core import (
    MeasureError,
    code_points,
    load_points,
    vout_at,
    extreme_deviation,
    gain_db_at,
    mean_between,
    phase_margin,
    read_columns,
    settle_time,
    straddling_codes,
    trim_steps,
    value_at,
)


CASES = Path(__file__).parent / "cases"


def two_pole_loop(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


# phase margin

def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(1, 9, 801)
    # unity crossing exactly at the second pole: 45 degrees less the first pole's 90
    pole2 = 1e6
    dc_gain = 1000.0
    pole1 = pole2 * np.sqrt(2) / dc_gain
    margin, crossover = phase_margin(frequency, two_pole_loop(frequency, dc_gain, pole1, pole2))
    assert margin == pytest.approx(45.0, abs=0.5)
    assert crossover == pytest.approx(1e6, rel=0.02)


def test_phase_margin_single_pole_is_ninety():
    frequency = np.logspace(1, 9, 401)
    margin, crossover = phase_margin(frequency, 100.0 / (1 + 1j * frequency / 1e4))
    assert margin == pytest.approx(90.6, abs=0.5)
    assert crossover == pytest.approx(1e6, rel=0.02)


def test_phase_margin_rejects_inverted_sign():
    frequency = np.logspace(1, 9, 401)
    with pytest.raises(MeasureError, match="not negative feedback"):
        phase_margin(frequency, -100.0 / (1 + 1j * frequency / 1e4))


def test_phase_margin_rejects_gain_below_one():
    frequency = np.logspace(1, 9, 401)
    with pytest.raises(MeasureError, match="lowest frequency"):
        phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e4))


def test_phase_margin_rejects_no_crossing():
    frequency = np.logspace(1, 3, 11)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(frequency, 100.0 / (1 + 1j * frequency / 1e6))


# settling and excursions

def exponential_step(tau, start=1e-6, initial=1.0, final=1.2):
    time = np.linspace(0, 20e-6, 20001)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


def test_settle_time_of_exponential():
    time, value = exponential_step(1e-6)
    # |0.2 * exp(-t/tau)| = 0.012 at t = tau * ln(0.2 / 0.012)
    expected = 1e-6 * np.log(0.2 / 0.012)
    assert settle_time(time, value, 1e-6, 19e-6, 0.012) == pytest.approx(expected, rel=0.01)


def test_settle_time_scales_with_time_constant():
    time, value = exponential_step(2e-6)
    fast = settle_time(*exponential_step(1e-6), 1e-6, 19e-6, 0.012)
    slow = settle_time(time, value, 1e-6, 19e-6, 0.012)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_settle_time_falling_edge():
    time, value = exponential_step(1e-6, initial=1.4, final=1.2)
    assert settle_time(time, value, 1e-6, 19e-6, 0.012) == pytest.approx(1e-6 * np.log(0.2 / 0.012), rel=0.01)


def test_settle_time_zero_when_inside():
    time = np.linspace(0, 10e-6, 101)
    value = 1.2 + 0.001 * np.sin(time * 1e6)
    assert settle_time(time, value, 1e-6, 9e-6, 0.012) == 0.0


def test_settle_time_unsettled_fails():
    time = np.linspace(0, 10e-6, 101)
    value = 1.2 + 0.1 * (np.arange(101) % 2)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(time, value, 1e-6, 9.9e-6, 0.012, final=1.2)


def test_extreme_deviation_below_and_above():
    time = np.linspace(0, 10e-6, 1001)
    value = 1.2 - 0.08 * np.exp(-((time - 3e-6) / 0.2e-6) ** 2) + 0.05 * np.exp(-((time - 7e-6) / 0.2e-6) ** 2)
    assert extreme_deviation(time, value, 0, 10e-6, 1.2, -1) == pytest.approx(0.08, rel=1e-3)
    assert extreme_deviation(time, value, 0, 10e-6, 1.2, +1) == pytest.approx(0.05, rel=1e-3)
    # the window picks one edge only
    assert extreme_deviation(time, value, 5e-6, 10e-6, 1.2, -1) == pytest.approx(0.0, abs=1e-6)


def test_mean_and_value_at():
    time = np.linspace(0, 1, 11)
    value = 2 * time
    assert value_at(time, value, 0.25) == pytest.approx(0.5)
    assert mean_between(time, value, 0.0, 1.0) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(MeasureError, match="outside"):
        value_at(time, value, 2.0)


def test_trace_with_time_going_back_fails():
    with pytest.raises(MeasureError, match="decrease"):
        value_at([0, 2, 1], [0, 1, 2], 0.5)


# gain

def test_gain_db_at():
    frequency = np.logspace(1, 9, 801)
    gain = 0.01 / (1 + 1j * frequency / 1e5)
    assert gain_db_at(frequency, gain, 1e4) == pytest.approx(-40.0, abs=0.05)
    assert gain_db_at(frequency, gain, 1e6) == pytest.approx(-60.0, abs=0.1)


# trim steps

def ideal_codes(lsb_pct=0.7):
    codes = np.arange(32)
    return codes, 1.2 * (1 + lsb_pct / 100 * (codes - 16))


def test_trim_steps_known_lsb():
    codes, vout = ideal_codes(0.7)
    result = trim_steps(codes, vout)
    assert result["lsb_pct"] == pytest.approx(0.7, rel=1e-6)
    assert np.allclose(result["step_pct"], 0.7)
    assert result["range_low_pct"] == pytest.approx(-11.2)
    assert result["range_high_pct"] == pytest.approx(10.5)
    assert result["monotonic"]


def test_trim_steps_double_lsb_is_seen():
    result = trim_steps(*ideal_codes(1.4))
    assert result["lsb_pct"] == pytest.approx(1.4, rel=1e-6)
    assert result["range_low_pct"] == pytest.approx(-22.4)


def test_trim_steps_one_odd_step_and_order():
    codes, vout = ideal_codes(0.7)
    vout[20:] += 1.2 * 0.0035
    result = trim_steps(codes[::-1], vout[::-1])
    assert result["step_pct"][19] == pytest.approx(1.05)
    assert 0.4 < result["worst_step_error_lsb"] < 0.55
    assert result["monotonic"]


def test_trim_steps_swapped_sign_is_not_monotonic():
    codes, vout = ideal_codes(-0.7)
    result = trim_steps(codes, vout)
    assert not result["monotonic"]
    assert result["range_low_pct"] == pytest.approx(11.2)


def test_trim_steps_missing_code_fails():
    codes, vout = ideal_codes()
    with pytest.raises(MeasureError, match="consecutive"):
        trim_steps(np.delete(codes, 5), np.delete(vout, 5))


def test_straddling_codes():
    codes, vout = ideal_codes()
    assert straddling_codes(codes, vout, 1.2 * 1.0035) == (16, 17)
    assert straddling_codes(codes[::-1], vout[::-1], 1.2 * 0.9965) == (15, 16)
    with pytest.raises(MeasureError, match="outside"):
        straddling_codes(codes, vout, 2.0)


# files

def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1.0 0 5.0\n 1 2.0 1 6.0\n")
    time, (first, second) = read_columns(path, 2)
    assert list(time) == [0, 1]
    assert list(second) == [5.0, 6.0]


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_columns(tmp_path / "absent.txt", 1)


def test_read_columns_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1.0\n1 oops\n")
    with pytest.raises(MeasureError, match="not a table"):
        read_columns(path, 1)


def test_read_columns_wrong_count(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1.0\n1 2.0\n")
    with pytest.raises(MeasureError, match="columns"):
        read_columns(path, 2)


def test_read_columns_empty(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        read_columns(path, 1)


# code points from operating points

def code_table(lsb_pct=0.7, supply=3.3):
    codes, vout = ideal_codes(lsb_pct)
    return codes.astype(float), vout, np.full(32, supply), codes.astype(float), np.full(32, supply)


def test_code_points_orders_and_passes_trim_steps():
    code, vout, ready, seen, supply = code_table()
    order = np.arange(32)[::-1]
    ordered_code, ordered_vout = code_points(code[order], vout[order], ready[order], seen[order], supply[order])
    assert list(ordered_code) == list(range(32))
    result = trim_steps(ordered_code, ordered_vout)
    assert result["range_low_pct"] == pytest.approx(-11.2)
    assert result["range_high_pct"] == pytest.approx(10.5)


def test_code_points_ready_low_fails():
    code, vout, ready, seen, supply = code_table()
    ready[7] = 0.0
    with pytest.raises(MeasureError, match="READY is low at code 7"):
        code_points(code, vout, ready, seen, supply)


def test_code_points_ready_scales_with_supply():
    code, vout, ready, seen, supply = code_table(supply=1.8)
    ready[3] = 1.0
    code_points(code, vout, ready, seen, supply)
    ready[3] = 0.8
    with pytest.raises(MeasureError, match="code 3"):
        code_points(code, vout, ready, seen, supply)


def test_code_points_wrong_code_behind_shifters_fails():
    code, vout, ready, seen, supply = code_table()
    seen[[4, 5]] = seen[[5, 4]]
    with pytest.raises(MeasureError, match=r"4 \(seen 5\), 5 \(seen 4\)"):
        code_points(code, vout, ready, seen, supply)


def test_code_points_missing_or_repeated_code_fails():
    code, vout, ready, seen, supply = code_table()
    code[31] = 30
    seen[31] = 30
    with pytest.raises(MeasureError, match="each once"):
        code_points(code, vout, ready, seen, supply)
    with pytest.raises(MeasureError, match="equal"):
        code_points(code[:-1], vout, ready, seen, supply)


def test_code_points_nan_fails():
    code, vout, ready, seen, supply = code_table()
    vout[16] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        code_points(code, vout, ready, seen, supply)


# load points from operating points

def test_load_points_and_shift_sign():
    points = load_points([10e-3, 1e-3], [1.1988, 1.2000], [3.3, 3.3], [3.3, 3.3])
    assert vout_at(points, 1e-3) == pytest.approx(1.2000)
    assert vout_at(points, 10e-3) == pytest.approx(1.1988)
    with pytest.raises(MeasureError, match="no operating point at 0.1 mA"):
        vout_at(points, 0.1e-3)


def test_load_points_ready_low_fails():
    with pytest.raises(MeasureError, match="READY is low at 10 mA"):
        load_points([1e-3, 10e-3], [1.2, 0.0], [3.3, 0.2], [3.3, 3.3])


def test_load_points_repeated_load_fails():
    with pytest.raises(MeasureError, match="once"):
        load_points([1e-3, 1e-3], [1.2, 1.2], [3.3, 3.3], [3.3, 3.3])


# bench posts on files

def write_wrdata(path, scale, columns):
    rows = []
    for index, x in enumerate(scale):
        rows.append(" ".join(f"{x:.10e} {column[index]:.10e}" for column in columns))
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    return tmp_path


def code_walk(lsb_pct=0.7, wrong_code=None, ready_drop=None, stop=67e-6):
    """A codes.txt trace: code 16 until 1 us, code 0 until 5 us, then every code for 2 us, each bit on its own column."""
    time = np.arange(0.0, stop + 1e-12, 10e-9)
    code = np.where(time < 1e-6, 16, np.clip(np.floor((time - 3e-6) / 2e-6), 0, 31)).astype(int)
    vout = 1.2 * (1 + lsb_pct / 100 * (code - 16))
    ready = np.full(time.size, 3.3)
    if ready_drop is not None:
        ready[code == ready_drop] = 0.2
    shown = code.copy()
    if wrong_code is not None:
        shown[code == wrong_code] = wrong_code ^ 1
    bits = [3.3 * ((shown >> bit) & 1) for bit in (4, 3, 2, 1, 0)]
    return time, [vout, ready, np.full(time.size, 3.3), *bits]


def test_codes_post_known_steps(run_folder):
    time, columns = code_walk(0.7)
    write_wrdata(run_folder / "codes.txt", time, columns)
    figures = post.codes()
    print(f"ideal 0.7 % walk: {figures}")
    assert figures["range_low_pct"] == pytest.approx(-11.2, abs=1e-3)
    assert figures["range_high_pct"] == pytest.approx(10.5, abs=1e-3)
    assert figures["lsb_pct"] == pytest.approx(0.70, abs=1e-4)
    assert figures["vout_nominal_v"] == pytest.approx(1.2)
    assert figures["monotonic"] == 1


def test_codes_post_catches_double_step(run_folder):
    time, columns = code_walk(1.4)
    write_wrdata(run_folder / "codes.txt", time, columns)
    figures = post.codes()
    assert figures["range_low_pct"] == pytest.approx(-22.4, abs=1e-3)
    assert figures["lsb_pct"] == pytest.approx(1.40, abs=1e-4)


def test_codes_post_rejects_a_short_trace(run_folder):
    time, columns = code_walk(stop=62e-6)
    write_wrdata(run_folder / "codes.txt", time, columns)
    with pytest.raises(MeasureError, match="outside the trace"):
        post.codes()


def test_codes_post_rejects_a_wrong_code(run_folder):
    time, columns = code_walk(wrong_code=7)
    write_wrdata(run_folder / "codes.txt", time, columns)
    with pytest.raises(MeasureError, match="7 \\(seen 6\\)"):
        post.codes()


def test_codes_post_rejects_ready_low(run_folder):
    time, columns = code_walk(ready_drop=30)
    write_wrdata(run_folder / "codes.txt", time, columns)
    with pytest.raises(MeasureError, match="READY is low at code 30"):
        post.codes()


def test_codes_post_rejects_transient_fallback(run_folder):
    time, columns = code_walk()
    write_wrdata(run_folder / "codes.txt", time, columns)
    (run_folder / "run.log").write_text("Warning: True gmin stepping failed\nTransient op started\n")
    with pytest.raises(MeasureError, match="transient fallback"):
        post.codes()


def test_codes_post_without_log_fails(run_folder):
    time, columns = code_walk()
    write_wrdata(run_folder / "codes.txt", time, columns)
    (run_folder / "run.log").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.codes()


def test_codes_post_rejects_garbled_file(run_folder):
    (run_folder / "codes.txt").write_text("0.0 1.2 0.0 three\n")
    with pytest.raises(MeasureError):
        post.codes()


def test_offset_post_known_shift(run_folder):
    write_wrdata(run_folder / "offset.txt", [1e-3, 10e-3], [[1.212, 1.20594], [3.3, 3.3], [3.3, 3.3]])
    figures = post.offset()
    assert figures["vout_error_pct"] == pytest.approx(1.0)
    assert figures["load_shift_pct"] == pytest.approx(-0.5)


def test_offset_post_loads_in_either_order(run_folder):
    write_wrdata(run_folder / "offset.txt", [10e-3, 1e-3], [[1.2012, 1.2], [3.3, 3.3], [3.3, 3.3]])
    figures = post.offset()
    assert figures["vout_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["load_shift_pct"] == pytest.approx(0.1)


def test_offset_post_garbled_file_fails(run_folder):
    (run_folder / "offset.txt").write_text("1e-3 1.2 1e-3 3.3 1e-3\n")
    with pytest.raises(MeasureError, match="columns"):
        post.offset()


def bias_start(ready_at=(1.4e-6,), ready_falls=(), bias_at_ready=2.0, final=2.0, stop=12.5e-6):
    """A bias.txt trace: READY rising at the given times, the bias current reaching `final`."""
    time = np.arange(0.0, stop + 1e-12, 10e-9)
    ready = np.zeros(time.size)
    for rise in ready_at:
        ready[time >= rise] = 3.3
    for fall in ready_falls:
        ready[(time >= fall) & (time < fall + 0.2e-6)] = 0.0
    # the current ramps to its value at the first rise, then settles to its final value
    first = ready_at[0] if ready_at else 1.2e-6
    bias = np.where(time < 1e-6, 0.0, np.interp(time, [1e-6, first, first + 2e-6], [0.0, bias_at_ready, final]))
    return time, [ready, bias]


def test_bias_post_clean_start(run_folder):
    time, columns = bias_start()
    write_wrdata(run_folder / "bias.txt", time, columns)
    figures = post.bias()
    assert figures["started"] == 1
    assert figures["ready_rises"] == 1
    assert figures["ready_delay_us"] == pytest.approx(0.4, abs=0.02)
    assert figures["bias_share_at_ready"] == pytest.approx(1.0, abs=0.02)


def test_bias_post_counts_a_glitch(run_folder):
    time, columns = bias_start(ready_at=(1.02e-6,), ready_falls=(1.5e-6,))
    write_wrdata(run_folder / "bias.txt", time, columns)
    figures = post.bias()
    assert figures["ready_rises"] == 2
    assert figures["started"] == 0


def test_bias_post_early_ready_with_low_bias_fails(run_folder):
    time, columns = bias_start(bias_at_ready=0.9, final=2.0)
    write_wrdata(run_folder / "bias.txt", time, columns)
    figures = post.bias()
    assert figures["bias_share_at_ready"] == pytest.approx(0.45, abs=0.02)
    assert figures["started"] == 0


def test_bias_post_late_ready_fails(run_folder):
    time, columns = bias_start(ready_at=(3.2e-6,))
    write_wrdata(run_folder / "bias.txt", time, columns)
    figures = post.bias()
    assert figures["ready_delay_us"] == pytest.approx(2.2, abs=0.02)
    assert figures["started"] == 0


def test_bias_post_ready_never_rises(run_folder):
    time, columns = bias_start(ready_at=())
    write_wrdata(run_folder / "bias.txt", time, columns)
    figures = post.bias()
    assert figures["ready_rises"] == 0
    assert figures["started"] == 0


def test_bias_post_ready_high_before_enable_fails(run_folder):
    time, columns = bias_start(ready_at=(0.0,))
    write_wrdata(run_folder / "bias.txt", time, columns)
    with pytest.raises(post.MeasureError, match="high at the start"):
        post.bias()


def test_bias_post_garbled_file_fails(run_folder):
    (run_folder / "bias.txt").write_text("0 0 0 x\n")
    with pytest.raises(post.MeasureError):
        post.bias()


# datasheet curves

def test_plots_reject_a_missing_run(tmp_path, capsys):
    from ldo_measure import plots
    assert plots.main([str(tmp_path / "none")]) == 1
    assert "is not a folder" in capsys.readouterr().err


def test_plots_reject_a_run_without_the_bench(tmp_path):
    from ldo_measure import plots
    with pytest.raises(MeasureError, match="no loadstep bench at tt"):
        plots.load_step(str(tmp_path))


def test_plots_read_the_load_step_of_each_corner(tmp_path):
    from ldo_measure import plots
    time = np.linspace(0, 12.5e-6, 11)
    for corner, level in zip(plots.CORNERS, (1.20, 1.19, 1.21)):
        folder = tmp_path / "spec" / "loadstep" / corner
        folder.mkdir(parents=True)
        write_wrdata(folder / "loadstep.txt", time, [np.full(11, level), np.full(11, 3.3), np.full(11, 1e-4)])
    curves = plots.load_step(str(tmp_path))
    assert curves["slow_cold"][1][0] == pytest.approx(1.19)
    assert curves["tt"][0][-1] == pytest.approx(12.5)


def psrr_files(folder, gain_at, ready=3.3):
    """psrr_op.txt with READY, and psrr_ac.txt with a VOUT ripple gain that is gain_at(frequency)."""
    write_wrdata(folder / "psrr_op.txt", [0.0], [[ready]])
    frequency = np.logspace(2, 8, 121)
    gain = gain_at(frequency)
    rows = [f"{f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(frequency, gain)]
    (folder / "psrr_ac.txt").write_text("\n".join(rows) + "\n")


def test_psrr_post_single_pole(run_folder):
    # 1 % feed-through, rising above a 100 kHz zero: 40 dB at 10 kHz, about 20 dB at 1 MHz
    psrr_files(run_folder, lambda f: 0.01 * (1 + 1j * f / 1e5))
    figures = post.psrr()
    print(f"single zero at 100 kHz: {figures}")
    assert figures["psrr_10khz_db"] == pytest.approx(40.0 - 10 * np.log10(1.01), abs=0.01)
    assert figures["psrr_1mhz_db"] == pytest.approx(40.0 - 10 * np.log10(101), abs=0.01)


def test_psrr_post_sign_of_gain_does_not_matter(run_folder):
    psrr_files(run_folder, lambda f: -0.002 * np.ones_like(f) + 0j)
    assert post.psrr()["psrr_10khz_db"] == pytest.approx(53.98, abs=0.01)


def test_psrr_post_rejects_transient_fallback(run_folder):
    psrr_files(run_folder, lambda f: 0.01 * np.ones_like(f) + 0j)
    (run_folder / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasureError, match="transient fallback"):
        post.psrr()


def test_psrr_post_rejects_ready_low(run_folder):
    psrr_files(run_folder, lambda f: 0.01 * np.ones_like(f) + 0j, ready=0.1)
    with pytest.raises(MeasureError, match="bias did not start"):
        post.psrr()


def test_psrr_post_rejects_garbled_ac_file(run_folder):
    psrr_files(run_folder, lambda f: 0.01 * np.ones_like(f) + 0j)
    (run_folder / "psrr_ac.txt").write_text("1e4 0.01\n")
    with pytest.raises(MeasureError, match="columns"):
        post.psrr()
