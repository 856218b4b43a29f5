# Stress measurement tests

from pathlib import Path

import numpy as np
import pytest

from ldo_measure import stress
from ldo_measure.core import MeasureError

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 10e-6, 1001)


def pulse(at, height, width=0.1e-6):
    return height * np.exp(-((TIME - at) / width) ** 2)


def waveforms(kick=-0.15, bump=0.1, dip=-0.05):
    """Nets of the listing excerpt: nb kicked below ground, t0b above VIN and VOUT below ground."""
    flat = np.ones_like(TIME)
    vout = np.clip((TIME - 2e-6) / 2e-6, 0, 1) * 1.2 + pulse(2e-6, dip)
    return {
        "time": TIME,
        "vin": 3.6 * flat,
        "vout": vout,
        "xldo.xmacro.gate": np.where(TIME < 2e-6, 3.6, 2.5),
        "xldo.xmacro.ibp": 3.6 * flat,
        "xldo.xmacro.xcore.xbias.nb": np.where(TIME < 3e-6, 0.0, 0.6) + pulse(1e-6, kick),
        "xldo.xmacro.xsh_t0.inb": 1.2 * flat,
        "t0": 0 * flat,
        "dvdd": 1.2 * flat,
        "xldo.xmacro.t0b": 3.6 * flat + pulse(5e-6, bump),
        "xldo.xmacro.t0": 0 * flat,
        "xldo.xmacro.xcore.casc": 0.3 * flat,
        "xldo.xmacro.xdiv.low1": 0.5 * vout,
    }


def write_raw(path, vectors):
    names = list(vectors)
    lines = ["Title: stress test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        label = name if name == "time" else f"v({name})"
        lines.append(f"\t{index}\t{label}\t{kind}")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def bench_runs(folder, **shape):
    startup = dict(waveforms(**shape))
    startup["xldo.xmacro.ready"] = np.where(TIME < 1.5e-6, 0.0, 3.6)
    startup["step"] = np.full_like(TIME, 1e-4)
    step = dict(waveforms())
    step["xldo.xmacro.ready"] = np.full_like(TIME, 3.6)
    step["step"] = np.where((TIME > 1e-6) & (TIME < 5e-6), 1e-2, 1e-4)
    (folder / stress.LISTING).write_text((CASES / "stress_listing.txt").read_text())
    write_raw(folder / "stress_startup.raw", startup)
    write_raw(folder / "stress_step.raw", step)


# listing

def test_listing_finds_high_voltage_devices_and_macro_nets():
    devices, nets = stress.read_listing(CASES / "stress_listing.txt")
    assert dict(devices) == {
        "xldo.xmacro.xpass.xmpass": ["vout", "xldo.xmacro.gate", "vin", "vin"],
        "xldo.xmacro.xcore.xbias.xm6": ["xldo.xmacro.ibp", "xldo.xmacro.xcore.xbias.nb", "0", "0"],
        "xldo.xmacro.xsh_t0.xmpc": ["xldo.xmacro.t0b", "xldo.xmacro.t0", "vin", "vin"],
    }
    # nets inside the kit's devices and the bench's own nets stay out
    assert "xldo.xmacro.xcore.xcc.1" not in nets
    assert "xldo.xmacro.xdiv.xrlow1.dt" not in nets
    assert "vin_source" not in nets
    assert set(nets) == set(waveforms()) - {"time"}


def test_listing_takes_a_bare_high_voltage_instance_by_its_model(tmp_path):
    path = tmp_path / "listing.txt"
    text = (CASES / "stress_listing.txt").read_text()
    card = ("   300 : n.xldo.xmacro.nextra xldo.xmacro.gate xldo.xmacro.ibp vin vin "
            "sg13g2_hv_pmos_psp w=    1.000000000000000e-06\n")
    path.write_text(text + card)
    devices, nets = stress.read_listing(path)
    assert dict(devices)["xldo.xmacro.nextra"] == ["xldo.xmacro.gate", "xldo.xmacro.ibp", "vin", "vin"]
    # a device placed straight in the macro's own subcircuit hides none of its nets
    assert "xldo.xmacro.gate" in nets and "xldo.xmacro.t0b" in nets


def test_listing_with_a_device_cut_short_fails():
    with pytest.raises(MeasureError, match="xm6 has 2 terminals"):
        stress.read_listing(CASES / "stress_listing_garbled.txt")


def test_listing_without_high_voltage_devices_fails(tmp_path):
    path = tmp_path / "listing.txt"
    path.write_text("   5 : c.xldo.xmacro.xcw_gate.c1 xldo.xmacro.gate 0 c=2.5e-14\n")
    with pytest.raises(MeasureError, match="no sg13_hv device"):
        stress.read_listing(path)


def test_listing_with_an_unknown_device_kind_fails(tmp_path):
    path = tmp_path / "listing.txt"
    text = (CASES / "stress_listing.txt").read_text()
    path.write_text(text + "   300 : e.xldo.xmacro.eideal xldo.xmacro.gate 0 vout 0 1\n")
    with pytest.raises(MeasureError, match="cannot read"):
        stress.read_listing(path)


def test_missing_listing_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        stress.read_listing(tmp_path / "absent.txt")


# figures

def test_terminal_stress_known_answer():
    devices, _ = stress.read_listing(CASES / "stress_listing.txt")
    worst = stress.terminal_stress(devices, waveforms(), "start-up")
    assert worst["value"] == pytest.approx(3.75, abs=1e-3)
    assert worst["device"] == "xldo.xmacro.xcore.xbias.xm6"
    assert worst["pair"] == ("drain", "gate")
    assert worst["time"] == pytest.approx(1e-6, abs=2e-8)


def test_terminal_stress_worst_in_both_orders():
    devices, _ = stress.read_listing(CASES / "stress_listing.txt")
    vectors = waveforms(kick=-0.05, bump=0.3)
    for order in (devices, devices[::-1]):
        worst = stress.terminal_stress(order, vectors, "start-up")
        assert worst["device"] == "xldo.xmacro.xsh_t0.xmpc"
        assert worst["value"] == pytest.approx(3.9, abs=1e-3)
        assert worst["pair"] == ("drain", "gate")


def test_rail_excursion_known_answer_and_sides():
    _, nets = stress.read_listing(CASES / "stress_listing.txt")
    worst = stress.rail_excursion(nets, waveforms(), "start-up")
    assert worst["value"] == pytest.approx(0.15, abs=1e-3)
    assert (worst["net"], worst["side"]) == ("xldo.xmacro.xcore.xbias.nb", "below ground")

    # the other side wins once it is larger, whatever the order of the nets
    vectors = waveforms(kick=-0.05, bump=0.3)
    for order in (nets, dict(reversed(list(nets.items())))):
        worst = stress.rail_excursion(order, vectors, "start-up")
        assert worst["value"] == pytest.approx(0.3, abs=1e-3)
        assert (worst["net"], worst["side"]) == ("xldo.xmacro.t0b", "above VIN")


def test_rail_excursion_zero_inside_the_rails():
    _, nets = stress.read_listing(CASES / "stress_listing.txt")
    worst = stress.rail_excursion(nets, waveforms(kick=0.0, bump=0.0, dip=0.0), "start-up")
    assert worst["value"] == 0.0
    assert worst["net"] is None


def test_unsaved_net_fails():
    devices, nets = stress.read_listing(CASES / "stress_listing.txt")
    vectors = waveforms()
    del vectors["xldo.xmacro.xcore.xbias.nb"]
    with pytest.raises(MeasureError, match="nb of xldo.xmacro.xcore.xbias.xm6 was not saved"):
        stress.terminal_stress(devices, vectors, "start-up")
    with pytest.raises(MeasureError, match="was not saved"):
        stress.rail_excursion(nets, vectors, "start-up")


# rawfiles

def test_raw_round_trip(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, waveforms())
    vectors = stress.read_raw(path)
    assert np.allclose(vectors["xldo.xmacro.t0b"], waveforms()["xldo.xmacro.t0b"])
    assert np.allclose(vectors["time"], TIME)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        stress.read_raw(tmp_path / "absent.raw")


def test_raw_garbled_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: stress test\nthis is not a rawfile\n")
    with pytest.raises(MeasureError, match="not an ngspice binary rawfile"):
        stress.read_raw(path)


def test_raw_cut_short_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, waveforms())
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="bytes of data"):
        stress.read_raw(path)


def test_raw_with_nan_fails(tmp_path):
    path = tmp_path / "run.raw"
    vectors = waveforms()
    vectors["vout"][10] = np.nan
    write_raw(path, vectors)
    with pytest.raises(MeasureError, match="nan"):
        stress.read_raw(path)


# whole post

def test_main_prints_figures_and_worst(tmp_path, monkeypatch, capsys):
    bench_runs(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() == 0
    output = capsys.readouterr().out
    print(output)
    assert "terminal_max_v = 3.75\n" in output
    assert "rail_excursion_v = 0.15\n" in output
    assert "drain to gate of xldo.xmacro.xcore.xbias.xm6, start-up run at 1.000 us" in output
    assert "xldo.xmacro.xcore.xbias.nb below ground" in output


def test_main_takes_the_worst_of_both_runs(tmp_path, monkeypatch, capsys):
    bench_runs(tmp_path, kick=0.0, bump=0.0, dip=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() == 0
    output = capsys.readouterr().out
    # only the step run carries the kick here
    assert "load step run at 1.000 us" in output
    assert "terminal_max_v = 3.75\n" in output


def test_phase_names_the_disabled_state():
    assert stress.phase("start-up", 0.5e-6).startswith("disabled")
    assert stress.phase("start-up", 2e-6) == "start-up run at 2.000 us"
    assert stress.phase("load step", 0.5e-6) == "load step run at 0.500 us"


def test_main_fails_when_start_up_did_not_start(tmp_path, monkeypatch, capsys):
    bench_runs(tmp_path)
    startup = stress.read_raw(tmp_path / "stress_startup.raw")
    startup["xldo.xmacro.ready"] = np.zeros_like(TIME)
    write_raw(tmp_path / "stress_startup.raw", startup)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() == 1
    assert "did not start" in capsys.readouterr().err


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    bench_runs(tmp_path)
    (tmp_path / "stress_step.raw").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() == 1
    assert "stress_step.raw: cannot read" in capsys.readouterr().err
