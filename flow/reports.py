# flow report parsing

import re
from dataclasses import dataclass


class ReportError(Exception):
    pass


NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SETUP_END = re.compile(rf"setup_end (\S+) ([01]) ({NUMBER}) (\S+)")
HOLD_END = re.compile(rf"hold_end (\S+) ({NUMBER}) (\S+)")
GATING_END = re.compile(rf"gating_(setup|hold)_end (\S+) ({NUMBER}) (\S+) (\S+)")
MAX_BORROW = re.compile(rf"^\s*max time borrow\s+({NUMBER})\s*$", re.M)
ACTUAL_BORROW = re.compile(rf"^\s*actual time borrow\s+({NUMBER})\s*$", re.M)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def _block(text, begin, end, name):
    start = text.find(begin)
    if start < 0:
        raise ReportError(f"{name}: no '{begin}' line")
    start += len(begin)
    stop = text.find(end, start)
    if stop < 0:
        raise ReportError(f"{name}: '{begin}' has no '{end}' line")
    return text[start:stop]


def latch_margin(block, name):
    """Room left in a latch's window: its largest borrow less what it borrowed, or None without a borrow."""
    if "Time Borrowing Information" not in block:
        return None
    most = MAX_BORROW.findall(block)
    taken = ACTUAL_BORROW.findall(block)
    if len(most) != 1:
        raise ReportError(f"{name}: the latch path has {len(most)} 'max time borrow' lines, not one")
    if len(taken) > 1:
        raise ReportError(f"{name}: the latch path has {len(taken)} 'actual time borrow' lines")
    return float(most[0]) - (float(taken[0]) if taken else 0.0)


@dataclass
class Slack:
    """Slack of one path end, with the path's start and end."""
    slack: float
    start: str
    end: str

    def path(self):
        return f"{self.start} to {self.end}"


def worst(slacks):
    return min(slacks, key=lambda item: item.slack)


def corner_slack(text, corner):
    """Worst slacks in ns from one corner's output of flow/slack.tcl.

    The keys are setup and hold over every end, register paths and the cmp_clk gate alike, and
    gating_setup and gating_hold for the gate alone."""
    name = f"timing at {corner}"
    if "end of report" not in text:
        raise ReportError(f"{name}: the report stops early (no 'end of report' line)")

    # refuse open constraints
    left_open = _block(text, "begin check_setup", "end check_setup", name).strip()
    if left_open:
        raise ReportError(f"{name}: check_setup is not clean:\n{left_open}")

    # read every end, refusing lines that do not parse
    setup, hold, gating = [], [], {"setup": [], "hold": []}
    for line in text.splitlines():
        if line.startswith("setup_end"):
            match = SETUP_END.fullmatch(line.strip())
            if not match:
                raise ReportError(f"{name}: unparsed line '{line}'")
            setup.append((match[1], match[2] == "1", float(match[3]), match[4]))
        elif line.startswith("hold_end"):
            match = HOLD_END.fullmatch(line.strip())
            if not match:
                raise ReportError(f"{name}: unparsed line '{line}'")
            hold.append(Slack(float(match[2]), match[3], match[1]))
        elif line.startswith("gating_"):
            match = GATING_END.fullmatch(line.strip())
            if not match:
                raise ReportError(f"{name}: unparsed line '{line}'")
            gating[match[1]].append(Slack(float(match[3]), match[4], f"{match[2]} against {match[5]}"))
    if not setup:
        raise ReportError(f"{name}: no setup end was reported")
    if not hold:
        raise ReportError(f"{name}: no hold end was reported")

    # the cmp_clk gate must be timed, once each way
    for kind, ends in gating.items():
        if len(ends) != 1:
            raise ReportError(f"{name}: {len(ends)} gating {kind} checks were reported, expected the cmp_clk gate's one")

    # A borrowing latch shows zero slack and hands the borrow to the paths after it, so count its window instead.
    register_setup = []
    for pin, latch, slack, start in setup:
        if latch:
            block = _block(text, f"begin latch {pin}\n", "end latch", name)
            margin = latch_margin(block, f"{name}, latch {pin}")
            if margin is not None and slack >= 0:
                slack = margin
        register_setup.append(Slack(slack, start, pin))
    gating_setup, gating_hold = gating["setup"][0], gating["hold"][0]
    return {"setup": worst(register_setup + [gating_setup]), "hold": worst(hold + [gating_hold]),
            "gating_setup": gating_setup, "gating_hold": gating_hold}


def route_violations(log_text, drc_text):
    """Violations left by the last detailed routing, from its log and its DRC report, which must agree."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise ReportError("route log: no 'Number of violations' line from the detailed router")
    if "Complete detail routing" not in log_text:
        raise ReportError("route log: the detailed router did not complete")
    count = int(counts[-1])
    markers = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if markers != count:
        raise ReportError(f"route: the log counts {count} violations and the DRC report holds {markers}")
    return count
