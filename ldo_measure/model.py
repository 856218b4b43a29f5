# Model bench

import json
import os
import resource
import sys

import numpy as np
from scipy import optimize, signal

from .core import (MeasureError, ViewError, extreme_deviation, gain_db_at, mean_between, read_columns, read_complex,
                   unity_crossing)
from .post import read_tian
from .trim import SimulationError, deck_head, ngspice_run, read_points, with_shunts, write_spiceinit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = {"ldo": "model/ldo.va", "pushing": "model/pushing.va"}
VREF = 0.600
NOMINAL_CODE = 16
CODES = (0, 16, 31)
LOADS = (0.0, 1e-3, 1e-2)
TRIM_LOAD = 1e-3
FULL_LOAD = 1e-2
PSRR_FREQUENCY = 1e4

# shunts for the DC deck, in the order tried
# 1e14 ohm left the slow_cold deck to ngspice's transient fallback, 35 CPU-seconds lost before
# 1e12 ohm converged, while 1e12 ohm converges at once at every corner with the same VOUT.
DC_SHUNTS = (1e12, 1e14, None)

# load step on the rising edge alone, 0.1 to 10 mA in 100 ns
STEP_START = 0.3e-6
STEP_EDGE = 100e-9
STEP_STOP = 2.0e-6
STEP_LOW = 1e-4
STEP_HIGH = 1e-2

# fast-path fit band, against the drain loop's crossover
BAND_LOW = 0.2
BAND_HIGH = 3.0
FIT_RMS_LIMIT = 0.25

# driver block run, VOUT pulled below rest by each depth with 10 ns edges
DRIVER_DEPTHS = (0.02, 0.04, 0.08, 0.15, 0.3, 0.6)
DRIVER_FIT_DEPTH = 0.3
DRIVER_EDGE = 10e-9
DRIVER_HOLD = 40e-9
DRIVER_PERIOD = 310e-9
DRIVER_LEAD = 50e-9
DRIVER_SAMPLE = 0.25e-9
DRIVER_FIT_LIMIT = 0.3
GATE_WIRE = 25e-15

# Cc path block run, the core's VOUT pin pulled below rest with its gate held
MILLER_DEPTHS = (0.025, 0.05, 0.1)
MILLER_EDGE = 10e-9
MILLER_HOLD = 40e-9
MILLER_PERIOD = 150e-9
MILLER_LEAD = 20e-9
MILLER_FIT_LIMIT = 0.15
GATE_FREQUENCY = 1e6

# ripple for the pushing figure
RIPPLE_V = 0.01
RIPPLE_FREQUENCY = 1e6
KPUSH_HZ_PER_V = 1e6


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def settings():
    """Read the run's settings from signoff's environment and find the compiled model."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DVDD", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set, so the run cannot be set up")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise MeasureError(f"{name} names {os.environ[name]}, which does not exist")
    try:
        dvdd = float(os.environ["SIGNOFF_DVDD"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_DVDD or SIGNOFF_VDD is not a number ({error})") from error
    compiled = {}
    for name, source in MODEL_SOURCES.items():
        path = os.path.join(ROOT, "build", f"{name}.osdi")
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing: build it with make model")
        if os.path.getmtime(os.path.join(ROOT, source)) > os.path.getmtime(path):
            raise MeasureError(f"{path} is older than {source}: rebuild it with make model")
        compiled[name] = path
    return {"folder": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "dvdd": dvdd, "vdd": vdd, "osdi": compiled}


# transistor decks

def pins(code):
    """Trim pin sources of one code, each through 1 kohm."""
    lines = []
    for bit, name in zip((4, 3, 2, 1, 0), ("t4", "t3", "t2", "t1", "t0")):
        level = "{dvdd}" if (code >> bit) & 1 else "0"
        lines += [f"V{name} {name}_source 0 {level}", f"R{name} {name}_source {name} 1k"]
    return lines


def loop_deck(run, load, name, with_psrr):
    """Both Tian breaks at one load, and the supply ripple and the load capacitance at full load."""
    lines = [
        f"loop at {load * 1e3:g} mA",
        f".include {run['header']}",
        f".include {run['netlist']}",
        f".include {os.path.join(ROOT, 'spice', 'ldo.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}",
        "Ven en_source 0 {dvdd}",
        "Ren en_source en 1k",
        *pins(NOMINAL_CODE),
        "Rtm tm 0 1k",
        "Rck ck 0 1k",
        "Xldo vin_ldo vout drain tap vfb 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo_open",
        "Vripple vin_ldo vin dc 0 ac 0",
        f"Iload vout 0 dc {load:g} ac 0",
        "Vprobe_fb tap vfb dc 0 ac 0",
        "Iinject_fb 0 tap dc 0 ac 0",
        "Vprobe_drain drain vout dc 0 ac 0",
        "Iinject_drain 0 drain dc 0 ac 0",
        ".nodeset v(vout)=1.2 v(xldo.ready)={vdd} v(xldo.readyb)=0",
        ".nodeset v(xldo.vref_ss)=0.6 v(vfb)=0.6",
    ]
    if with_psrr:
        # a copy of the load capacitor bank on its own node, to read its value at this corner
        lines += [f"Xcm{index} cmeter 0 cap_cmim w=57.7u l=57.7u" for index in range(1, 11)]
        lines += ["Imeter 0 cmeter dc 0 ac 0", "Rmeter cmeter 0 1e12"]
    # The regulation loop is read only at its crossover near 0.5 MHz and the drain loop from a fifth of
    # its crossover upward, so neither sweep starts at 1 Hz; the loop bench holds the low-frequency phase.
    lines += [
        ".save v(vout) v(tap) v(drain) vprobe_fb#branch vprobe_drain#branch v(xldo.ready) v(vin) v(xldo.gate)"
        + (" v(cmeter)" if with_psrr else ""),
        ".control",
        "op",
        "let op_vout = v(vout)",
        "let op_ready = v(xldo.ready)",
        "let op_vin = v(vin)",
        "let op_gate = v(xldo.gate)",
        'echo "op $&op_vout $&op_ready $&op_vin $&op_gate"',
        "alter @vprobe_fb[acmag] = 1",
        "ac dec 20 1k 100meg",
        "alter @vprobe_fb[acmag] = 0",
        "alter @iinject_fb[acmag] = 1",
        "ac dec 20 1k 100meg",
        "alter @iinject_fb[acmag] = 0",
        "alter @vprobe_drain[acmag] = 1",
        "ac dec 20 100k 1g",
        "alter @vprobe_drain[acmag] = 0",
        "alter @iinject_drain[acmag] = 1",
        "ac dec 20 100k 1g",
        "alter @iinject_drain[acmag] = 0",
        f"wrdata {name}_fb.txt ac1.v(tap) ac1.vprobe_fb#branch ac2.v(tap) ac2.vprobe_fb#branch",
        f"wrdata {name}_drain.txt ac3.v(drain) ac3.vprobe_drain#branch ac4.v(drain) ac4.vprobe_drain#branch",
    ]
    if with_psrr:
        lines += [
            "alter @vripple[acmag] = 1",
            "alter @imeter[acmag] = 1",
            "ac dec 20 100 100meg",
            f"wrdata {name}_psrr.txt ac5.v(vout) ac5.v(cmeter)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def driver_wave(rest):
    """PWL of the detector input: one pulse below rest for each depth."""
    points = [(0.0, rest), (DRIVER_LEAD, rest)]
    for index, depth in enumerate(DRIVER_DEPTHS):
        start = DRIVER_LEAD + index * DRIVER_PERIOD
        points += [(start + DRIVER_EDGE, rest - depth), (start + DRIVER_EDGE + DRIVER_HOLD, rest - depth),
                   (start + 2 * DRIVER_EDGE + DRIVER_HOLD, rest), (start + DRIVER_PERIOD, rest)]
    return points


def driver_deck(run, gate, vout, sweep):
    """ldo_pass beside the core, its gate and drain held by sources and its detectors driven from a third."""
    wave = " ".join(f"{time:.6g} {value:.6g}" for time, value in driver_wave(vout))
    stop = DRIVER_LEAD + len(DRIVER_DEPTHS) * DRIVER_PERIOD
    low, high = sweep
    return "\n".join([
        "transient driver block",
        f".include {run['header']}",
        f".include {run['netlist']}",
        "Vin vin 0 {vdd}",
        "Ven en_hv 0 {vdd}",
        "Venb en_hvb 0 0",
        f"Vss vref_ss 0 {VREF}",
        f"Vfb vfb 0 {VREF}",
        "Xcore vin 0 en_hv en_hvb vref_ss vfb gate_core vout_rest ready readyb ibp ldo_core",
        "Xpass vin 0 detector drain gate ready ibp vfb vref_ss ldo_pass",
        f"XCw_gate gate 0 cparasitic c={GATE_WIRE:g}",
        f"Vgate gate 0 dc {gate:.6f} ac 0",
        f"Vgate_core gate_core 0 dc {gate:.6f} ac 0",
        f"Vdrain drain 0 dc {vout:.6f}",
        f"Vrest vout_rest 0 dc {vout:.6f}",
        f"Vdetector detector 0 dc {vout:.6f} pwl({wave})",
        ".nodeset v(ready)={vdd} v(readyb)=0",
        ".control",
        f"dc vgate {low:.4f} {high:.4f} 0.01",
        "wrdata driver_dc.txt i(vdrain)",
        f"alter vgate dc={gate:.6f}",
        "op",
        "let op_ready = v(ready)",
        'echo "driver_op $&op_ready"',
        "alter @vgate[acmag] = 1",
        "alter @vgate_core[acmag] = 1",
        f"ac lin 1 {GATE_FREQUENCY:g} {GATE_FREQUENCY:g}",
        "wrdata driver_ac.txt i(vgate) i(vgate_core)",
        "alter @vgate[acmag] = 0",
        "alter @vgate_core[acmag] = 0",
        f"tran 0.5n {stop:g}",
        "wrdata driver_tran.txt v(detector) i(vgate)",
        ".endc", ".end", ""])


def miller_wave(rest):
    """PWL of the core's VOUT pin: one pulse below rest for each depth."""
    points = [(0.0, rest), (MILLER_LEAD, rest)]
    for index, depth in enumerate(MILLER_DEPTHS):
        start = MILLER_LEAD + index * MILLER_PERIOD
        points += [(start + MILLER_EDGE, rest - depth), (start + MILLER_EDGE + MILLER_HOLD, rest - depth),
                   (start + 2 * MILLER_EDGE + MILLER_HOLD, rest), (start + MILLER_PERIOD, rest)]
    return points


def miller_windows():
    """Falling edge and hold of each pulse, where the Cc path pulls the held gate down."""
    return [(MILLER_LEAD + k * MILLER_PERIOD, MILLER_LEAD + k * MILLER_PERIOD + MILLER_EDGE + MILLER_HOLD)
            for k in range(len(MILLER_DEPTHS))]


def miller_deck(run, gate, vout):
    """The core with its gate held at rest and its VOUT pin pulsed, ldo_pass held beside it for the bias."""
    wave = " ".join(f"{time:.6g} {value:.6g}" for time, value in miller_wave(vout))
    stop = MILLER_LEAD + len(MILLER_DEPTHS) * MILLER_PERIOD
    return "\n".join([
        "cascode miller block",
        f".include {run['header']}",
        f".include {run['netlist']}",
        "Vin vin 0 {vdd}",
        "Ven en_hv 0 {vdd}",
        "Venb en_hvb 0 0",
        f"Vss vref_ss 0 {VREF}",
        f"Vfb vfb 0 {VREF}",
        "Xcore vin 0 en_hv en_hvb vref_ss vfb gate_core vout_core ready readyb ibp ldo_core",
        "Xpass vin 0 vout_rest vout_rest gate ready ibp vfb vref_ss ldo_pass",
        f"Vgate gate 0 dc {gate:.6f}",
        f"Vgate_core gate_core 0 dc {gate:.6f}",
        f"Vrest vout_rest 0 dc {vout:.6f}",
        f"Vcore vout_core 0 dc {vout:.6f} pwl({wave})",
        ".nodeset v(ready)={vdd} v(readyb)=0",
        ".control",
        "op",
        "let op_ready = v(ready)",
        'echo "miller_op $&op_ready"',
        f"tran 0.25n {stop:g}",
        "wrdata miller_tran.txt v(vout_core) i(vgate_core)",
        ".endc", ".end", ""])


def dc_deck(run, shunt):
    """VOUT at each code at the trim load, then at each load at the nominal code."""
    lines = [
        deck_head("codes and loads", run, "trim_hold.spice"),
        ".nodeset v(vout)=1.2 v(xldo.xmacro.ready)={vdd} v(xldo.xmacro.readyb)=0",
        f".nodeset v(xldo.xmacro.vref_ss)={VREF} v(xldo.fb)={VREF}",
    ]
    if shunt is not None:
        lines.append(f".option rshunt={shunt:g}")
    lines += [".save v(vout) v(xldo.xmacro.ready) v(vin) i(vload_meter) v(t4) v(t3) v(t2) v(t1) v(t0)", ".control"]

    # trim_common.spice picks 0, 1 or 10 mA by the level 0, 1 or 2 of vstep
    points = [(code, 1) for code in CODES] + [(NOMINAL_CODE, 0), (NOMINAL_CODE, 2)]
    for code, level in points:
        tag = "point" if level == 1 else "other"
        lines += [f"alter vcode dc={code}",
                  f"alter vstep dc={level}",
                  "op",
                  "let point_vout = v(vout)",
                  "let point_ready = v(xldo.xmacro.ready)",
                  "let point_vin = v(vin)",
                  "let point_pins = abs(v(t4) + v(t3) + v(t2) + v(t1) + v(t0))",
                  "let point_load = i(vload_meter)",
                  f'echo "{tag} {code} $&point_vout $&point_ready $&point_vin $&point_pins"',
                  f'echo "load {code} $&point_load $&point_vout $&point_ready $&point_vin"',
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def step_lines(stop):
    return [
        f"Vstep step 0 pwl(0 {STEP_LOW:g} {STEP_START:g} {STEP_LOW:g} {STEP_START + STEP_EDGE:g} {STEP_HIGH:g})",
        "Rstep step 0 1",
        "Bload vout 0 I=v(step)*tanh(max(v(vout), 0)/0.1)",
        ".save v(vout) v(step)",
        ".control",
        f"tran 2n {stop:g}",
    ]


def transistor_step_deck(run):
    return "\n".join([
        "load step on the transistors",
        f".include {run['header']}",
        f".include {run['netlist']}",
        f".include {os.path.join(ROOT, 'spice', 'ldo.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}",
        "Ven_dc en 0 {dvdd}",
        *pins(NOMINAL_CODE),
        "Rtm tm 0 1k",
        "Rck ck 0 1k",
        "Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo",
        *step_lines(STEP_STOP),
        "wrdata step_transistor.txt v(vout) v(step)",
        ".endc", ".end", ""])


def model_lines(run, parameters):
    return [
        f".include {run['header']}",
        f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}",
        f".include {parameters}",
        "Ven_dc en 0 {dvdd}",
        *pins(NOMINAL_CODE),
        "Rtm tm 0 1k",
        "Rck ck 0 1k",
        "Nldo vin_ldo vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo_fitted",
    ]


def model_step_deck(run, parameters, name="step_model"):
    return "\n".join([
        "load step on the model",
        *model_lines(run, parameters),
        "Vsupply vin_ldo vin dc 0",
        *step_lines(STEP_STOP),
        f"wrdata {name}.txt v(vout) v(step)",
        ".endc", ".end", ""])


def model_ac_deck(run, parameters):
    """VOUT at the trim load and the ripple at full load on the model, with the pushing module on VOUT."""
    return "\n".join([
        "supply ripple on the model",
        *model_lines(run, parameters),
        "Vripple vin_ldo vin dc 0 ac 1",
        f"Iload vout 0 dc {TRIM_LOAD:g} ac 0",
        f".model vco_pushing ldo_pushing kpush={KPUSH_HZ_PER_V:g}",
        "Npush vout 0 deviation vco_pushing",
        ".control",
        "op",
        "let op_vout = v(vout)",
        'echo "model_op $&op_vout"',
        f"alter iload dc={FULL_LOAD:g}",
        "ac dec 20 100 100meg",
        "wrdata model_ac.txt v(vout) v(deviation)",
        ".endc", ".end", ""])


# running ngspice

def run_ngspice(folder, name, deck, outputs):
    """Run one deck; returns its log and the CPU seconds that ngspice took."""
    return ngspice_run(folder, name, deck, outputs, log)


# reading results

def read_tagged(text, tag, count):
    """Numbers of every log line that starts with `tag`, `count` to a line."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        try:
            if len(fields) != count + 1:
                raise ValueError(f"{count} numbers expected")
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise MeasureError(f"unreadable line '{line.strip()}' ({error})") from error
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"unreadable line '{line.strip()}'")
        rows.append(values)
    return rows


def read_loads(text):
    """Load current and VOUT at the nominal code from the DC deck's log."""
    rows = [row for row in read_tagged(text, "load", 5) if int(row[0]) == NOMINAL_CODE]
    for _, load, _, ready, vin in rows:
        if ready < 0.5 * vin:
            raise MeasureError(f"READY is {ready:.3f} V at {load * 1e3:g} mA, so the bias did not start")
    loads = np.array([row[1] for row in rows])
    vout = np.array([row[2] for row in rows])
    for wanted in (0.0, TRIM_LOAD, FULL_LOAD):
        if not np.any(np.abs(loads - wanted) < 0.01 * wanted + 1e-7):
            raise MeasureError(f"no operating point at {wanted * 1e3:g} mA in the DC run")
    return loads, vout


def undershoot(time, vout, start):
    """Fall of VOUT below its level before the load edge."""
    before = mean_between(time, vout, time[0] + 0.5 * (start - time[0]), start)
    return extreme_deviation(time, vout, start, time[-1], before, -1)


# fits

def fit_load_regulation(loads, vout):
    """Output resistance and the no-load VOUT from a straight line through VOUT against load."""
    loads = np.asarray(loads, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if loads.ndim != 1 or loads.shape != vout.shape or np.unique(loads).size < 2:
        raise MeasureError("load regulation needs VOUT at two loads or more")
    if not np.all(np.isfinite(loads)) or not np.all(np.isfinite(vout)):
        raise MeasureError("a load point holds nan or inf")
    slope, intercept = np.polyfit(loads, vout, 1)
    return float(-slope), float(intercept)


def fit_codes(codes, target, vref=VREF):
    """G16 and LSB of target = VREF G16 (1 + LSB (code - 16)), by least squares."""
    codes = np.asarray(codes, dtype=float)
    target = np.asarray(target, dtype=float)
    if codes.ndim != 1 or codes.shape != target.shape or np.unique(codes).size < 2:
        raise MeasureError("the code fit needs VOUT at two codes or more")
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(target)):
        raise MeasureError("a code point holds nan or inf")
    slope, intercept = np.polyfit(codes - NOMINAL_CODE, target, 1)
    if intercept <= 0 or slope <= 0:
        raise MeasureError(f"VOUT does not rise with code (slope {slope:.3g} V a code)")
    return float(intercept / vref), float(slope / intercept)


def fast_path(frequency, gm, f2, fu):
    """Pass current over VOUT error of the model: gm (1 + wu / s) / (1 + s / w2)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gm * (1 + 2 * np.pi * fu / s) / (1 + s / (2 * np.pi * f2))


def fit_fast_path(frequency, loop_gain, capacitance, fu):
    """gm and second pole of the model's fast path from the drain return ratio.

    The drain return ratio is the fast path's transadmittance times the load capacitance's impedance,
    fitted in log magnitude and phase over a band around its crossover. Returns gm, f2, the
    crossover and the fit's RMS residual.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 4:
        raise MeasureError("frequency and loop gain must be equal 1-D arrays")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("the loop gain holds nan or inf")
    if capacitance <= 0 or fu <= 0:
        raise MeasureError("the load capacitance and the crossover must be positive")
    crossover = unity_crossing(frequency, loop_gain)
    band = (frequency >= BAND_LOW * crossover) & (frequency <= BAND_HIGH * crossover)
    if np.count_nonzero(band) < 4:
        raise MeasureError(f"fewer than four points around the {crossover:.3g} Hz crossover")
    measured = loop_gain[band] * 2j * np.pi * frequency[band] * capacitance

    def residual(logs):
        ratio = measured / fast_path(frequency[band], np.exp(logs[0]), np.exp(logs[1]), fu)
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    start = [np.log(np.abs(measured[0])), np.log(crossover)]
    result = optimize.least_squares(residual, start, method="lm")
    if not result.success:
        raise MeasureError(f"the fast-path fit did not converge ({result.message})")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if rms > FIT_RMS_LIMIT:
        raise MeasureError(f"the fast path fits its drain loop with an RMS residual of {rms:.3f}, above {FIT_RMS_LIMIT}")
    return float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(crossover), rms


def fit_gm(loads, gm):
    """gm0, gmax and ic of gm = gm0 + gmax I / (I + ic), by least squares in log."""
    loads = np.asarray(loads, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if loads.ndim != 1 or loads.shape != gm.shape or np.unique(loads).size < 3:
        raise MeasureError("the gm fit needs three loads or more")
    if np.any(gm <= 0) or np.any(loads < 0) or not np.all(np.isfinite(gm)):
        raise MeasureError("gm must be positive and the loads not negative")

    def law(logs):
        gm0, gmax, ic = np.exp(logs)
        return gm0 + gmax * loads / (loads + ic)

    def residual(logs):
        return np.log(law(logs) / gm)

    low = gm[np.argmin(loads)]
    high = gm[np.argmax(loads)]
    start = np.log([low, max(high - low, 0.1 * low), np.median(loads[loads > 0])])
    result = optimize.least_squares(residual, start, method="trf")
    if not result.success:
        raise MeasureError(f"the gm fit did not converge ({result.message})")
    return tuple(float(value) for value in np.exp(result.x)) + (float(np.sqrt(np.mean(result.fun ** 2))),)


def fit_second_pole(loads, f2):
    """p2_0 and k of f2 = p2_0 + k I, by least squares."""
    loads = np.asarray(loads, dtype=float)
    f2 = np.asarray(f2, dtype=float)
    if loads.ndim != 1 or loads.shape != f2.shape or np.unique(loads).size < 2:
        raise MeasureError("the second-pole fit needs two loads or more")
    if np.any(f2 <= 0) or not np.all(np.isfinite(f2)):
        raise MeasureError("every second pole must be positive")
    slope, intercept = np.polyfit(loads, f2, 1)
    return float(intercept), float(slope)


def gm_pass_law(current, vt, ispec):
    """Pass transconductance against its current, from weak to strong inversion."""
    current = np.asarray(current, dtype=float)
    return 2 * current / (vt * (1 + np.sqrt(1 + 4 * current / ispec)))


def fit_pass_law(gate, current, low=20e-6, high=20e-3):
    """vt and ispec of the pass gm law from the drain current against the held gate."""
    gate = np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if gate.ndim != 1 or gate.shape != current.shape or gate.size < 5:
        raise MeasureError("the pass sweep needs five gate points or more")
    if not np.all(np.isfinite(gate)) or not np.all(np.isfinite(current)):
        raise MeasureError("the pass sweep holds nan or inf")
    gm = np.abs(np.gradient(current, gate))
    use = (current >= low) & (current <= high) & (gm > 0)
    if np.count_nonzero(use) < 5:
        raise MeasureError(f"fewer than five sweep points between {low * 1e6:g} uA and {high * 1e3:g} mA")

    def residual(logs):
        return np.log(gm_pass_law(current[use], *np.exp(logs)) / gm[use])

    result = optimize.least_squares(residual, np.log([0.05, 1e-3]), method="lm")
    if not result.success:
        raise MeasureError(f"the pass gm fit did not converge ({result.message})")
    vt, ispec = np.exp(result.x)
    return float(vt), float(ispec), float(np.sqrt(np.mean(result.fun ** 2)))


def gate_capacitance(current_pass, current_core, frequency=GATE_FREQUENCY):
    """Gate capacitance from the AC currents of both held gate sources at 1 V."""
    admittance = -(complex(current_pass) + complex(current_core))
    capacitance = admittance.imag / (2 * np.pi * frequency)
    if not np.isfinite(capacitance) or capacitance <= 0:
        raise MeasureError(f"the pass gate reads {capacitance:.3g} F, not a capacitance")
    return float(capacitance)


def softplus(x, width):
    return width * np.logaddexp(0, np.asarray(x, dtype=float) / width)


def first_order(values, tau, step):
    """Exact first-order low-pass of a uniformly sampled signal, starting at rest."""
    decay = np.exp(-step / tau)
    return signal.lfilter([1 - decay], [1, -decay], values, zi=[decay * values[0]])[0]


DRIVER_NAMES = ("thp", "tdrv", "gdrv", "vdz", "vsoft", "gdrv2", "gup", "vdzu", "kfast", "tfast")


def driver_response(values, step, parameters):
    """Driver current of the model for a sampled detector input."""
    p = dict(zip(DRIVER_NAMES, parameters)) if not isinstance(parameters, dict) else parameters
    error = first_order(values, p["thp"], step) - values
    fast = error + p["kfast"] * (first_order(values, p["tfast"], step) - values)

    # lag both errors before the output law, so a deeper error crosses the dead zone sooner
    under = softplus(first_order(fast, p["tdrv"], step) - p["vdz"], p["vsoft"])
    over = softplus(-first_order(error, p["tdrv"], step) - p["vdzu"], p["vsoft"])
    return p["gdrv"] * under + p["gdrv2"] * under ** 2 - p["gup"] * over - p["gdrv2"] * over ** 2


def resample_run(time, values, current, step, label):
    """VOUT and gate current of a held-gate block run on an even grid of `step`."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.shape != current.shape or time.size < 10:
        raise MeasureError(f"{label} must give equal 1-D time, VOUT and current")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{label} holds nan, inf or a time that does not rise")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values), np.interp(grid, time, current)


def fit_driver(time, values, current, pulses, step=DRIVER_SAMPLE):
    """Driver parameters from its current into the held gate, each pulse weighted by its own peak.

    `pulses` lists (start, stop) of the pulses to fit. Returns the parameters and the weighted RMS residual.
    """
    grid, wave, measured = resample_run(time, values, current, step, "the driver run")
    weight = np.zeros_like(grid)
    for start, stop in pulses:
        inside = (grid >= start) & (grid < stop)
        if not np.any(inside):
            raise MeasureError(f"no driver samples between {start:.3g} and {stop:.3g} s")
        weight[inside] = 1 / (5e-6 + 0.3 * np.max(np.abs(measured[inside])))
    if np.max(np.abs(measured)) < 1e-6:
        raise MeasureError("the driver gave under 1 uA on every pulse")

    def residual(logs):
        return (driver_response(wave, step, np.exp(logs)) - measured) * weight

    # Bound the fast branch to 1 to 50 ns and the slow one to 60 ns and more, so the two cannot swap
    start = np.log([100e-9, 2e-9, 0.5e-3, 0.02, 0.01, 1e-3, 0.5e-3, 0.03, 0.5, 20e-9])
    low = np.log([60e-9, 0.05e-9, 1e-6, 1e-4, 1e-6, 1e-6, 1e-6, 1e-4, 1e-3, 1e-9])
    high = np.log([2e-6, 20e-9, 1e-1, 0.2, 0.2, 1.0, 1e-1, 0.2, 10.0, 50e-9])
    result = optimize.least_squares(residual, start, bounds=(low, high), method="trf", max_nfev=600)
    if result.status <= 0:
        raise MeasureError(f"the driver fit did not converge ({result.message})")
    rms = float(np.sqrt(np.sum(result.fun ** 2) / np.count_nonzero(weight)))
    if rms > DRIVER_FIT_LIMIT:
        raise MeasureError(f"the driver fits its block run with a weighted RMS residual of {rms:.3f}, "
                           f"above {DRIVER_FIT_LIMIT}")
    return dict(zip(DRIVER_NAMES, (float(value) for value in np.exp(result.x)))), rms


def driver_peaks(time, current, driver, values, step=DRIVER_SAMPLE):
    """Peak pull-down of the block run and of the fitted driver in each pulse, in uA."""
    grid = np.arange(time[0], time[-1], step)
    measured = np.interp(grid, time, current)
    fitted = driver_response(np.interp(grid, time, values), step, driver)
    peaks = []
    for k in range(len(DRIVER_DEPTHS)):
        inside = (grid >= DRIVER_LEAD + k * DRIVER_PERIOD) & (grid < DRIVER_LEAD + (k + 1) * DRIVER_PERIOD)
        peaks.append((float(measured[inside].max() * 1e6), float(fitted[inside].max() * 1e6)))
    return peaks


def miller_response(values, step, capacitance, tau):
    """Pull-down into the held gate of a Cc path of `capacitance` behind a lag `tau`."""
    return -capacitance * np.gradient(first_order(values, tau, step), step)


def fit_miller(time, values, current, windows, step=DRIVER_SAMPLE):
    """Cc path capacitance and lag from the current into the held gate over the falling edges.

    The current is taken as a pull-down, positive when VOUT falls. Its value before the first window is
    the resting current and is taken off. Returns the capacitance, the lag and the RMS residual as a
    share of the largest current.
    """
    grid, wave, measured = resample_run(time, values, current, step, "the Cc path run")
    before = grid < windows[0][0]
    if not np.any(before):
        raise MeasureError("the Cc path run has no samples before its first pulse")
    measured = measured - np.mean(measured[before])
    use = np.zeros_like(grid, dtype=bool)
    for start, stop in windows:
        use |= (grid >= start) & (grid < stop)
    scale = np.max(np.abs(measured[use]))
    if scale < 1e-7:
        raise MeasureError("the Cc path gave under 0.1 uA on every pulse")

    def residual(logs):
        return (miller_response(wave, step, *np.exp(logs)) - measured)[use] / scale

    result = optimize.least_squares(residual, np.log([3e-12, 1e-9]),
                                    bounds=(np.log([1e-14, 0.02e-9]), np.log([1e-9, 100e-9])), method="trf")
    if result.status <= 0:
        raise MeasureError(f"the Cc path fit did not converge ({result.message})")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if rms > MILLER_FIT_LIMIT:
        raise MeasureError(f"the Cc path fits its block run with an RMS residual of {rms:.3f}, above {MILLER_FIT_LIMIT}")
    capacitance, tau = np.exp(result.x)
    return float(capacitance), float(tau), rms


def model_ripple(frequency, capacitance, gm, f2, fu, kft):
    """VOUT over VIN of the model: kft L / (1 + L (1 + wu / s)), with L the fast loop gm Z / (1 + s / w2)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    fast = gm / (1 + s / (2 * np.pi * f2)) / (s * capacitance)
    return kft * fast / (1 + fast * (1 + 2 * np.pi * fu / s))


def fit_feedthrough(psrr_db, frequency, capacitance, gm, f2, fu):
    """Supply feed-through into the pass control that gives the measured PSRR through the model's loop."""
    if not np.isfinite(psrr_db):
        raise MeasureError("the PSRR is not a number")
    return float(10 ** (-psrr_db / 20) / np.abs(model_ripple(frequency, capacitance, gm, f2, fu, 1.0)))


def swing_after(time, vout, start):
    """Peak-to-peak VOUT over the last microsecond of a step run, to tell a ringing model from a settled one."""
    late = time >= max(start, time[-1] - 1e-6)
    return float(np.ptp(vout[late]))


def cc_step_result(run, folder, card, cpu):
    """Figures of the model step with the Cc term; a run that ngspice cannot finish counts as unstable."""
    try:
        _, cpu["step_model_cc"] = run_ngspice(folder, "step_model_cc", model_step_deck(run, card, "step_model_cc"),
                                              ["step_model_cc.txt"])
        time, (vout, _) = read_columns(os.path.join(folder, "step_model_cc.txt"), 2)
    except (SimulationError, MeasureError) as error:
        log(f"the model with the Cc term did not finish its step ({error})")
        return {"cc_step_finished": 0}
    swing = swing_after(time, vout, STEP_START)
    log(f"the model with the Cc term swings {swing * 1e3:.2f} mV in the last microsecond")
    return {"cc_step_finished": 1, "undershoot_model_cc_mv": undershoot(time, vout, STEP_START) * 1e3,
            "cc_step_late_swing_mv": swing * 1e3}


# parameters

def parameter_card(parameters):
    order = ("g16", "lsb", "rout", "fu", "gm0", "gmax", "ic", "p2_0", "kp2", "kft", *DRIVER_NAMES,
             "cgate", "gp_vt", "gp_is", "ccc", "tcas")
    return ".model ldo_fitted ldo " + " ".join(f"{name}={parameters[name]:.8g}" for name in order) + "\n"


def main():
    try:
        run = settings()
        folder = run["folder"]
        write_spiceinit(folder)
        with open(os.path.join(folder, ".spiceinit"), "a") as handle:
            for path in run["osdi"].values():
                handle.write(f"osdi {path}\n")
        cpu = {}
        start = resource.getrusage(resource.RUSAGE_CHILDREN)

        # codes and loads at DC
        def dc_attempt(shunt, name):
            text, cpu[name] = run_ngspice(folder, name, dc_deck(run, shunt), [])
            return read_points(text, run["dvdd"], list(CODES)), read_loads(text)

        _, (points, (loads, load_vout)) = with_shunts("dc", dc_attempt, log, DC_SHUNTS)
        rout, _ = fit_load_regulation(loads, load_vout)
        targets = [points[code] + rout * TRIM_LOAD for code in CODES]
        g16, lsb = fit_codes(CODES, targets)
        log(f"rout {rout:.4g} ohm, g16 {g16:.6f}, lsb {lsb * 100:.4f} %")

        # loops at each load
        fast, crossovers, rests = [], [], []
        for load in LOADS:
            name = f"loop_{load * 1e3:g}ma"
            full = load == FULL_LOAD
            outputs = [f"{name}_fb.txt", f"{name}_drain.txt"] + ([f"{name}_psrr.txt"] if full else [])
            text, cpu[name] = run_ngspice(folder, name, loop_deck(run, load, name, full), outputs)
            ops = read_tagged(text, "op", 4)
            if len(ops) != 1:
                raise MeasureError(f"{name}: {len(ops)} operating point lines, expected one")
            vout, ready, vin, gate = ops[0]
            rests.append((vout, gate))
            if ready < 0.5 * vin or abs(vout - 1.2) > 0.1:
                raise MeasureError(f"{name}: READY {ready:.3f} V and VOUT {vout:.4f} V, so the regulator is not running")
            crossovers.append(unity_crossing(*read_tian(os.path.join(folder, f"{name}_fb.txt"))))
            fast.append(read_tian(os.path.join(folder, f"{name}_drain.txt")))
            if full:
                psrr_frequency, (ripple, meter) = read_complex(os.path.join(folder, f"{name}_psrr.txt"), 2)
        fu = float(np.median(crossovers))

        # load capacitance from the meter, 1 / (2 pi f |Z|) at 1 MHz
        capacitance = float(np.interp(6.0, np.log10(psrr_frequency), 1 / (2 * np.pi * psrr_frequency * np.abs(meter))))
        if not 30e-12 < capacitance < 80e-12:
            raise MeasureError(f"the load capacitor bank reads {capacitance * 1e12:.1f} pF, not near 50 pF")

        gms, poles = [], []
        for load, (frequency, loop_gain) in zip(LOADS, fast):
            try:
                gm, f2, crossover, rms = fit_fast_path(frequency, loop_gain, capacitance, fu)
            except MeasureError as error:
                raise MeasureError(f"at {load * 1e3:g} mA: {error}") from error
            log(f"{load * 1e3:g} mA: drain crossover {crossover / 1e6:.2f} MHz, gm {gm * 1e3:.3f} mS, "
                f"f2 {f2 / 1e6:.2f} MHz, rms {rms:.3f}")
            gms.append(gm)
            poles.append(f2)
        gm0, gmax, ic, gm_rms = fit_gm(LOADS, gms)
        p2_0, kp2 = fit_second_pole(LOADS, poles)
        psrr_db = -gain_db_at(psrr_frequency, ripple, PSRR_FREQUENCY)
        full_index = LOADS.index(FULL_LOAD)
        kft = fit_feedthrough(psrr_db, PSRR_FREQUENCY, capacitance, gms[full_index], poles[full_index], fu)

        # driver, pass law and gate capacitance, held at the gate of the trim load
        vout_rest, gate_rest = rests[LOADS.index(TRIM_LOAD)]
        sweep = (rests[LOADS.index(FULL_LOAD)][1] - 0.3, rests[LOADS.index(0.0)][1] + 0.2)
        outputs = ["driver_dc.txt", "driver_ac.txt", "driver_tran.txt"]
        text, cpu["driver"] = run_ngspice(folder, "driver", driver_deck(run, gate_rest, vout_rest, sweep), outputs)
        ready = read_tagged(text, "driver_op", 1)
        if len(ready) != 1 or ready[0][0] < 0.5 * run["vdd"]:
            raise MeasureError("driver: READY did not rise, so the driver's bias did not start")
        sweep_gate, (sweep_current,) = read_columns(os.path.join(folder, "driver_dc.txt"), 1)
        gp_vt, gp_is, pass_rms = fit_pass_law(sweep_gate, sweep_current)
        _, (gate_current, core_current) = read_complex(os.path.join(folder, "driver_ac.txt"), 2)
        cgate = gate_capacitance(gate_current[0], core_current[0])
        driver_time, (driver_vout, driver_current) = read_columns(os.path.join(folder, "driver_tran.txt"), 2)
        pulses = [(DRIVER_LEAD + k * DRIVER_PERIOD, DRIVER_LEAD + (k + 1) * DRIVER_PERIOD)
                  for k, depth in enumerate(DRIVER_DEPTHS) if depth <= DRIVER_FIT_DEPTH]
        # the held source takes the pull-down current, so its branch current is negative
        driver, driver_rms = fit_driver(driver_time, driver_vout, -driver_current, pulses)
        peaks = driver_peaks(driver_time, -driver_current, driver, driver_vout)
        log(f"driver {', '.join(f'{name} {value:.4g}' for name, value in driver.items())}, rms {driver_rms:.3f}")
        log(f"pass gm law vt {gp_vt:.4g} V, ispec {gp_is * 1e3:.4g} mA, rms {pass_rms:.3f}; "
            f"gate {cgate * 1e12:.3f} pF")

        # Cc path with the core's gate held at the same rest
        text, cpu["miller"] = run_ngspice(folder, "miller", miller_deck(run, gate_rest, vout_rest), ["miller_tran.txt"])
        ready = read_tagged(text, "miller_op", 1)
        if len(ready) != 1 or ready[0][0] < 0.5 * run["vdd"]:
            raise MeasureError("miller: READY did not rise, so the core's bias did not start")
        miller_time, (miller_vout, miller_current) = read_columns(os.path.join(folder, "miller_tran.txt"), 2)
        # the held source takes the pull-down current, so its branch current is negative
        ccc, tcas, miller_rms = fit_miller(miller_time, miller_vout, -miller_current, miller_windows())
        cc_gm = [float(gm_pass_law(max(load, 1e-5), gp_vt, gp_is) * ccc / cgate) for load in LOADS]
        log(f"Cc path {ccc * 1e12:.3f} pF behind {tcas * 1e9:.3f} ns, rms {miller_rms:.3f}, "
            f"Cc / C_gate {ccc / cgate:.3f}, its gm {', '.join(f'{value * 1e3:.2f}' for value in cc_gm)} mS "
            f"against the drain loop's {', '.join(f'{value * 1e3:.2f}' for value in gms)} mS")

        # parameter file
        parameters = {"g16": g16, "lsb": lsb, "rout": rout, "fu": fu, "gm0": gm0, "gmax": gmax, "ic": ic,
                      "p2_0": p2_0, "kp2": kp2, "kft": kft, **driver, "cgate": cgate, "gp_vt": gp_vt,
                      "gp_is": gp_is, "ccc": ccc, "tcas": tcas}
        # The Cc term as fitted makes the model's fast loop oscillate, so the figure's card leaves it out
        # and a second card with it is stepped only for comparison.
        card = os.path.join(folder, "ldo_fitted.spice")
        with open(card, "w") as handle:
            handle.write(parameter_card({**parameters, "ccc": 0.0}))
        card_cc = os.path.join(folder, "ldo_fitted_cc.spice")
        with open(card_cc, "w") as handle:
            handle.write(parameter_card(parameters))
        with open(os.path.join(folder, "ldo_fitted.json"), "w") as handle:
            json.dump({**parameters, "capacitance": capacitance, "loads": list(LOADS), "gm": gms, "f2": poles,
                       "regulation_crossover": crossovers, "psrr_10khz_db": psrr_db,
                       "rest_vout_gate": rests, "driver_rms": driver_rms, "pass_gm_rms": pass_rms,
                       "driver_peaks_ua": peaks, "miller_rms": miller_rms, "cc_gm": cc_gm},
                      handle, indent=2)

        # load step on both
        text, cpu["step_model"] = run_ngspice(folder, "step_model", model_step_deck(run, card), ["step_model.txt"])
        time, (vout, _) = read_columns(os.path.join(folder, "step_model.txt"), 2)
        undershoot_model = undershoot(time, vout, STEP_START)
        cc_step = cc_step_result(run, folder, card_cc, cpu)
        text, cpu["step_transistor"] = run_ngspice(folder, "step_transistor", transistor_step_deck(run),
                                                   ["step_transistor.txt"])
        time, (vout, _) = read_columns(os.path.join(folder, "step_transistor.txt"), 2)
        undershoot_transistor = undershoot(time, vout, STEP_START)

        # ripple and pushing on the model
        text, cpu["ripple_model"] = run_ngspice(folder, "ripple_model", model_ac_deck(run, card), ["model_ac.txt"])
        model_op = read_tagged(text, "model_op", 1)
        if len(model_op) != 1:
            raise MeasureError("the model's AC run printed no operating point")
        frequency, (model_ripple, deviation) = read_complex(os.path.join(folder, "model_ac.txt"), 2)
        deviation_hz = RIPPLE_V * 10 ** (gain_db_at(frequency, deviation, RIPPLE_FREQUENCY) / 20)
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (MeasureError, SimulationError, ViewError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    # figures
    figures = {
        "undershoot_error_mv": abs(undershoot_model - undershoot_transistor) * 1e3,
        "undershoot_model_mv": undershoot_model * 1e3,
        "undershoot_transistor_mv": undershoot_transistor * 1e3,
        **cc_step,
        "cpu_model_s": cpu["step_model"],
        "cpu_transistor_s": cpu["step_transistor"],
        "cpu_simulations_s": (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime),
        "pushing_deviation_hz": deviation_hz,
        "kpush_hz_per_v": KPUSH_HZ_PER_V,
        "psrr_10khz_transistor_db": psrr_db,
        "psrr_10khz_model_db": -gain_db_at(frequency, model_ripple, PSRR_FREQUENCY),
        "psrr_1mhz_transistor_db": -gain_db_at(psrr_frequency, ripple, RIPPLE_FREQUENCY),
        "psrr_1mhz_model_db": -gain_db_at(frequency, model_ripple, RIPPLE_FREQUENCY),
        "vout_trim_load_transistor_v": points[NOMINAL_CODE],
        "vout_trim_load_model_v": model_op[0][0],
        "load_capacitance_pf": capacitance * 1e12,
        "gm_fit_rms": gm_rms,
        "driver_fit_rms": driver_rms,
        "miller_fit_rms": miller_rms,
        "cc_over_cgate": ccc / cgate,
        **{f"cc_gm_{load * 1e3:g}ma_ms": value * 1e3 for load, value in zip(LOADS, cc_gm)},
        **{f"drain_gm_{load * 1e3:g}ma_ms": value * 1e3 for load, value in zip(LOADS, gms)},
        **{f"driver_peak_{depth * 1e3:g}mv_ua": measured for depth, (measured, _) in zip(DRIVER_DEPTHS, peaks)},
        **{f"driver_peak_{depth * 1e3:g}mv_model_ua": fitted for depth, (_, fitted) in zip(DRIVER_DEPTHS, peaks)},
        **{name: value for name, value in parameters.items()},
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
