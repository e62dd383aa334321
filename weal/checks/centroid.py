"""Common-centroid check of a placement written by a layout writer.

A mirror placement (rows of ref, out and dummy units) passes when its ref and out units
share a centroid and dummies end every row. When it lists mirrors, each ref and out unit
names its mirror, and every mirror's ref units must share the centroid of its own out units.
A binary placement (groups of units, each
unit of one bit) passes when every group holds 2^b identical units of bit b and every
bit's centroid is the group's.
"""

import argparse
import json
import math
import sys
from pathlib import Path

TOLERANCE = 0.001  # um, in x and in y
ROLES = ("dummy", "ref", "out")

# absorbs the rounding of sums of um values, so a difference of exactly TOLERANCE passes
ROUNDING = 1e-9


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def box_faults(unit, label):
    faults = []
    if not isinstance(unit.get("instance"), str) or not unit["instance"]:
        faults.append(f"{label} has no instance name")
    for key in ("x", "y", "w", "h"):
        if not is_number(unit.get(key)):
            faults.append(f"{label} has no number for {key}")
    for key in ("w", "h"):
        if is_number(unit.get(key)) and unit[key] <= 0:
            faults.append(f"{label} has {key} {unit[key]}, which is not positive")
    return faults


def unit_faults(unit, label):
    if not isinstance(unit, dict):
        return [f"{label} is not an object"]
    faults = []
    if unit.get("role") not in ROLES:
        faults.append(f"{label} has role {unit.get('role')!r}, not one of {', '.join(ROLES)}")
    return faults + box_faults(unit, label)


def end_faults(units, row_label):
    # Row ends go by centre x, whatever the list order. Every unit tied for an end must be a dummy.
    faults = []
    xs = [unit["x"] for unit in units]
    for end, edge in (("begins", min(xs)), ("ends", max(xs))):
        at_end = [unit for unit in units if abs(unit["x"] - edge) <= TOLERANCE]
        for unit in at_end:
            if unit["role"] != "dummy":
                faults.append(f"{row_label} {end} with {unit['role']} unit {unit['instance']} at x {unit['x']:.4f} um, not a dummy")
    return faults


def centroid(units):
    # area weighted, which is the plain mean for equal units
    area = sum(unit["w"] * unit["h"] for unit in units)
    x = sum(unit["x"] * unit["w"] * unit["h"] for unit in units) / area
    y = sum(unit["y"] * unit["w"] * unit["h"] for unit in units) / area
    return x, y


def parse(placement):
    """Returns (units by role, faults) after checking the form of the placement."""
    groups = {role: [] for role in ROLES}
    if not isinstance(placement, dict):
        return groups, ["placement is not a JSON object"]

    faults = []
    if not isinstance(placement.get("cell"), str) or not placement["cell"]:
        faults.append("placement names no cell")
    rows = placement.get("rows")
    if not isinstance(rows, list) or not rows:
        faults.append("placement has no rows")
        return groups, faults

    names = {}
    for row_number, row in enumerate(rows, 1):
        if not isinstance(row, dict):
            faults.append(f"row {row_number} is not an object")
            continue
        row_label = f"row {row.get('name') or row_number}"
        units = row.get("units")
        if not isinstance(units, list) or not units:
            faults.append(f"{row_label} has no units")
            continue

        problems = []
        for unit_number, unit in enumerate(units, 1):
            instance = unit.get("instance") if isinstance(unit, dict) else None
            problems += unit_faults(unit, f"{row_label} unit {unit_number} ({instance or 'unnamed'})")
        faults += problems
        if problems:
            continue

        for unit in units:
            names[unit["instance"]] = names.get(unit["instance"], 0) + 1
            groups[unit["role"]].append(unit)
        faults += end_faults(units, row_label)

    faults += [f"instance {name} appears {count} times" for name, count in names.items() if count > 1]
    for role in ("ref", "out"):
        if not groups[role]:
            faults.append(f"placement has no {role} unit")
    return groups, faults


def check(placement: dict) -> list[str]:
    """The faults of a placement, empty when it passes."""
    if isinstance(placement, dict) and "groups" in placement:
        if "rows" in placement:
            return ["placement has both rows and groups"]
        return check_binary(placement)
    groups, faults = parse(placement)
    if faults:
        return faults
    if "mirrors" in placement:
        return check_mirrors(placement, groups)
    return centroid_faults(groups["ref"], groups["out"], "")


def centroid_faults(refs, outs, label):
    ref = centroid(refs)
    out = centroid(outs)
    dx, dy = out[0] - ref[0], out[1] - ref[1]
    if abs(dx) > TOLERANCE + ROUNDING or abs(dy) > TOLERANCE + ROUNDING:
        return [
            f"{label}ref centroid ({ref[0]:.4f}, {ref[1]:.4f}) um and out centroid ({out[0]:.4f}, {out[1]:.4f}) um "
            f"differ by ({dx:.4f}, {dy:.4f}) um, more than {TOLERANCE} um"
        ]
    return []


# Several mirrors in one array

def mirror_names(placement):
    """The listed mirrors and the faults of the list."""
    listed = placement.get("mirrors")
    if not isinstance(listed, list) or not listed:
        return [], ["placement lists no mirrors"]
    faults = [f"mirror {name!r} is not a name" for name in listed if not isinstance(name, str) or not name]
    names = [name for name in listed if isinstance(name, str) and name]
    faults += [f"mirror {name} is listed twice" for name in dict.fromkeys(names) if names.count(name) > 1]
    return list(dict.fromkeys(names)), faults


def check_mirrors(placement, groups):
    names, faults = mirror_names(placement)
    members = {name: {"ref": [], "out": []} for name in names}
    for role in ("ref", "out"):
        for unit in groups[role]:
            mirror = unit.get("group")
            if mirror not in members:
                faults.append(f"{role} unit {unit['instance']} names mirror {mirror!r}, which is not listed")
            else:
                members[mirror][role].append(unit)
    for unit in groups["dummy"]:
        if "group" in unit:
            faults.append(f"dummy {unit['instance']} names mirror {unit['group']!r}; a dummy belongs to none")
    for name, roles in members.items():
        missing = [role for role in ("ref", "out") if not roles[role]]
        if missing:
            faults.append(f"mirror {name} has no {' and no '.join(missing)} unit")
            continue
        faults += centroid_faults(roles["ref"], roles["out"], f"mirror {name}: ")
    return faults


# Binary-weighted groups

def binary_unit_faults(unit, label):
    if not isinstance(unit, dict):
        return [f"{label} is not an object"]
    faults = []
    bit = unit.get("bit")
    if isinstance(bit, bool) or not isinstance(bit, int) or bit < 0:
        faults.append(f"{label} has bit {bit!r}, not a whole number from 0")
    return faults + box_faults(unit, label)


def parse_binary(placement):
    """Returns ({group name: units}, faults) after checking the form of the placement."""
    faults = []
    if not isinstance(placement.get("cell"), str) or not placement["cell"]:
        faults.append("placement names no cell")
    listed = placement.get("groups")
    if not isinstance(listed, list) or not listed:
        return {}, faults + ["placement has no groups"]

    groups, names = {}, {}
    for number, group in enumerate(listed, 1):
        if not isinstance(group, dict):
            faults.append(f"group {number} is not an object")
            continue
        name = group.get("name")
        label = f"group {name or number}"
        if not isinstance(name, str) or not name:
            faults.append(f"group {number} has no name")
        elif name in groups:
            faults.append(f"group {name} appears twice")
        units = group.get("units")
        if not isinstance(units, list) or not units:
            faults.append(f"{label} has no units")
            continue
        problems = []
        for unit_number, unit in enumerate(units, 1):
            instance = unit.get("instance") if isinstance(unit, dict) else None
            problems += binary_unit_faults(unit, f"{label} unit {unit_number} ({instance or 'unnamed'})")
        faults += problems
        if problems or not isinstance(name, str) or not name:
            continue
        groups[name] = units
        for unit in units:
            names[unit["instance"]] = names.get(unit["instance"], 0) + 1
    faults += [f"instance {name} appears {count} times" for name, count in names.items() if count > 1]
    return groups, faults


def check_binary(placement):
    groups, faults = parse_binary(placement)
    if faults:
        return faults
    for name, units in groups.items():
        bits = sorted({unit["bit"] for unit in units})
        counts = [sum(1 for unit in units if unit["bit"] == bit) for bit in range(max(bits) + 1)]
        if counts != [2 ** bit for bit in range(len(counts))]:
            faults.append(f"group {name} holds {counts} units of bits 0 up, not 1, 2, 4 and so on")
        sizes = {(unit["w"], unit["h"]) for unit in units}
        if max(w for w, _ in sizes) - min(w for w, _ in sizes) > TOLERANCE + ROUNDING \
                or max(h for _, h in sizes) - min(h for _, h in sizes) > TOLERANCE + ROUNDING:
            faults.append(f"group {name} mixes units of different sizes")
        whole = centroid(units)
        for bit in bits:
            own = centroid([unit for unit in units if unit["bit"] == bit])
            dx, dy = own[0] - whole[0], own[1] - whole[1]
            if abs(dx) > TOLERANCE + ROUNDING or abs(dy) > TOLERANCE + ROUNDING:
                faults.append(
                    f"group {name} bit {bit} centroid ({own[0]:.4f}, {own[1]:.4f}) um and group centroid "
                    f"({whole[0]:.4f}, {whole[1]:.4f}) um differ by ({dx:.4f}, {dy:.4f}) um, more than {TOLERANCE} um"
                )
    return faults


def summary(placement):
    if "groups" in placement:
        groups, _ = parse_binary(placement)
        centres = ", ".join(f"{name} ({x:.4f}, {y:.4f}) um" for name, (x, y) in
                            ((name, centroid(units)) for name, units in groups.items()))
        return f"centroid PASS {placement['cell']}: every bit on its group's centroid, {centres}"
    groups, _ = parse(placement)
    if "mirrors" in placement:
        return (f"centroid PASS {placement['cell']}: each of {len(placement['mirrors'])} mirrors has its ref units "
                f"on the centroid of its own out units, {len(placement['rows'])} rows")
    ref = centroid(groups["ref"])
    out = centroid(groups["out"])
    return (f"centroid PASS {placement['cell']}: ref centroid ({ref[0]:.4f}, {ref[1]:.4f}) um, "
            f"out centroid ({out[0]:.4f}, {out[1]:.4f}) um, {len(placement['rows'])} rows")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weal.checks.centroid")
    parser.add_argument("placement", type=Path)
    arguments = parser.parse_args(argv)

    try:
        placement = json.loads(arguments.placement.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"centroid FAIL can't read {arguments.placement}: {error}")
        return 2

    faults = check(placement)
    if faults:
        for fault in faults:
            print(fault)
        print(f"centroid FAIL {arguments.placement}: {len(faults)} faults")
        return 1

    print(summary(placement))
    return 0


if __name__ == "__main__":
    sys.exit(main())
