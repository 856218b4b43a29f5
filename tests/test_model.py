# Model bench fitting tests

import numpy as np
import pytest

from ldo_measure import model
from ldo_measure.core import MeasureError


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



def test_read_one_wants_exactly_one_line():
    assert model.read_one("core_op 3.3\n", "core_op", 1, "core") == [3.3]
    with pytest.raises(MeasureError, match="0 lines"):
        model.read_one("other 3.3\n", "core_op", 1, "core")
    with pytest.raises(MeasureError, match="2 lines"):
        model.read_one("core_op 3.3\ncore_op 3.2\n", "core_op", 1, "core")


def test_minimum_time_of_a_dip():
    time = np.linspace(0, 1e-6, 1001)
    vout = 1.2 - 0.1 * np.exp(-((time - 0.512e-6) / 5e-9) ** 2)
    assert model.minimum_time(time, vout, 0.5e-6) == pytest.approx(12e-9, abs=1.5e-9)


# pass law

PASS = (1.8e-4, 0.586, 0.0357)


def test_pass_law_recovered():
    print("fitting the pass law to a swept law with known parameters")
    vsg = np.linspace(0.2, 1.5, 261)
    is_p, vt_p, n_p, rms = model.fit_pass_law(vsg, model.pass_law(vsg, *PASS))
    assert (is_p, vt_p, n_p) == pytest.approx(PASS, rel=1e-4)
    assert rms < 1e-6


def test_pass_law_catches_a_doubled_slope():
    vsg = np.linspace(0.2, 1.5, 261)
    _, _, n_p, _ = model.fit_pass_law(vsg, model.pass_law(vsg, 1.8e-4, 0.586, 2 * 0.0357))
    assert n_p == pytest.approx(2 * 0.0357, rel=1e-3)


def test_pass_gm_matches_the_slope_of_the_law():
    vsg = np.linspace(0.9, 1.3, 4001)
    current = model.pass_law(vsg, *PASS)
    slope = np.gradient(current, vsg)
    for at in (1e-3, 1e-2):
        index = np.argmin(np.abs(current - at))
        assert model.pass_gm(current[index], PASS[0], PASS[2]) == pytest.approx(slope[index], rel=1e-3)


def test_vsg_of_current_inverts_the_law():
    for current in (1e-4, 1e-3, 1e-2):
        assert model.pass_law(model.vsg_of_current(current, *PASS), *PASS) == pytest.approx(current, rel=1e-9)


def test_pass_law_rejects_short_nan_and_a_flat_sweep():
    with pytest.raises(MeasureError):
        model.fit_pass_law(np.array([1.0, 1.1]), np.array([1e-3, 2e-3]))
    with pytest.raises(MeasureError, match="nan"):
        model.fit_pass_law(np.linspace(0.2, 1.5, 20), np.full(20, np.nan))
    with pytest.raises(MeasureError, match="fewer than five"):
        model.fit_pass_law(np.linspace(0.2, 1.5, 20), np.full(20, 1e-9))


def test_drain_term_from_two_sweeps():
    vsg = np.linspace(1.5, 0.2, 261)
    current = model.pass_law(vsg, *PASS)
    assert model.fit_drain_term(vsg, current, current * 1.003, 0.15, 1e-2) == pytest.approx(0.02, rel=1e-6)
    assert model.fit_drain_term(vsg, current, current * 0.99, 0.15, 1e-2) == 0.0
    with pytest.raises(MeasureError, match="does not reach"):
        model.fit_drain_term(vsg, current, current, 0.15, 1.0)


# amplifier, Cc path and gate

def test_amplifier_recovered_and_sign_checked():
    vfb = np.linspace(0.5, 0.7, 101)
    current = 7e-6 * np.tanh(53e-6 * (0.605 - vfb) / 7e-6)
    imax, gm, v0, rms = model.fit_amplifier(vfb, current)
    assert (imax, gm, v0) == pytest.approx((7e-6, 53e-6, 0.605), rel=1e-4)
    assert rms < 1e-6
    with pytest.raises(MeasureError, match="reversed"):
        model.fit_amplifier(vfb, -current)
    with pytest.raises(MeasureError, match="does not move"):
        model.fit_amplifier(vfb, np.zeros_like(vfb))


def test_cc_path_recovered_and_a_doubled_capacitance_seen():
    frequency = np.logspace(3, 9, 61)
    capacitance, gm, rms = model.fit_cc_path(frequency, model.cc_path(frequency, 6.5e-12, 0.6e-3))
    assert (capacitance, gm) == pytest.approx((6.5e-12, 0.6e-3), rel=1e-4)
    doubled, _, _ = model.fit_cc_path(frequency, model.cc_path(frequency, 13e-12, 0.6e-3))
    assert doubled == pytest.approx(13e-12, rel=1e-4)


def test_cc_path_rejects_a_reversed_sign_and_nan():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError, match="reversed"):
        model.fit_cc_path(frequency, -model.cc_path(frequency, 6.5e-12, 0.6e-3))
    with pytest.raises(MeasureError, match="nan"):
        model.fit_cc_path(frequency, np.full(61, np.nan, dtype=complex))


def test_capacitances_and_conductance_signs():
    omega = 2 * np.pi * model.GATE_FREQUENCY
    assert model.capacitance_at([-1j * omega * 2e-12, -1j * omega * 1.4e-12]) == pytest.approx(3.4e-12)
    assert model.capacitance_at([1j * omega * 1e-12], sign=1) == pytest.approx(1e-12)
    with pytest.raises(MeasureError, match="not a capacitance"):
        model.capacitance_at([1j * omega * 1e-12])
    assert model.output_conductance(-5.6e-8 + 1e-9j) == pytest.approx(5.6e-8)
    with pytest.raises(MeasureError, match="not a conductance"):
        model.output_conductance(5.6e-8)


GATE = {"g16": 2.0, "gm_ea": 53e-6, "cgate": 3.4e-12, "cm": 1e-12, "ccc": 5.3e-12, "gca": 0.7e-3}


def test_free_gate_recovers_the_cc_path():
    frequency = np.logspace(5, 8, 31)
    follow = model.gate_follow(frequency, GATE, 1.8e-7)
    start = {**GATE, "ccc": 6.5e-12, "gca": 0.6e-3}
    capacitance, gm, rms = model.fit_cc_free(frequency, follow, start, 1.8e-7)
    assert (capacitance, gm) == pytest.approx((5.3e-12, 0.7e-3), rel=1e-4)
    with pytest.raises(MeasureError, match="reversed"):
        model.fit_cc_free(frequency, -follow, start, 1.8e-7)


def test_gate_follow_low_and_high_frequency():
    # far above the Cc lag the gate follows by (cm + the cascode's gm / s) / cgate, far below the
    # amplifier's integrator dominates
    high = model.gate_follow(1e11, GATE, 0.0)
    assert high.real == pytest.approx(GATE["cm"] / GATE["cgate"], rel=0.01)
    low = model.gate_follow(10.0, GATE, 0.0)
    assert abs(low) == pytest.approx(GATE["gm_ea"] / GATE["g16"] / (2 * np.pi * 10 * GATE["cgate"]), rel=0.01)


# driver from the free-gate runs

STEP = model.GATE_SAMPLE
FIXED = {**GATE, "iea_max": 7e-6, "v0_ea": 0.6, "beta": 0.5}
LAW = PASS
DRIVER = {"thp": 1e-6, "tdrv": 2.5e-9, "gdrv": 0.85e-3, "vdz": 0.03, "vsoft": 1e-4, "gdrv2": 1e-6, "gup": 0.5e-3,
          "vdzu": 0.025, "kfast": 2.0, "tfast": 2.8e-9}


def free_runs(driver):
    runs = []
    time = np.arange(0, model.PARABOLA_STOP, STEP)
    for scale in model.PARABOLA_RATES:
        rate = scale * 2e15
        vout = 1.209 - np.minimum(0.5 * rate * np.maximum(time - model.PARABOLA_START, 0) ** 2, 0.15)
        vsg = model.gate_trajectory(vout, STEP, FIXED, driver, 0.6)
        runs.append((time, vout, vsg))
    return runs


def test_gate_trajectory_without_driver_follows_the_cc_path_and_cm():
    time = np.arange(0, 200e-9, STEP)
    vout = 1.2 - 1e6 * np.maximum(time - 20e-9, 0)
    silent = {**DRIVER, "gdrv": 1e-12, "gdrv2": 1e-12, "gup": 1e-12}
    vsg = model.gate_trajectory(vout, STEP, {**FIXED, "gm_ea": 1e-12}, silent, 0.6)
    # a steady fall of 1 V/us draws (ccc + cm) times it once the cascode lag has passed
    slope = np.gradient(vsg, STEP)[-1]
    assert slope == pytest.approx(1e6 * (GATE["ccc"] + GATE["cm"]) / GATE["cgate"], rel=0.01)


def test_driver_recovered_from_free_runs():
    print("fitting the driver to free-gate runs made by the model's own gate")
    parameters, rms = model.fit_driver(free_runs(DRIVER), FIXED, LAW)
    assert rms < 0.01
    check = free_runs(parameters)
    for (_, _, fitted), (_, _, made) in zip(check, free_runs(DRIVER)):
        stop = np.argmax(model.pass_law(made, *LAW) > model.FIT_CURRENT_LIMIT)
        assert np.max(np.abs(fitted[:stop] - made[:stop])) < 5e-3


def test_driver_fit_sees_a_doubled_gain():
    doubled = {**DRIVER, "gdrv": 2 * DRIVER["gdrv"]}
    base = free_runs(DRIVER)[1][2]
    more = free_runs(doubled)[1][2]
    assert np.max(more - base) > 0.01


def test_driver_fit_rejects_a_run_with_no_edge():
    time = np.arange(0, 10e-9, STEP)
    runs = [(time, np.full_like(time, 1.2), np.full_like(time, 0.6))]
    with pytest.raises(MeasureError, match="fewer than 20"):
        model.fit_driver(runs, FIXED, LAW)


def test_resample_free_rejects_nan_and_short_runs():
    time = np.linspace(0, 80e-9, 801)
    with pytest.raises(MeasureError, match="nan"):
        model.resample_free(time, np.full(801, np.nan), np.full(801, 2.7), 3.3)
    with pytest.raises(MeasureError, match="equal"):
        model.resample_free(time[:5], time[:5], time[:5], 3.3)


# supply path, drain loop check and pushing

SUPPLY = (14e-3, 60e3, 90e3, 1.6e6, 1.3e6)


def test_supply_path_recovered():
    frequency = np.logspace(2, 8, 61)
    fitted, rms = model.fit_supply(frequency, model.supply_path(frequency, *SUPPLY))
    assert rms < 1e-3
    assert np.allclose(model.supply_path(frequency, *fitted.values()), model.supply_path(frequency, *SUPPLY),
                       rtol=2e-3)


def test_supply_path_rejects_a_reversed_run_and_nan():
    frequency = np.logspace(2, 8, 61)
    with pytest.raises(MeasureError, match="reversed"):
        model.fit_supply(frequency, -model.supply_path(frequency, *SUPPLY))
    with pytest.raises(MeasureError, match="nan"):
        model.fit_supply(frequency, np.full(61, np.nan, dtype=complex))


def test_crossover_margin_of_a_one_pole_loop():
    frequency = np.logspace(5, 9, 401)
    loop = 1e8 / (2j * np.pi * frequency) / (1 + 2j * np.pi * frequency / (2 * np.pi * 50e6))
    margin, crossover = model.crossover_margin(frequency, loop)
    # |T| = 1 where f sqrt(1 + (f / 50 MHz)^2) = 15.9 MHz
    assert crossover == pytest.approx(15.17e6, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(15.17 / 50)), abs=0.5)


def test_pushing_deviation_scales_with_psrr():
    assert model.pushing_deviation(40.0) == pytest.approx(100.0)
    assert model.pushing_deviation(20.0) == pytest.approx(1000.0)
    assert model.pushing_deviation(20.0, kpush=2e6) == pytest.approx(2000.0)


def test_parameter_card_names_every_parameter():
    parameters = {name: 1.0 for name in model.CARD_ORDER}
    card = model.parameter_card(parameters)
    assert card.startswith(".model ldo_fitted ldo ")
    assert all(f" {name}=1" in card for name in model.CARD_ORDER)
    with pytest.raises(KeyError):
        model.parameter_card({"g16": 2.0})


def test_compile_model_fails_on_a_missing_or_broken_source(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model.compile_model(str(tmp_path / "absent.va"), str(tmp_path / "absent.osdi"))
    broken = tmp_path / "broken.va"
    broken.write_text("module broken(a);\n    inout a;\n    electrical a;\n    analog begin\n        I(a) <+ ;\n    end\nendmodule\n")
    with pytest.raises(MeasureError, match="could not compile"):
        model.compile_model(str(broken), str(tmp_path / "broken.osdi"))
