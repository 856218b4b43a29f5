# Output noise figures

import os
import sys

import numpy as np

from .core import MeasureError, check_no_fallback, read_columns, report, run_folder, supply_voltage

LOADS = (("1ma", 1e-3), ("10ma", 10e-3))
SPOTS = (("1khz", 1e3), ("10khz", 1e4), ("100khz", 1e5), ("1mhz", 1e6))
BAND = (1e4, 1e6)
TARGET_V = 1.2
# The post integrates the same points as ngspice's own band sweep, so the two
# agree to rounding. A larger gap means the files do not belong together.
BAND_AGREEMENT = 0.02


def check_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("frequency and density must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("the spectrum holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rise")
    if np.any(density <= 0):
        raise MeasureError("the density must be positive at every frequency")
    return frequency, density


def density_at(frequency, density, at):
    """Noise density at one frequency, interpolated on log scales."""
    frequency, density = check_spectrum(frequency, density)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(density)))


def band_rms(frequency, density, low, high):
    """RMS noise between two frequencies from a density in units per root hertz.

    The power density is taken as a power law between neighbouring points, as ngspice's
    own integration does, so a white or 1/f spectrum integrates exactly.
    """
    frequency, density = check_spectrum(frequency, density)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"the band {low:g} to {high:g} Hz lies outside the sweep "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")

    # clip the sweep to the band
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([density_at(frequency, density, point) for point in points]) ** 2

    # sum the power-law segments
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        ratio = f2 / f1
        slope = np.log(s2 / s1) / np.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(ratio)
        else:
            total += s1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return float(np.sqrt(total))


def read_band_total(path):
    """ngspice's onoise_total from a wrdata file of one row."""
    _, (total,) = read_columns(path, 1)
    if total.size != 1:
        raise MeasureError(f"{path}: {total.size} rows, expected the one row of an integrated noise plot")
    if total[0] <= 0:
        raise MeasureError(f"{path}: the integrated noise is {total[0]:g}, not positive")
    return float(total[0])


def check_operating_point(path, supply):
    """READY high and VOUT regulating at the operating point that the noise sweep linearises."""
    _, (ready, vout) = read_columns(path, 2)
    if ready.size != 1:
        raise MeasureError(f"{path}: {ready.size} rows, expected one operating point")
    if ready[0] < supply / 2:
        raise MeasureError(f"{path}: READY is {ready[0]:.3f} V, so the bias did not start")
    if abs(vout[0] - TARGET_V) > 0.1:
        raise MeasureError(f"{path}: VOUT is {vout[0]:.4f} V, so the regulator is not regulating")
    return float(vout[0])


def load_figures(folder, name, supply):
    check_operating_point(os.path.join(folder, f"noise_op_{name}.txt"), supply)
    frequency, (density,) = read_columns(os.path.join(folder, f"noise_{name}.txt"), 1)
    figures = {f"noise_{spot}_{name}_nv": density_at(frequency, density, at) * 1e9 for spot, at in SPOTS}

    # integrated band, checked against ngspice's own figure
    rms = band_rms(frequency, density, *BAND)
    reference = read_band_total(os.path.join(folder, f"noise_band_{name}.txt"))
    if abs(rms / reference - 1) > BAND_AGREEMENT:
        raise MeasureError(f"at {name}: the spectrum integrates to {rms * 1e6:.3f} uV from {BAND[0]:g} to "
                           f"{BAND[1]:g} Hz, but ngspice's band sweep gives {reference * 1e6:.3f} uV")
    figures[f"noise_int_{name}_uv"] = rms * 1e6
    return figures


def measure(folder, supply):
    check_no_fallback(os.path.join(folder, "run.log"))
    figures = {}
    for name, _ in LOADS:
        figures.update(load_figures(folder, name, supply))
    return figures


def main():
    return report("noise", lambda: measure(run_folder(), supply_voltage()))


if __name__ == "__main__":
    sys.exit(main())
