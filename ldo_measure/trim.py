# Trim bench

import os
import re
import resource
import subprocess
import sys

import numpy as np

from .core import FALLBACK_MARK, MeasureError, ViewError, check_core_view, read_columns, straddling_codes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LDO_DECK = os.path.join(ROOT, "spice", "ldo.spice")
TARGET = 1.200
TRIM_TEMP = 27
TRIM_VIN = 3.3
VREF = 0.600
LAST_CODE = 31
SWEEP_TEMPS = (-40, 27, 85)
SWEEP_VIN = (3.6, 1.8, -0.3)
REQUIRED_VIN = (1.8, 3.3, 3.6)
REQUIRED_LOAD_MA = (0.0, 1.0, 10.0)
LAST_EDGE = 51e-6
STOP = 51.5e-6
CONSISTENCY_V = 1e-3
# Shunt from every node to ground, tried in turn until a held-code operating point converges.
# Without one, Newton meets a singular matrix at the rppd strings in about half the decks, and
# each failure costs 100 CPU-seconds (see the operating point notes). 1e12 ohm leaks 3.6 pA at
# 3.6 V, below the devices' own leakage, so each try still gives the circuit's DC point.
SHUNTS = (1e14, 1e12, None)

# name suffix and VREF scale of each case
CASES = (("", 1.0), ("_high", 1.075), ("_low", 0.925))

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
ERROR_PATTERN = re.compile(r"error|aborted|could not be simulated|timestep too small|doanalyses", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable result."""


def bits(code):
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def settings():
    """Read the run's settings from signoff's environment."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DVDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set, so the run cannot be set up")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise MeasureError(f"{name} names {os.environ[name]}, which does not exist")
    try:
        dvdd = float(os.environ["SIGNOFF_DVDD"])
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_DVDD is not a number ({error})") from error
    logic = os.path.join(ROOT, "build", "trim_sar")
    sources = [os.path.join(ROOT, "rtl", name) for name in ("trim_sar.sv", "trim_sar_cosim.sv")]
    if not os.path.isfile(logic):
        raise MeasureError(f"{logic} is missing: build it with make logic")
    if any(os.path.getmtime(source) > os.path.getmtime(logic) for source in sources):
        raise MeasureError(f"{logic} is older than rtl/: rebuild it with make logic")

    # ngspice lowercases the deck, the d_cosim path included
    if logic != logic.lower():
        raise MeasureError(f"{logic} contains capital letters, which ngspice lowercases in the d_cosim "
                           "path, so trim_sar would not load: check the project out under a lower-case path")
    return {"folder": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "dvdd": dvdd, "logic": logic,
            "sample": bool(os.environ.get("SIGNOFF_SEED"))}


# decks

def deck_head(title, run, bench):
    return "\n".join([
        title,
        f".include {run['header']}",
        f".include {run['netlist']}",
        f".include {os.path.join(ROOT, 'spice', 'ldo.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'trim_common.spice')}",
        f".include {os.path.join(ROOT, 'benches', bench)}",
    ])


def trim_deck(run, scale, data):
    """Trim transient: trim_sar through d_cosim, from a started operating point."""
    return "\n".join([
        deck_head(f"trim run, VREF x {scale}", run, "trim_sar.spice"),
        f'.model trim_sar d_cosim simulation="ivlng" sim_args=["{run["logic"]}"]',
        ".save v(vout) v(xldo.xmacro.ready) v(vin) v(t4) v(t3) v(t2) v(t1) v(t0) v(done) v(tm)",
        ".control",
        f"option temp={TRIM_TEMP}",
        f"alter vin dc={TRIM_VIN}",
        f"alter vref dc={VREF * scale:.6f}",
        # The comparator's 40 ns decision and the code steps set the step near the edges;
        # between them the regulator is settled, so the step may grow to 200 ns.
        f"tran 10n {STOP * 1e6:g}u 0 200n",
        f"wrdata {data} v(vout) v(xldo.xmacro.ready) v(vin) v(t4) v(t3) v(t2) v(t1) v(t0) v(done) v(tm)",
        ".endc",
        ".end",
        "",
    ])


def hold_deck(run, scale, code, codes, sweep_files, shunt=None):
    """Held code: VOUT at the trim conditions over a range of codes, then the sweeps at one code."""
    lines = [
        deck_head(f"held code, VREF x {scale}", run, "trim_hold.spice"),
        # start near the enabled, regulating state; VOUT alone left some codes to a failed solve
        f".nodeset v(vout)={TARGET} v(xldo.xmacro.ready)={TRIM_VIN} v(xldo.xmacro.readyb)=0",
        f".nodeset v(xldo.xmacro.en_hv)={TRIM_VIN} v(xldo.xmacro.en_hvb)=0",
        f".nodeset v(xldo.xmacro.vref_ss)={VREF * scale:.6f} v(xldo.fb)={VREF * scale:.6f}",
    ]
    if shunt is not None:
        lines.append(f".option rshunt={shunt:g}")
    lines += [
        ".save v(vout) v(xldo.xmacro.ready) v(vin) i(vload_meter) v(t4) v(t3) v(t2) v(t1) v(t0)",
        ".control",
        f"option temp={TRIM_TEMP}",
        f"alter vin dc={TRIM_VIN}",
        f"alter vref dc={VREF * scale:.6f}",
    ]

    # codes at the trim conditions, one operating point each
    # A DC sweep of the code lost its way when a shifter flipped between two points, and
    # ngspice's transient fallback then settled in a wrong state, so each code starts afresh.
    for point in codes:
        lines += [f"alter vcode dc={point}",
                  "op",
                  "let point_vout = v(vout)",
                  "let point_ready = v(xldo.xmacro.ready)",
                  "let point_vin = v(vin)",
                  "let point_pins = vecmax(abs(v(t4) + v(t3) + v(t2) + v(t1) + v(t0)))",
                  f'echo "point {point} $&point_vout $&point_ready $&point_vin $&point_pins"',
                  "destroy all"]
    lines += [f"alter vcode dc={code}"]

    # sweeps at the held code
    start, stop, step = SWEEP_VIN
    for temp, name in zip(SWEEP_TEMPS, sweep_files):
        lines += [f"option temp={temp}",
                  f"dc vin {start} {stop} {step} vstep 0 2 1",
                  f"wrdata {name} v(vout) v(xldo.xmacro.ready) i(vload_meter)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# running ngspice

def write_spiceinit(folder):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = os.path.join(kit, f"{name}.osdi")
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def check_log(text, name):
    """Raise on any ngspice error in a log, or on an operating point left to the transient fallback."""
    for line in text.splitlines():
        if line.startswith("OSDI(debug)"):
            continue
        if ERROR_PATTERN.search(line):
            raise SimulationError(f"{name}: ngspice reports '{line.strip()}'")

    # The fallback has settled in a wrong state of the regulator, and once a few mV off, so it is not trusted.
    if FALLBACK_MARK in text:
        raise SimulationError(f"{name}: an operating point converged only through ngspice's transient fallback")


def check_temps(text, expected, name):
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-0-9.eE+]+)", text)]
    if found != [float(temp) for temp in expected]:
        raise SimulationError(f"{name}: analyses ran at {found} C, expected {list(expected)} C")


def progress(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def ngspice_run(folder, name, deck, outputs, report=progress):
    """Run one deck in folder; its log and the CPU seconds that ngspice took."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    report(f"running {name}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    check_log(text, name)
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise SimulationError(f"{name}: ngspice wrote no {output}")

    # check that the ldo_core simulated is the view in signoff's netlist
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if netlist and f".include {netlist}" in deck.splitlines():
        report(f"{name} simulated the {check_core_view(deck, netlist, text, name)} ldo_core of {netlist}")
    elif f".include {LDO_DECK}" in deck.splitlines():
        raise ViewError(f"{name}: the deck includes spice/ldo.spice but not signoff's netlist, so it simulates the schematic ldo_core")
    report(f"{name} done in {seconds:.1f} CPU-seconds")
    return text, seconds


def run_ngspice(folder, name, deck, outputs):
    return ngspice_run(folder, name, deck, outputs)[0]


def with_shunts(name, attempt, report=progress, shunts=SHUNTS):
    """attempt(shunt, tried_name) with each shunt in turn until one returns; the shunt and its result."""
    failures = []
    for shunt in shunts:
        tried = name if shunt is None else f"{name}_shunt_{shunt:g}"
        try:
            result = attempt(shunt, tried)
        except (SimulationError, MeasureError) as error:
            failures.append(str(error))
            report(f"{tried} failed: {error}")
            continue
        shunt_text = "no shunt" if shunt is None else f"a {shunt:g} ohm shunt at every node"
        report(f"{name} converged with {shunt_text}")
        return shunt, result
    raise SimulationError(f"{name}: every shunt failed: " + "; ".join(failures))


def run_held(run, name, make_deck, outputs, temps, codes):
    """A held-code deck, tried with each shunt in turn; its log and the operating points of its codes."""
    def attempt(shunt, tried):
        text = run_ngspice(run["folder"], tried, make_deck(shunt), outputs)
        check_temps(text, temps, tried)
        return text, read_points(text, run["dvdd"], codes)

    return with_shunts(name, attempt)[1]


# parsing and decisions

def read_trim(path, dvdd):
    """Returned code, and the code and VOUT just before the last code step, from the trim run."""
    time_axis, (vout, ready, vin, *rest) = read_columns(path, 10)
    pins, done, mode = rest[:5], rest[5], rest[6]
    if time_axis[-1] < STOP * 0.999:
        raise MeasureError(f"{path}: the run stops at {time_axis[-1] * 1e6:.2f} us, before {STOP * 1e6:g} us")
    for index, label in ((0, "the operating point"), (-1, "the end of the run")):
        if ready[index] < 0.5 * vin[index]:
            raise MeasureError(f"{path}: READY is {ready[index]:.3f} V at {label}, so the bias did not start")
    if np.min(ready / vin) < 0.5:
        raise MeasureError(f"{path}: READY falls during the trim run")
    if done[-1] < 0.5 * dvdd or mode[-1] > 0.5 * dvdd:
        raise MeasureError(f"{path}: trim_sar did not finish (done {done[-1]:.3f} V, TRIM_MODE {mode[-1]:.3f} V)")

    def code_at(index):
        levels = [pin[index] for pin in pins]
        if any(0.1 * dvdd < level < 0.9 * dvdd for level in levels):
            raise MeasureError(f"{path}: a TRIM pin sits between the logic levels at {time_axis[index] * 1e6:.2f} us")
        return sum(int(level > 0.5 * dvdd) << bit for level, bit in zip(levels, (4, 3, 2, 1, 0)))

    before = np.nonzero(time_axis < LAST_EDGE - 0.1e-6)[0][-1]
    return code_at(-1), code_at(before), float(vout[before])


def read_points(text, dvdd, expected):
    """VOUT of each code from the 'point CODE VOUT READY VIN PINS' lines of a log, checked started."""
    points = {}
    for line in text.splitlines():
        if not line.startswith("point"):
            continue
        fields = line.split()
        try:
            if len(fields) != 6:
                raise ValueError("six fields expected")
            code = int(fields[1])
            vout, ready, vin, pins = (float(field) for field in fields[2:])
        except ValueError as error:
            raise MeasureError(f"unreadable operating point line '{line.strip()}' ({error})") from error
        if not np.all(np.isfinite((vout, ready, vin, pins))):
            raise MeasureError(f"unreadable operating point line '{line.strip()}'")
        if ready < 0.5 * vin:
            raise MeasureError(f"READY is {ready:.3f} V at the operating point of code {code}, so the bias did not start")
        # the pin levels add up to DVDD times the number of ones in the code
        if abs(pins - bin(code).count("1") * dvdd) > 0.05 * dvdd:
            raise MeasureError(f"the TRIM pins do not show code {code} at its operating point")
        points[code] = vout
    if sorted(points) != list(expected):
        raise MeasureError(f"operating points for codes {sorted(points)}, expected {list(expected)}")
    return points


def read_sweep(path):
    """VOUT, VIN and load current over one nested sweep, checked started and complete."""
    vin, (vout, ready, load) = read_columns(path, 3)
    if np.any(ready < 0.5 * vin):
        worst = int(np.argmin(ready / vin))
        raise MeasureError(f"{path}: READY is {ready[worst]:.3f} V at VIN {vin[worst]:.2f} V, so the bias did not start")
    load_ma = load * 1e3
    for supply in REQUIRED_VIN:
        for current in REQUIRED_LOAD_MA:
            hit = (np.abs(vin - supply) < 1e-6) & (np.abs(load_ma - current) < 0.01 + 1e-3 * current)
            if not np.any(hit):
                raise MeasureError(f"{path}: no point at VIN {supply} V and {current:g} mA")
    return vout


def code_correct(code, points, target=TARGET):
    """1 when the code is one of the two codes whose VOUT straddles the target, and that pair."""
    codes = sorted(points)
    pair = straddling_codes(codes, [points[point] for point in codes], target)
    return int(code in pair), pair


def worst_error_pct(sweeps, target=TARGET):
    """Worst |VOUT - target| in % of the target over every sweep."""
    if not sweeps:
        raise MeasureError("no sweep to take the error from")
    values = [np.asarray(sweep, dtype=float) for sweep in sweeps]
    if any(value.size == 0 or not np.all(np.isfinite(value)) for value in values):
        raise MeasureError("a sweep is empty or holds nan")
    return float(max(np.max(np.abs(value - target)) for value in values) / target * 100.0)


# one case

def window(low, high):
    return list(range(max(low, 0), min(high, LAST_CODE) + 1))


def run_case(run, suffix, scale):
    folder = run["folder"]
    label = f"trim{suffix or '_nominal'}"

    # trim
    data = f"{label}.txt"
    text = run_ngspice(folder, label, trim_deck(run, scale, data), [data])
    check_temps(text, [TRIM_TEMP], label)
    code, before_code, before_vout = read_trim(os.path.join(folder, data), run["dvdd"])
    print(f"trim: {label} returned code {code}", file=sys.stderr)

    # held code
    name = f"{label}_hold"
    codes = window(code - 1, code + 1)
    sweep_files = [f"{label}_sweep_{temp}.txt".replace("-", "m") for temp in SWEEP_TEMPS]
    text, points = run_held(run, name, lambda shunt: hold_deck(run, scale, code, codes, sweep_files, shunt),
                            sweep_files, [TRIM_TEMP] * len(codes) + list(SWEEP_TEMPS), codes)

    # the trim run and the held-code run must see one circuit and one mismatch draw
    if before_code in points and abs(points[before_code] - before_vout) > CONSISTENCY_V:
        raise MeasureError(f"{label}: VOUT at code {before_code} is {before_vout:.5f} V in the trim run and "
                           f"{points[before_code]:.5f} V held, so the runs do not agree")

    # widen the codes while the target lies outside them
    while True:
        low, high = min(points), max(points)
        if points[low] > TARGET and low > 0:
            codes = window(low - 4, low - 1)
        elif points[high] < TARGET and high < LAST_CODE:
            codes = window(high + 1, high + 4)
        else:
            break
        name = f"{label}_search_{codes[0]}"
        text, found = run_held(run, name, lambda shunt, codes=codes: hold_deck(run, scale, code, codes, [], shunt),
                               [], [TRIM_TEMP] * len(codes), codes)
        points.update(found)

    correct, pair = code_correct(code, points)
    sweeps = [read_sweep(os.path.join(folder, sweep)) for sweep in sweep_files]
    return {"code": code, "correct": correct, "pair": pair, "error_pct": worst_error_pct(sweeps)}


def main():
    try:
        run = settings()
        write_spiceinit(run["folder"])
        cases = CASES[:1] if run["sample"] else CASES
        results = {suffix: run_case(run, suffix, scale) for suffix, scale in cases}
    except (MeasureError, SimulationError, ViewError, OSError) as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 1

    # figures
    for suffix, result in results.items():
        print(f"code_correct{suffix} = {result['correct']}")
    print(f"vout_error_pct = {max(result['error_pct'] for result in results.values()):.4f}")
    if not run["sample"]:
        for suffix, result in results.items():
            print(f"code{suffix} = {result['code']}")
            print(f"straddle_below{suffix} = {result['pair'][0]}")
            print(f"straddle_above{suffix} = {result['pair'][1]}")
            print(f"error{suffix or '_nominal'}_pct = {result['error_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
