"""Readers for the reports of the ORFS run and of our own corner timing."""

import math
import re


class FlowError(Exception):
    pass


def worst_slack(text, side, source="report"):
    """The figure of 'worst slack max|min X' in an OpenSTA report, in ns."""
    lines = re.findall(rf"^worst slack {side}\s+(\S+)\s*$", text, re.M)
    if len(lines) != 1:
        raise FlowError(f"{source}: expected one 'worst slack {side}' line, found {len(lines)}")
    try:
        value = float(lines[0])
    except ValueError:
        raise FlowError(f"{source}: worst slack {side} is '{lines[0]}', not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{source}: worst slack {side} is {lines[0]}, so nothing was timed")
    return value


def worst_of(slacks, corners):
    """Least slack over the named corners; every one of them must be there."""
    missing = [name for name in corners if slacks.get(name) is None]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    return min(slacks[name] for name in corners)


def route_violations(log_text, drc_text):
    """Violations left by the detailed router, from its log and checked against its DRC report."""
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log_text, re.M)
    if not counts:
        raise FlowError("route log: no 'Number of violations' line")
    if not re.search(r"DRT-0198\]\s+Complete detail routing", log_text):
        raise FlowError("route log: detailed routing did not complete")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != count:
        raise FlowError(f"route log gives {count} violations, its DRC report lists {listed}")
    return count


def reset_result(text, source="simulation"):
    """Unknown outputs and failed checks printed by tb_reset_netlist."""
    found = {}
    for name in ("reset_unknowns", "reset_failures"):
        match = re.search(rf"^{name} = (\d+)\s*$", text, re.M)
        if not match:
            raise FlowError(f"{source}: no '{name}' line")
        found[name] = int(match.group(1))
    return found["reset_unknowns"], found["reset_failures"]
