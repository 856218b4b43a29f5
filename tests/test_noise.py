# Noise post tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ldo_measure import noise
from ldo_measure.core import FALLBACK_MARK, MeasureError

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
FREQUENCY = np.logspace(2, 7, 101)


def write_table(path, *columns):
    # wrdata writes the scale before every vector
    scale = columns[0]
    rows = np.column_stack([value for column in columns[1:] for value in (scale, column)])
    np.savetxt(path, rows, fmt="%.10e")


def write_run(folder, density, band_total=None, vout=1.2, ready=3.3):
    """Files of one noise run, with the same density at both loads."""
    for name, _ in noise.LOADS:
        write_table(folder / f"noise_op_{name}.txt", np.array([3.3]), np.array([ready]), np.array([vout]))
        write_table(folder / f"noise_{name}.txt", FREQUENCY, density)
        total = band_total if band_total is not None else noise.band_rms(FREQUENCY, density, *noise.BAND)
        write_table(folder / f"noise_band_{name}.txt", np.array([1e4]), np.array([total]))
    (folder / "run.log").write_text("No. of Data Rows : 101\n")


# known answers

def test_white_density_integrates_to_density_times_root_bandwidth():
    print("noise: white 10 nV/rtHz from 10 kHz to 1 MHz")
    density = np.full(FREQUENCY.size, 10e-9)
    assert noise.band_rms(FREQUENCY, density, 1e4, 1e6) == pytest.approx(10e-9 * np.sqrt(1e6 - 1e4), rel=1e-9)
    assert noise.density_at(FREQUENCY, density, 3.3e4) == pytest.approx(10e-9, rel=1e-12)


def test_flicker_density_integrates_to_log_of_band():
    print("noise: 1/f power from 10 kHz to 1 MHz")
    density = np.sqrt(1e-10 / FREQUENCY)
    assert noise.band_rms(FREQUENCY, density, 1e4, 1e6) == pytest.approx(np.sqrt(1e-10 * np.log(100)), rel=1e-9)


def test_single_pole_density_on_a_fine_grid():
    print("noise: white density behind one pole at 100 kHz")
    frequency = np.logspace(2, 7, 2001)
    density = 100e-9 / np.sqrt(1 + (frequency / 1e5) ** 2)
    exact = 100e-9 * np.sqrt(1e5 * (np.arctan(10) - np.arctan(0.1)))
    assert noise.band_rms(frequency, density, 1e4, 1e6) == pytest.approx(exact, rel=1e-4)


def test_twice_the_density_gives_twice_the_noise():
    print("noise: a doubled density doubles the rms and every spot figure")
    density = 300e-9 / np.sqrt(1 + (FREQUENCY / 3e5) ** 2) + 2e-6 * np.sqrt(1e2 / FREQUENCY)
    once = noise.band_rms(FREQUENCY, density, 1e4, 1e6)
    assert noise.band_rms(FREQUENCY, 2 * density, 1e4, 1e6) == pytest.approx(2 * once, rel=1e-12)
    for _, at in noise.SPOTS:
        assert noise.density_at(FREQUENCY, 2 * density, at) == pytest.approx(
            2 * noise.density_at(FREQUENCY, density, at), rel=1e-12)


def test_band_between_grid_points_matches_the_power_law():
    print("noise: band edges off the sweep's grid")
    density = np.sqrt(1e-10 / FREQUENCY)
    assert noise.band_rms(FREQUENCY, density, 1.5e4, 7.7e5) == pytest.approx(
        np.sqrt(1e-10 * np.log(7.7e5 / 1.5e4)), rel=1e-9)


# bad spectra

def test_band_outside_the_sweep_fails():
    density = np.full(FREQUENCY.size, 10e-9)
    with pytest.raises(MeasureError, match="outside the sweep"):
        noise.band_rms(FREQUENCY, density, 1e4, 1e8)
    with pytest.raises(MeasureError, match="outside the sweep"):
        noise.density_at(FREQUENCY, density, 10.0)


def test_zero_or_nan_density_fails():
    density = np.full(FREQUENCY.size, 10e-9)
    density[40] = 0.0
    with pytest.raises(MeasureError, match="positive"):
        noise.band_rms(FREQUENCY, density, 1e4, 1e6)
    density[40] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        noise.density_at(FREQUENCY, density, 1e4)


# whole post

def test_post_prints_every_figure_at_both_loads(tmp_path):
    print("noise: post on a run of a white 100 nV/rtHz")
    write_run(tmp_path, np.full(FREQUENCY.size, 100e-9))
    figures = noise.measure(str(tmp_path), 3.3)
    names = {f"noise_{spot}_{load}_nv" for spot, _ in noise.SPOTS for load, _ in noise.LOADS}
    names |= {f"noise_int_{load}_uv" for load, _ in noise.LOADS}
    assert set(figures) == names
    assert figures["noise_10khz_1ma_nv"] == pytest.approx(100.0, rel=1e-9)
    assert figures["noise_int_10ma_uv"] == pytest.approx(100e-3 * np.sqrt(1e6 - 1e4), rel=1e-9)


def test_post_fails_on_a_missing_file(tmp_path):
    write_run(tmp_path, np.full(FREQUENCY.size, 100e-9))
    os.remove(tmp_path / "noise_10ma.txt")
    with pytest.raises(MeasureError, match="noise_10ma.txt: cannot read"):
        noise.measure(str(tmp_path), 3.3)


def test_post_fails_on_a_garbled_spectrum(tmp_path):
    write_run(tmp_path, np.full(FREQUENCY.size, 100e-9))
    shutil.copy(CASES / "noise_garbled.txt", tmp_path / "noise_1ma.txt")
    with pytest.raises(MeasureError, match="noise_1ma.txt: not a table of numbers"):
        noise.measure(str(tmp_path), 3.3)


def test_post_fails_when_ngspice_band_disagrees(tmp_path):
    density = np.full(FREQUENCY.size, 100e-9)
    write_run(tmp_path, density, band_total=1.1 * noise.band_rms(FREQUENCY, density, *noise.BAND))
    with pytest.raises(MeasureError, match="ngspice's band sweep gives"):
        noise.measure(str(tmp_path), 3.3)


def test_post_fails_on_a_dead_bias_or_lost_regulation(tmp_path):
    write_run(tmp_path, np.full(FREQUENCY.size, 100e-9), ready=0.2)
    with pytest.raises(MeasureError, match="bias did not start"):
        noise.measure(str(tmp_path), 3.3)
    write_run(tmp_path, np.full(FREQUENCY.size, 100e-9), vout=3.2)
    with pytest.raises(MeasureError, match="not regulating"):
        noise.measure(str(tmp_path), 3.3)


def test_post_fails_after_a_transient_fallback(tmp_path):
    write_run(tmp_path, np.full(FREQUENCY.size, 100e-9))
    (tmp_path / "run.log").write_text(f"Warning: {FALLBACK_MARK}\n")
    with pytest.raises(MeasureError, match="transient fallback"):
        noise.measure(str(tmp_path), 3.3)


def test_main_reports_an_error_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# the kit's rppd in ngspice's .noise

def test_rppd_makes_thermal_noise(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    print(f"noise: one rppd resistor in .noise with the kit under {kit}")
    shutil.copy(CASES / "rppd_noise.cir", tmp_path)
    (tmp_path / "models.spice").write_text(f".lib {kit / 'models' / 'cornerRES.lib'} res_typ\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {kit / 'osdi' / 'r3_cmc.osdi'}\n")
    result = subprocess.run(["ngspice", "-b", "rppd_noise.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    resistance = {float(t): float(r) for t, r in re.findall(r"^resistance (\S+) (\S+)$", result.stdout, re.M)}
    density = {float(t): (float(d), float(s)) for t, d, s in re.findall(r"^density (\S+) (\S+) (\S+)$",
                                                                        result.stdout, re.M)}
    assert set(resistance) == set(density) == {-40.0, 27.0, 85.0}
    for temperature, (value, spread) in density.items():
        expected = np.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance[temperature])
        print(f"noise: rppd at {temperature:g} C, {resistance[temperature]:.1f} ohm, "
              f"{value * 1e9:.4f} against 4kTR {expected * 1e9:.4f} nV/rtHz")
        assert value == pytest.approx(expected, rel=0.01)
        assert spread < 0.05
