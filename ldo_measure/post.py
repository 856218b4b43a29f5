# Bench figures from the files that the decks write

import os
import sys

import numpy as np

from .core import (MeasureError, check_no_fallback, code_points, extreme_deviation, gain_db_at, load_points,
                   mean_between, phase_margin, read_columns, read_complex, report, run_folder, settle_time,
                   supply_voltage, trim_steps, value_at, vout_at)

ENABLE_TIME = 1e-6
NOMINAL_CODE = 16
CODE_COUNT = 32
# code k is read late in the span from CODE_START + k CODE_HOLD; code 0 starts 2 us earlier, at 1 us
CODE_START = 3e-6
CODE_HOLD = 2e-6
TARGET_V = 1.2
TRIM_LOAD = 1e-3
FULL_LOAD = 10e-3
STEP_WINDOW = 5.5e-6
FINAL_SPAN = 0.5e-6
RECOVERY_WINDOW = 7e-6
STOP_LEVEL = 1.6
REENABLE_WINDOW = 15e-6
SETTLED_SPAN = 1e-6
FINAL_LEVEL_SPAN = 2e-6
LOAD_CAPACITANCE = 50e-12
FINE_WINDOW = 0.8e-6
FINE_STEP = 0.25e-9
FINE_EDGE_SPAN = 0.2e-6


def check_started(name):
    _, (ready,) = read_columns(os.path.join(run_folder(), name), 1)
    supply = supply_voltage()
    if ready[-1] < supply / 2:
        raise MeasureError(f"READY is {ready[-1]:.3f} V at the operating point, so the bias did not start")


def largest_fall(time, value, start, stop):
    """Largest fall of a trace below its own running peak between start and stop."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points lie between {start:g} and {stop:g}")
    window = value[inside]
    return float(np.max(np.maximum.accumulate(window) - window))


def startup():
    time, (vout, ready, deto, pullu) = read_columns(os.path.join(run_folder(), "startup.txt"), 4)
    supply = supply_voltage()
    final = mean_between(time, vout, time[-1] - FINAL_LEVEL_SPAN, time[-1])
    settle = settle_time(time, vout, ENABLE_TIME, time[-1], 0.02 * final, final)

    # rise window from EN until VOUT first enters its 2 % band
    entered = np.nonzero((time >= ENABLE_TIME) & (vout >= 0.98 * final))[0]
    if entered.size == 0:
        raise MeasureError(f"VOUT never reaches 98 % of its final {final:.4f} V")
    dip = largest_fall(time, vout, ENABLE_TIME, time[entered[0]])

    # driver nodes once READY is high
    released = np.nonzero(ready > supply / 2)[0]
    if released.size == 0 or released[0] == 0 or time[released[0]] < ENABLE_TIME:
        raise MeasureError("READY does not rise after EN")
    after = slice(released[0], None)
    return {"settle_us": settle * 1e6, "final_v": final, "dip_mv": dip * 1e3,
            "ready_us": (time[released[0]] - ENABLE_TIME) * 1e6,
            "deto_max_v": float(np.max(deto[after])), "deto_min_v": float(np.min(deto[after])),
            "pullu_min_v": float(np.min(pullu[after])), "pullu_drive_v": float(supply - np.min(pullu[after]))}


def crossings(time, signal, level):
    """Interpolated times at which a trace crosses a level, falling and rising."""
    above = signal > level
    edges = []
    for changed in (above[:-1] & ~above[1:], ~above[:-1] & above[1:]):
        k = np.nonzero(changed)[0]
        edges.append(time[k] + (time[k + 1] - time[k]) * (level - signal[k]) / (signal[k + 1] - signal[k]))
    return tuple(edges)


def edge_times(time, signal):
    """Times at which a logic trace crosses half its swing, falling and rising."""
    return crossings(time, signal, (float(np.min(signal)) + float(np.max(signal))) / 2)


def reenable():
    """VOUT after EN is taken low for a moment and raised again, from a settled, enabled start."""
    time, (vout, ready, enable) = read_columns(os.path.join(run_folder(), "reenable.txt"), 3)
    supply = supply_voltage()
    falls, rises = edge_times(time, enable)
    if falls.size != 1 or np.count_nonzero(rises > falls[0]) != 1:
        raise MeasureError(f"EN falls {falls.size} times and rises {rises.size} times, not once low and back")
    off, back = float(falls[0]), float(rises[rises > falls[0]][0])
    if value_at(time, ready, off) < supply / 2:
        raise MeasureError("READY is low when EN falls, so the regulator was not running")
    if np.min(ready[(time > off) & (time < back)], initial=supply) > supply / 2:
        raise MeasureError("READY stays high while EN is low")
    if time[-1] - back < REENABLE_WINDOW:
        raise MeasureError(f"the run ends {(time[-1] - back) * 1e6:.2f} us after EN returns, "
                           f"less than the {REENABLE_WINDOW * 1e6:g} us that the bench needs")

    # VOUT from EN's return, against its settled level before and after
    released = np.nonzero((time > back) & (ready > supply / 2))[0]
    if released.size == 0:
        raise MeasureError("READY does not rise again after EN returns")
    before = mean_between(time, vout, off - SETTLED_SPAN, off)
    final = mean_between(time, vout, time[-1] - FINAL_LEVEL_SPAN, time[-1])
    if abs(before - final) > 0.02 * final:
        raise MeasureError(f"VOUT is {before:.4f} V before EN falls against a final {final:.4f} V, "
                           f"so it had not settled")
    settle = settle_time(time, vout, back, time[-1], 0.02 * final, final)
    return {"peak_v": float(np.max(vout[time >= back])), "return_v": value_at(time, vout, back),
            "before_v": before, "final_v": final, "settle_us": settle * 1e6,
            "ready_us": (time[released[0]] - back) * 1e6}


def held_settle_time(time, value, start, stop, band, final):
    """settle_time, or None when the trace has not settled or holds the band only for part of the final span.

    A trace must hold the band over the final span, or its last exit is only a sample of a ring.
    """
    try:
        settle = settle_time(time, value, start, stop, band, final)
    except MeasureError:
        return None
    return None if start + settle > stop - FINAL_SPAN else settle


def recovery():
    """Time from the release of VOUT, held high at no load, until it stays within 2 % of its final value."""
    check_started("recovery_op.txt")
    time, (vout, hold) = read_columns(os.path.join(run_folder(), "recovery.txt"), 2)
    if hold[0] < 0.5 or hold[-1] > 0.5:
        raise MeasureError("the bench switch does not open during the run")
    release = float(time[np.nonzero(hold < 0.5)[0][0]])
    if time[-1] - release < RECOVERY_WINDOW:
        raise MeasureError(f"the run ends {(time[-1] - release) * 1e6:.2f} us after the release, "
                           f"less than the {RECOVERY_WINDOW * 1e6:g} us that the bench needs")
    held = mean_between(time, vout, time[0], release)
    final = mean_between(time, vout, time[-1] - FINAL_SPAN, time[-1])
    if held < final + 0.1:
        raise MeasureError(f"VOUT is held at {held:.3f} V against a final {final:.3f} V, so no high VOUT is released")
    settle = held_settle_time(time, vout, release, time[-1], 0.02 * final, final)
    if settle is None:
        raise MeasureError(f"VOUT has not settled within 2 % by {time[-1] * 1e6:.2f} us")
    return {"recover_us": settle * 1e6, "held_v": held, "final_v": final}


def load_edges(time, load):
    """Start times of the rising and the falling load edge, from the load current itself.

    The falling edge is None when the trace ends before the load falls.
    """
    low, high = float(np.min(load)), float(np.max(load))
    if high <= 2 * low or high <= 0:
        raise MeasureError(f"the load runs only from {low:.3g} to {high:.3g}, so it holds no step")
    moved = 0.01 * (high - low)
    raised = np.nonzero(load > low + moved)[0]
    if raised[0] == 0:
        raise MeasureError("the load does not start at its low level")
    lowered = np.nonzero((load < high - moved) & (time > time[np.argmax(load)]))[0]
    fall = float(time[lowered[0] - 1]) if lowered.size else None
    return float(time[raised[0] - 1]), fall


def read_load_step(name):
    """Time, VOUT and load of a step bench's trace, with the times of its load edges."""
    time, (vout, ready, load) = read_columns(os.path.join(run_folder(), name), 3)
    if ready[0] < supply_voltage() / 2:
        raise MeasureError(f"READY is {ready[0]:.3f} V at the start, so the bias did not start")
    rise, fall = load_edges(time, load)
    return time, vout, load, rise, fall


def loadstep():
    time, vout, _, rise, fall = read_load_step("loadstep.txt")
    end = time[-1]

    # The deck stops the run once VOUT passes STOP_LEVEL, which only a runaway does.
    stopped = vout[-1] >= STOP_LEVEL
    windows = [(rise, fall if fall is not None else end)]
    if fall is not None:
        windows.append((fall, end))
    for start, stop in windows:
        if stop - start < STEP_WINDOW and not stopped:
            raise MeasureError(f"the edge at {start * 1e6:.2f} us has {(stop - start) * 1e6:.2f} us to settle, "
                               f"less than the {STEP_WINDOW * 1e6:g} us that the bench needs")

    # excursions against the level before each edge
    before = mean_between(time, vout, time[0], rise)
    undershoot = extreme_deviation(time, vout, rise, windows[0][1], before, -1)
    figures = {"undershoot_mv": undershoot * 1e3, "peak_v": float(np.max(vout[time >= rise]))}
    if stopped:
        print(f"loadstep: the run stopped at {end * 1e6:.2f} us with VOUT at {vout[-1]:.3f} V; the undershoot "
              f"covers the trace up to there, and settle_us is the {STEP_WINDOW * 1e6:g} us window, "
              f"a lower bound", file=sys.stderr)
        figures["settle_us"] = STEP_WINDOW * 1e6
        figures["settled"] = 0
        return figures
    high_final = mean_between(time, vout, fall - FINAL_SPAN, fall)
    low_final = mean_between(time, vout, end - FINAL_SPAN, end)
    figures["overshoot_mv"] = extreme_deviation(time, vout, fall, end, before, 1) * 1e3

    # A window that ends outside the band gives its own length, a lower bound that fails.
    settled = 1
    for name, (start, stop), final in (("rise", windows[0], high_final), ("fall", windows[1], low_final)):
        settle = held_settle_time(time, vout, start, stop, 0.01 * final, final)
        if settle is None:
            settle = stop - start
            settled = 0
            print(f"loadstep: VOUT has not settled within 1 % by {stop * 1e6:.2f} us after the {name} edge",
                  file=sys.stderr)
        figures[f"settle_{name}_us"] = settle * 1e6
    figures["settle_us"] = max(figures["settle_rise_us"], figures["settle_fall_us"])
    figures["settled"] = settled
    return figures


def loadstep_fine():
    """Undershoot of VOUT on the rising load edge alone, from a run in steps of FINE_STEP or less."""
    time, vout, load, rise, fall = read_load_step("loadstep_fine.txt")
    if fall is not None:
        raise MeasureError(f"the load falls again at {fall * 1e6:.3f} us, so the trace holds more than the rising edge")
    end = time[-1]
    if end - rise < FINE_WINDOW:
        raise MeasureError(f"the run ends {(end - rise) * 1e6:.3f} us after the edge, "
                           f"less than the {FINE_WINDOW * 1e6:g} us that the bench needs")

    # check the step through the edge
    first = int(np.searchsorted(time, rise))
    last = int(np.searchsorted(time, rise + FINE_EDGE_SPAN, side="right"))
    steps = np.diff(time[first:last + 1])
    if steps.size == 0:
        raise MeasureError("the trace holds no step through the edge")
    largest = float(np.max(steps))
    if largest > FINE_STEP * 1.001:
        raise MeasureError(f"the run takes a step of {largest * 1e9:.3f} ns through the edge, "
                           f"more than {FINE_STEP * 1e9:g} ns")

    # A dip in the later half of the window may still be deepening.
    before = mean_between(time, vout, time[0], rise)
    after = time >= rise
    lowest = int(np.nonzero(after)[0][0] + np.argmin(vout[after]))
    if time[lowest] > rise + (end - rise) / 2:
        raise MeasureError(f"VOUT is lowest {(time[lowest] - rise) * 1e6:.3f} us after the edge, "
                           f"in the later half of the window, so the dip may not be over")
    return {"undershoot_mv": max(before - float(vout[lowest]), 0.0) * 1e3,
            "dip_ns": (time[lowest] - rise) * 1e9,
            "dip_load_ma": float(load[lowest]) * 1e3,
            "step_ns": largest * 1e9}


def tian_return_ratio(voltage_run, current_run):
    """Return ratio from Tian's two runs at one break.

    Each run gives the node on the return side of the break and the current through the probe,
    which runs from that node to the forward side. The first run puts 1 V across the probe and
    the second pushes 1 A into the return-side node.
    """
    voltage_v, current_v = voltage_run
    _, current_i = current_run
    if np.any(voltage_v - 1.0 == 0) or np.any(current_i == 0):
        raise MeasureError("a probe run gives a zero where Tian's ratios divide")
    voltage_ratio = -voltage_v / (voltage_v - 1.0)
    current_ratio = -(current_i - 1.0) / current_i
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def read_tian(path):
    """Frequency and return ratio from a wrdata file of Tian's two runs at one break."""
    frequency, (voltage_v, current_v, voltage_i, current_i) = read_complex(path, 4)
    return frequency, tian_return_ratio((voltage_v, current_v), (voltage_i, current_i))


def output_impedance_peak(frequency, impedance, load_capacitance):
    """Largest ratio of |Zout| to the bare load capacitance's impedance, and its frequency."""
    ratio = np.abs(impedance) * 2 * np.pi * frequency * load_capacitance
    index = int(np.argmax(ratio))
    return float(ratio[index]), float(frequency[index])


def loop():
    check_started("loop_op.txt")
    figures = {}
    margins = []
    for name, file in (("regulation", "loop_fb.txt"), ("drain", "loop_drain.txt")):
        frequency, loop_gain = read_tian(os.path.join(run_folder(), file))
        if frequency[0] > 1.0:
            raise MeasureError(f"{file}: the sweep starts at {frequency[0]:g} Hz, above the 1 Hz it needs")
        margin, crossover = phase_margin(frequency, loop_gain)
        figures[f"pm_{name}_deg"] = margin
        figures[f"crossover_{name}_mhz"] = crossover * 1e-6
        figures[f"dc_gain_{name}_db"] = float(20 * np.log10(abs(loop_gain[0])))
        margins.append(margin)
    figures["pm_deg"] = min(margins)

    frequency, (vout,) = read_complex(os.path.join(run_folder(), "loop_zout.txt"), 1)
    peak, at = output_impedance_peak(frequency, vout, LOAD_CAPACITANCE)
    figures["zout_peak_ratio"] = peak
    figures["zout_peak_mhz"] = at * 1e-6
    return figures


def psrr():
    check_direct_operating_points()
    check_started("psrr_op.txt")
    frequency, (gain,) = read_complex(os.path.join(run_folder(), "psrr_ac.txt"), 1)
    return {"psrr_10khz_db": -gain_db_at(frequency, gain, 1e4),
            "psrr_1mhz_db": -gain_db_at(frequency, gain, 1e6)}


def check_direct_operating_points(name="run.log"):
    """Reject a run whose operating point came from ngspice's transient fallback."""
    check_no_fallback(os.path.join(run_folder(), name))


def codes():
    check_direct_operating_points()
    time, (vout, ready, supply, *bits) = read_columns(os.path.join(run_folder(), "codes.txt"), 8)

    # read code k late in its hold, clear of the next code's edge
    levels, ready_at, seen, supply_at = [], [], [], []
    for code in range(CODE_COUNT):
        stop = CODE_START + (code + 1) * CODE_HOLD
        window = (stop - CODE_HOLD / 4, stop - CODE_HOLD / 20)
        levels.append(mean_between(time, vout, *window))
        ready_at.append(value_at(time, ready, window[1]))
        supply_at.append(value_at(time, supply, window[1]))
        high = [value_at(time, bit, window[1]) > supply_at[-1] / 2 for bit in bits]
        seen.append(sum(weight for weight, level in zip((16, 8, 4, 2, 1), high) if level))
    code, vout = code_points(np.arange(CODE_COUNT), np.array(levels), np.array(ready_at), np.array(seen),
                             np.array(supply_at))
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


READY_LIMIT = 2e-6
BIAS_SETTLE_SPAN = 1e-6


def ready_rises(time, ready, supply):
    """Times at which READY crosses half the supply upwards."""
    if ready[0] > supply / 2:
        raise MeasureError("READY is high at the start of the run, before EN")
    _, rises = crossings(time, ready, supply / 2)
    return [float(t) for t in rises]


def bias():
    time, (ready, bias_ua) = read_columns(os.path.join(run_folder(), "bias.txt"), 2)
    supply = supply_voltage()
    rises = ready_rises(time, ready, supply)
    final = mean_between(time, bias_ua, time[-1] - 0.1e-6, time[-1])
    earlier = mean_between(time, bias_ua, time[-1] - BIAS_SETTLE_SPAN - 0.1e-6, time[-1] - BIAS_SETTLE_SPAN)
    if final <= 0:
        raise MeasureError(f"the bias current ends at {final:.3g} uA, so the bias never started")
    figures = {"ready_rises": len(rises), "bias_final_ua": final}
    if rises:
        figures["ready_delay_us"] = (rises[0] - ENABLE_TIME) * 1e6
        figures["bias_share_at_ready"] = value_at(time, bias_ua, rises[0]) / final
    settled = abs(final - earlier) <= 0.02 * final
    # started: READY rose once, within its limit, with the bias at half its settled value or more
    figures["started"] = int(len(rises) == 1 and rises[0] - ENABLE_TIME <= READY_LIMIT
                             and figures["bias_share_at_ready"] >= 0.5 and settled and ready[-1] > supply / 2)
    return figures


BENCHES = {"bias": bias, "recovery": recovery, "startup": startup, "reenable": reenable, "loadstep": loadstep,
           "loadstep_fine": loadstep_fine, "loop": loop, "psrr": psrr, "codes": codes, "offset": offset}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m ldo_measure.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return report(arguments[0], BENCHES[arguments[0]])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
