# Model bench fitting tests

import numpy as np
import pytest

from ldo_measure import model
from ldo_measure.core import MeasureError

FREQUENCY = np.logspace(0, 9, 181)
CAPACITANCE = 50e-12
FU = 0.57e6


def drain_loop(gm, f2, fu=FU):
    return model.fast_path(FREQUENCY, gm, f2, fu) / (2j * np.pi * FREQUENCY * CAPACITANCE)


# codes and loads

def test_codes_known_gain_and_lsb():
    print("fitting G16 and LSB to three codes")
    codes = np.array([0, 16, 31])
    target = 0.6 * 2.014 * (1 + 0.007 * (codes - 16))
    g16, lsb = model.fit_codes(codes, target)
    assert g16 == pytest.approx(2.014, rel=1e-9)
    assert lsb == pytest.approx(0.007, rel=1e-9)


def test_codes_catch_a_doubled_lsb():
    codes = np.array([0, 16, 31])
    _, lsb = model.fit_codes(codes, 0.6 * 2.0 * (1 + 0.014 * (codes - 16)))
    assert lsb == pytest.approx(0.014, rel=1e-9)
    assert abs(lsb - 0.007) > 0.003


def test_codes_reject_a_falling_output():
    codes = np.array([0, 16, 31])
    with pytest.raises(MeasureError, match="does not rise"):
        model.fit_codes(codes, 0.6 * 2.0 * (1 - 0.007 * (codes - 16)))


def test_codes_reject_one_code_and_nan():
    with pytest.raises(MeasureError):
        model.fit_codes([16], [1.2])
    with pytest.raises(MeasureError):
        model.fit_codes([0, 16, 31], [1.07, np.nan, 1.33])


def test_load_regulation_sign():
    print("fitting the output resistance, falling and rising")
    loads = np.array([0, 1e-3, 1e-2])
    rout, v0 = model.fit_load_regulation(loads, 1.21 - 0.2 * loads)
    assert rout == pytest.approx(0.2, rel=1e-6)
    assert v0 == pytest.approx(1.21, rel=1e-9)
    rout, _ = model.fit_load_regulation(loads, 1.21 + 0.2 * loads)
    assert rout == pytest.approx(-0.2, rel=1e-6)


def test_load_regulation_needs_two_loads():
    with pytest.raises(MeasureError):
        model.fit_load_regulation([1e-3, 1e-3], [1.2, 1.2])


# loop

@pytest.mark.parametrize("gm, f2", [(12e-3, 30e6), (1e-3, 20e6), (25e-3, 55e6)])
def test_fast_path_recovers_gm_and_pole(gm, f2):
    print(f"fitting the fast path, gm {gm * 1e3:g} mS and f2 {f2 / 1e6:g} MHz")
    fitted_gm, fitted_f2, crossover, rms = model.fit_fast_path(FREQUENCY, drain_loop(gm, f2), CAPACITANCE, FU)
    assert fitted_gm == pytest.approx(gm, rel=1e-3)
    assert fitted_f2 == pytest.approx(f2, rel=1e-3)
    assert rms < 1e-6
    assert crossover > FU


def test_fast_path_catches_a_doubled_capacitance():
    gm, _, _, _ = model.fit_fast_path(FREQUENCY, drain_loop(12e-3, 30e6), 2 * CAPACITANCE, FU)
    assert gm == pytest.approx(24e-3, rel=1e-3)


def test_fast_path_rejects_a_positive_feedback_loop():
    with pytest.raises(MeasureError, match="RMS residual"):
        model.fit_fast_path(FREQUENCY, -drain_loop(12e-3, 30e6), CAPACITANCE, FU)


def test_fast_path_rejects_nan():
    loop_gain = drain_loop(12e-3, 30e6)
    loop_gain[50] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        model.fit_fast_path(FREQUENCY, loop_gain, CAPACITANCE, FU)


def test_gm_law_recovered():
    print("fitting gm against load")
    loads = np.array([0, 1e-4, 1e-3, 1e-2])
    gm = 0.9e-3 + 27e-3 * loads / (loads + 1.0e-3)
    gm0, gmax, ic, rms = model.fit_gm(loads, gm)
    assert gm0 == pytest.approx(0.9e-3, rel=1e-3)
    assert gmax == pytest.approx(27e-3, rel=1e-3)
    assert ic == pytest.approx(1.0e-3, rel=1e-3)
    assert rms < 1e-6


def test_gm_law_rejects_negative_gm():
    with pytest.raises(MeasureError):
        model.fit_gm([0, 1e-3, 1e-2], [1e-3, -1e-3, 2e-2])


def test_second_pole_line():
    loads = np.array([0, 1e-4, 1e-3, 1e-2])
    p2_0, kp2 = model.fit_second_pole(loads, 20e6 + 3e9 * loads)
    assert p2_0 == pytest.approx(20e6, rel=1e-9)
    assert kp2 == pytest.approx(3e9, rel=1e-9)


def test_feedthrough_round_trip():
    print("fitting the supply feed-through to a PSRR")
    ripple = model.model_ripple(1e4, CAPACITANCE, 25e-3, 55e6, FU, 0.15)
    psrr_db = -20 * np.log10(abs(ripple))
    kft = model.fit_feedthrough(psrr_db, 1e4, CAPACITANCE, 25e-3, 55e6, FU)
    assert kft == pytest.approx(0.15, rel=1e-9)
    # 6 dB more rejection halves the feed-through
    assert model.fit_feedthrough(psrr_db + 20 * np.log10(2), 1e4, CAPACITANCE, 25e-3, 55e6, FU) == pytest.approx(0.075, rel=1e-9)


# reading

def test_undershoot_known_dip():
    time = np.linspace(0, 2e-6, 2001)
    vout = 1.2 - 0.1 * np.exp(-((time - 0.5e-6) / 50e-9) ** 2) * (time > 0.3e-6)
    assert model.undershoot(time, vout, 0.3e-6) == pytest.approx(0.1, rel=1e-3)


def test_read_complex_garbled_and_missing(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\nfour 5 6\n")
    with pytest.raises(MeasureError):
        model.read_complex(str(garbled), 1)
    with pytest.raises(MeasureError, match="cannot read"):
        model.read_complex(str(tmp_path / "absent.txt"), 1)
    short = tmp_path / "short.txt"
    short.write_text("1 2 3\n2 3 4\n")
    with pytest.raises(MeasureError, match="columns"):
        model.read_complex(str(short), 2)


def test_read_tagged_rejects_garbled_line():
    assert model.read_tagged("op 1.2 3.3 3.3\nother text\n", "op", 3) == [[1.2, 3.3, 3.3]]
    with pytest.raises(MeasureError):
        model.read_tagged("op 1.2 nonsense 3.3\n", "op", 3)
    with pytest.raises(MeasureError):
        model.read_tagged("op 1.2 3.3\n", "op", 3)


def test_read_loads_needs_every_load():
    text = "load 16 0 1.2097 3.3 3.3\nload 16 0.001 1.2082 3.3 3.3\n"
    with pytest.raises(MeasureError, match="10 mA"):
        model.read_loads(text)
    text += "load 16 0.01 1.2070 3.3 3.3\n"
    loads, vout = model.read_loads(text)
    assert list(loads) == [0, 0.001, 0.01]
    with pytest.raises(MeasureError, match="did not start"):
        model.read_loads(text.replace("0.01 1.2070 3.3", "0.01 1.2070 0.2"))


def test_settings_fail_without_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DVDD", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="not set"):
        model.settings()


# pass device law and gate

def test_pass_law_recovered():
    print("fitting the pass gm law to a swept gate")
    gate = np.linspace(1.9, 2.8, 91)
    vt, ispec = 0.04, 0.3e-3
    # invert I(Vg) of the law numerically: gm = dI/dV, so V(I) is the integral of 1/gm
    current = np.logspace(-7, -1.5, 4000)
    volts = np.concatenate([[0], np.cumsum(np.diff(current) / model.gm_pass_law(current[1:], vt, ispec))])
    swept = np.interp(2.8 - gate, volts - volts[0], current)
    fitted_vt, fitted_ispec, rms = model.fit_pass_law(gate, swept)
    assert fitted_vt == pytest.approx(vt, rel=0.05)
    assert fitted_ispec == pytest.approx(ispec, rel=0.2)
    assert rms < 0.05


def test_pass_law_rejects_short_and_nan():
    with pytest.raises(MeasureError):
        model.fit_pass_law([2.0, 2.1], [1e-3, 2e-3])
    with pytest.raises(MeasureError):
        model.fit_pass_law(np.linspace(2, 3, 10), np.full(10, np.nan))


def test_gate_capacitance_sign():
    omega = 2 * np.pi * model.GATE_FREQUENCY
    assert model.gate_capacitance(-2j * omega * 1e-12, -1j * omega * 1e-12) == pytest.approx(3e-12)
    with pytest.raises(MeasureError, match="not a capacitance"):
        model.gate_capacitance(2j * omega * 1e-12, 0)


# driver

def driver_run(parameters):
    step = model.DRIVER_SAMPLE
    time = np.arange(0, model.DRIVER_LEAD + len(model.DRIVER_DEPTHS) * model.DRIVER_PERIOD, step)
    points = np.array(model.driver_wave(1.2))
    values = np.interp(time, points[:, 0], points[:, 1])
    pulses = [(model.DRIVER_LEAD + k * model.DRIVER_PERIOD, model.DRIVER_LEAD + (k + 1) * model.DRIVER_PERIOD)
              for k, depth in enumerate(model.DRIVER_DEPTHS) if depth <= model.DRIVER_FIT_DEPTH]
    return time, values, model.driver_response(values, step, parameters), pulses


KNOWN_DRIVER = {"thp": 200e-9, "tdrv": 2e-9, "gdrv": 0.6e-3, "vdz": 0.02, "vsoft": 0.005, "gdrv2": 1e-3,
                "gup": 1e-3, "vdzu": 0.03, "kfast": 1.0, "tfast": 8e-9}


def test_driver_recovered():
    print("fitting the driver to a synthetic block run")
    time, values, current, pulses = driver_run(KNOWN_DRIVER)
    fitted, rms = model.fit_driver(time, values, current, pulses)
    assert rms < 0.02
    for name in ("thp", "gdrv", "vdz", "gup", "kfast", "tfast"):
        assert fitted[name] == pytest.approx(KNOWN_DRIVER[name], rel=0.1), name


def test_driver_fast_branch_lifts_the_edge_peak():
    print("checking that the fast branch adds to the pull-down peak only")
    time, values, with_branch, _ = driver_run(KNOWN_DRIVER)
    _, _, without_branch, _ = driver_run({**KNOWN_DRIVER, "kfast": 0.0})
    assert with_branch.max() > 1.3 * without_branch.max()
    assert with_branch.min() == pytest.approx(without_branch.min(), rel=0.05)


def test_driver_deeper_error_acts_sooner():
    print("checking that the lag before the output law lets a deeper error act sooner")
    time, values, current, _ = driver_run({**KNOWN_DRIVER, "tdrv": 8e-9})
    half_times = []
    for index in (1, 4):
        start = model.DRIVER_LEAD + index * model.DRIVER_PERIOD
        inside = (time >= start) & (time < start + model.DRIVER_PERIOD)
        pulse = current[inside]
        half_times.append(time[inside][np.argmax(pulse >= 0.5 * pulse.max())] - start)
    assert half_times[1] < half_times[0] - 0.5e-9


def test_swing_after_tells_ringing_from_settled():
    time = np.linspace(0, 2e-6, 4001)
    settled = 1.2 - 0.1 * np.exp(-time / 50e-9)
    ringing = 1.2 + 0.2 * np.sin(2 * np.pi * 60e6 * time)
    assert model.swing_after(time, settled, 0.3e-6) < 1e-6
    assert model.swing_after(time, ringing, 0.3e-6) == pytest.approx(0.4, rel=0.01)


def test_driver_fast_branch_recovered_when_absent():
    time, values, current, pulses = driver_run({**KNOWN_DRIVER, "kfast": 1e-3})
    fitted, rms = model.fit_driver(time, values, current, pulses)
    assert rms < 0.05
    assert fitted["kfast"] < 0.1


def test_driver_catches_a_doubled_gain():
    time, values, current, pulses = driver_run({**KNOWN_DRIVER, "gdrv": 1.2e-3})
    fitted, _ = model.fit_driver(time, values, current, pulses)
    assert fitted["gdrv"] > 0.9e-3


def test_driver_rejects_a_reversed_current():
    time, values, current, pulses = driver_run(KNOWN_DRIVER)
    with pytest.raises(MeasureError):
        model.fit_driver(time, values, -current, pulses)


def test_driver_rejects_nan_and_silence():
    time, values, current, pulses = driver_run(KNOWN_DRIVER)
    with pytest.raises(MeasureError):
        model.fit_driver(time, values, np.where(time > 1e-6, np.nan, current), pulses)
    with pytest.raises(MeasureError, match="under 1 uA"):
        model.fit_driver(time, values, 0 * current, pulses)


# Cc path

def miller_run(capacitance, tau, rest=-0.2e-6):
    step = model.DRIVER_SAMPLE
    time = np.arange(0, model.MILLER_LEAD + len(model.MILLER_DEPTHS) * model.MILLER_PERIOD, step)
    points = np.array(model.miller_wave(1.2))
    values = np.interp(time, points[:, 0], points[:, 1])
    return time, values, model.miller_response(values, step, capacitance, tau) + rest


def test_miller_recovered():
    print("fitting the Cc path to a synthetic held-gate run")
    time, values, current = miller_run(6.5e-12, 8e-9)
    capacitance, tau, rms = model.fit_miller(time, values, current, model.miller_windows())
    assert capacitance == pytest.approx(6.5e-12, rel=0.02)
    assert tau == pytest.approx(8e-9, rel=0.05)
    assert rms < 0.01


def test_miller_catches_a_doubled_capacitance_and_a_fast_cascode():
    time, values, current = miller_run(13e-12, 1e-9)
    capacitance, tau, _ = model.fit_miller(time, values, current, model.miller_windows())
    assert capacitance == pytest.approx(13e-12, rel=0.02)
    assert tau < 2e-9


def test_miller_rejects_a_reversed_current():
    time, values, current = miller_run(6.5e-12, 8e-9, rest=0.0)
    with pytest.raises(MeasureError):
        model.fit_miller(time, values, -current, model.miller_windows())


def test_miller_rejects_nan_and_silence():
    time, values, current = miller_run(6.5e-12, 8e-9)
    with pytest.raises(MeasureError, match="nan"):
        model.fit_miller(time, values, np.where(time > 0.2e-6, np.nan, current), model.miller_windows())
    with pytest.raises(MeasureError, match="under 0.1 uA"):
        model.fit_miller(time, values, 0 * current - 0.2e-6, model.miller_windows())
