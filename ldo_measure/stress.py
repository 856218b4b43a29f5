# Device stress figures

import os
import re
import sys

import numpy as np

from .core import MeasureError, report, run_folder

MACRO = "xldo"
SUPPLY = "vin"
GROUND = "0"
READY = "xldo.xmacro.ready"
LOAD = "step"
ENABLE_TIME = 1e-6
FULL_LOAD = 10e-3
LISTING = "stress_listing.txt"
RUNS = (("start-up", "stress_startup.raw"), ("load step", "stress_step.raw"))
TERMINALS = ("drain", "gate", "source", "bulk")

# the kit's sg13_hv subcircuits hold one PSP instance each, named after the subcircuit
HIGH_VOLTAGE = re.compile(r"^n\.(?P<path>.+)\.nsg13_hv_(?:nmos|pmos)$")
HIGH_VOLTAGE_MODEL = re.compile(r"(?:^|[:.])sg13g2_hv_(?:nmos|pmos)")
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(?P<card>.*)$")


def read_raw(path):
    """Vectors of an ngspice binary rawfile of real data, by lower-case name without v()."""
    try:
        with open(path, "rb") as file:
            content = file.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from error
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not an ngspice binary rawfile")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    body = content[marker + len(b"Binary:\n"):]

    # read the header fields
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: holds {fields.get('Flags', 'no flags')} data, not real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header gives no variable or point count") from None
    if count != len(names) or count < 2 or points < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed for {count}, over {points} points")
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")

    # one row a point, one column a vector
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: its first vector, {names[0]}, decreases")
    vectors = {}
    for index, name in enumerate(names):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = data[:, index]
    return vectors


def device_nodes(card):
    """Name, nodes and model of one card of an expanded ngspice listing."""
    tokens = card.split()
    name = tokens[0].lower()
    kind = name[0]
    model = ""
    if kind in "rcl":
        nodes = tokens[1:3]
    elif kind in "nmdq":
        # nodes run up to the model, which stands before the first parameter
        assigned = [index for index, token in enumerate(tokens) if "=" in token]
        last = (assigned[0] if assigned else len(tokens)) - 1
        nodes = tokens[1:last]
        model = tokens[last].lower() if last > 0 else ""
    else:
        raise MeasureError(f"the listing holds {name}, a device whose terminals the stress bench cannot read")
    if len(nodes) < 2 or any("=" in node for node in nodes):
        raise MeasureError(f"cannot read the terminals of {name} in {card!r}")
    return name, [node.lower() for node in nodes], model


def read_listing(path, macro=MACRO):
    """High-voltage devices of the macro with their four terminals, and the macro's nets.

    A net inside one of the kit's device subcircuits (a MIM plate behind its series resistance,
    a resistor's thermal node) is not a net of the macro. Such a net is named in the subcircuit
    that holds every device on it.
    """
    try:
        with open(path, encoding="utf-8", errors="replace") as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from error

    # collect the macro's device cards
    cards = []
    for line in lines:
        match = LISTING_LINE.match(line)
        if not match:
            continue
        card = match.group("card").strip()
        if not card or card[0] in ".*+":
            continue
        head = card.split()[0].lower()
        if "." in head and head.split(".")[1] == macro:
            cards.append(card)
    if not cards:
        raise MeasureError(f"{path}: no device of the macro {macro} in the listing")

    # read terminals and the subcircuit that holds each device
    devices = []
    holders_of = {}
    owner_of = {}
    for card in cards:
        name, nodes, model = device_nodes(card)
        path_name = name.split(".", 1)[1]
        holder = path_name.rsplit(".", 1)[0]
        for node in nodes:
            holders_of.setdefault(node, set()).add(holder)
            owner_of.setdefault(node, path_name)

        # take a device by its kit subcircuit, or by its model where it stands alone
        match = HIGH_VOLTAGE.match(name)
        if match or HIGH_VOLTAGE_MODEL.search(model):
            device = match.group("path") if match else path_name
            if len(nodes) != 4:
                raise MeasureError(f"{device} has {len(nodes)} terminals, not drain, gate, source and bulk")
            devices.append((device, nodes))
    if not devices:
        raise MeasureError(f"{path}: no sg13_hv device of the macro {macro} in the listing")

    # keep the nets that the macro's own netlist names
    nets = {}
    for node, holders in holders_of.items():
        if node == GROUND or ("." in node and holders == {node.rsplit(".", 1)[0]}):
            continue
        nets[node] = owner_of[node]
    return devices, nets


def voltage(vectors, node, owner, run):
    if node == GROUND:
        return np.zeros_like(vectors["time"])
    if node not in vectors:
        raise MeasureError(f"{run} run: the net {node} of {owner} was not saved")
    return vectors[node]


def terminal_stress(devices, vectors, run):
    """Largest voltage between two terminals of any device, with where and when it was met."""
    worst = None
    for device, nodes in devices:
        stack = np.vstack([voltage(vectors, node, device, run) for node in nodes])
        spread = stack.max(axis=0) - stack.min(axis=0)
        index = int(np.argmax(spread))
        if worst is None or spread[index] > worst["value"]:
            high = int(np.argmax(stack[:, index]))
            low = int(np.argmin(stack[:, index]))
            worst = {"value": float(spread[index]), "device": device,
                     "pair": (TERMINALS[high], TERMINALS[low]), "time": float(vectors["time"][index])}
    return worst


def rail_excursion(nets, vectors, run):
    """Largest excursion of any net above VIN or below ground, 0 when none leaves the rails."""
    supply = voltage(vectors, SUPPLY, "the macro", run)
    worst = {"value": 0.0, "net": None, "side": None, "time": None}
    for net, owner in nets.items():
        level = voltage(vectors, net, owner, run)
        for side, excursion in (("above VIN", level - supply), ("below ground", -level)):
            index = int(np.argmax(excursion))
            if excursion[index] > worst["value"]:
                worst = {"value": float(excursion[index]), "net": net, "side": side,
                         "time": float(vectors["time"][index])}
    return worst


def check_stages(runs):
    """Each run must have passed through the state that it stands for."""
    startup, step = runs["start-up"], runs["load step"]
    for run, vectors in runs.items():
        for node in (SUPPLY, READY, LOAD):
            voltage(vectors, node, "the bench", run)
    if startup[READY][0] > startup[SUPPLY][0] / 2:
        raise MeasureError("READY is high at the start of the start-up run, so it did not start disabled")
    if startup[READY][-1] < startup[SUPPLY][-1] / 2:
        raise MeasureError("READY is low at the end of the start-up run, so the regulator did not start")
    if step[READY][0] < step[SUPPLY][0] / 2:
        raise MeasureError("READY is low at the start of the load step run, so it did not start enabled")
    if np.max(step[LOAD]) < FULL_LOAD / 2:
        raise MeasureError(f"the load step run reaches only {np.max(step[LOAD]) * 1e3:.3g} mA, so it held no step")


def phase(run, time):
    if run == "start-up" and time < ENABLE_TIME:
        return f"disabled, {time * 1e6:.3f} us into the start-up run"
    return f"{run} run at {time * 1e6:.3f} us"


def measure(folder):
    devices, nets = read_listing(os.path.join(folder, LISTING))
    print(f"stress: {len(devices)} sg13_hv devices and {len(nets)} nets of the macro in the listing")
    runs = {}
    for run, name in RUNS:
        runs[run] = read_raw(os.path.join(folder, name))
        print(f"stress: read {len(runs[run]['time'])} points of the {run} run")
    check_stages(runs)

    # worst of both runs
    terminal, excursion = None, None
    for run, vectors in runs.items():
        found = terminal_stress(devices, vectors, run)
        if terminal is None or found["value"] > terminal["value"]:
            terminal = dict(found, run=run)
        found = rail_excursion(nets, vectors, run)
        if excursion is None or found["value"] > excursion["value"]:
            excursion = dict(found, run=run)

    print(f"stress: largest terminal voltage {terminal['value']:.4f} V, {terminal['pair'][0]} to "
          f"{terminal['pair'][1]} of {terminal['device']}, {phase(terminal['run'], terminal['time'])}")
    if excursion["net"] is None:
        print("stress: no net leaves the rails")
    else:
        print(f"stress: largest rail excursion {excursion['value']:.4f} V, {excursion['net']} "
              f"{excursion['side']}, {phase(excursion['run'], excursion['time'])}")
    return {"terminal_max_v": terminal["value"], "rail_excursion_v": excursion["value"],
            "hv_devices": len(devices), "macro_nets": len(nets)}


def main():
    return report("stress", lambda: measure(run_folder()))


if __name__ == "__main__":
    sys.exit(main())
