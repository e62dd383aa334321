"""Figures of the driver's transients (tran, tran_low and codes), the post scripts of their signoff runs.

Each deck writes one file in its run folder by wrdata with wr_singlescale and wr_vecnames set, so
the first line names the vectors. The scale comes first, the other vectors in any order.

| Bench | File | Vectors |
|---|---|---|
| tran, tran_low | tran.txt | time, i(v.xload.vlight), i(vload), v(load), i(vvddl), i(vvddh), v(vddl), v(vddh), and the vector of every net that a device of xdrv (ldd_sky130) touches: v(NODE) for a port on bench node NODE, v(xdrv.NET) for a net of the top cell and v(xdrv.CALL.NET) for a net inside one of its calls, v(xdrv.d), v(xdrv.db) and v(xdrv.g1) among them |
| codes | codes_tran.txt | time, i(v.xload.vlight) |

The transients run bench.front_bits() and the codes deck bench.code_bits(), bit k starting at
k UI, and the codes change as bench.code_levels() gives them. vload is the ammeter in series with
the VCSEL model, whose input is load.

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
from weal.measure import Memo, column, gate_steps, print_figures, read_transient

PHASE_STEPS = 50
JUNCTION = bench.JUNCTION
PROBES = (("xdrv", "ldd_sky130"),)
DATA = "v(xdrv.d)"
DATA_BAR = "v(xdrv.db)"
GATE = "v(xdrv.g1)"
SUPPLY_L = "v(vddl)"
SUPPLIES = (("v(vddl)", "i(vvddl)"), ("v(vddh)", "i(vvddh)"))
LOAD_V = "v(load)"
LOAD_I = "i(vload)"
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

# A window may reach the transient's last point, which ngspice sets at the deck's stop time, within
# the rounding of the printed number.
SLACK = 1e-15

# figures printed for comparison only, which a corner without a prediction leaves out
COMPARISON = ("droop_pred_pct",)


# waveforms

def crossings(time, values, level, start, stop, upward):
    """Every time in [start, stop] where values pass through level in the given direction, in order."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    if upward:
        hits = np.nonzero((levels[:-1] < level) & (levels[1:] >= level))[0]
    else:
        hits = np.nonzero((levels[:-1] > level) & (levels[1:] <= level))[0]
    return [float(times[k] + (level - levels[k]) / (levels[k + 1] - levels[k]) * (times[k + 1] - times[k]))
            for k in hits]


def crossing(time, values, level, start, stop, upward):
    """First time in [start, stop] where values pass through level in the given direction, or None."""
    found = crossings(time, values, level, start, stop, upward)
    return found[0] if found else None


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
        if start < time[0] - SLACK:
            raise WealError(f"transient starts at {ns(time[0])}, after {ns(start)}")
        if stop > time[-1] + SLACK:
            raise WealError(f"transient ends at {ns(time[-1])}, before {ns(stop)}")

    def sample(self, name, times):
        times = np.asarray(times, dtype=float)
        self.covers(times.min(), times.max())
        return np.interp(times, self.table["time"], self.vector(name))


# tran and tran_low: the driver's transient on its pattern

class TranRun(Run):
    file_name = bench.TRAN_FILE

    def __init__(self, folder, kit, ui, corner=None, mod=bench.TRAN_MOD["tran"]):
        super().__init__(folder, kit, ui)
        self.corner = corner
        self.mod = mod
        self.bits = bench.front_bits()

    def run_bits(self, name):
        first, count = bench.front_section(name)
        return np.arange(first, first + count)

    # sampling phase and bit centres

    @property
    def phase(self):
        return self._once("phase", self._find_phase)

    def _find_phase(self):
        """The phase of the widest PRBS7 eye, among PHASE_STEPS phases over the UI that starts where
        d first switches after a data edge. The input buffer delays the driver by up to a UI or so,
        and a kick on out as d switches would otherwise open a false eye right after the next edge."""
        indices = self.run_bits("prbs7")
        levels = np.array([self.bits[k] for k in indices])
        lead = self.buffer_lead()
        first = math.ceil(lead * PHASE_STEPS - 1e-9)
        openings = []
        for step in range(first, first + PHASE_STEPS):
            samples = self.sample(JUNCTION, (indices + step / PHASE_STEPS) * self.ui)
            openings.append(samples[levels == 1].min() - samples[levels == 0].max())
        best = int(np.argmax(openings))
        return (first + best) / PHASE_STEPS, float(openings[best]), lead

    def buffer_lead(self):
        """Least time from a data edge to d's mid-VDDL crossing, in UI."""
        return min(moment - bit * self.ui
                   for (moment, _), (bit, _) in zip(self.switching(DATA), self.data_edges())) / self.ui

    def centres(self, indices):
        return (np.asarray(indices, dtype=float) + self.phase[0]) * self.ui

    def at(self, indices, name=JUNCTION):
        return self.sample(name, self.centres(indices))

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

    def prbs7_window(self):
        first, count = bench.front_section("prbs7")
        start, stop = first * self.ui, (first + count) * self.ui
        self.covers(start, stop)
        return start, stop

    # figures of the junction current

    def phase_ui(self):
        phase, opening, lead = self.phase
        note = (f"phase_ui opens the PRBS7 eye widest of {PHASE_STEPS} phases from {lead:.4g} UI, where d first "
                f"switches after a data edge, by {current(opening)}")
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
            start, stop = first * self.ui, self.next_edge(first) * self.ui
            self.covers(start, stop)
            order = (0.2, 0.8) if rising else (0.8, 0.2)
            found = []
            for share in order:
                level = low + share * imod
                moment = crossing(time, values, level, found[-1] if found else start, stop, rising)
                if moment is None:
                    # An edge that never gets there is read as the whole run to the next data edge,
                    # which is at least a UI, so the row fails and the run's other figures still count.
                    duration = (stop - start) / self.ui
                    note = (f"{kind}_ui: the {kind} into {name} at {ns(start)} does not pass {share:.0%} of imod "
                            f"({current(level)}) before the next data edge at {ns(stop)}, so it reads the "
                            f"whole run")
                    break
                found.append(moment)
            else:
                duration = (found[1] - found[0]) / self.ui
                t20, t80 = (found[0], found[1]) if rising else (found[1], found[0])
                note = (f"{kind}_ui is set by the edge into {name} at {ns(start)}, "
                        f"20 % at {ns(t20)} and 80 % at {ns(t80)}")
            if worst is None or duration > worst[0]:
                worst = (duration, note)
        return worst

    def next_edge(self, bit):
        """The next bit after bit where the data changes, or the end of the pattern."""
        return next((k for k in range(bit + 1, len(self.bits)) if self.bits[k] != self.bits[bit]), len(self.bits))

    # figures of the input buffer

    def data_edges(self):
        """(bit, rising) of every data edge of the pattern."""
        return [(bit, self.bits[bit] == 1) for bit in range(1, len(self.bits)) if self.bits[bit] != self.bits[bit - 1]]

    def switching(self, name):
        """(time, rising) of every mid-VDDL crossing of a buffer output, one for each data edge and in
        its order: rising with the data for d, against it for db. They are matched by order rather than
        by a window after each data edge, so the buffer's delay may be any number of UI."""
        return self._once(f"switching {name}", lambda: self._switching(name))

    def _switching(self, name):
        self.covers(0, len(self.bits) * self.ui)
        time = self.table["time"]
        rail = self.vector(SUPPLY_L)
        if not np.all(rail > 0):
            raise WealError(f"{SUPPLY_L} is {rail.min():.4g} V at {ns(time[np.argmin(rail)])}, not positive")
        offset = self.vector(name) - rail / 2
        above = offset >= 0
        found = []
        for k in np.nonzero(above[:-1] != above[1:])[0]:
            moment = time[k] + offset[k] / (offset[k] - offset[k + 1]) * (time[k + 1] - time[k])
            found.append((float(moment), bool(above[k + 1])))

        edges = self.data_edges()
        if len(found) != len(edges):
            raise WealError(f"{name} crosses mid-VDDL {len(found)} times, against {len(edges)} data edges")
        follows = name == DATA
        for (moment, rising), (bit, data_rising) in zip(found, edges):
            if rising != (data_rising == follows):
                raise WealError(f"{name} {'rises' if rising else 'falls'} through mid-VDDL at {ns(moment)}, where the "
                                f"data edge of pattern bit {bit} asks the opposite")
            if moment < bit * self.ui:
                raise WealError(f"{name} crosses mid-VDDL at {ns(moment)}, before the data edge of pattern bit {bit} "
                                f"at {ns(bit * self.ui)}")
        return found

    def rail(self, moment):
        """VDDL at a moment of the run."""
        return float(self.sample(SUPPLY_L, [moment])[0])

    def buffer_edge_ui(self):
        time, values = self.table["time"], self.vector(DATA)
        switching = self.switching(DATA)
        edges = self.data_edges()
        worst = None
        for index, ((middle, rising), (bit, _)) in enumerate(zip(switching, edges)):
            before = switching[index - 1][0] if index else time[0]
            after = switching[index + 1][0] if index + 1 < len(switching) else time[-1]
            rail = self.rail(middle)
            sense = "rise" if rising else "fall"
            first, second = (0.1, 0.9) if rising else (0.9, 0.1)
            leading = crossings(time, values, first * rail, before, middle, rising)
            trailing = crossing(time, values, second * rail, middle, after, rising)
            if not leading or trailing is None:
                share = first if not leading else second
                raise WealError(f"{DATA} does not {sense} through {share:.0%} of VDDL ({share * rail:.4g} V) at the "
                                f"data edge of pattern bit {bit}, around its mid-VDDL crossing at {ns(middle)}")
            duration = (trailing - leading[-1]) / self.ui
            if worst is None or duration > worst[0]:
                worst = (duration, bit, rising, leading[-1], trailing)
        duration, bit, rising, leading, trailing = worst
        t10, t90 = (leading, trailing) if rising else (trailing, leading)
        delays = [middle - (bit + bench.EDGE_UI / 2) * self.ui for (middle, _), (bit, _) in zip(switching, edges)]
        note = (f"buffer_edge_ui is set by the {'rising' if rising else 'falling'} edge of pattern bit {bit}, "
                f"10 % at {ns(t10)} and 90 % at {ns(t90)}; d follows din's mid-VDDL crossing by "
                f"{min(delays) / self.ui:.4g} to {max(delays) / self.ui:.4g} UI")
        return duration, note

    def buffer_skew_ui(self):
        worst = None
        for (at_true, _), (at_complement, _), (bit, _) in zip(self.switching(DATA), self.switching(DATA_BAR),
                                                                self.data_edges()):
            skew = abs(at_true - at_complement) / self.ui
            if worst is None or skew > worst[0]:
                worst = (skew, bit, at_true, at_complement)
        skew, bit, at_true, at_complement = worst
        first, second = (DATA, DATA_BAR) if at_true <= at_complement else (DATA_BAR, DATA)
        note = (f"buffer_skew_ui is set by the data edge of pattern bit {bit}, where {first} crosses mid-VDDL "
                f"first, at {ns(min(at_true, at_complement))}, and {second} at {ns(max(at_true, at_complement))}")
        return skew, note

    # device stress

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

    # energy

    def energy_pj(self):
        start, stop = self.prbs7_window()
        supplies = sum(average(self.table["time"], -self.vector(level) * self.vector(source), start, stop)
                       for level, source in SUPPLIES)
        load = average(self.table["time"], self.vector(LOAD_V) * self.vector(LOAD_I), start, stop)
        if not supplies > load:
            raise WealError(f"the supplies deliver {supplies * 1e3:.4g} mW over the PRBS7 period, no more than the "
                            f"{load * 1e3:.4g} mW into the VCSEL model")
        note = (f"energy_pj: {supplies * 1e3:.4g} mW from VDDL and VDDH less {load * 1e3:.4g} mW into the VCSEL "
                f"model, over the PRBS7 period from {ns(start)} to {ns(stop)}")
        return (supplies - load) * self.ui * 1e12, note

    # against WEAL's predictions

    def prediction(self, work):
        if isinstance(self.corner, WealError):
            raise self.corner
        try:
            return work()
        except predict.NoPrediction as error:
            raise WealError(str(error)) from None

    def imod_err_pct(self):
        predicted = predict.imod_ma(self.kit["name"], self.mod)
        measured = self.levels["imod"] * 1e3
        error = measured / predicted - 1
        side = "above" if error >= 0 else "below"
        note = (f"imod_err_pct: {measured:.4g} mA is {abs(error) * 100:.3g} % {side} WEAL's {predicted:.4g} mA "
                f"at mod {self.mod}")
        return abs(error) * 100, note

    def gate_err_pct(self):
        predicted = self.prediction(lambda: predict.slice_targets(self.kit["name"], self.corner)["gate_swing_v"])
        if not predicted > 0:
            raise WealError(f"WEAL's gate swing at this corner is {predicted:g} V, not positive")
        off_step, on_step, _ = gate_steps(lambda indices: self.sample(GATE, self.switched_centres(indices)),
                                          self.run_bits)
        swing = (off_step + on_step) / 2
        note = (f"gate_err_pct: {GATE} steps {off_step:.4g} V off and {on_step:.4g} V on, "
                f"{swing:.4g} V against WEAL's {predicted:.4g} V")
        return abs(swing / predicted - 1) * 100, note

    def switched_centres(self, indices):
        """Centres of bits as d switches them: half a UI after d's mid-VDDL crossing at the data edge
        that starts the bit's run, and a whole number of UI on. The gate follows d at once, while the
        junction current, and with it the sampling phase, comes later still."""
        starts = {bit: moment for (moment, _), (bit, _) in zip(self.switching(DATA), self.data_edges())}
        centres = []
        for index in indices:
            start = max((bit for bit in starts if bit <= index), default=None)
            if start is None:
                raise WealError(f"d does not switch before pattern bit {index}")
            centres.append(starts[start] + (index - start + 0.5) * self.ui)
        return centres

    def droop_pred_pct(self):
        if isinstance(self.corner, WealError):
            raise self.corner
        value = predict.hfd_prediction(self.kit["name"], self.corner, "droop_pct")
        return value, "droop_pred_pct is WEAL's droop at this corner, printed for comparison"


def average(time, values, start, stop):
    """Mean of a waveform from start to stop, by the trapezoidal rule with interpolated ends."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(times)) / (stop - start))


def tran_figures(run):
    return (
        ("phase_ui", run.phase_ui),
        ("imod_ma", run.imod_ma),
        ("eye_pct", run.eye_pct),
        ("droop_pct", run.droop_pct),
        ("rise_ui", lambda: run.edge_ui("rise")),
        ("fall_ui", lambda: run.edge_ui("fall")),
        ("stress_thin_pct", lambda: run.stress_pct("thin")),
        ("stress_thick_pct", lambda: run.stress_pct("thick")),
        ("energy_pj", run.energy_pj),
        ("imod_err_pct", run.imod_err_pct),
        ("gate_err_pct", run.gate_err_pct),
        ("buffer_edge_ui", run.buffer_edge_ui),
        ("buffer_skew_ui", run.buffer_skew_ui),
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
    if bench_name in bench.TRAN_MOD:
        return TranRun(folder, kit, ui, corner, bench.TRAN_MOD[bench_name]), tran_figures
    raise WealError(f"no bench {bench_name} in weal.front")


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
