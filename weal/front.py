"""Figures of the driver's front-end benches (front and codes), the post scripts of their signoff runs.

Each deck writes one file in its run folder by wrdata with wr_singlescale and wr_vecnames set, so
the first line names the vectors. The scale comes first, the other vectors in any order.

| Bench | File | Vectors |
|---|---|---|
| front | front_tran.txt | time, i(v.xload.vlight), v(out), i(vvddl), i(vvddh), v(NODE) of every node other than ground that xhfd (ldd_hfd) or x1 (ldd_lfd_slice) connects to in run.sp, and v(xhfd.NET) and v(x1.NET) of every other net of theirs in cells.spice |
| codes | codes_tran.txt | time, i(v.xload.vlight) |

The front deck runs bench.front_bits() and the codes deck bench.code_bits(), bit k starting at
k UI, and the codes change as bench.code_levels() gives them. A net of a subckt called inside
ldd_hfd that is not one of its ports is v(xhfd.CALL.NET), and the unit's nets are all ports, so
the schematic needs none of these. No figure here reads i(vvddl) or i(vvddh).

The step that a P2 or S bit adds is the charge that its segment's junction current carries over the
reference segment's through the ones. Each is compared with its group's mean step per unit (a
seventh of the three bits' steps together), so that none of them needs a prediction. Each delay
tap is timed by the half-height point on the leading side of the current that S adds to the
reference segment. The limits are the codes rows of the configuration: a dead bit reads 0, two
swapped bits read each other's weight, a dead tap 0 and two swapped taps a negative step.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from weal import bench, predict, stress
from weal import kit as kits
from weal.errors import WealError
from weal.measure import Memo, column, print_figures, read_transient

PHASE_STEPS = 50
JUNCTION = "i(v.xload.vlight)"
PROBES = (("xhfd", "ldd_hfd"), ("x1", "ldd_lfd_slice"))
RUNS = ("ones", "zeros", "ones_after_zeros")
EDGES = {"rise": ("ones", "ones_after_zeros"), "fall": ("zeros", "prbs7")}


GROUPS = ("p2", "s")
GROUP_BITS = 3
GROUP_UNITS = 2 ** GROUP_BITS - 1
TAPS = 4
# A group whose mean step per unit is under this share of the reference segment's own step is
# taken as dead, so that noise is never divided into bit ratios.
LEAST_STEP = 0.01
GRID_STEPS_PER_UI = 800

# figures printed for comparison only, which a corner without a prediction leaves out
COMPARISON = ("droop_pred_pct",)


# waveforms

def crossing(time, values, level, start, stop, upward):
    """First time in [start, stop] where values pass through level in the given direction, or None."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    if upward:
        hits = np.nonzero((levels[:-1] < level) & (levels[1:] >= level))[0]
    else:
        hits = np.nonzero((levels[:-1] > level) & (levels[1:] <= level))[0]
    if not hits.size:
        return None
    k = hits[0]
    return float(times[k] + (level - levels[k]) / (levels[k + 1] - levels[k]) * (times[k + 1] - times[k]))


def charge(coulombs):
    return f"{coulombs * 1e15:.4g} fC"


def ns(seconds):
    return f"{seconds * 1e9:.6g} ns"


def current(amps):
    return f"{amps * 1e3:.4g} mA" if abs(amps) >= 1e-3 else f"{amps * 1e6:.4g} uA"


class Run(Memo):
    """One run folder and the file its deck wrote. Each input is read once, and a failure to read it is kept."""

    file_name = None

    def __init__(self, folder, kit, ui):
        self.folder = Path(folder)
        self.kit = kit
        self.ui = ui

    @property
    def path(self):
        return self.folder / self.file_name

    @property
    def table(self):
        return self._once("table", lambda: read_transient(self.path))

    def vector(self, name):
        return column(self.table, name, self.path)

    def covers(self, start, stop):
        time = self.table["time"]
        if start < time[0]:
            raise WealError(f"transient starts at {ns(time[0])}, after {ns(start)}")
        if stop > time[-1]:
            raise WealError(f"transient ends at {ns(time[-1])}, before {ns(stop)}")

    def sample(self, name, times):
        times = np.asarray(times, dtype=float)
        self.covers(times.min(), times.max())
        return np.interp(times, self.table["time"], self.vector(name))


# front: transient of the whole front end on the driver's pattern

class FrontRun(Run):
    file_name = "front_tran.txt"

    def __init__(self, folder, kit, ui, corner=None):
        super().__init__(folder, kit, ui)
        self.corner = corner
        self.bits = bench.front_bits()

    def run_bits(self, name):
        first, count = bench.front_section(name)
        return np.arange(first, first + count)

    # sampling phase and bit centres

    @property
    def phase(self):
        return self._once("phase", self._find_phase)

    def _find_phase(self):
        indices = self.run_bits("prbs7")
        levels = np.array([self.bits[k] for k in indices])
        openings = []
        for step in range(PHASE_STEPS):
            samples = self.sample(JUNCTION, (indices + step / PHASE_STEPS) * self.ui)
            openings.append(samples[levels == 1].min() - samples[levels == 0].max())
        best = int(np.argmax(openings))
        return best / PHASE_STEPS, float(openings[best])

    def centres(self, indices):
        return (np.asarray(indices, dtype=float) + self.phase[0]) * self.ui

    def at(self, indices):
        return self.sample(JUNCTION, self.centres(indices))

    def settled(self, name):
        bit = int(self.run_bits(name)[-1])
        return float(self.at([bit])[0]), bit

    @property
    def levels(self):
        """High and low settled levels, the high one the lower of the two runs of ones."""
        return self._once("levels", self._levels)

    def _levels(self):
        highs = [(self.settled(name), name) for name in ("ones", "ones_after_zeros")]
        (high, high_bit), high_name = min(highs, key=lambda entry: entry[0][0])
        low, low_bit = self.settled("zeros")
        if high <= low:
            raise WealError(f"the settled high level, {current(high)}, is not above the low level, {current(low)}")
        other = max(level for (level, _), _ in highs)
        return dict(high=high, low=low, imod=high - low, high_name=high_name, high_bit=high_bit, low_bit=low_bit,
                    spread=other - high)

    # figures

    def phase_ui(self):
        phase, opening = self.phase
        note = f"phase_ui opens the PRBS7 eye widest of {PHASE_STEPS} phases, by {current(opening)}"
        if opening <= 0:
            note += ", so the eye is closed at every phase"
        return phase, note

    def imod_ma(self):
        levels = self.levels
        note = (f"imod_ma takes its high level from {levels['high_name']} (pattern bit {levels['high_bit']}), "
                f"the lower of the two runs of ones by {current(levels['spread'])}, and its low level from zeros "
                f"(pattern bit {levels['low_bit']})")
        return levels["imod"] * 1e3, note

    def eye_pct(self):
        indices = self.run_bits("prbs7")
        levels = np.array([self.bits[k] for k in indices])
        samples = self.at(indices)
        ones, zeros = indices[levels == 1], indices[levels == 0]
        lowest = int(np.argmin(samples[levels == 1]))
        highest = int(np.argmax(samples[levels == 0]))
        opening = samples[levels == 1][lowest] - samples[levels == 0][highest]
        note = (f"eye_pct is set by the lowest one at pattern bit {ones[lowest]} "
                f"({ns(self.centres([ones[lowest]])[0])}) and the highest zero at pattern bit {zeros[highest]} "
                f"({ns(self.centres([zeros[highest]])[0])})")
        return opening / self.levels["imod"] * 100, note

    def droop_pct(self):
        imod = self.levels["imod"]
        worst = None
        for name in RUNS:
            indices = self.run_bits(name)
            samples = self.at(indices)
            error = np.abs(samples - samples[-1])
            index = int(np.argmax(error))
            if worst is None or error[index] > worst[0]:
                worst = (float(error[index]), name, index, int(indices[index]))
        error, name, index, bit = worst
        note = (f"droop_pct is set by {name}, bit {index + 1} of {len(self.run_bits(name))} "
                f"(pattern bit {bit}, centre at {ns(self.centres([bit])[0])}), {current(error)} from its last bit")
        return error / imod * 100, note

    def edge_ui(self, kind):
        levels = self.levels
        low, imod = levels["low"], levels["imod"]
        rising = kind == "rise"
        time, values = self.table["time"], self.vector(JUNCTION)

        worst = None
        for name in EDGES[kind]:
            first, _ = bench.front_section(name)
            if self.bits[first] != rising or self.bits[first - 1] == self.bits[first]:
                raise WealError(f"pattern bit {first}, the start of {name}, is no {kind} of the data")
            following = next((k for k in range(first + 1, len(self.bits)) if self.bits[k] != self.bits[first]),
                             len(self.bits))
            start, stop = first * self.ui, following * self.ui
            self.covers(start, stop)
            order = (0.2, 0.8) if rising else (0.8, 0.2)
            found = []
            for share in order:
                level = low + share * imod
                moment = crossing(time, values, level, found[-1] if found else start, stop, rising)
                if moment is None:
                    raise WealError(f"the {kind} into {name} at {ns(start)} does not pass {share:.0%} of imod "
                                    f"({current(level)}) before the next data edge at {ns(stop)}")
                found.append(moment)
            duration = (found[1] - found[0]) / self.ui
            if worst is None or duration > worst[0]:
                worst = (duration, name, start, found)
        duration, name, start, found = worst
        t20, t80 = (found[0], found[1]) if rising else (found[1], found[0])
        note = (f"{kind}_ui is set by the edge into {name} at {ns(start)}, "
                f"20 % at {ns(t20)} and 80 % at {ns(t80)}")
        return duration, note

    @property
    def stress(self):
        return self._once("stress", self._stress)

    def _stress(self):
        ratings = self.kit["ratings"]
        probes = []
        for instance, cell in PROBES:
            devices, vectors = stress.probed_devices(self.folder / "cells.spice", self.folder / "run.sp",
                                                     instance, cell, ratings)
            probes.append((instance, devices, vectors))
        return stress.worst_stress_of(probes, ratings, self.table)

    def stress_pct(self, oxide):
        worst = self.stress[oxide]
        if isinstance(worst, WealError):
            raise worst
        return worst.pct, f"stress_{oxide}_pct is set by {worst.describe()}"

    def droop_pred_pct(self):
        if isinstance(self.corner, WealError):
            raise self.corner
        value = predict.hfd_prediction(self.kit["name"], self.corner, "droop_pct")
        return value, "droop_pred_pct is WEAL's droop at this corner, printed for comparison"


def front_figures(run):
    return (
        ("phase_ui", run.phase_ui),
        ("imod_ma", run.imod_ma),
        ("eye_pct", run.eye_pct),
        ("droop_pct", run.droop_pct),
        ("rise_ui", lambda: run.edge_ui("rise")),
        ("fall_ui", lambda: run.edge_ui("fall")),
        ("stress_thin_pct", lambda: run.stress_pct("thin")),
        ("stress_thick_pct", lambda: run.stress_pct("thick")),
        ("droop_pred_pct", run.droop_pred_pct),
    )


# codes: every P2 bit, S bit and delay tap on its own edge

class CodesRun(Run):
    file_name = "codes_tran.txt"

    def __init__(self, folder, kit, ui):
        super().__init__(folder, kit, ui)
        self.segments = {segment.name: (first, segment) for first, segment in bench.code_segments()}

    def window(self, name):
        """Start and end of the ones of a segment, from its rising to its falling data edge."""
        first, segment = self.segments[name]
        start, stop = (first + segment.rise) * self.ui, (first + segment.fall) * self.ui
        self.covers(start, stop)
        return start, stop

    def peak(self, name):
        start, stop = self.window(name)
        time, values = self.table["time"], self.vector(JUNCTION)
        inside = values[(time >= start) & (time <= stop)]
        ends = np.interp([start, stop], time, values)
        return float(max(inside.max(initial=-np.inf), ends.max()))

    @property
    def reference_step(self):
        return self._once("reference", self._reference_step)

    def _reference_step(self):
        start, _ = self.window("reference")
        step = self.peak("reference") - float(self.sample(JUNCTION, [start])[0])
        if step <= 0:
            raise WealError(f"the reference segment's junction current does not rise after its data edge at {ns(start)}")
        return step

    def group(self, name):
        return self._once(f"group {name}", lambda: self._group(name))

    def added_charge(self, name):
        """Charge that a segment's junction current carries over the reference's, through its ones.

        A bit's capacitors add their charge at the edge, and out hands it to the VCSEL within a
        few tau, so the charge grows with the bit's weight even where the peak of the current
        does not (a primary bit adds to the edge's own peak)."""
        start, stop = self.window("reference")
        begin, end = self.window(name)
        if not math.isclose(end - begin, stop - start):
            raise WealError(f"segment {name} has ones of another length than the reference segment")
        offsets = np.arange(0, stop - start, self.ui / GRID_STEPS_PER_UI)
        time, values = self.table["time"], self.vector(JUNCTION)
        added = np.interp(begin + offsets, time, values) - np.interp(start + offsets, time, values)
        return float(np.sum((added[1:] + added[:-1]) / 2 * np.diff(offsets)))

    def _group(self, name):
        steps = [self.added_charge(f"{name}_b{bit}") for bit in range(GROUP_BITS)]
        unit = sum(steps) / GROUP_UNITS
        least = LEAST_STEP * self.reference_step * self.ui
        if unit <= least:
            raise WealError(f"the {name.upper()} group adds {charge(unit)} per unit, under {charge(least)}, "
                            f"{LEAST_STEP:.0%} of the reference segment's step over a UI")
        return steps, unit

    def ratio(self, name, bit):
        steps, unit = self.group(name)
        note = (f"{name}_b{bit}_ratio: {charge(steps[bit])} over the reference segment's ones, against "
                f"{charge(unit)} per unit from the {name.upper()} group's three bits")
        return steps[bit] / unit, note

    @property
    def tap_times(self):
        return self._once("taps", self._tap_times)

    def _tap_times(self):
        """Time of the half-height point on the leading side of the S group's added current at each
        tap, after the segment's rising edge. The peak of that current is broad, so its time moves
        with the noise of the run, while its leading side is steep."""
        start, stop = self.window("reference")
        offsets = np.arange(0, stop - start, self.ui / GRID_STEPS_PER_UI)
        time, values = self.table["time"], self.vector(JUNCTION)
        reference = np.interp(start + offsets, time, values)

        times = []
        for tap in range(TAPS):
            name = f"tap{tap}"
            begin, end = self.window(name)
            if not math.isclose(end - begin, stop - start):
                raise WealError(f"segment {name} has ones of another length than the reference segment")
            added = np.interp(begin + offsets, time, values) - reference
            top = int(np.argmax(added))
            if added[top] <= LEAST_STEP * self.reference_step:
                raise WealError(f"S at tap {tap} adds at most {current(added[top])} to the reference segment")
            half = added[top] / 2
            before = np.nonzero(added[:top] < half)[0]
            if not before.size:
                raise WealError(f"S at tap {tap} adds over half its peak already at the data edge")
            k = int(before[-1])
            times.append(offsets[k] + (half - added[k]) / (added[k + 1] - added[k]) * (offsets[k + 1] - offsets[k]))
        return times

    def tap_ps(self, tap):
        times = self.tap_times
        note = (f"tap{tap}_ps: S reaches half its added peak {(times[tap]) * 1e12:.4g} ps after the data edge at "
                f"tap {tap}, {times[0] * 1e12:.4g} ps at tap 0")
        return (times[tap] - times[0]) * 1e12, note

    def tap_step_ps(self):
        times = self.tap_times
        steps = [times[tap] - times[tap - 1] for tap in range(1, TAPS)]
        least = int(np.argmin(steps))
        return steps[least] * 1e12, f"tap_step_ps is set by tap {least} to tap {least + 1}"


def codes_figures(run):
    steps = []
    for name in GROUPS:
        for bit in range(GROUP_BITS):
            steps.append((f"{name}_b{bit}_ratio", lambda name=name, bit=bit: run.ratio(name, bit)))
    for tap in range(1, TAPS):
        steps.append((f"tap{tap}_ps", lambda tap=tap: run.tap_ps(tap)))
    steps.append(("tap_step_ps", run.tap_step_ps))
    return tuple(steps)


# command line

def signoff_corner(environ, kit_name="sky130"):
    """The corner of this run as signoff describes it (see kit.from_environment)."""
    return kits.from_environment(kits.load(kit_name), environ)


def unit_interval(kit, environ):
    """The UI of the run: the row's gbps where signoff sets it, else the kit's bit rate."""
    text = environ.get("SIGNOFF_GBPS")
    if text is None:
        return kit["ui"]
    try:
        rate = float(text)
    except ValueError:
        rate = math.nan
    if not math.isfinite(rate) or rate <= 0:
        raise WealError(f"SIGNOFF_GBPS is {text!r}, not a positive number")
    return 1e-9 / rate


def make_run(bench_name, folder, kit, environ):
    ui = unit_interval(kit, environ)
    if bench_name == "codes":
        return CodesRun(folder, kit, ui), codes_figures
    try:
        corner = signoff_corner(environ, kit["name"])
    except WealError as error:
        corner = error
    return FrontRun(folder, kit, ui, corner), front_figures


def evaluate(figures):
    """(name, value, note, problem) of each figure; problem is "fails" or "left out" with value None."""
    for name, work in figures:
        try:
            value = work()
        except predict.NoPrediction as error:
            yield name, None, str(error), "left out" if name in COMPARISON else "fails"
            continue
        except WealError as error:
            yield name, None, str(error), "fails"
            continue
        value, note = value if isinstance(value, tuple) else (value, None)
        if math.isfinite(value):
            yield name, float(value), note, None
        else:
            yield name, None, f"came out as {value}", "fails"


def main(bench_name, kit, folder, environ=None):
    """Prints the figures of one run of a front-end bench and returns the exit code."""
    environ = os.environ if environ is None else environ
    try:
        run, figures = make_run(bench_name, folder, kit, environ)
    except WealError as error:
        print(f"weal.measure: {error}", file=sys.stderr)
        return 2

    return print_figures(evaluate(figures(run)))
