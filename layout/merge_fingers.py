# Join the fingers of the extracted ldo_core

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
def merge(lines):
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
        text.append(
            f"XM{count} {drain} {gate} {source} {body} {model} w={sums['w']:.6g} l={length} ng={sums['ng']} "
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
    text, count, dropped = merge(lines)
    with open(target, "w") as handle:
        handle.writelines(text)
    print(f"merge_fingers: {fingers} fingers in {source} -> {count} transistors, {dropped} dummies dropped")


if __name__ == "__main__":
    main()
