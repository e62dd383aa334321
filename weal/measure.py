"""Post scripts of the benches: the LFD slice's figures here, the others in weal.front, weal.dc and weal.ac."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from weal import bench, stress
from weal import kit as kits
from weal.errors import WealError

PHASE_STEPS = 50
CELL = "ldd_lfd_slice"
INSTANCE = "xdut"

OUT = "i(vdut_out)"
VDDH_IN = "i(vdut_vddh)"
OFF_OUT = "i(voff_out)"
GATE = "v(xdut.g)"
OFF_GATE = "v(xoff.g)"
# The disabled slice is the same cell on the same out and vddh, so its port current is the
# displacement current of the drain capacitance while out slews. Taking it off the probed
# slice's port current leaves the probed slice's channel current.
CHANNEL = "channel"


# inputs

def load_kit(name):
    kit = kits.load(name)
    rate = kit.get("bit_rate_gbps")
    if not isinstance(rate, (int, float)) or not rate > 0:
        raise WealError(f"{kit['path']} has no positive bit_rate_gbps")
    return {"name": name, "ui": 1e-9 / rate, "ratings": stress.ratings_from_kit(kit, str(kit["path"]))}


def read_table(path, scale=None):
    """Columns of an ngspice wrdata file (with wr_vecnames) by lower-cased vector name."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WealError(f"can't read {path}: {error}") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise WealError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if scale is not None and names[0] != scale:
        raise WealError(f"{path}: first column is {names[0]}, expected {scale}")
    if len(set(names)) != len(names):
        raise WealError(f"{path}: header repeats a vector name")

    # numpy reads a large file several times faster; anything it can't read, or reads with a
    # value that is not finite, goes through the checks below for the line and the reason
    try:
        values = np.loadtxt(lines[1:], comments=None, ndmin=2)
        if values.shape == (len(lines) - 1, len(names)) and np.all(np.isfinite(values)):
            return {name: values[:, index] for index, name in enumerate(names)}
    except ValueError:
        pass

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise WealError(f"{path}:{number}: {len(fields)} fields under a header of {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WealError(f"{path}:{number}: unreadable number in {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WealError(f"{path}:{number}: value that is not finite")
        rows.append(row)
    if not rows:
        raise WealError(f"{path} has a header and no data")

    values = np.array(rows)
    return {name: values[:, index] for index, name in enumerate(names)}


def column(table, name, path):
    if name not in table:
        raise WealError(f"{path.name} has no column {name}")
    return table[name]


def read_transient(path):
    table = read_table(path, scale="time")
    time = table["time"]
    if np.any(np.diff(time) < 0):
        raise WealError(f"{path}: time runs backwards")
    return table


def read_op(path):
    table = read_table(path)
    if len(table[next(iter(table))]) != 1:
        raise WealError(f"{path}: expected one operating point row")
    return {name: float(values[0]) for name, values in table.items()}


# measurement

class Memo:
    """Work done once per key. A WealError is kept and raised again at every later call."""

    def _once(self, key, work):
        memo = self.__dict__.setdefault("_memo", {})
        if key not in memo:
            try:
                memo[key] = (True, work())
            except WealError as error:
                memo[key] = (False, error)
        done, value = memo[key]
        if not done:
            raise value
        return value


def gate_steps(at, run_bits):
    """Off step, on step and drift of a slice gate over the runs of a pattern, from its levels at the
    centres of the last of the ones, the first and last of the zeros and the first of the ones after
    them. at(indices) gives the gate at those bits' centres and run_bits(name) a run's bits."""
    ones_last = run_bits("ones")[-1]
    zeros = run_bits("zeros")
    again_first = run_bits("ones_after_zeros")[0]
    gate = at([ones_last, zeros[0], zeros[-1], again_first])
    off_step = gate[1] - gate[0]
    on_step = gate[2] - gate[3]
    drift = gate[2] - gate[1]
    return float(off_step), float(on_step), float(drift)


class SliceRun(Memo):
    """One run folder of the slice bench. Each input is read once, and a failure to read it is kept."""

    def __init__(self, folder, kit, targets=None, vddh=None):
        self.folder = Path(folder)
        self.kit = kit
        self.ui = kit["ui"]
        self.targets = targets
        self.vddh = vddh
        self.bits = bench.slice_bits()

    @property
    def tran_path(self):
        return self.folder / "slice_tran.txt"

    @property
    def tran(self):
        return self._once("tran", lambda: read_transient(self.tran_path))

    def vector(self, name):
        if name == CHANNEL:
            return self.vector(OUT) - self.vector(OFF_OUT)
        return column(self.tran, name, self.tran_path)

    def sample(self, name, times):
        time = self.tran["time"]
        times = np.asarray(times, dtype=float)
        late = times[times > time[-1]]
        early = times[times < time[0]]
        if late.size:
            raise WealError(f"transient ends at {time[-1] * 1e9:.4g} ns, before the bit centre at "
                            f"{late.max() * 1e9:.4g} ns")
        if early.size:
            raise WealError(f"transient starts at {time[0] * 1e9:.4g} ns, after the bit centre at "
                            f"{early.min() * 1e9:.4g} ns")
        return np.interp(times, time, self.vector(name))

    def design(self, key):
        if isinstance(self.targets, WealError):
            raise self.targets
        if not self.targets or key not in self.targets:
            raise WealError(f"no design value {key} from weal.predict")
        value = self.targets[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise WealError(f"design value {key} is {value!r}, not a positive number")
        return float(value)

    # sampling phase

    @property
    def phase(self):
        return self._once("phase", self._find_phase)

    def _find_phase(self):
        first, count = bench.section("toggle")
        indices = np.arange(first, first + count)
        levels = np.array([self.bits[k] for k in indices])

        openings = []
        for step in range(PHASE_STEPS):
            current = self.sample(CHANNEL, (indices + step / PHASE_STEPS) * self.ui)
            openings.append(current[levels == 1].min() - current[levels == 0].max())
        best = int(np.argmax(openings))
        if openings[best] <= 0:
            raise WealError(f"no eye on the toggle section (largest opening {openings[best] * 1e6:.4g} uA)")
        return best / PHASE_STEPS

    def centres(self, indices):
        return (np.asarray(indices, dtype=float) + self.phase) * self.ui

    def at(self, name, indices):
        return self.sample(name, self.centres(indices))

    def run_bits(self, name):
        first, count = bench.section(name)
        return np.arange(first, first + count)

    def settled(self, name):
        return float(self.at(CHANNEL, [self.run_bits(name)[-1]])[0])

    # figures

    def on_levels(self):
        return [self.settled("ones"), self.settled("ones_after_zeros")]

    def ion_ma(self):
        return min(self.on_levels()) * 1e3

    def ion_err_pct(self):
        design = self.design("ion_ma") * 1e-3
        return max(abs(level / design - 1) for level in self.on_levels()) * 100

    def ioff_ua(self):
        # Read on the probed slice's own port current, not on the replica difference, because a leak
        # of the cell (an output unit stuck on, say) flows in the disabled slice too and would cancel.
        # By the last of the 32 zeros out has been flat for 31 UI, dozens of its time constants, so
        # the drain capacitance carries no displacement current and the replica is not needed.
        return abs(float(self.at(OUT, [self.run_bits("zeros")[-1]])[0])) * 1e6

    def first_bit(self):
        swing = self.settled("ones") - self.settled("zeros")
        if swing <= 0:
            raise WealError(f"settled on level is not above the off level (swing {swing * 1e6:.4g} uA)")

        worst = None
        for name in ("ones", "zeros", "ones_after_zeros"):
            indices = self.run_bits(name)
            levels = self.at(CHANNEL, indices)
            error = np.abs(levels - levels[-1])
            index = int(np.argmax(error))
            if worst is None or error[index] > worst[0]:
                worst = (float(error[index]), name, index, int(indices[index]))
        error, name, index, bit = worst
        note = (f"first_bit_pct is set by {name}, bit {index + 1} of {len(self.run_bits(name))} "
                f"(pattern bit {bit}, centre at {self.centres([bit])[0] * 1e9:.4g} ns), "
                f"{error * 1e6:.4g} uA from its settled level")
        return error / swing * 100, note

    def gate_steps(self):
        return gate_steps(lambda indices: self.at(GATE, indices), self.run_bits)

    def gate_swing_v(self):
        off_step, on_step, _ = self.gate_steps()
        return (off_step + on_step) / 2

    def gate_err_pct(self):
        return abs(self.gate_swing_v() / self.design("gate_swing_v") - 1) * 100

    def gate_drift_mv(self):
        return self.gate_steps()[2] * 1e3

    def gate_over_vddh_mv(self):
        if self.vddh is None:
            raise WealError("SIGNOFF_VDDH is missing or not a number")
        return (float(np.max(self.vector(GATE))) - self.vddh) * 1e3

    def tail_shift_pct(self):
        tails = []
        for name in ("slice_tail_min.txt", "slice_tail_nom.txt"):
            path = self.folder / name
            point = read_op(path)
            tails.append(column(point, VDDH_IN, path) - column(point, OUT, path))
        low, nominal = tails
        if nominal <= 0:
            raise WealError(f"tail current at nominal VDDL is {nominal * 1e6:.4g} uA, not positive")
        return abs(low / nominal - 1) * 100

    def disabled_margin_mv(self):
        """Least distance of the disabled slice's gate past the mirror's turn-off point VDDH - V_th."""
        if self.vddh is None:
            raise WealError("SIGNOFF_VDDH is missing or not a number")
        turn_off = self.vddh - self.design("vth_v")
        return (float(np.min(self.vector(OFF_GATE))) - turn_off) * 1e3

    def disabled_gate_mv(self):
        gate = self.vector(OFF_GATE)
        return float(gate.max() - gate.min()) * 1e3

    # device stress

    @property
    def stress(self):
        return self._once("stress", self._stress)

    def _stress(self):
        ratings = self.kit["ratings"]
        ports, devices = stress.read_subckt(self.folder / "cells.spice", CELL, ratings)
        nodes = stress.read_instance(self.folder / "run.sp", INSTANCE, CELL)
        vectors = stress.net_vectors(ports, nodes, INSTANCE)
        return stress.worst_stress(devices, ratings, vectors, INSTANCE, self.tran)

    def stress_pct(self, oxide):
        worst = self.stress[oxide]
        if isinstance(worst, WealError):
            raise worst
        return worst.pct, f"stress_{oxide}_pct is set by {worst.describe()}"


def slice_figures(run):
    """Yields (name, value, note) for each figure, with value None and the reason as note on a failure."""
    steps = (
        ("phase_ui", lambda: run.phase),
        ("ion_ma", run.ion_ma),
        ("ion_err_pct", run.ion_err_pct),
        ("ioff_ua", run.ioff_ua),
        ("first_bit_pct", run.first_bit),
        ("gate_swing_v", run.gate_swing_v),
        ("gate_err_pct", run.gate_err_pct),
        ("gate_drift_mv", run.gate_drift_mv),
        ("gate_over_vddh_mv", run.gate_over_vddh_mv),
        ("tail_shift_pct", run.tail_shift_pct),
        ("disabled_margin_mv", run.disabled_margin_mv),
        ("disabled_gate_mv", run.disabled_gate_mv),
        ("stress_thick_pct", lambda: run.stress_pct("thick")),
        ("stress_thin_pct", lambda: run.stress_pct("thin")),
    )
    for name, work in steps:
        try:
            value = work()
        except WealError as error:
            yield name, None, str(error)
            continue
        note = None
        if isinstance(value, tuple):
            value, note = value
        if math.isfinite(value):
            yield name, float(value), note
        else:
            yield name, None, f"came out as {value}"


# command line

def load_targets(kit, corner):
    from weal.predict import slice_targets

    return slice_targets(kit, corner)


def signoff_corner(kit_name):
    """The corner of this run, from its conditions as signoff sets them."""
    return kits.from_environment(kits.load(kit_name))


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        return None


def main(argv=None, targets=None):
    parser = argparse.ArgumentParser(prog="python3 -m weal.measure")
    parser.add_argument("bench", choices=["slice", "tran", "tran_low", "codes", "dc", "ac"])
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("weal.measure: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        kit = load_kit(args.kit)
    except WealError as error:
        print(f"weal.measure: {error}", file=sys.stderr)
        return 2
    if args.bench == "dc":
        from weal import dc

        return dc.main(folder)
    if args.bench == "ac":
        from weal import ac

        return ac.main(kit, folder)
    if args.bench != "slice":
        from weal import front

        return front.main(args.bench, kit, folder)

    # The predictions come from weal.predict, so a missing or failing predictor
    # fails the figures that need them and leaves the rest to be printed.
    if targets is None:
        try:
            corner = signoff_corner(args.kit)
            targets = load_targets(args.kit, corner)
            print(f"predictions at {corner.describe()}")
        except WealError as error:
            targets = error
        except Exception as error:
            targets = WealError(f"weal.predict.slice_targets failed: {type(error).__name__}: {error}")

    run = SliceRun(folder, kit, targets, environment_number("SIGNOFF_VDDH"))
    results = ((name, value, note, "fails" if value is None else None)
               for name, value, note in slice_figures(run))
    return print_figures(results)


def print_figures(results):
    """Prints each figure that came out and returns the exit code.

    results yields (name, value, note, problem); problem "fails" fails the run, any other
    problem leaves the figure out with a remark.
    """
    reasons, remarks = [], []
    try:
        for name, value, note, problem in results:
            if problem == "fails":
                reasons.append(f"{name} ({note})")
            elif problem:
                remarks.append(f"{name} ({note})")
            else:
                print(f"{name} = {value:.6g}")
                if note:
                    print(note)
    except Exception as error:
        reasons.append(f"crashed with {type(error).__name__}: {error}")
    sys.stdout.flush()

    if remarks:
        print("weal.measure: not printed, for comparison only: " + ", ".join(remarks), file=sys.stderr)
    if reasons:
        print("weal.measure: not computed: " + ", ".join(reasons), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
