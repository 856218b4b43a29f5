# Waveform measurements

import os
import sys
import warnings

import numpy as np
from scipy import stats


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


# ngspice's log line when an operating point was left to its transient fallback
FALLBACK_MARK = "Transient op started"


def print_figures(figures):
    """Print each figure as `name = value`, the form signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def report(bench, measure):
    """Print the figures of `measure()`, or its error under the bench's name; returns the exit status."""
    try:
        figures = measure()
    except MeasureError as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def check_no_fallback(path):
    """Reject a run whose log shows an operating point from ngspice's transient fallback."""
    try:
        with open(path, encoding="utf-8", errors="replace") as log:
            text = log.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from error
    if FALLBACK_MARK in text:
        raise MeasureError(f"{path}: an operating point converged only through the transient fallback")


def run_folder():
    """The run folder that signoff gives a bench's post."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the bench's files cannot be found")
    return folder


def supply_voltage():
    """VIN of the run, from signoff's environment."""
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None
    if not np.isfinite(supply) or supply <= 0:
        raise MeasureError(f"SIGNOFF_VDD is {supply}, not a supply voltage")
    return supply


def read_columns(path, count):
    """Read an ngspice wrdata file and return its x column and `count` y columns."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from error
    except ValueError as error:
        raise MeasureError(f"{path}: not a table of numbers ({error})") from error
    if data.size == 0:
        raise MeasureError(f"{path}: no data rows")
    # wrdata writes an x column before every vector
    if data.shape[1] != 2 * count:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * count} for {count} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def read_complex(path, count):
    """Read an ngspice wrdata file of complex AC vectors: frequency, then each vector as one complex column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    # wrdata writes frequency, real and imaginary for each vector
    if data.size == 0 or data.shape[1] != 3 * count:
        columns = data.shape[1] if data.size else 0
        raise MeasureError(f"{path}: {columns} columns, expected {3 * count} for {count} complex vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def _check_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    return time, value


def value_at(time, value, at):
    """Linear interpolation of a trace at one time."""
    time, value = _check_trace(time, value)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:g} lies outside the trace ({time[0]:g} to {time[-1]:g})")
    return float(np.interp(at, time, value))


def mean_between(time, value, start, stop):
    """Time average of a trace over [start, stop]."""
    time, value = _check_trace(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the trace")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def settle_time(time, value, start, stop, band, final=None):
    """Time from `start` until the trace stays within +-band of its final value up to `stop`.

    The final value is the trace at `stop` unless given. Returns 0 when the trace never leaves the band.
    """
    time, value = _check_trace(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the trace")
    if band <= 0:
        raise MeasureError("band must be positive")
    if final is None:
        final = value_at(time, value, stop)
    inside = (time >= start) & (time <= stop)
    window_time = time[inside]
    outside = np.abs(value[inside] - final) > band
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(window_time) - 1:
        raise MeasureError(f"the trace has not settled within {band:g} by {stop:g}")
    # interpolate the last crossing into the band
    t0, t1 = window_time[last], window_time[last + 1]
    v0 = abs(value[inside][last] - final) - band
    v1 = abs(value[inside][last + 1] - final) - band
    crossing = t0 + (t1 - t0) * v0 / (v0 - v1) if v0 != v1 else t1
    return float(crossing - start)


def extreme_deviation(time, value, start, stop, reference, sense):
    """Largest excursion below (sense -1) or above (sense +1) a reference level within a window."""
    time, value = _check_trace(time, value)
    if sense not in (-1, 1):
        raise MeasureError("sense must be -1 (below) or +1 (above)")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no point of the trace lies between {start:g} and {stop:g}")
    excursion = sense * (value[inside] - reference)
    return float(max(np.max(excursion), 0.0))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and crossover frequency of a return ratio T.

    T is positive at low frequency for a negative-feedback loop. The margin is 180 degrees plus
    the phase of T at its first unity crossing, with the phase unwrapped from its low-frequency value.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 2:
        raise MeasureError("frequency and loop gain must be equal 1-D arrays")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at the lowest frequency, not above 1")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    turns = np.round(phase[0] / 360.0)
    phase = phase - 360.0 * turns
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain has a phase of {phase[0]:.0f} degrees at the lowest frequency, so the loop is not negative feedback")
    index, share = unity_step(magnitude)
    log_f = np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    crossover_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180.0 + crossover_phase), float(10 ** log_f)


def unity_step(magnitude):
    """First sample at or below 1 of a loop gain magnitude, and the share of the step before it
    where log |T| crosses zero."""
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at the lowest frequency, not above 1")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1")
    index = below[0]

    # interpolate on log frequency and log magnitude
    level0, level1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = level0 / (level0 - level1) if level0 != level1 else 1.0
    return index, share


def unity_crossing(frequency, loop_gain):
    """First frequency at which |T| falls to 1, interpolated on log scales."""
    index, share = unity_step(np.abs(loop_gain))
    return float(10 ** (np.log10(frequency[index - 1]) + share * np.log10(frequency[index] / frequency[index - 1])))


def gain_db_at(frequency, gain, at):
    """Magnitude in dB of a complex response at one frequency, interpolated on log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise MeasureError("frequency and gain must be equal 1-D arrays")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    level = 20 * np.log10(np.maximum(np.abs(gain), 1e-30))
    return float(np.interp(np.log10(at), np.log10(frequency), level))


def trim_steps(codes, vout):
    """Trim steps in % of the nominal code's VOUT, with the range at both ends.

    Returns a dict with step_pct (one per adjacent pair), range_low_pct, range_high_pct,
    lsb_pct (slope of the best straight line), worst_step_error_lsb and monotonic.
    """
    codes = np.asarray(codes)
    vout = np.asarray(vout, dtype=float)
    if codes.ndim != 1 or codes.shape != vout.shape or codes.size < 2:
        raise MeasureError("codes and VOUT must be equal 1-D arrays")
    order = np.argsort(codes)
    codes, vout = codes[order], vout[order]
    if np.any(np.diff(codes) != 1):
        raise MeasureError("codes must be consecutive, each once")
    nominal = (codes[0] + codes[-1] + 1) // 2
    if nominal not in codes:
        raise MeasureError(f"the nominal code {nominal} is missing")
    reference = vout[codes == nominal][0]
    if reference <= 0:
        raise MeasureError("VOUT at the nominal code must be positive")
    steps = 100.0 * np.diff(vout) / reference
    lsb = stats.linregress(codes, 100.0 * vout / reference).slope
    return {
        "step_pct": steps,
        "lsb_pct": float(lsb),
        "worst_step_error_lsb": float(np.max(np.abs(steps / lsb - 1.0))),
        "range_low_pct": float(100.0 * (vout[0] / reference - 1.0)),
        "range_high_pct": float(100.0 * (vout[-1] / reference - 1.0)),
        "monotonic": bool(np.all(steps > 0)),
    }


def code_points(code, vout, ready, seen, supply):
    """VOUT ordered by code, one reading a code.

    Every reading must hold READY above half of VIN and show its own code behind the level shifters.
    """
    arrays = [np.asarray(column, dtype=float) for column in (code, vout, ready, seen, supply)]
    code, vout, ready, seen, supply = arrays
    if any(column.ndim != 1 or column.shape != code.shape for column in arrays) or code.size < 2:
        raise MeasureError("code, VOUT, READY, seen code and VIN must be equal 1-D arrays")
    if not all(np.all(np.isfinite(column)) for column in arrays):
        raise MeasureError("a code point holds nan or inf")
    if np.any(code != np.round(code)):
        raise MeasureError("codes must be whole numbers")
    order = np.argsort(code)
    code, vout, ready, seen, supply = (column[order] for column in arrays)
    if np.any(code != np.arange(code.size)):
        raise MeasureError(f"codes must run from 0 to {code.size - 1}, each once")
    if np.any(supply <= 0):
        raise MeasureError("VIN must be positive at every code")
    stopped = np.nonzero(ready < supply / 2)[0]
    if stopped.size:
        listed = ", ".join(str(int(value)) for value in code[stopped])
        raise MeasureError(f"READY is low at code {listed}, so the bias did not start there")
    wrong = np.nonzero(seen != code)[0]
    if wrong.size:
        listed = ", ".join(f"{int(code[index])} (seen {int(seen[index])})" for index in wrong)
        raise MeasureError(f"the divider did not get the code set on the pins at code {listed}")
    return code.astype(int), vout


def load_points(load, vout, ready, supply):
    """VOUT by load current from operating points, each with READY above half of VIN."""
    arrays = [np.asarray(column, dtype=float) for column in (load, vout, ready, supply)]
    load, vout, ready, supply = arrays
    if any(column.ndim != 1 or column.shape != load.shape for column in arrays) or load.size < 1:
        raise MeasureError("load, VOUT, READY and VIN must be equal 1-D arrays")
    if not all(np.all(np.isfinite(column)) for column in arrays):
        raise MeasureError("a load point holds nan or inf")
    if np.unique(load).size != load.size:
        raise MeasureError("each load must appear once")
    if np.any(supply <= 0):
        raise MeasureError("VIN must be positive at every load")
    stopped = np.nonzero(ready < supply / 2)[0]
    if stopped.size:
        listed = ", ".join(f"{value * 1e3:g} mA" for value in load[stopped])
        raise MeasureError(f"READY is low at {listed}, so the bias did not start there")
    return dict(zip(load.tolist(), vout.tolist()))


def vout_at(points, load):
    """VOUT at one load of a load_points result, matched to 1 nA."""
    for current, vout in points.items():
        if abs(current - load) < 1e-9:
            return vout
    raise MeasureError(f"no operating point at {load * 1e3:g} mA")


def straddling_codes(codes, vout, target):
    """The two adjacent codes whose VOUT lies on either side of the target."""
    codes = np.asarray(codes)
    vout = np.asarray(vout, dtype=float)
    order = np.argsort(codes)
    codes, vout = codes[order], vout[order]
    if np.any(np.diff(vout) <= 0):
        raise MeasureError("VOUT does not rise with code")
    above = np.nonzero(vout >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"the target {target:g} V lies outside the codes' range")
    return int(codes[above[0] - 1]), int(codes[above[0]])


# ngspice keeps the first definition of a subcircuit and logs this for each later one
CORE_REDEFINED = "redefinition of .subckt ldo_core, ignored"
LDO_DECK = "ldo.spice"


class ViewError(RuntimeError):
    """A deck that did not simulate the view of ldo_core that signoff's netlist holds.

    It is kept apart from MeasureError so that no retry with another shunt hides it."""


def core_view(netlist):
    """The view of ldo_core that a signoff netlist holds, 'extracted' or 'schematic'.

    signoff heads an extracted cell with a comment line '* ldo_core, extracted by ...', and the body
    must agree with it: kit transistors and wiring capacitors for the extracted view, instances of
    ldo_ea and ldo_bias for the schematic.
    """
    try:
        with open(netlist) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ViewError(f"{netlist}: cannot read ({error.strerror or error})") from error
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [field.lower() for field in line.split()[:2]] == [".subckt", "ldo_core"]]
    if len(starts) != 1:
        raise ViewError(f"{netlist}: {len(starts)} definitions of ldo_core, expected one")
    stated = "schematic"
    if any(line.lower().startswith("* ldo_core, extracted") for line in lines[:starts[0]]):
        stated = "extracted"

    # count what the body holds
    transistors = capacitors = 0
    blocks = set()
    for line in lines[starts[0] + 1:]:
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            break
        if fields[0][0] in "Cc":
            capacitors += 1
        elif fields[0][0] in "Xx":
            model = [field for field in fields[1:] if "=" not in field][-1].lower()
            if model.startswith("sg13_"):
                transistors += 1
            blocks.add(model)
    else:
        raise ViewError(f"{netlist}: the definition of ldo_core has no .ends")
    if {"ldo_ea", "ldo_bias"} <= blocks and transistors == 0:
        found = "schematic"
    elif transistors and capacitors and not blocks & {"ldo_ea", "ldo_bias"}:
        found = "extracted"
    else:
        raise ViewError(f"{netlist}: ldo_core is neither view ({transistors} kit transistors, "
                           f"{capacitors} capacitors, blocks {', '.join(sorted(blocks)) or 'none'})")
    if found != stated:
        raise ViewError(f"{netlist}: ldo_core is stated {stated} but holds the {found} view")
    return found


def check_core_view(deck, netlist, log, name):
    """The view of ldo_core that a finished deck simulated, which must be the one in signoff's netlist.

    A deck that also includes spice/ldo.spice defines ldo_core twice, so the netlist must come first
    and ngspice must report that it ignored the second definition.
    """
    view = core_view(netlist)
    included = [line.split(None, 1)[1].strip().strip("\"'") for line in deck.splitlines()
                if line.lower().startswith(".include ") and len(line.split()) > 1]
    if netlist not in included:
        raise ViewError(f"{name}: the deck does not include {netlist}, so its ldo_core is not the {view} view")
    later = included[included.index(netlist) + 1:]
    earlier = included[:included.index(netlist)]
    if any(os.path.basename(path) == LDO_DECK for path in earlier):
        raise ViewError(f"{name}: the deck includes {LDO_DECK} before {netlist}, so ngspice keeps the schematic's ldo_core")
    if any(os.path.basename(path) == LDO_DECK for path in later) and CORE_REDEFINED not in log:
        raise ViewError(f"{name}: ngspice did not report '{CORE_REDEFINED}', so the simulated ldo_core "
                           f"is not known to be the {view} view")
    return view
