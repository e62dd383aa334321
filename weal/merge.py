"""Merging the parallel fingers of an extracted netlist into one device each.

Magic extracts every finger as a device of its own, which made the slice bench take
8.5 minutes a corner instead of about 30 s. Fingers of one model, length and finger width on
the same gate, bulk and source/drain pair become one device with the summed width,
finger count and junction geometry, written as the schematic writes them (w total, nf).
Everything else (capacitors, MIMs, other elements) passes through unchanged.
"""

import argparse
import re
import sys
from pathlib import Path

from weal.errors import WealError
from weal.stress import join_lines

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
GEOMETRY = ("ad", "as", "pd", "ps")


# SPICE scale suffixes, which Magic writes on large junction perimeters (ps=5.77528k)
SUFFIX = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _number(text, where):
    match = SUFFIX.match(text)
    if not match:
        raise WealError(f"{where}: {text!r} is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def _device(words, where):
    """(d, g, s, b, model, parameters) of a MOS instance line, or None for any other line."""
    if len(words) < 6 or not words[0][0] in "Xx" or not MOS.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise WealError(f"{where}: unexpected word {word!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = _number(value, where)
    for key in ("w", "l"):
        if key not in parameters:
            raise WealError(f"{where}: no {key}=")
    if parameters.get("m", 1) != 1 or parameters.get("mult", 1) != 1:
        raise WealError(f"{where}: a multiplier can't be merged")
    return (*words[1:6], parameters)


def merge(text, cell):
    lines = join_lines(text, "netlist")
    cell = cell.lower()
    starts = [index for index, (_, line) in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise WealError(f"the netlist holds {len(starts)} subckts named {cell}, not one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index][1].startswith(".ends")), None)
    if end is None:
        raise WealError(f"subckt {cell} has no .ends")

    groups, kept = {}, []
    for number, line in lines[start + 1:end]:
        found = _device(line.split(), f"line {number}")
        if found is None:
            kept.append(line)
            continue
        drain, gate, source, bulk, model, parameters = found
        nf = parameters.get("nf", 1)
        if nf != int(nf) or nf < 1:
            raise WealError(f"line {number}: nf={nf:g} is not a finger count")
        nf = int(nf)
        finger = round(parameters["w"] / nf, 6)
        pair = tuple(sorted((drain, source)))
        key = (model, parameters["l"], finger, gate, bulk, pair)
        geometry = {name: parameters.get(name, 0.0) for name in GEOMETRY}
        if (drain, source) != pair:
            geometry = {"ad": geometry["as"], "as": geometry["ad"], "pd": geometry["ps"], "ps": geometry["pd"]}
        entry = groups.setdefault(key, {"w": 0.0, "nf": 0, **dict.fromkeys(GEOMETRY, 0.0)})
        entry["w"] += parameters["w"]
        entry["nf"] += nf
        for name in GEOMETRY:
            entry[name] += geometry[name]
    if not groups:
        raise WealError(f"subckt {cell} has no MOS devices to merge")

    merged = []
    for index, (key, entry) in enumerate(groups.items()):
        model, length, _, gate, bulk, (drain, source) = key
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={entry['w']:.6g} l={length:g} nf={entry['nf']} "
                      + " ".join(f"{name}={entry[name]:.6g}" for name in GEOMETRY))
    before = [line for _, line in lines[:start]]
    after = [line for _, line in lines[end:]]
    header = [f"* {cell}, fingers merged by weal.merge"]
    return "\n".join(before + header + [lines[start][1]] + merged + kept + after) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weal.merge")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("out")
    arguments = parser.parse_args(argv)
    try:
        text = merge(Path(arguments.netlist).read_text(), arguments.cell)
    except (OSError, WealError) as error:
        print(f"weal.merge: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
