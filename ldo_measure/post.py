# Bench figures from the files that the decks write

import os
import sys

import numpy as np

from .core import (MeasureError, code_points, extreme_deviation, gain_db_at, load_points,
                   mean_between, phase_margin, read_columns, settle_time, trim_steps, vout_at)

ENABLE_TIME = 1e-6
NOMINAL_CODE = 16
CODE_COUNT = 32
TARGET_V = 1.2
TRIM_LOAD = 1e-3
FULL_LOAD = 10e-3


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the bench's files cannot be found")
    return folder


def check_started(name):
    _, (ready,) = read_columns(os.path.join(run_folder(), name), 1)
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(supply):
        raise MeasureError("SIGNOFF_VDD is not set")
    if ready[-1] < supply / 2:
        raise MeasureError(f"READY is {ready[-1]:.3f} V at the operating point, so the bias did not start")


def read_complex(name, count):
    """Read an ngspice wrdata file of complex AC vectors: frequency, then each vector as one complex column."""
    path = os.path.join(run_folder(), name)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    # wrdata writes frequency, real and imaginary for each vector
    if data.shape[1] != 3 * count:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {3 * count} for {count} complex vectors")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def startup():
    time, (vout,) = read_columns(os.path.join(run_folder(), "startup.txt"), 1)
    final = mean_between(time, vout, time[-1] - 2e-6, time[-1])
    settle = settle_time(time, vout, ENABLE_TIME, time[-1], 0.02 * final, final)
    return {"settle_us": settle * 1e6, "final_v": final}


def loadstep():
    time, (vout,) = read_columns(os.path.join(run_folder(), "loadstep.txt"), 1)
    rise, fall, end = 30e-6, 40e-6, time[-1]
    before = mean_between(time, vout, rise - 2e-6, rise)
    undershoot = extreme_deviation(time, vout, rise, fall, before, -1)
    high_final = mean_between(time, vout, fall - 1e-6, fall)
    low_final = mean_between(time, vout, end - 1e-6, end)
    overshoot = extreme_deviation(time, vout, fall, end, low_final, 1)
    settle_rise = settle_time(time, vout, rise, fall, 0.01 * high_final, high_final)
    settle_fall = settle_time(time, vout, fall, end, 0.01 * low_final, low_final)
    return {"undershoot_mv": undershoot * 1e3, "overshoot_mv": overshoot * 1e3,
            "settle_rise_us": settle_rise * 1e6, "settle_fall_us": settle_fall * 1e6,
            "settle_us": max(settle_rise, settle_fall) * 1e6}


def loop():
    check_started("loop_op.txt")
    frequency, (voltage_v, current_v, voltage_i, current_i) = read_complex("loop_v.txt", 4)

    # Middlebrook's double injection, as Tian solved it, at the drain
    # The probe is 1 V from DRAIN to VOUT in the first run, and 1 A is pushed into DRAIN in the second.
    voltage_ratio = -voltage_v / (voltage_v - 1.0)
    current_ratio = -(current_i - 1.0) / current_i
    loop_gain = (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)
    margin, crossover = phase_margin(frequency, loop_gain)
    return {"pm_deg": margin, "crossover_mhz": crossover * 1e-6,
            "dc_gain_db": float(20 * np.log10(abs(loop_gain[0])))}


def psrr():
    check_started("psrr_op.txt")
    frequency, (gain,) = read_complex("psrr_ac.txt", 1)
    return {"psrr_10khz_db": -gain_db_at(frequency, gain, 1e4),
            "psrr_1mhz_db": -gain_db_at(frequency, gain, 1e6)}


def check_direct_operating_points(name="run.log"):
    """Reject a run whose operating point came from ngspice's transient fallback."""
    path = os.path.join(run_folder(), name)
    try:
        with open(path, encoding="utf-8", errors="replace") as log:
            text = log.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from error
    if "Transient op started" in text:
        raise MeasureError(f"{path}: an operating point converged only through the transient fallback")


def codes():
    check_direct_operating_points()
    code, (vout, ready, seen, supply) = read_columns(os.path.join(run_folder(), "codes.txt"), 4)
    code, vout = code_points(code, vout, ready, seen, supply)
    if code.size != CODE_COUNT:
        raise MeasureError(f"codes.txt holds {code.size} codes, expected {CODE_COUNT}")
    steps = trim_steps(code, vout)
    return {"range_low_pct": steps["range_low_pct"], "range_high_pct": steps["range_high_pct"],
            "lsb_pct": steps["lsb_pct"], "worst_step_error_lsb": steps["worst_step_error_lsb"],
            "monotonic": int(steps["monotonic"]), "vout_nominal_v": float(vout[NOMINAL_CODE])}


def offset():
    check_direct_operating_points()
    load, (vout, ready, supply) = read_columns(os.path.join(run_folder(), "offset.txt"), 3)
    points = load_points(load, vout, ready, supply)
    trim_point = vout_at(points, TRIM_LOAD)
    full_load = vout_at(points, FULL_LOAD)
    return {"vout_error_pct": 100.0 * (trim_point / TARGET_V - 1.0),
            "load_shift_pct": 100.0 * (full_load - trim_point) / trim_point}


BENCHES = {"startup": startup, "loadstep": loadstep, "loop": loop, "psrr": psrr, "codes": codes,
           "offset": offset}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m ldo_measure.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]]()
    except MeasureError as error:
        print(f"error: {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
