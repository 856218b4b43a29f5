# trim_sar through the stock OpenROAD flow

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time

from flow.reports import ReportError, corner_slack, route_violations

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
SLACK_TCL = os.path.join(ROOT, "flow", "slack.tcl")
WORK = os.path.join(ROOT, "build", "flow")
CORNERS = ("slow", "fast")
CORES = 2
FLOW_SECONDS = 900
STA_SECONDS = 300


def fail(message):
    print(f"flow: FAILED: {message}", flush=True)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail(f"missing report {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def run(command, log, seconds, env=None):
    with open(log, "w") as handle:
        # Start a session of its own, so a time-out stops the tools that make started too.
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env=env, start_new_session=True)
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            fail(f"{command[0]} ran past {seconds} s; see {log}")
    if code != 0:
        with open(log, errors="replace") as handle:
            tail = handle.read().splitlines()[-15:]
        print("\n".join(tail))
        fail(f"{' '.join(command[:3])} ... exited with {code}; see {log}")


def make_arguments(flow_home, sdc):
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", f"SDC_FILE={sdc}"]


def sdc_at_period(period):
    """A copy of the constraints with another clock period, for runs outside the bench."""
    text, count = re.subn(r"(?m)^set clk_period \S+$", f"set clk_period {period:g}", read(SDC))
    if count != 1:
        fail(f"{SDC} holds {count} 'set clk_period' lines, not one")
    path = os.path.join(WORK, "constraint.sdc")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def flow_variables(flow_home, sdc, names):
    """Values that ORFS derives from the design config, so the paths and Liberty have one source."""
    done = subprocess.run(make_arguments(flow_home, sdc) + ["-s"] + [f"print-{name}" for name in names],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    if done.returncode != 0:
        fail(f"ORFS would not print its variables: {done.stderr.strip()[-500:]}")
    found = {}
    for line in done.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.strip()
    for name in names:
        if not found.get(name):
            fail(f"ORFS gave no value for {name}")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="trim_sar through ORFS on ihp-sg13g2")
    parser.add_argument("--period", type=float, help="clock period in ns in place of the constraints' own")
    options = parser.parse_args(arguments)
    started = time.monotonic()

    # check the tools
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail(f"FLOW_HOME ({flow_home or 'unset'}) holds no ORFS Makefile")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")

    # start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    sdc = sdc_at_period(options.period) if options.period else SDC
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(flow_home, sdc, names)
    results, reports, logs = variables["RESULTS_DIR"], variables["REPORTS_DIR"], variables["LOG_DIR"]

    # run ORFS from synthesis to the final report
    print(f"flow: ORFS ihp-sg13g2 on rtl/trim_sar.sv with {os.path.relpath(sdc, ROOT)} into {os.path.relpath(WORK, ROOT)}",
          flush=True)
    run(make_arguments(flow_home, sdc) + ["finish"], os.path.join(WORK, "orfs.log"), FLOW_SECONDS)
    print(f"flow: ORFS done after {time.monotonic() - started:.0f} s", flush=True)

    # count what the detailed router left
    try:
        violations = route_violations(read(os.path.join(logs, "5_2_route.log")),
                                      read(os.path.join(reports, "5_route_drc.rpt")))
    except ReportError as error:
        fail(str(error))

    # time the routed block at one corner a session
    results_by_corner = {}
    for corner in CORNERS:
        log = os.path.join(WORK, f"slack_{corner}.log")
        env = dict(os.environ, CORNER_LIBS=variables[f"{corner.upper()}_LIB_FILES"],
                   FINAL_ODB=os.path.join(results, "6_final.odb"), FINAL_SPEF=os.path.join(results, "6_final.spef"),
                   FLOW_SDC=sdc)
        for name in ("FINAL_ODB", "FINAL_SPEF"):
            if not os.path.isfile(env[name]):
                fail(f"missing {env[name]}")
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", SLACK_TCL], log, STA_SECONDS, env)
        try:
            slacks = corner_slack(read(log), corner)
        except ReportError as error:
            fail(str(error))
        for kind, slack in slacks.items():
            print(f"flow: {corner}: {kind.replace('_', ' ')} slack {slack.slack:.4f} ns, {slack.path()}", flush=True)
        results_by_corner[corner] = slacks

    # worst over both corners, each with the path it comes from
    print(f"flow: finished in {time.monotonic() - started:.0f} s", flush=True)
    figures = {"setup": "setup_slack_ns", "hold": "hold_slack_ns",
               "gating_setup": "gating_setup_slack_ns", "gating_hold": "gating_hold_slack_ns"}
    for kind, figure in figures.items():
        corner = min(CORNERS, key=lambda name: results_by_corner[name][kind].slack)
        slack = results_by_corner[corner][kind]
        print(f"flow: {figure} is the {corner} corner's {slack.path()}", flush=True)
        print(f"{figure} = {slack.slack:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
