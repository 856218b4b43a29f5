# Join the fingers of the extracted ldo_core

import os
import re
import sys
from collections import OrderedDict

SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# Magic writes every finger as its own transistor, which made the extracted core's start-up bench
# seven times slower at slow_cold. Fingers of one model, length and four nets become one transistor
# with summed widths, junction areas and perimeters and ng set to the count, as the schematic writes them.
def read_schematic(path, top):
    """Flatten the schematic's transistors below cell top, named as ngspice names them (xea.xmca)."""
    cells = {}
    pending = [os.path.abspath(path)]
    seen = set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        cell = None
        with open(name) as handle:
            for line in handle:
                fields = line.split("$")[0].split()
                if not fields or fields[0].startswith("*"):
                    continue
                keyword = fields[0].lower()
                if keyword == ".include":
                    pending.append(os.path.join(os.path.dirname(name), fields[1].strip("\"'")))
                elif keyword == ".subckt":
                    cell = fields[1].lower()
                    cells[cell] = {"ports": [port.lower() for port in fields[2:]], "cards": []}
                elif keyword == ".ends":
                    cell = None
                elif cell and keyword.startswith("x"):
                    cells[cell]["cards"].append(fields)
    if top not in cells:
        raise ValueError(f"no subcircuit {top} in {path}")

    transistors = []

    def walk(cell, prefix, nets):
        for card in cells[cell]["cards"]:
            params = [field for field in card[1:] if "=" in field]
            terminals = [field for field in card[1:] if "=" not in field]
            model = terminals.pop().lower()
            local = [nets.get(net.lower(), prefix + net.lower()) for net in terminals]
            name = (prefix.replace("_", ".") if prefix else "") + card[0].lower()
            if model in cells:
                inner = dict(zip(cells[model]["ports"], local))
                walk(model, prefix + card[0].lower() + "_", inner)
            elif "mos" in model:
                sizes = dict(field.lower().split("=", 1) for field in params)
                transistors.append((name, model, local, value(sizes["w"]), value(sizes["l"])))

    ports = {port: port for port in cells[top]["ports"]}
    walk(top, "", ports)
    return transistors


def name_after(transistors, model, drain, gate, source, body, width, length):
    """The schematic name of the merged transistor, or None."""
    ends = sorted([drain.lower(), source.lower()])
    for index, (name, kind, (d, g, s, b), w, l) in enumerate(transistors):
        if (kind == model and sorted([d, s]) == ends and g == gate.lower() and b == body.lower()
                and abs(l - length) <= 1e-3 * l and abs(w - width) <= 0.01 * w):
            del transistors[index]
            return name
    return None


def merge(lines, transistors=None):
    merged = OrderedDict()
    out = []
    dropped = 0
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or "mos" not in fields[5]:
            out.append(line)
            continue
        drain, gate, source, body, model = fields[1:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        if drain == gate == source == body:
            dropped += 1
            continue

        # a finger drawn source-first is the same transistor
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        key = (model, drain, gate, source, body, params["l"], params.get("pre_layout", "0"))
        if key not in merged:
            merged[key] = {name: 0.0 for name in SUMMED}
            merged[key]["ng"] = 0
            out.append(key)
        for name in SUMMED:
            merged[key][name] += value(params.get(name, "0"))
        merged[key]["ng"] += int(params.get("ng", "1"))

    text = []
    count = 0
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, drain, gate, source, body, length, pre_layout = item
        sums = merged[item]
        count += 1

        # keep the schematic's instance path, so that probes such as @n.xcore.xea.xmca.nsg13_hv_nmos[ids] hold
        name = None
        if transistors is not None:
            name = name_after(transistors, model, drain, gate, source, body, sums["w"], value(length))
        text.append(
            f"{name or f'XM{count}'} {drain} {gate} {source} {body} {model} w={sums['w']:.6g} l={length} ng={sums['ng']} "
            f"ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g} "
            f"pre_layout={pre_layout}\n"
        )
    return text, count, dropped


def main():
    source, target = sys.argv[1], sys.argv[2]
    with open(source) as handle:
        lines = handle.readlines()
    fingers = sum(1 for line in lines if line.split() and "mos" in " ".join(line.split()[5:6]))
    if fingers == 0:
        sys.exit(f"merge_fingers: no transistor in {source}")
    transistors = None
    if len(sys.argv) > 3:
        top = next(line.split()[1].lower() for line in lines if line.lower().startswith(".subckt"))
        transistors = read_schematic(sys.argv[3], top)
    text, count, dropped = merge(lines, transistors)
    if transistors:
        names = " ".join(name for name, *_ in transistors)
        sys.exit(f"merge_fingers: no extracted transistor matches {names}")
    with open(target, "w") as handle:
        handle.writelines(text)
    print(f"merge_fingers: {fingers} fingers in {source} -> {count} transistors, {dropped} dummies dropped")


if __name__ == "__main__":
    main()
