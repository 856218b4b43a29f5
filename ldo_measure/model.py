# Model bench

import json
import os
import resource
import shutil
import subprocess
import sys

import numpy as np
from scipy import optimize, signal

from .core import (MeasureError, ViewError, extreme_deviation, gain_db_at, mean_between, print_figures, read_columns,
                   read_complex, unity_crossing)
from .post import read_tian
from .trim import SimulationError, deck_head, ngspice_run, read_points, with_shunts, write_spiceinit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = {"ldo": "model/ldo.va", "pushing": "model/pushing.va"}
VREF = 0.600
NOMINAL_CODE = 16
CODES = (0, 16, 31)
TRIM_LOAD = 1e-3
FULL_LOAD = 1e-2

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

# free-gate driver run: VOUT along the open-loop parabola of the step at each rate, then held
PARABOLA_RATES = (0.5, 1.0, 2.0)
PARABOLA_DEPTH = 0.15
PARABOLA_START = 20e-9
PARABOLA_STOP = 80e-9
PARABOLA_STEP = 0.1e-9
GATE_SAMPLE = 0.05e-9
FIT_CURRENT_LIMIT = 20e-3
DRIVER_FIT_LIMIT = 0.1
HOLD_INDUCTANCE = 1e6
GATE_WIRE = 25e-15
FREE_BAND = (1e5, 1e8)

# gate-held core run
DRAIN_OFFSET = 0.15
AMPLIFIER_SPAN = 0.1
GATE_FREQUENCY = 10e6
OUTPUT_FREQUENCY = 1e3
CC_BAND = (1e4, 3e8)
CC_FIT_LIMIT = 0.05
FREE_FIT_LIMIT = 0.1
PASS_BAND = (5e-6, 40e-3)
PASS_FIT_LIMIT = 0.05

# supply run and the ripple figures
SUPPLY_BAND = (1e3, 1e7)
SUPPLY_FIT_LIMIT = 0.1
SUPPLY_MEAN = 10.0
PSRR_FREQUENCIES = (1e4, 1e5, 1e6)
RIPPLE_V = 0.01
KPUSH_HZ_PER_V = 1e6


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def compile_model(source, target):
    """Compile one Verilog-A source with OpenVAF into the run folder, so the run simulates the source it reads."""
    if not os.path.isfile(source):
        raise MeasureError(f"{source} is missing")
    tool = shutil.which("openvaf")
    if tool is None:
        raise MeasureError("openvaf is not installed or not on PATH")
    result = subprocess.run([tool, source, "-o", target], capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not os.path.isfile(target):
        text = (result.stdout + result.stderr).strip().splitlines()
        raise MeasureError(f"openvaf could not compile {source}: {text[-1] if text else 'no output'}")
    log(f"compiled {os.path.relpath(source, ROOT)} into {target}")
    return target


def settings():
    """Read the run's settings from signoff's environment and compile the model."""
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
    folder = os.environ["SIGNOFF_DIR"]
    compiled = {name: compile_model(os.path.join(ROOT, source), os.path.join(folder, f"{name}.osdi"))
                for name, source in MODEL_SOURCES.items()}
    return {"folder": folder, "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "dvdd": dvdd, "vdd": vdd, "osdi": compiled}


# transistor decks

def pins(code):
    """Trim pin sources of one code, each through 1 kohm."""
    lines = []
    for bit, name in zip((4, 3, 2, 1, 0), ("t4", "t3", "t2", "t1", "t0")):
        level = "{dvdd}" if (code >> bit) & 1 else "0"
        lines += [f"V{name} {name}_source 0 {level}", f"R{name} {name}_source {name} 1k"]
    return lines


def divider_levels(code):
    """Divider select pins T0 T0B ... T4 T4B at VIN or ground for one code, as the shifters drive them."""
    levels = []
    for bit in range(5):
        high = (code >> bit) & 1
        levels += ["level_high" if high else "0", "0" if high else "level_high"]
    return " ".join(levels)


def macro_lines(run, title):
    return [
        title,
        f".include {run['header']}",
        f".include {run['netlist']}",
        f".include {os.path.join(ROOT, 'spice', 'ldo.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}",
        "Ven en_source 0 {dvdd}",
        "Ren en_source en 1k",
        *pins(NOMINAL_CODE),
        "Rtm tm 0 1k",
        "Rck ck 0 1k",
    ]


# operating point guess of the macro, enabled and regulating, as benches/enabled_guess.spice gives the
# whole regulator
MACRO_ENABLED_GUESS = (
    ".nodeset v(vout)=1.2 v(xldo.ready)={vdd} v(xldo.readyb)=0",
    ".nodeset v(xldo.en_hv)={vdd} v(xldo.en_hvb)=0",
    ".nodeset v(xldo.vref_ss)=0.6 v(vfb)=0.6",
)


def loop_deck(run, name):
    """Tian's break at the pass drain and the supply ripple at full load, with a copy of the load bank on its
    own node."""
    lines = macro_lines(run, "loop at full load") + [
        "Xldo vin_ldo vout drain tap vfb 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo_open",
        "Vripple vin_ldo vin dc 0 ac 0",
        f"Iload vout 0 dc {FULL_LOAD:g} ac 0",
        "Vtap tap vfb dc 0",
        "Vprobe_drain drain vout dc 0 ac 0",
        "Iinject_drain 0 drain dc 0 ac 0",
        *MACRO_ENABLED_GUESS,
        *[f"Xcm{index} cmeter 0 cap_cmim w=57.7u l=57.7u" for index in range(1, 11)],
        "Imeter 0 cmeter dc 0 ac 0",
        "Rmeter cmeter 0 1e12",
        ".save v(vout) v(drain) vprobe_drain#branch v(xldo.ready) v(vin) v(xldo.gate) v(cmeter)",
        ".control",
        "op",
        "let op_vout = v(vout)",
        "let op_ready = v(xldo.ready)",
        "let op_vin = v(vin)",
        "let op_gate = v(xldo.gate)",
        'echo "op $&op_vout $&op_ready $&op_vin $&op_gate"',
        "alter @vprobe_drain[acmag] = 1",
        "ac dec 20 100k 1g",
        "alter @vprobe_drain[acmag] = 0",
        "alter @iinject_drain[acmag] = 1",
        "ac dec 20 100k 1g",
        "alter @iinject_drain[acmag] = 0",
        f"wrdata {name}_drain.txt ac1.v(drain) ac1.vprobe_drain#branch ac2.v(drain) ac2.vprobe_drain#branch",
        "alter @vripple[acmag] = 1",
        "alter @imeter[acmag] = 1",
        "ac dec 20 100 100meg",
        f"wrdata {name}_psrr.txt ac3.v(vout) ac3.v(cmeter)",
        ".endc", ".end", ""]
    return "\n".join(lines)


def block_lines(run, title, vdd_name="vin"):
    """The regulator's blocks without the shifters and soft start, each pin held at its enabled level."""
    return [
        title,
        f".include {run['header']}",
        f".include {run['netlist']}",
        f"Vin {vdd_name} 0 {{vdd}}",
        "Ven en_hv 0 {vdd}",
        "Venb en_hvb 0 0",
        "Vlevel level_high 0 {vdd}",
        f"Vss vref_ss 0 {VREF}",
    ]


def free_deck(run, vout, capacitance, gate_full):
    """Core, driver and divider with the gate free and VOUT forced along the step's open-loop parabola.

    The gate is held at DC through a 1 MH coil, so its rest is set, the coil carries the same current
    through the 60 ns of each run, and it passes under 1 % of the gate's current at 100 kHz. The rest is
    the gate at which the pass feeds the step's starting load, found in two sweeps of the hold source.
    """
    rate = (STEP_HIGH - STEP_LOW) / STEP_EDGE / capacitance
    lines = block_lines(run, "free gate driver block") + [
        f".param rate={rate:.6g} vrest={vout:.6f} depth={PARABOLA_DEPTH:g} start={PARABOLA_START:g}",
        f".param hold={run['vdd'] - 0.6:.4f}",
        "Xcore vin 0 en_hv en_hvb vref_ss vfb gate vout ready readyb ibp ldo_core",
        "Xpass vin 0 vout vout gate ready ibp vfb vref_ss ldo_pass",
        f"Xdiv vout 0 vfb {divider_levels(NOMINAL_CODE)} ldo_divider",
        f"XCw_gate gate 0 cparasitic c={GATE_WIRE:g}",
        "XCw_vfb vfb 0 cparasitic c=10f",
        f"Lhold gate hold {HOLD_INDUCTANCE:g}",
        "Vhold hold 0 dc {hold}",
        "Bforce force 0 V=vrest-min(0.5*rate*pow(max(time-start,0),2), depth)",
        "Vmeter force vout dc 0 ac 0",
        ".nodeset v(ready)={vdd} v(readyb)=0",
        ".save v(vout) v(gate) i(vmeter) v(vfb) v(ready)",
        ".control",
        f"dc vhold {run['vdd'] - 1.5:.4f} {run['vdd'] - 0.2:.4f} 0.01",
        f"meas dc coarse when i(vmeter)={-STEP_LOW:g}",
        "let low = coarse - 0.015",
        "let high = coarse + 0.015",
        "dc vhold $&low $&high 0.0005",
        f"meas dc rest_gate when i(vmeter)={-STEP_LOW:g}",
        "set rest_value = $&rest_gate",
        "alterparam hold=$rest_value",
        "reset",
        "op",
        "let op_vfb = v(vfb)",
        "let op_ready = v(ready)",
        "let op_load = -i(vmeter)",
        'echo "free_rest $rest_value $&op_vfb $&op_ready $&op_load"',
        "alter @vmeter[acmag] = 1",
        f"ac dec 10 {FREE_BAND[0]:g} {FREE_BAND[1]:g}",
        "wrdata free_ac.txt v(gate) v(vout)",

        # the same with the gate at full load, where the supply rejection is read
        f"alterparam hold={gate_full:.6f}",
        "reset",
        "op",
        "let full_ready = v(ready)",
        'echo "free_full $&full_ready"',
        "alter @vmeter[acmag] = 1",
        f"ac dec 10 {FREE_BAND[0]:g} {FREE_BAND[1]:g}",
        "wrdata free_ac_full.txt v(gate) v(vout)",
        "alter @vmeter[acmag] = 0",
    ]
    for index, scale in enumerate(PARABOLA_RATES):
        lines += [f"alterparam rate={rate * scale:.6g}", "alterparam hold=$rest_value", "reset",
                  f"tran {PARABOLA_STEP:g} {PARABOLA_STOP:g}",
                  f"wrdata free_{index}.txt v(vout) v(gate)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def core_deck(run, gate, vout, vfb, gate_full):
    """Core and driver with the gate, the pass drain and VOUT held, for the pass law, the amplifier,
    the Cc path and the gate's capacitances."""
    low, high = vfb - AMPLIFIER_SPAN, vfb + AMPLIFIER_SPAN
    return "\n".join(block_lines(run, "gate held core block") + [
        f"Vfb vfb 0 dc {vfb:.6f} ac 0",
        "Xcore vin 0 en_hv en_hvb vref_ss vfb gate_core vout_core ready readyb ibp ldo_core",
        "Xpass vin 0 vout_pass drain gate ready ibp vfb vref_ss ldo_pass",
        f"XCw_gate gate 0 cparasitic c={GATE_WIRE:g}",
        f"Vgate gate 0 dc {gate:.6f} ac 0",
        f"Vgate_core gate_core 0 dc {gate:.6f} ac 0",
        f"Vdrain drain 0 dc {vout:.6f} ac 0",
        f"Vpass vout_pass 0 dc {vout:.6f}",
        f"Vcore vout_core 0 dc {vout:.6f} ac 0",
        ".nodeset v(ready)={vdd} v(readyb)=0",
        ".control",
        f"dc vgate {run['vdd'] - 1.5:.4f} {run['vdd'] - 0.2:.4f} 0.005",
        "wrdata core_pass.txt i(vdrain)",
        f"alter vdrain dc={vout - DRAIN_OFFSET:.6f}",
        f"dc vgate {run['vdd'] - 1.5:.4f} {run['vdd'] - 0.2:.4f} 0.005",
        "wrdata core_pass_low.txt i(vdrain)",
        f"alter vdrain dc={vout:.6f}",
        f"dc vfb {low:.6f} {high:.6f} 0.002",
        "wrdata core_amplifier.txt i(vgate_core)",
        "op",
        "let op_ready = v(ready)",
        'echo "core_op $&op_ready"',
        "alter @vcore[acmag] = 1",
        "ac dec 10 1k 1g",
        "wrdata core_cc.txt i(vgate_core)",
        "alter @vcore[acmag] = 0",
        "alter @vgate[acmag] = 1",
        "alter @vgate_core[acmag] = 1",
        f"ac lin 1 {GATE_FREQUENCY:g} {GATE_FREQUENCY:g}",
        "wrdata core_gate.txt i(vgate) i(vgate_core)",
        "alter @vgate[acmag] = 0",
        "alter @vgate_core[acmag] = 0",
        "alter @vgate_core[acmag] = 1",
        f"ac lin 1 {OUTPUT_FREQUENCY:g} {OUTPUT_FREQUENCY:g}",
        "wrdata core_output_rest.txt i(vgate_core)",
        "alter @vgate_core[acmag] = 0",
        "alter @vdrain[acmag] = 1",
        f"ac lin 1 {GATE_FREQUENCY:g} {GATE_FREQUENCY:g}",
        "wrdata core_drain.txt i(vgate) i(vgate_core)",
        "alter @vdrain[acmag] = 0",

        # the amplifier's output conductance with the gate at full load
        f"alter vgate dc={gate_full:.6f}",
        f"alter vgate_core dc={gate_full:.6f}",
        "op",
        "alter @vgate_core[acmag] = 1",
        f"ac lin 1 {OUTPUT_FREQUENCY:g} {OUTPUT_FREQUENCY:g}",
        "wrdata core_output_full.txt i(vgate_core)",
        ".endc", ".end", ""])


def supply_deck(run):
    """The macro at full load with VIN rippled and VOUT held for AC by 1 F, for the supply path."""
    return "\n".join(macro_lines(run, "supply path block") + [
        "Xldo vin_ldo vout vout vfb vfb 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo_open",
        "Vripple vin_ldo vin dc 0 ac 1",
        f"Iload vout 0 dc {FULL_LOAD:g}",
        "Vheld vout held dc 0",
        "Cheld held 0 1",
        *MACRO_ENABLED_GUESS,
        ".save v(vout) v(vin_ldo) vheld#branch v(xldo.ready)",
        ".control",
        "op",
        "let op_ready = v(xldo.ready)",
        'echo "supply_op $&op_ready"',
        "ac dec 10 100 100meg",
        "wrdata supply.txt vheld#branch v(vin_ldo)",
        ".endc", ".end", ""])


def dc_deck(run, shunt):
    """VOUT at each code at the trim load, then at each load at the nominal code."""
    lines = [
        deck_head("codes and loads", run, "trim_hold.spice"),
        ".nodeset v(vout)=1.2 v(xldo.xmacro.ready)={vdd} v(xldo.xmacro.readyb)=0",
        ".nodeset v(xldo.xmacro.en_hv)={vdd} v(xldo.xmacro.en_hvb)=0",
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
    return "\n".join(macro_lines(run, "load step on the transistors") + [
        "Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo",
        *step_lines(STEP_STOP),
        "wrdata step_transistor.txt v(vout) v(step)",
        ".endc", ".end", ""])


def model_lines(run, parameters):
    return [
        f".include {run['header']}",
        f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}",
        f".include {parameters}",
        "Ven en 0 {dvdd}",
        *pins(NOMINAL_CODE),
        "Rtm tm 0 1k",
        "Rck ck 0 1k",
        "Nldo vin_ldo vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo_fitted",
        # The model's operating point starts with the pass off and the amplifier's current limited, and
        # at slow_cold it found VOUT at 4.7e10 V without this guess.
        ".nodeset v(vout)=1.2",
    ]


def model_step_deck(run, parameters):
    return "\n".join([
        "load step on the model",
        *model_lines(run, parameters),
        "Vsupply vin_ldo vin dc 0",
        *step_lines(STEP_STOP),
        "wrdata step_model.txt v(vout) v(step)",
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


def read_one(text, tag, count, name):
    """The one line of `tag` in a deck's log."""
    rows = read_tagged(text, tag, count)
    if len(rows) != 1:
        raise MeasureError(f"{name}: {len(rows)} lines of {tag}, expected one")
    return rows[0]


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


def minimum_time(time, vout, start):
    """Time from the edge's start to the lowest VOUT."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    after = time >= start
    if not np.any(after):
        raise MeasureError("the step run ends before its edge")
    return float(time[after][np.argmin(vout[after])] - start)


# fits of the DC law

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


# shared pieces of the fits

def in_band(frequency, response, band, count, label):
    """Frequency and complex response within `band`, after checking both."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasureError(f"frequency and {label} must be equal 1-D arrays")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError(f"{label} holds nan, inf or zero")
    use = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(use) < count:
        raise MeasureError(f"fewer than {count} points of {label} in its band")
    return frequency[use], response[use]


def log_ratio(modelled, measured):
    """Log magnitude and phase of modelled over measured, the residual of every complex fit."""
    ratio = modelled / measured
    return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])


def checked_rms(residual, limit, what):
    """RMS of a fit's residual, which stops the bench above `limit`."""
    rms = float(np.sqrt(np.mean(np.asarray(residual) ** 2)))
    if rms > limit:
        raise MeasureError(f"{what} with an RMS residual of {rms:.3f}, above {limit}")
    return rms


# fits of the gate-held block

def pass_law(vsg, is_p, vt_p, n_p):
    """Pass current against source-gate voltage, I = is_p ln^2(1 + exp((Vsg - vt_p) / 2 n_p))."""
    argument = (np.asarray(vsg, dtype=float) - vt_p) / (2 * n_p)
    return is_p * np.logaddexp(0, argument) ** 2


def pass_gm(current, is_p, n_p):
    """dI/dVsg of the pass law at a current."""
    charge = np.sqrt(np.asarray(current, dtype=float) / is_p)
    return is_p * charge * (1 - np.exp(-charge)) / n_p


def fit_pass_law(vsg, current, band=PASS_BAND):
    """is_p, vt_p and n_p of the pass law, fitted in log current over `band`, and the RMS residual."""
    vsg = np.asarray(vsg, dtype=float)
    current = np.asarray(current, dtype=float)
    if vsg.ndim != 1 or vsg.shape != current.shape or vsg.size < 5:
        raise MeasureError("the pass sweep needs five gate points or more")
    if not np.all(np.isfinite(vsg)) or not np.all(np.isfinite(current)):
        raise MeasureError("the pass sweep holds nan or inf")
    use = (current >= band[0]) & (current <= band[1])
    if np.count_nonzero(use) < 5:
        raise MeasureError(f"fewer than five sweep points between {band[0] * 1e6:g} uA and {band[1] * 1e3:g} mA")

    def residual(values):
        return np.log(pass_law(vsg[use], np.exp(values[0]), values[1], np.exp(values[2])) / current[use])

    start = [np.log(np.median(current[use])), float(np.min(vsg[use])), np.log(0.04)]
    result = optimize.least_squares(residual, start, method="lm")
    if not result.success:
        raise MeasureError(f"the pass law fit did not converge ({result.message})")
    rms = checked_rms(result.fun, PASS_FIT_LIMIT, "the pass law fits its sweep")
    return float(np.exp(result.x[0])), float(result.x[1]), float(np.exp(result.x[2])), rms


def fit_drain_term(vsg, current, current_low, drain_offset, at):
    """Relative rise of the pass current for each volt more of Vds, at the current `at`."""
    vsg = np.asarray(vsg, dtype=float)
    current = np.asarray(current, dtype=float)
    current_low = np.asarray(current_low, dtype=float)
    if vsg.shape != current.shape or vsg.shape != current_low.shape:
        raise MeasureError("the two pass sweeps differ in length")
    order = np.argsort(current)
    if not current[order][0] <= at <= current[order][-1]:
        raise MeasureError(f"the pass sweep does not reach {at * 1e3:g} mA")
    gate = np.interp(at, current[order], vsg[order])
    rising = np.argsort(vsg)
    ratio = np.interp(gate, vsg[rising], current_low[rising]) / at
    return max(float((ratio - 1) / drain_offset), 0.0)


def fit_amplifier(vfb, current):
    """Peak current, transconductance and balance point of the amplifier's output into the held gate,
    I = imax tanh(gm (v0 - VFB) / imax), with I the pull-down, and the RMS residual over imax."""
    vfb = np.asarray(vfb, dtype=float)
    current = np.asarray(current, dtype=float)
    if vfb.ndim != 1 or vfb.shape != current.shape or vfb.size < 5:
        raise MeasureError("the amplifier sweep needs five points or more")
    if not np.all(np.isfinite(vfb)) or not np.all(np.isfinite(current)):
        raise MeasureError("the amplifier sweep holds nan or inf")
    span = float(np.ptp(current))
    if span < 1e-8:
        raise MeasureError("the amplifier's output does not move with VFB")
    slope = -np.polyfit(vfb, current, 1)[0]
    if slope <= 0:
        raise MeasureError("the amplifier's pull-down falls as VFB falls, so its sign is reversed")

    def residual(values):
        imax, gm, v0 = values
        return (imax * np.tanh(gm * (v0 - vfb) / imax) - current) / span

    start = [0.5 * span, slope, float(np.median(vfb))]
    result = optimize.least_squares(residual, start, bounds=([1e-9, 1e-7, vfb.min()], [1e-3, 1e-1, vfb.max()]))
    if not result.success:
        raise MeasureError(f"the amplifier fit did not converge ({result.message})")
    imax, gm, v0 = result.x
    return float(imax), float(gm), float(v0), float(np.sqrt(np.mean(result.fun ** 2)))


def cc_path(frequency, capacitance, gm):
    """Pull-down admittance of the Cc path into the held gate: Cc s behind the cascode's gm."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return capacitance * s * gm / (gm + capacitance * s)


def fit_cc_path(frequency, admittance, band=CC_BAND):
    """Cc and the cascode's gm from the held gate's current against the core's VOUT pin, and the RMS residual."""
    frequency, admittance = in_band(frequency, admittance, band, 6, "the Cc path's admittance")
    low = admittance[0] / (2j * np.pi * frequency[0])
    if not low.real > 0:
        raise MeasureError("the Cc path pulls the gate up as VOUT falls, so its sign is reversed")

    def residual(logs):
        return log_ratio(cc_path(frequency, *np.exp(logs)), admittance)

    start = np.log([low.real, np.abs(admittance[-1])])
    result = optimize.least_squares(residual, start, method="lm")
    if not result.success:
        raise MeasureError(f"the Cc path fit did not converge ({result.message})")
    rms = checked_rms(result.fun, CC_FIT_LIMIT, "the Cc path fits its block run")
    capacitance, gm = np.exp(result.x)
    return float(capacitance), float(gm), rms


def capacitance_at(currents, frequency=GATE_FREQUENCY, sign=-1):
    """Capacitance from the summed AC currents of sources at 1 V."""
    admittance = sign * sum(complex(current) for current in currents)
    capacitance = admittance.imag / (2 * np.pi * frequency)
    if not np.isfinite(capacitance) or capacitance <= 0:
        raise MeasureError(f"the gate reads {capacitance:.3g} F, not a capacitance")
    return float(capacitance)


def output_conductance(current):
    """Conductance of the amplifier's output from the held gate's AC current at 1 V."""
    conductance = -complex(current).real
    if not np.isfinite(conductance) or conductance <= 0:
        raise MeasureError(f"the amplifier's output reads {conductance:.3g} S, not a conductance")
    return float(conductance)


def gate_follow(frequency, parameters, goa):
    """Gate over VOUT of the model with the gate free and VOUT driven."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    p = parameters
    drive = p["gm_ea"] / p["g16"] + p["ccc"] * s / (1 + s * p["ccc"] / p["gca"]) + p["cm"] * s
    return drive / (p["cgate"] * s + goa)


def fit_cc_free(frequency, follow, parameters, goa, band=FREE_BAND):
    """Cc and the cascode's gm that make the model's free gate follow VOUT as the transistors' does,
    with the amplifier and the gate's capacitances fixed, and the RMS residual."""
    frequency, follow = in_band(frequency, follow, band, 6, "the free gate's response")
    if not follow[0].real > 0:
        raise MeasureError("the free gate moves against VOUT, so the run is reversed")

    def residual(logs):
        trial = {**parameters, "ccc": np.exp(logs[0]), "gca": np.exp(logs[1])}
        return log_ratio(gate_follow(frequency, trial, goa), follow)

    result = optimize.least_squares(residual, np.log([parameters["ccc"], parameters["gca"]]), method="lm")
    if not result.success:
        raise MeasureError(f"the free gate fit did not converge ({result.message})")
    rms = checked_rms(result.fun, FREE_FIT_LIMIT, "the model's free gate follows the transistors'")
    capacitance, gm = np.exp(result.x)
    return float(capacitance), float(gm), rms


def vsg_of_current(current, is_p, vt_p, n_p):
    """Source-gate voltage at which the pass law gives `current`."""
    return float(vt_p + 2 * n_p * np.log(np.expm1(np.sqrt(current / is_p))))


# driver from the free-gate block

DRIVER_NAMES = ("thp", "tdrv", "gdrv", "vdz", "vsoft", "gdrv2", "gup", "vdzu", "kfast", "tfast")
DRIVER_START = (100e-9, 2e-9, 0.5e-3, 0.02, 0.01, 1e-3, 0.5e-3, 0.03, 0.5, 20e-9)
# Bound the fast branch to 1 to 50 ns and the slow one to 60 ns and more, so the two cannot swap
DRIVER_LOW = (60e-9, 0.05e-9, 1e-6, 1e-4, 1e-6, 1e-6, 1e-6, 1e-4, 1e-3, 1e-9)
DRIVER_HIGH = (2e-6, 20e-9, 1e-1, 0.2, 0.2, 1.0, 1e-1, 0.2, 10.0, 50e-9)


def softplus(x, width):
    return width * np.logaddexp(0, np.asarray(x, dtype=float) / width)


def first_order(values, tau, step):
    """Exact first-order low-pass of a uniformly sampled signal, starting at rest."""
    decay = np.exp(-step / tau)
    return signal.lfilter([1 - decay], [1, -decay], values, zi=[decay * values[0]])[0]


def driver_response(values, step, parameters):
    """Driver's pull-down current for a sampled VOUT, less its resting current."""
    p = dict(zip(DRIVER_NAMES, parameters)) if not isinstance(parameters, dict) else parameters
    error = first_order(values, p["thp"], step) - values
    fast = error + p["kfast"] * (first_order(values, p["tfast"], step) - values)

    # lag both errors before the output law, so a deeper error crosses the dead zone sooner
    under = softplus(first_order(fast, p["tdrv"], step) - p["vdz"], p["vsoft"])
    over = softplus(-first_order(error, p["tdrv"], step) - p["vdzu"], p["vsoft"])
    current = p["gdrv"] * under + p["gdrv2"] * under ** 2 - p["gup"] * over - p["gdrv2"] * over ** 2
    return current - current[0]


def fixed_gate_current(values, step, gate):
    """Pull-down into the gate of every path but the driver, for a sampled VOUT starting at rest:
    the amplifier, the Cc path behind its cascode, and the gate-drain capacitance."""
    slope = np.gradient(values, step)
    amplifier = gate["iea_max"] * np.tanh(gate["gm_ea"] * (gate["v0_ea"] - gate["beta"] * values) / gate["iea_max"])
    tau = gate["ccc"] / gate["gca"]
    cascode = -gate["ccc"] * first_order(slope, tau, step)
    return amplifier - amplifier[0] + cascode - gate["cm"] * slope


def gate_trajectory(values, step, gate, driver, vsg_rest):
    """Source-gate voltage of the model's gate node for a sampled VOUT."""
    current = fixed_gate_current(values, step, gate) + driver_response(values, step, driver)
    return vsg_rest + np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]))]) * step / gate["cgate"]


def resample_free(time, vout, gate_voltage, vin, step=GATE_SAMPLE):
    """VOUT and source-gate voltage of a free-gate run on an even grid."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    gate_voltage = np.asarray(gate_voltage, dtype=float)
    if time.ndim != 1 or time.shape != vout.shape or time.shape != gate_voltage.shape or time.size < 10:
        raise MeasureError("a free-gate run must give equal 1-D time, VOUT and gate")
    if not np.all(np.isfinite(vout)) or not np.all(np.isfinite(gate_voltage)) or np.any(np.diff(time) <= 0):
        raise MeasureError("a free-gate run holds nan, inf or a time that does not rise")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, vout), vin - np.interp(grid, time, gate_voltage)


def fit_driver(runs, gate, law, step=GATE_SAMPLE):
    """Driver parameters that make the model's gate follow the free-gate runs.

    `runs` lists (time, VOUT, Vsg) on the grid `step`. Each run is compared in pass current, from
    the edge until the transistors' pass current first passes FIT_CURRENT_LIMIT, as a share of
    0.5 mA plus that current. Returns the parameters and the RMS residual.
    """
    windows = []
    for time, values, vsg in runs:
        current = pass_law(vsg, *law)
        beyond = np.nonzero(current > FIT_CURRENT_LIMIT)[0]
        stop = beyond[0] if beyond.size else len(time)
        use = (time >= PARABOLA_START) & (np.arange(len(time)) < stop)
        if np.count_nonzero(use) < 20:
            raise MeasureError("a free-gate run has fewer than 20 samples from its edge to the fit's current limit")
        windows.append((use, current[use]))

    def residual(logs):
        driver = dict(zip(DRIVER_NAMES, np.exp(logs)))
        parts = []
        for (time, values, vsg), (use, measured) in zip(runs, windows):
            modelled = pass_law(gate_trajectory(values, step, gate, driver, vsg[0])[use], *law)
            parts.append((modelled - measured) / (0.5e-3 + measured))
        return np.concatenate(parts)

    result = optimize.least_squares(residual, np.log(DRIVER_START), bounds=(np.log(DRIVER_LOW), np.log(DRIVER_HIGH)),
                                    method="trf", max_nfev=400)
    if result.status <= 0:
        raise MeasureError(f"the driver fit did not converge ({result.message})")
    rms = checked_rms(result.fun, DRIVER_FIT_LIMIT, "the model's gate follows the free-gate runs")
    return dict(zip(DRIVER_NAMES, (float(value) for value in np.exp(result.x)))), rms


# supply path

def supply_path(frequency, gs, fz1, fp1, fz2, fp2):
    """Pass current over VIN ripple with VOUT held: gs (1 + s/wz1)(1 + s/wz2) / (1 + s/wp1)(1 + s/wp2)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gs * (1 + s / (2 * np.pi * fz1)) * (1 + s / (2 * np.pi * fz2)) / (
        (1 + s / (2 * np.pi * fp1)) * (1 + s / (2 * np.pi * fp2)))


def fit_supply(frequency, admittance, band=SUPPLY_BAND):
    """gs and the two zero-pole pairs of the supply path, fitted in log magnitude and phase, and the RMS residual."""
    frequency, admittance = in_band(frequency, admittance, band, 10, "the supply admittance")
    if not admittance[0].real > 0:
        raise MeasureError("VIN ripple lowers the pass current at low frequency, so the supply run is reversed")

    def residual(values):
        return log_ratio(supply_path(frequency, values[0], *np.exp(values[1:])), admittance)

    best = None
    # start the pairs on a grid across the band, since the fit has more than one minimum and a few starts
    # can miss the best one
    starts = np.logspace(np.log10(band[0]) + 0.5, np.log10(band[1]) - 0.5, 7)
    for first, second in ((a, b) for a in starts for b in starts if b > a):
        start = [admittance[0].real, np.log(first), np.log(first * 1.5), np.log(second), np.log(second * 1.5)]
        result = optimize.least_squares(residual, start, bounds=([0] + [np.log(10)] * 4, [1] + [np.log(1e10)] * 4))
        if result.status > 0 and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise MeasureError("the supply path fit did not converge")
    rms = checked_rms(best.fun, SUPPLY_FIT_LIMIT, "the supply path fits its block run")
    pairs = dict(zip(("fz1", "fp1", "fz2", "fp2"), (float(value) for value in np.exp(best.x[1:]))))
    return {"gs": float(best.x[0]), **pairs}, rms


# the model's own drain loop, as a check against the transistors'

def model_drain_loop(frequency, parameters, gm_pass, capacitance):
    """Return ratio of the model at its pass drain: the gate's follow of VOUT times gm_pass over s C_L."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gm_pass * gate_follow(frequency, parameters, parameters["goa"]) / (s * capacitance)


def crossover_margin(frequency, loop_gain):
    """Phase margin and crossover and phase margin of a return ratio whose sweep starts above its lowest poles."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    crossover = unity_crossing(frequency, loop_gain)
    phase = np.interp(np.log10(crossover), np.log10(frequency), np.unwrap(np.angle(loop_gain)))
    margin = (np.degrees(phase) + 180.0 + 180.0) % 360.0 - 180.0
    return float(margin), float(crossover)


def pushing_deviation(psrr_db, ripple=RIPPLE_V, kpush=KPUSH_HZ_PER_V):
    """Carrier deviation in Hz for `ripple` volts of VIN ripple at a PSRR."""
    return kpush * ripple * 10 ** (-np.asarray(psrr_db, dtype=float) / 20)


# parameters

CARD_ORDER = ("g16", "lsb", "is_p", "vt_p", "n_p", "lam", "vds_fit", "cgate", "cm", "gm_ea", "iea_max", "goa",
              "vsg_ref", "ccc", "gca", *DRIVER_NAMES, "gs", "fz1", "fp1", "fz2", "fp2", "fmean")


def parameter_card(parameters):
    return ".model ldo_fitted ldo " + " ".join(f"{name}={parameters[name]:.8g}" for name in CARD_ORDER) + "\n"


# bench steps

def fit_dc(run, cpu):
    """G16, LSB and Rout from the codes and loads, and VOUT at the step's starting load."""
    def attempt(shunt, name):
        text, cpu[name] = run_ngspice(run["folder"], name, dc_deck(run, shunt), [])
        return read_points(text, run["dvdd"], list(CODES)), read_loads(text)

    _, (points, (loads, load_vout)) = with_shunts("dc", attempt, log, DC_SHUNTS)
    rout, vout_no_load = fit_load_regulation(loads, load_vout)
    g16, lsb = fit_codes(CODES, [points[code] for code in CODES])
    log(f"g16 {g16:.6f}, lsb {lsb * 100:.4f} % at {TRIM_LOAD * 1e3:g} mA; load regulation {rout:.4g} ohm")
    vout = {}
    for wanted in (0.0, TRIM_LOAD, FULL_LOAD):
        index = int(np.argmin(np.abs(loads - wanted)))
        vout[f"vout_{wanted * 1e3:g}ma_transistor_v"] = float(load_vout[index])
    return {"g16": g16, "lsb": lsb}, {**vout, "rout_transistor_ohm": rout}, vout_no_load - rout * STEP_LOW


def measure_loop(run, cpu):
    """Transistors' drain loop, regulation crossover, PSRR and load capacitance at full load."""
    name = "loop_10ma"
    outputs = [f"{name}_drain.txt", f"{name}_psrr.txt"]
    text, cpu[name] = run_ngspice(run["folder"], name, loop_deck(run, name), outputs)
    vout, ready, vin, gate = read_one(text, "op", 4, name)
    if ready < 0.5 * vin or abs(vout - 1.2) > 0.1:
        raise MeasureError(f"{name}: READY {ready:.3f} V and VOUT {vout:.4f} V, so the regulator is not running")
    folder = run["folder"]
    frequency, ripple_meter = read_complex(os.path.join(folder, f"{name}_psrr.txt"), 2)
    ripple, meter = ripple_meter

    # load capacitance from the meter, 1 / (2 pi f |Z|) at 1 MHz
    capacitance = float(np.interp(6.0, np.log10(frequency), 1 / (2 * np.pi * frequency * np.abs(meter))))
    if not 30e-12 < capacitance < 80e-12:
        raise MeasureError(f"the load capacitor bank reads {capacitance * 1e12:.1f} pF, not near 50 pF")
    drain_pm, drain_crossover = crossover_margin(*read_tian(os.path.join(folder, f"{name}_drain.txt")))
    log(f"transistors at 10 mA: drain loop {drain_crossover / 1e6:.2f} MHz, {drain_pm:.1f} deg; "
        f"load bank {capacitance * 1e12:.2f} pF")
    return {"capacitance": capacitance, "psrr_frequency": frequency, "ripple": ripple, "gate": gate,
            "drain_pm": drain_pm, "drain_crossover": drain_crossover}


def characterise_gate(run, cpu, vout_rest, loop, dc):
    """Free-gate runs for the rest point, then the gate-held block for the pass law, the amplifier,
    the Cc path and the gate's capacitances."""
    folder = run["folder"]
    outputs = outputs_of_free() + ["free_ac.txt", "free_ac_full.txt"]
    text, cpu["free"] = run_ngspice(folder, "free", free_deck(run, vout_rest, loop["capacitance"], loop["gate"]),
                                    outputs)
    gate_rest, vfb_rest, ready, load = read_one(text, "free_rest", 4, "free")
    if ready < 0.5 * run["vdd"]:
        raise MeasureError("free: READY did not rise, so the driver's bias did not start")
    if abs(load - STEP_LOW) > 0.05 * STEP_LOW:
        raise MeasureError(f"free: the rest point feeds {load * 1e3:.4f} mA, not the step's {STEP_LOW * 1e3:g} mA")

    outputs = ["core_pass.txt", "core_pass_low.txt", "core_amplifier.txt", "core_cc.txt", "core_gate.txt",
               "core_drain.txt", "core_output_rest.txt", "core_output_full.txt"]
    text, cpu["core"] = run_ngspice(folder, "core", core_deck(run, gate_rest, vout_rest, vfb_rest, loop["gate"]),
                                    outputs)
    if read_one(text, "core_op", 1, "core")[0] < 0.5 * run["vdd"]:
        raise MeasureError("core: READY did not rise, so the core's bias did not start")

    gate_sweep, (current,) = read_columns(os.path.join(folder, "core_pass.txt"), 1)
    _, (current_low,) = read_columns(os.path.join(folder, "core_pass_low.txt"), 1)
    vsg = run["vdd"] - gate_sweep
    is_p, vt_p, n_p, pass_rms = fit_pass_law(vsg, current)
    lam = fit_drain_term(vsg, current, current_low, DRAIN_OFFSET, FULL_LOAD)
    vfb, (amplifier,) = read_columns(os.path.join(folder, "core_amplifier.txt"), 1)
    # the held source takes the amplifier's pull-up, so its branch current is the pull-down's negative
    iea_max, gm_ea, v0_ea, amplifier_rms = fit_amplifier(vfb, -amplifier)
    frequency, (cc_current,) = read_complex(os.path.join(folder, "core_cc.txt"), 1)
    # the held source takes the Cc path's pull-up as VOUT rises
    ccc, gca, cc_rms = fit_cc_path(frequency, cc_current)
    _, gate_currents = read_complex(os.path.join(folder, "core_gate.txt"), 2)
    cgate = capacitance_at([value[0] for value in gate_currents])
    _, drain_currents = read_complex(os.path.join(folder, "core_drain.txt"), 2)
    cm = capacitance_at([value[0] for value in drain_currents], sign=1)
    goa_rest = output_conductance(read_complex(os.path.join(folder, "core_output_rest.txt"), 1)[1][0][0])
    goa = output_conductance(read_complex(os.path.join(folder, "core_output_full.txt"), 1)[1][0][0])

    # The Cc path as the free gate sees it, with the amplifier and the gate's capacitances fixed. The
    # card takes the full-load fit, where the supply rejection is read, and the rest fit is printed.
    held = {"ccc": ccc, "gca": gca}
    fixed = {"g16": dc["g16"], "gm_ea": gm_ea, "cgate": cgate, "cm": cm, **held}
    frequency, (gate_ac, vout_ac) = read_complex(os.path.join(folder, "free_ac.txt"), 2)
    rest_fit = fit_cc_free(frequency, gate_ac / vout_ac, fixed, goa_rest)
    frequency, (gate_ac, vout_ac) = read_complex(os.path.join(folder, "free_ac_full.txt"), 2)
    ccc, gca, free_rms = fit_cc_free(frequency, gate_ac / vout_ac, fixed, goa)
    log(f"pass law is {is_p * 1e3:.4g} mA, vt {vt_p:.4f} V, n {n_p * 1e3:.2f} mV, rms {pass_rms:.3f}, lam {lam:.4f}/V")
    log(f"amplifier {gm_ea * 1e6:.2f} uS up to {iea_max * 1e6:.2f} uA, rms {amplifier_rms:.3f}, output "
        f"{goa_rest * 1e9:.1f} nS at rest and {goa * 1e9:.1f} nS at full load; gate {cgate * 1e12:.3f} pF, "
        f"{cm * 1e12:.3f} pF of it to the drain")
    log(f"Cc path with the gate held {held['ccc'] * 1e12:.3f} pF behind {held['gca'] * 1e3:.3f} mS, rms {cc_rms:.3f}; "
        f"with the gate free at rest {rest_fit[0] * 1e12:.3f} pF behind {rest_fit[1] * 1e3:.3f} mS, "
        f"rms {rest_fit[2]:.3f}, and at full load {ccc * 1e12:.3f} pF behind {gca * 1e3:.3f} mS "
        f"({ccc / gca * 1e9:.2f} ns), rms {free_rms:.3f}")
    parameters = {"is_p": is_p, "vt_p": vt_p, "n_p": n_p, "lam": lam, "vds_fit": run["vdd"] - vout_rest,
                  "cgate": cgate, "cm": cm, "gm_ea": gm_ea, "iea_max": iea_max, "goa": goa,
                  "vsg_ref": vsg_of_current(TRIM_LOAD, is_p, vt_p, n_p), "ccc": ccc, "gca": gca}
    gate = {**parameters, "v0_ea": v0_ea, "beta": 1 / dc["g16"]}

    # driver from the free-gate runs, with every other path of the gate fixed
    runs = []
    for output in outputs_of_free():
        time, (vout, gate_voltage) = read_columns(os.path.join(folder, output), 2)
        runs.append(resample_free(time, vout, gate_voltage, run["vdd"]))
    driver, driver_rms = fit_driver(runs, gate, (is_p, vt_p, n_p))
    log(f"driver {', '.join(f'{name} {value:.4g}' for name, value in driver.items())}; the model's gate follows "
        f"the free-gate runs within {driver_rms * 100:.1f} % RMS of pass current")
    checks = {"pass_fit_rms": pass_rms, "amplifier_fit_rms": amplifier_rms, "cc_fit_rms": cc_rms,
              "free_gate_fit_rms": free_rms, "driver_fit_rms": driver_rms, "rest_gate_v": gate_rest,
              "cc_held_pf": held["ccc"] * 1e12, "gca_held_ms": held["gca"] * 1e3, "cc_rest_pf": rest_fit[0] * 1e12,
              "gca_rest_ms": rest_fit[1] * 1e3, "goa_rest_ns": goa_rest * 1e9}
    return {**parameters, **driver}, checks


def outputs_of_free():
    return [f"free_{index}.txt" for index in range(len(PARABOLA_RATES))]


def characterise_supply(run, cpu):
    text, cpu["supply"] = run_ngspice(run["folder"], "supply", supply_deck(run), ["supply.txt"])
    if read_one(text, "supply_op", 1, "supply")[0] < 0.5 * run["vdd"]:
        raise MeasureError("supply: READY did not rise, so the bias did not start")
    frequency, (current, ripple) = read_complex(os.path.join(run["folder"], "supply.txt"), 2)
    supply, rms = fit_supply(frequency, current / ripple)
    log(f"supply path {supply['gs'] * 1e3:.3f} mS, zeros {supply['fz1'] / 1e3:.4g} and {supply['fz2'] / 1e3:.4g} kHz, "
        f"poles {supply['fp1'] / 1e3:.4g} and {supply['fp2'] / 1e3:.4g} kHz, rms {rms:.3f}")
    return {**supply, "fmean": SUPPLY_MEAN}, rms


def compare_step(run, cpu, card):
    folder = run["folder"]
    _, cpu["step_model"] = run_ngspice(folder, "step_model", model_step_deck(run, card), ["step_model.txt"])
    time, (vout, _) = read_columns(os.path.join(folder, "step_model.txt"), 2)
    model = undershoot(time, vout, STEP_START), minimum_time(time, vout, STEP_START)
    _, cpu["step_transistor"] = run_ngspice(folder, "step_transistor", transistor_step_deck(run),
                                            ["step_transistor.txt"])
    time, (vout, _) = read_columns(os.path.join(folder, "step_transistor.txt"), 2)
    transistor = undershoot(time, vout, STEP_START), minimum_time(time, vout, STEP_START)
    log(f"undershoot {transistor[0] * 1e3:.2f} mV at {transistor[1] * 1e9:.1f} ns on the transistors, "
        f"{model[0] * 1e3:.2f} mV at {model[1] * 1e9:.1f} ns on the model")
    return model, transistor


def compare_ripple(run, cpu, card, loop):
    text, cpu["ripple_model"] = run_ngspice(run["folder"], "ripple_model", model_ac_deck(run, card), ["model_ac.txt"])
    model_op = read_one(text, "model_op", 1, "ripple_model")[0]
    frequency, (model_ripple, deviation) = read_complex(os.path.join(run["folder"], "model_ac.txt"), 2)
    rows = []
    for at in PSRR_FREQUENCIES:
        transistor = -gain_db_at(loop["psrr_frequency"], loop["ripple"], at)
        model = -gain_db_at(frequency, model_ripple, at)
        rows.append((at, transistor, model))
        log(f"PSRR at {at / 1e3:g} kHz: {transistor:.2f} dB on the transistors, {model:.2f} dB on the model")
    model_deviation = RIPPLE_V * 10 ** (gain_db_at(frequency, deviation, PSRR_FREQUENCIES[-1]) / 20)
    return rows, model_deviation, model_op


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

        dc, dc_checks, vout_rest = fit_dc(run, cpu)
        loop = measure_loop(run, cpu)
        gate, checks = characterise_gate(run, cpu, vout_rest, loop, dc)
        supply, supply_rms = characterise_supply(run, cpu)
        parameters = {**dc, **gate, **supply}

        card = os.path.join(folder, "ldo_fitted.spice")
        with open(card, "w") as handle:
            handle.write(parameter_card(parameters))
        with open(os.path.join(folder, "ldo_fitted.json"), "w") as handle:
            json.dump({**parameters, **checks, "supply_fit_rms": supply_rms, "capacitance": loop["capacitance"]},
                      handle, indent=2)

        # the drain loop as a check of the gate node's small-signal paths
        gm_full = float(pass_gm(FULL_LOAD, parameters["is_p"], parameters["n_p"]))
        frequency = np.logspace(4, 9, 501)
        model_pm, model_crossover = crossover_margin(frequency, model_drain_loop(frequency, parameters, gm_full,
                                                                              loop["capacitance"]))
        log(f"model at 10 mA: drain loop {model_crossover / 1e6:.2f} MHz, {model_pm:.1f} deg, "
            f"against {loop['drain_crossover'] / 1e6:.2f} MHz, {loop['drain_pm']:.1f} deg on the transistors")

        (undershoot_model, minimum_model), (undershoot_transistor, minimum_transistor) = compare_step(run, cpu, card)
        psrr_rows, model_deviation, vout_trim_model = compare_ripple(run, cpu, card, loop)
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (MeasureError, SimulationError, ViewError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    figures = {
        "undershoot_error_mv": abs(undershoot_model - undershoot_transistor) * 1e3,
        "undershoot_model_mv": undershoot_model * 1e3,
        "undershoot_transistor_mv": undershoot_transistor * 1e3,
        "minimum_model_ns": minimum_model * 1e9,
        "minimum_transistor_ns": minimum_transistor * 1e9,
        "cpu_model_s": cpu["step_model"],
        "cpu_transistor_s": cpu["step_transistor"],
        "step_speed_ratio": cpu["step_transistor"] / max(cpu["step_model"], 1e-3),
        "cpu_simulations_s": (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime),
        "psrr_error_db": max(abs(model - transistor) for _, transistor, model in psrr_rows),
        **{f"psrr_{at / 1e3:g}khz_transistor_db": transistor for at, transistor, _ in psrr_rows},
        **{f"psrr_{at / 1e3:g}khz_model_db": model for at, _, model in psrr_rows},
        **{f"deviation_{at / 1e3:g}khz_hz": float(pushing_deviation(transistor)) for at, transistor, _ in psrr_rows},
        "deviation_1000khz_model_hz": model_deviation,
        "kpush_hz_per_v": KPUSH_HZ_PER_V,
        "drain_crossover_transistor_mhz": loop["drain_crossover"] / 1e6,
        "drain_crossover_model_mhz": model_crossover / 1e6,
        "drain_pm_transistor_deg": loop["drain_pm"],
        "drain_pm_model_deg": model_pm,
        **dc_checks,
        "vout_1ma_model_v": vout_trim_model,
        "load_capacitance_pf": loop["capacitance"] * 1e12,
        "supply_fit_rms": supply_rms,
        **checks,
        **parameters,
    }
    print_figures(figures)
    return 0


def run_ngspice(folder, name, deck, outputs):
    """Run one deck; returns its log and the CPU seconds that ngspice took."""
    return ngspice_run(folder, name, deck, outputs, log)


if __name__ == "__main__":
    sys.exit(main())
