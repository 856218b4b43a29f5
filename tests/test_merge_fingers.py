# Finger merge tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).parent / "cases"


def merged_lines():
    lines = (CASES / "extracted_fingers.spice").read_text().splitlines(True)
    text, count, dropped = merge_fingers.merge(lines)
    return text, count, dropped


def params(line):
    return dict(field.split("=", 1) for field in line.split()[6:])


def test_parallel_fingers_join():
    print("merge: three fingers of one transistor become one of ng=3")
    text, count, dropped = merged_lines()
    transistors = [line for line in text if line.startswith("XM")]
    assert count == 2 and len(transistors) == 2
    first = params(transistors[0])
    assert transistors[0].split()[1:5] == ["A", "G", "GND", "GND"]
    assert float(first["w"]) == pytest.approx(25e-6)
    assert first["ng"] == "3"
    # the source-first finger adds its source area to the source side
    assert float(first["ad"]) == pytest.approx((1.9 + 1.9 + 0.95) * 1e-12)
    assert float(first["as"]) == pytest.approx((1.7 + 1.7 + 0.95) * 1e-12)


def test_other_length_stays_apart():
    print("merge: a finger of another length is its own transistor")
    text, _, _ = merged_lines()
    second = [line for line in text if line.startswith("XM")][1]
    assert second.split()[1] == "B"
    assert params(second)["l"] == "2u"
    assert float(params(second)["w"]) == pytest.approx(5e-6)


def test_dummy_dropped_and_passives_kept():
    print("merge: the shorted dummy goes, the resistor and capacitor stay")
    text, _, dropped = merged_lines()
    assert dropped == 1
    assert not any("sg13_hv_pmos" in line for line in text)
    assert any(line.startswith("X5 ") and "rppd" in line for line in text)
    assert any(line.startswith("Cw0 ") for line in text)


def test_schematic_names_kept():
    print("merge: each joined transistor takes its schematic path, xin.xma and xin.xmb")
    lines = (CASES / "extracted_fingers.spice").read_text().splitlines(True)
    transistors = merge_fingers.read_schematic(str(CASES / "schematic_fingers.spice"), "cell")
    text, _, _ = merge_fingers.merge(lines, transistors)
    names = [line.split()[0] for line in text if "sg13_hv" in line]
    assert names == ["xin.xma", "xin.xmb"]
    assert transistors == []


def test_unmatched_transistor_keeps_a_number():
    print("merge: a transistor the schematic lacks stays XM<n> and the schematic's leftover is reported")
    lines = (CASES / "extracted_fingers.spice").read_text().splitlines(True)
    transistors = merge_fingers.read_schematic(str(CASES / "schematic_fingers.spice"), "cell")
    transistors[0] = ("xin.xma", "sg13_hv_nmos", ["a", "g", "gnd", "gnd"], 20e-6, 1e-6)
    text, _, _ = merge_fingers.merge(lines, transistors)
    names = [line.split()[0] for line in text if "sg13_hv" in line]
    assert names == ["XM1", "xin.xmb"]
    assert [name for name, *_ in transistors] == ["xin.xma"]


def test_garbled_value_fails():
    print("merge: an unreadable width stops with its text")
    with pytest.raises(ValueError, match="unreadable value"):
        merge_fingers.merge(["X0 A G GND GND sg13_hv_nmos w=ten l=1u\n"])


def test_missing_netlist_fails(tmp_path, monkeypatch):
    print("merge: a missing netlist stops")
    monkeypatch.setattr(sys, "argv", ["merge_fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    with pytest.raises(FileNotFoundError):
        merge_fingers.main()
