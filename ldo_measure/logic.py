# trim_sar logic bench and reset test in Icarus

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = ["rtl/trim_sar.sv"]
TIME_LIMIT_S = 120

# top module, its file and the figure that it prints
BENCHES = [
    ("trim_sar_tb", "benches/logic/trim_sar_tb.sv", "failures"),
    ("trim_sar_reset_tb", "benches/logic/trim_sar_reset_tb.sv", "x_outputs"),
]


class LogicError(RuntimeError):
    """A logic run that gives no figure."""


def find_tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed or not on PATH")
    return path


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
    print(f"logic: compiling {top}", file=sys.stderr, flush=True)
    compile_bench(top, sources, image)
    print(f"logic: running {top}", file=sys.stderr, flush=True)
    text = run_image(image, log)

    # pass the progress lines on, and keep the figure for the caller
    for line in text.splitlines():
        if not line.startswith(figure):
            print(f"logic: {line}", file=sys.stderr)
    return read_figure(text, figure)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    try:
        os.makedirs(folder, exist_ok=True)
        figures = {figure: run_bench(top, bench, figure, folder) for top, bench, figure in BENCHES}
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"error: logic: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
