# trim_sar logic bench, reset test and trims of the regulator model

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import textwrap

import numpy as np

from .core import MeasureError, read_columns
from .trim import SimulationError, check_log

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = ["rtl/trim_sar.sv"]
COSIM_DESIGN = ["rtl/trim_sar_cosim.sv", "rtl/trim_sar.sv"]
TIME_LIMIT_S = 120

# top module, its file and the figure that it prints
BENCHES = [
    ("trim_sar_tb", "benches/logic/trim_sar_tb.sv", "failures"),
    ("trim_sar_reset_tb", "benches/logic/trim_sar_reset_tb.sv", "x_outputs"),
]

# trim conditions of the model runs
CORNERS = ("tt", "slow_cold", "fast_hot")
CARDS = os.path.join(ROOT, "model", "cards")
MODEL_SOURCE = os.path.join(ROOT, "model", "ldo.va")
OSDI = os.path.join(ROOT, "build", "ldo.osdi")
TESTER = os.path.join(ROOT, "benches", "logic", "trim_model.spice")
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")
VREF = 0.600
TARGET = 1.200
TRIM_VIN = 3.3
DVDD = 1.2
NOMINAL_CODE = 16
LAST_CODE = 31

# nominal reference, and the ends of the trim range at the offset that the specification admits
REFERENCES = (("nominal", 1.0), ("high", 1.075), ("low", 0.925))

# The last code is taken at 51 us. The run goes on for 5 us, about 15 time constants of the
# model's 0.5 MHz loop, so VOUT at the end can be held against the card's law.
LAST_EDGE = 51e-6
STOP = 56e-6
STEP = 100e-9
LAW_TOLERANCE_V = 1e-3
NGSPICE_CPU_S = 20
COSIM_DELAY = 10e-9

# DC parameters that the law needs, with the model's defaults where it has one
CARD_PARAMETERS = ("g16", "lsb")
CARD_DEFAULTS = {"voff": 0.0}
CARD_LINE = re.compile(r"\.model\s+ldo_fitted\s+ldo((?:\s+\w+=\S+)*)\s*", re.IGNORECASE)


class LogicError(RuntimeError):
    """A logic run that gives no figure."""


class CardError(ValueError):
    """A model card that is missing or cannot be read."""


def progress(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def find_tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed or not on PATH")
    return path


# Icarus benches

def compile_bench(top, sources, image):
    """Compile `sources` with `top` as the root into the vvp image `image`."""
    command = [find_tool("iverilog"), "-g2012", "-s", top, "-o", image, *sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    if result.returncode != 0:
        text = (result.stdout + result.stderr).strip()
        raise LogicError(f"iverilog could not compile {top} (exit {result.returncode}): {text}")
    if not os.path.isfile(image):
        raise LogicError(f"iverilog wrote no {image}")


def run_image(image, log):
    """Run a vvp image, keep its output in `log` and return it."""
    command = [find_tool("vvp"), "-n", image]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"vvp {image} ran longer than {TIME_LIMIT_S} s") from error
    text = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise LogicError(f"vvp {image} exited with {result.returncode}, see {log}")
    return text


def read_figure(text, name):
    """The count on the one line `name = N` of a bench's output."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
    if not lines:
        raise LogicError(f"no '{name} = N' line in the output")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} lines start with '{name}', expected one")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if match is None:
        raise LogicError(f"cannot read '{lines[0]}' as '{name} = N'")
    return int(match.group(1))


def run_bench(top, bench, figure, folder, design=None):
    """Compile and run one bench; its figure."""
    sources = [os.path.join(ROOT, bench)] + [os.path.join(ROOT, path) for path in (design or DESIGN)]
    image = os.path.join(folder, f"{top}.vvp")
    log = os.path.join(folder, f"{top}.log")
    progress(f"compiling {top}")
    compile_bench(top, sources, image)
    progress(f"running {top}")
    text = run_image(image, log)

    # pass the progress lines on, and keep the figure for the caller
    for line in text.splitlines():
        if not line.startswith(figure):
            print(f"logic: {line}", file=sys.stderr)
    return read_figure(text, figure)


# model cards

def read_card(path):
    """DC parameters of a card holding one `.model ldo_fitted ldo name=value ...` line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CardError(f"{path}: cannot read ({error.strerror or error})") from error
    models = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and models:
            models[-1] += " " + line.lstrip()[1:]
        else:
            models.append(line)
    if len(models) != 1:
        raise CardError(f"{path}: {len(models)} lines besides comments, expected one .model line")
    match = CARD_LINE.fullmatch(models[0].strip())
    if match is None:
        raise CardError(f"{path}: cannot read '{models[0].strip()}' as '.model ldo_fitted ldo name=value ...'")

    parameters = dict(CARD_DEFAULTS)
    given = set()
    for pair in match.group(1).split():
        name, _, text = pair.partition("=")
        name = name.lower()
        if name in given:
            raise CardError(f"{path}: {name} is given twice")
        try:
            value = float(text)
        except ValueError as error:
            raise CardError(f"{path}: {name}={text} is not a number") from error
        if not math.isfinite(value):
            raise CardError(f"{path}: {name}={text} is not finite")
        parameters[name] = value
        given.add(name)
    missing = [name for name in CARD_PARAMETERS if name not in parameters]
    if missing:
        raise CardError(f"{path}: no {', '.join(missing)}")
    if parameters["g16"] <= 0 or not 0 < parameters["lsb"] < 0.1:
        raise CardError(f"{path}: g16 {parameters['g16']:g} and lsb {parameters['lsb']:g} lie outside the model's "
                        "range (g16 above 0, lsb between 0 and 0.1)")
    return parameters


def law_vout(card, vref, code):
    """VOUT of the model's DC law at one code, at the trim load, where the fitted card puts its load regulation
    to zero."""
    gain = card["g16"] * (1 + card["lsb"] * (code - NOMINAL_CODE))
    return vref * gain + card["voff"]


def accepted_codes(card, vref, target=TARGET):
    """The two codes whose VOUT straddles the target, or the end code when the target lies beyond the range."""
    vout = [law_vout(card, vref, code) for code in range(LAST_CODE + 1)]
    if any(high <= low for low, high in zip(vout, vout[1:])):
        raise CardError("VOUT of the card's law does not rise with code")
    if target <= vout[0]:
        return (0,)
    if target > vout[-1]:
        return (LAST_CODE,)
    upper = next(code for code, value in enumerate(vout) if value >= target)
    return (upper - 1, upper)


def describe(card, vref, codes):
    levels = " and ".join(f"{law_vout(card, vref, code):.5f}" for code in codes)
    if len(codes) == 1:
        return f"only code {codes[0]} (VOUT {levels} V), since {TARGET:.3f} V lies beyond the trim range"
    return f"straddling pair {codes[0]} and {codes[1]} (VOUT {levels} V)"


# model runs

def model_deck(card_path, vref, logic_image, data):
    """trim_sar through d_cosim against the compiled model, VIN 3.3 V, DVDD 1.2 V and a 1 mA load."""
    cap_library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                               "models", "cornerCAP.lib")
    if not os.path.isfile(cap_library):
        raise LogicError(f"{cap_library} is missing, so the load capacitors cannot be simulated")
    return "\n".join([
        f"trim_sar against the model, VREF {vref:.6f} V",
        f".param vdd={TRIM_VIN:g} dvdd={DVDD:g}",
        f".lib {cap_library} cap_typ",
        f".include {FIXTURE}",
        f".include {TESTER}",
        f".include {card_path}",
        # Give trim_sar's outputs 10 ns. With the default 1 ns, the outputs it makes at time 0 fall due before
        # ngspice's first step (d_cosim warns of an impossible delay), and 2 of 122 runs over a sweep of VREF
        # then crept on in steps of 10 fs near 1 ns. With 10 ns none of 242 did.
        f'.model trim_sar d_cosim simulation="ivlng" delay={COSIM_DELAY * 1e9:g}n sim_args=["{logic_image}"]',
        ".save v(vout) v(t4) v(t3) v(t2) v(t1) v(t0) v(done) v(tm)",
        ".control",
        f"alter vref dc={vref:.6f}",
        f"alter vtarget dc={TARGET:g}",
        f"tran {STEP * 1e9:g}n {STOP * 1e6:g}u 0 {STEP * 1e9:g}n",
        f"wrdata {data} v(vout) v(t4) v(t3) v(t2) v(t1) v(t0) v(done) v(tm)",
        ".endc",
        ".end",
        "",
    ])


def read_model_run(path, dvdd=DVDD):
    """Returned code and VOUT at the end of a model run's wrdata file."""
    time_axis, (vout, *rest) = read_columns(path, 8)
    pins, done, busy = rest[:5], rest[5], rest[6]
    if time_axis[-1] < STOP * 0.999:
        raise MeasureError(f"{path}: the run stops at {time_axis[-1] * 1e6:.2f} us, before {STOP * 1e6:g} us")
    if np.max(busy) < 0.9 * dvdd:
        raise MeasureError(f"{path}: busy never rose, so no trim ran")
    started = np.nonzero(time_axis < LAST_EDGE - STEP)[0]
    if started.size == 0 or done[started[-1]] > 0.1 * dvdd:
        raise MeasureError(f"{path}: done is high before the last code was taken")
    if done[-1] < 0.9 * dvdd or busy[-1] > 0.1 * dvdd:
        raise MeasureError(f"{path}: trim_sar did not finish (done {done[-1]:.3f} V, busy {busy[-1]:.3f} V)")
    levels = [pin[-1] for pin in pins]
    if any(0.1 * dvdd < level < 0.9 * dvdd for level in levels):
        raise MeasureError(f"{path}: a TRIM pin sits between the logic levels at the end")
    code = sum(int(level > 0.5 * dvdd) << bit for level, bit in zip(levels, (4, 3, 2, 1, 0)))
    return code, float(vout[-1])


def run_ngspice(folder, name, deck, output):
    """Run one deck in `folder` under a CPU limit; its log."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    if os.path.exists(os.path.join(folder, output)):
        os.remove(os.path.join(folder, output))

    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (NGSPICE_CPU_S, NGSPICE_CPU_S))

    try:
        result = subprocess.run([find_tool("ngspice"), "-b", path], cwd=folder, capture_output=True, text=True,
                                preexec_fn=limit, timeout=10 * NGSPICE_CPU_S)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice did not finish in {10 * NGSPICE_CPU_S} s") from error
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode} (the CPU limit is "
                              f"{NGSPICE_CPU_S} s), see {name}.log")
    check_log(text, name)
    if not os.path.isfile(os.path.join(folder, output)):
        raise SimulationError(f"{name}: ngspice wrote no {output}")
    return text


def judge(card, vref, code, vout):
    """Verdict on one returned code: a failure message, or None when it is accepted."""
    # the model must have followed the card's law, or the pair means nothing
    expected = law_vout(card, vref, code)
    if abs(vout - expected) > LAW_TOLERANCE_V:
        return f"VOUT ends at {vout:.5f} V at code {code}, where the card's law gives {expected:.5f} V"
    codes = accepted_codes(card, vref)
    if code not in codes:
        return f"code {code} is outside the {describe(card, vref, codes)}"
    return None


def model_case(folder, corner, label, scale, logic_image, cards=None):
    """Failures of one trim of the model: 0 when the code is accepted, otherwise 1."""
    cards = cards or CARDS
    vref = VREF * scale
    name = f"model_{corner}_{label}"
    heading = f"{corner}, VREF {vref:.6f} V"
    card_path = os.path.join(cards, f"{corner}.spice")
    try:
        card = read_card(card_path)
        codes = accepted_codes(card, vref)
        data = f"{name}.txt"
        run_ngspice(folder, name, model_deck(card_path, vref, logic_image, data), data)
        code, vout = read_model_run(os.path.join(folder, data))
    except (CardError, SimulationError, MeasureError) as error:
        progress(f"{heading}: FAILED, {error}")
        return 1
    verdict = judge(card, vref, code, vout)
    progress(f"{heading}: code {code}, {describe(card, vref, codes)}, VOUT {vout:.5f} V, "
             + ("ok" if verdict is None else f"FAILED, {verdict}"))
    return 0 if verdict is None else 1


def build_cosim(folder, design=None):
    """Compile trim_sar and its d_cosim wrapper into the image that ngspice loads."""
    image = os.path.join(folder, "trim_sar_cosim")
    # ngspice lowercases the deck, the d_cosim path included
    if image != image.lower():
        raise LogicError(f"{image} contains capital letters, which ngspice lowercases in the d_cosim path: "
                         "run the bench under a lower-case path")
    sources = [os.path.join(ROOT, path) for path in (design or COSIM_DESIGN)]
    progress("compiling trim_sar_cosim for d_cosim")
    compile_bench("trim_sar_cosim", sources, image)
    return image


def check_model():
    if not os.path.isfile(OSDI):
        raise LogicError(f"{OSDI} is missing: build it with make model")
    if os.path.getmtime(MODEL_SOURCE) > os.path.getmtime(OSDI):
        raise LogicError(f"{OSDI} is older than model/ldo.va: rebuild it with make model")


def run_model_cases(folder, design=None, cards=None):
    """Failures over every corner's card and every reference."""
    check_model()
    find_tool("ngspice")
    os.makedirs(folder, exist_ok=True)
    image = build_cosim(folder, design)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    failures = 0
    for corner in CORNERS:
        for label, scale in REFERENCES:
            failures += model_case(folder, corner, label, scale, image, cards)
    return failures


# card generation

def fitted_card(run_folder, corner):
    """The .model line of a model run's fitted card."""
    path = os.path.join(run_folder, "spec", "model", corner, "ldo_fitted.spice")
    read_card(path)
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.lstrip().startswith("*")]
    return " ".join(line.lstrip("+ ") if index else line for index, line in enumerate(lines))


def commit_label():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CardError(f"cannot read the commit ({error})") from error
    return f"{head} with uncommitted changes" if changed else head


def write_card(corner, run_folder, cards=None):
    """Write model/cards/CORNER.spice from a model run's fitted card; an old card stays when the run gives none."""
    cards = cards or CARDS
    line = fitted_card(run_folder, corner)
    command = f"signoff sim signoff/ldo.toml model --corner {corner} --out {os.path.relpath(run_folder, ROOT)}"
    header = [f"ldo_fitted card at {corner}, generated by make cards; do not edit",
              f"from the ldo_fitted.spice of `{command}` at commit {commit_label()}"]
    text = "\n".join([*(f"* {part}" for part in header), *textwrap.wrap(line, 110, subsequent_indent="+ "), ""])
    os.makedirs(cards, exist_ok=True)
    path = os.path.join(cards, f"{corner}.spice")
    partial = f"{path}.new"
    with open(partial, "w") as handle:
        handle.write(text)
    try:
        read_card(partial)
    except CardError:
        os.remove(partial)
        raise
    os.replace(partial, path)
    progress(f"wrote {os.path.relpath(path, ROOT)} from the fitted card of {os.path.relpath(run_folder, ROOT)}")
    return path


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments:
        if arguments[0] != "card" or len(arguments) != 3 or arguments[1] not in CORNERS:
            print(f"usage: python3 -m ldo_measure.logic [card {{{','.join(CORNERS)}}} RUN_FOLDER]", file=sys.stderr)
            return 2
        try:
            write_card(arguments[1], os.path.abspath(arguments[2]))
        except (CardError, OSError) as error:
            print(f"error: logic: {error}", file=sys.stderr)
            return 1
        return 0

    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    try:
        os.makedirs(folder, exist_ok=True)
        figures = {figure: run_bench(top, bench, figure, folder) for top, bench, figure in BENCHES}
        model_failures = run_model_cases(os.path.join(folder, "model"))
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"error: logic: {error}", file=sys.stderr)
        return 1

    # the model's trims count with the Icarus bench's failures
    progress(f"{model_failures} of {len(CORNERS) * len(REFERENCES)} model trims failed")
    figures["failures"] += model_failures
    figures["model_failures"] = model_failures
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
