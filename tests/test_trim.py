# Trim bench measurement tests

import os

import numpy as np
import pytest

from ldo_measure.core import MeasureError
from ldo_measure import trim

CASES = os.path.join(os.path.dirname(__file__), "cases")
DVDD = 1.2


def write_table(path, columns):
    # wrdata layout: the scale before every vector
    scale = columns[0]
    table = np.column_stack([item for column in columns[1:] for item in (scale, column)])
    np.savetxt(path, table)
    return str(path)


def pin_levels(code):
    return [((code >> bit) & 1) * DVDD for bit in (4, 3, 2, 1, 0)]


def trim_run(path, codes, times, vout=1.2, ready=3.3, vin=3.3, done_end=True):
    """A trim run trace whose pins step through `codes` at `times`."""
    time = np.linspace(0, trim.STOP, 2001)
    index = np.searchsorted(times, time, side="right") - 1
    pins = np.array([pin_levels(codes[i]) for i in index]).T
    done = np.where(time > trim.LAST_EDGE, DVDD if done_end else 0.0, 0.0)
    mode = np.where((time > 1e-6) & (time < trim.LAST_EDGE), DVDD, 0.0)
    columns = [time, np.full_like(time, vout), np.full_like(time, ready), np.full_like(time, vin),
               *pins, done, mode]
    return write_table(path, columns)


# returned code

def test_read_trim_takes_last_code_and_the_one_before(tmp_path):
    print("checking the code read from a trim run")
    path = trim_run(tmp_path / "run.txt", [16, 24, 20, 18, 17, 17, 16], [0, 11e-6, 21e-6, 31e-6, 41e-6, 45e-6, 51.05e-6])
    code, before, vout = trim.read_trim(path, DVDD)
    assert (code, before) == (16, 17)
    assert vout == pytest.approx(1.2)


def test_read_trim_bit_order(tmp_path):
    # code 1 and code 16 differ only in which pin is high
    path = trim_run(tmp_path / "run.txt", [1], [0])
    assert trim.read_trim(path, DVDD)[0] == 1
    path = trim_run(tmp_path / "run16.txt", [16], [0])
    assert trim.read_trim(path, DVDD)[0] == 16


def test_read_trim_rejects_unstarted_bias(tmp_path):
    path = trim_run(tmp_path / "run.txt", [16], [0], ready=0.1)
    with pytest.raises(MeasureError, match="did not start"):
        trim.read_trim(path, DVDD)


def test_read_trim_rejects_unfinished_sar(tmp_path):
    path = trim_run(tmp_path / "run.txt", [16], [0], done_end=False)
    with pytest.raises(MeasureError, match="did not finish"):
        trim.read_trim(path, DVDD)


def test_read_trim_rejects_garbled_file():
    with pytest.raises(MeasureError):
        trim.read_trim(os.path.join(CASES, "trim_garbled.txt"), DVDD)


def test_read_trim_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        trim.read_trim(str(tmp_path / "absent.txt"), DVDD)


# codes at the trim conditions

def point_line(code, vout, ready=3.3, pins=None):
    pins = bin(code).count("1") * DVDD if pins is None else pins
    return f"point {code} {vout} {ready} 3.3 {pins}"


def test_read_points(tmp_path):
    print("checking VOUT per code at the trim conditions")
    text = "\n".join(["Doing analysis at TEMP = 27.000000", point_line(15, 1.1919), point_line(16, 1.2003),
                      point_line(17, 1.2087)])
    assert trim.read_points(text, DVDD, [15, 16, 17]) == {15: 1.1919, 16: 1.2003, 17: 1.2087}


def test_read_points_rejects_unstarted_bias():
    with pytest.raises(MeasureError, match="did not start"):
        trim.read_points(point_line(16, 1.2, ready=0.2), DVDD, [16])


def test_read_points_rejects_missing_code():
    text = "\n".join([point_line(15, 1.19), point_line(16, 1.20)])
    with pytest.raises(MeasureError, match="expected"):
        trim.read_points(text, DVDD, [15, 16, 17])


def test_read_points_rejects_pins_off_code():
    # code 16 with one pin too many high
    with pytest.raises(MeasureError, match="TRIM pins"):
        trim.read_points(point_line(16, 1.2, pins=2 * DVDD), DVDD, [16])


def test_read_points_rejects_garbled_line():
    with pytest.raises(MeasureError, match="unreadable"):
        trim.read_points("point 16 1.2003 3.3 3.3", DVDD, [16])
    with pytest.raises(MeasureError, match="unreadable"):
        trim.read_points("point 16 v(vout) 3.3 3.3 1.2", DVDD, [16])


# decision

def test_code_correct_either_side():
    points = {15: 1.1919, 16: 1.2003, 17: 1.2087}
    assert trim.code_correct(16, points) == (1, (15, 16))
    assert trim.code_correct(15, points) == (1, (15, 16))
    assert trim.code_correct(17, points) == (0, (15, 16))


def test_code_correct_follows_target_side():
    # the same codes with the target moved above code 16
    points = {15: 1.1919, 16: 1.1990, 17: 1.2070}
    assert trim.code_correct(15, points) == (0, (16, 17))
    assert trim.code_correct(17, points) == (1, (16, 17))


def test_code_correct_rejects_falling_vout():
    with pytest.raises(MeasureError, match="does not rise"):
        trim.code_correct(16, {15: 1.21, 16: 1.20, 17: 1.19})


# worst error

def test_worst_error_known_value():
    print("checking the worst VOUT error")
    # 1.23 V is 2.5 % high
    assert trim.worst_error_pct([[1.20, 1.23], [1.19]]) == pytest.approx(2.5)


def test_worst_error_takes_either_sign_and_order():
    low_worst = [[1.20, 1.17], [1.21]]
    assert trim.worst_error_pct(low_worst) == pytest.approx(2.5)
    assert trim.worst_error_pct(low_worst[::-1]) == pytest.approx(2.5)
    assert trim.worst_error_pct([[1.21], [1.195]]) == pytest.approx(100 * 0.01 / 1.2)


def test_worst_error_rejects_nan_and_empty():
    with pytest.raises(MeasureError):
        trim.worst_error_pct([[1.2, np.nan]])
    with pytest.raises(MeasureError):
        trim.worst_error_pct([])


# sweeps

def sweep_table(path, drop=None, ready=None):
    vin = np.tile(np.arange(1.8, 3.61, 0.3), 3)
    load = np.repeat([0.0, 1e-3, 10e-3], 7)
    keep = np.ones(vin.size, dtype=bool)
    if drop is not None:
        keep &= ~((np.abs(vin - drop[0]) < 1e-6) & (np.abs(load - drop[1]) < 1e-9))
    vout = 1.2 - 0.5 * load
    ready_level = vin if ready is None else np.full_like(vin, ready)
    return write_table(path, [vin[keep], vout[keep], ready_level[keep], load[keep]])


def test_read_sweep(tmp_path):
    vout = trim.read_sweep(sweep_table(tmp_path / "sweep.txt"))
    assert vout.size == 21
    assert vout.min() == pytest.approx(1.195)


def test_read_sweep_rejects_missing_corner_point(tmp_path):
    with pytest.raises(MeasureError, match="3.3 V and 10 mA"):
        trim.read_sweep(sweep_table(tmp_path / "sweep.txt", drop=(3.3, 10e-3)))


def test_read_sweep_rejects_unstarted_bias(tmp_path):
    with pytest.raises(MeasureError, match="did not start"):
        trim.read_sweep(sweep_table(tmp_path / "sweep.txt", ready=0.3))


# logs

def test_check_log_passes_clean_log():
    trim.check_log(open(os.path.join(CASES, "trim_clean.log")).read(), "run")


def test_check_log_rejects_failed_analysis():
    with pytest.raises(trim.SimulationError, match="Timestep too small"):
        trim.check_log(open(os.path.join(CASES, "trim_failed.log")).read(), "run")


def test_check_log_rejects_transient_fallback():
    with pytest.raises(trim.SimulationError, match="fallback"):
        trim.check_log("Note: Transient op started\nNote: Transient op finished successfully\n", "run")


def test_check_temps_rejects_missing_temperature():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" \
           "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    trim.check_temps(text, [27, -40], "run")
    with pytest.raises(trim.SimulationError, match="expected"):
        trim.check_temps(text, [27, -40, 85], "run")


# held-code runs tried with each shunt

def held_run(tmp_path):
    return {"folder": str(tmp_path), "dvdd": DVDD}


def good_points_text(codes):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"] * len(codes)
    lines += [f"point {code} 1.2 3.3 3.3 {bin(code).count('1') * DVDD}" for code in codes]
    return "\n".join(lines)


def test_run_held_tries_the_next_shunt(tmp_path, monkeypatch):
    decks = []

    def fake_run(folder, name, deck, outputs):
        decks.append((name, deck))
        if len(decks) == 1:
            raise trim.SimulationError(f"{name}: ngspice reports 'Error: Transient op failed, timestep too small'")
        return good_points_text([5, 6])

    monkeypatch.setattr(trim, "run_ngspice", fake_run)
    text, points = trim.run_held(held_run(tmp_path), "hold", lambda shunt: f"shunt {shunt:g}" if shunt else "no shunt", [], [27, 27], [5, 6])
    assert points == {5: 1.2, 6: 1.2}
    assert [deck for _, deck in decks] == ["shunt 1e+14", "shunt 1e+12"]
    assert [name for name, _ in decks] == ["hold_shunt_1e+14", "hold_shunt_1e+12"]


def test_run_held_fails_when_every_shunt_fails(tmp_path, monkeypatch):
    def fake_run(folder, name, deck, outputs):
        return "point 6    "

    monkeypatch.setattr(trim, "run_ngspice", fake_run)
    with pytest.raises(trim.SimulationError, match="every shunt failed"):
        trim.run_held(held_run(tmp_path), "hold", lambda shunt: "", [], [], [6])


def test_hold_deck_shunt_line():
    run = {"header": "h.spice", "netlist": "n.spice"}
    assert ".option rshunt" not in trim.hold_deck(run, 1.0, 16, [16], [])
    assert ".option rshunt=1e+12" in trim.hold_deck(run, 1.0, 16, [16], [], 1e12)


def test_settings_rejects_a_path_that_ngspice_would_lowercase(tmp_path, monkeypatch):
    root = tmp_path / "Checkout"
    (root / "build").mkdir(parents=True)
    (root / "rtl").mkdir()
    for name in ("trim_sar.sv", "trim_sar_cosim.sv"):
        (root / "rtl" / name).write_text("module m; endmodule\n")
    (root / "build" / "trim_sar").write_text("compiled\n")
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setattr(trim, "ROOT", str(root))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_DVDD", "1.2")):
        monkeypatch.setenv(name, value)
    with pytest.raises(trim.MeasureError, match="lower-case path"):
        trim.settings()
