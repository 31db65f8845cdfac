"""Parallel fingers of the extracted core merged into one device each, for benches that draw
no mismatch."""

import copy
import re

import chainlib
from measure import MeasureError

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# the chain's DC nodes must agree to this, and its AC gain to the tank at every code
OP_TOLERANCE_V = 1e-4
AC_TOLERANCE_DB = 1e-3

# The comparator's set-reset latch holds either state at an operating point with the clock
# stopped, so its nodes are left out of the comparison.
BISTABLE = ("xfe.xcmp.",)


def joined_lines(text):
    """Netlist lines with SPICE continuation lines folded into the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mos_key(fields):
    """Nets, model and sorted parameters of a kit MOS instance line, or None for any other line."""
    if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5].lower() not in KIT_MOS:
        return None
    params = []
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise MeasureError(f"{fields[0]}: parameter '{field}' is not name=value")
        params.append((name.lower(), value.lower()))
    names = [name for name, _ in params]
    if len(set(names)) != len(names):
        raise MeasureError(f"{fields[0]}: a parameter is given twice")
    return tuple(f.lower() for f in fields[1:6]), tuple(sorted(params))


def merge_fingers(text):
    """Netlist text in which kit MOS instances of one subcircuit with the same nets, in the same
    order, and the same parameters become the first of them with m set to their count. An
    instance that already has m is left alone, and so is any other line."""
    out = []
    groups = {}
    for line in joined_lines(text):
        fields = line.split()
        if fields and fields[0].lower() in (".subckt", ".ends"):
            groups = {}
        key = mos_key(fields) if fields else None
        if key is None or any(name == "m" for name, _ in key[1]):
            out.append(line)
            continue
        if key in groups:
            out[groups[key]][1] += 1
            continue
        groups[key] = len(out)
        out.append([fields, 1])
    lines = []
    for entry in out:
        if isinstance(entry, str):
            lines.append(entry)
        else:
            fields, count = entry
            lines.append(" ".join(fields + ([f"m={count}"] if count > 1 else [])))
    return "\n".join(lines) + "\n"


def mos_count(text):
    return sum(1 for line in joined_lines(text) if mos_key(line.split()) is not None)


def op_voltages(log):
    """Node voltages of an `op` followed by `print all`, by name."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise MeasureError("the operating point printed no node voltage")
    return values


def compare_runs(reference_gains, merged_gains, reference_op, merged_op):
    """Largest differences (dB, V) between the two netlists; a node of the reference that the
    merged run lacks, or a difference over tolerance, fails."""
    if len(reference_gains) != len(merged_gains) or not reference_gains:
        raise MeasureError("the two AC runs hold different codes")
    ac_db = max(abs(a - b) for a, b in zip(reference_gains, merged_gains))
    nets = [name for name in reference_op if "#" not in name and not name.startswith(BISTABLE)]
    missing = sorted(set(nets) - set(merged_op))
    if missing:
        raise MeasureError(f"merged run lacks nodes {missing[:5]}")
    op_v = max(abs(reference_op[name] - merged_op[name]) for name in nets)
    if ac_db > AC_TOLERANCE_DB:
        raise MeasureError(f"merged fingers move the tank gain by {ac_db:.2e} dB")
    if op_v > OP_TOLERANCE_V:
        raise MeasureError(f"merged fingers move an operating point by {op_v:.2e} V")
    return ac_db, op_v


def operating_point(corner, name):
    log = chainlib.run_ngspice(corner, name, chainlib.bench_deck(corner, "benches/op_nodes.sp"))
    return op_voltages(log)


def merged_corner(corner, reference_gains):
    """A copy of `corner` whose netlist has the core's fingers merged, after an AC run of the
    tank gain at every code and an operating point of the chain show both netlists equal.
    `reference_gains` are the unmerged netlist's tank gains in dB, from chainlib.ac_gains."""
    libraries = [line for line in corner.header.read_text().lower().splitlines() if line.startswith(".lib")]
    if any("mismatch" in line for line in libraries):
        raise MeasureError("a mismatch sample draws per finger, so its fingers are never merged")
    text = corner.netlist.read_text()
    merged_text = merge_fingers(text)
    merged = copy.copy(corner)
    merged.netlist = corner.folder / "cells_merged.spice"
    merged.netlist.write_text(merged_text)

    merged_gains = chainlib.ac_gains(merged, "ac_gains_merged")
    ac_db, op_v = compare_runs(reference_gains, merged_gains, operating_point(corner, "op_nodes"),
                               operating_point(merged, "op_nodes_merged"))
    print(f"merged fingers: {mos_count(text)} MOS instances to {mos_count(merged_text)}, "
          f"tank gain within {ac_db:.1e} dB, operating point within {op_v:.1e} V")
    return merged

