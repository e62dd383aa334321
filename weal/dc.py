"""Figures of the driver's dc bench: bias and modulation currents and the steps between codes."""

import sys
from pathlib import Path

import numpy as np

from weal.errors import WealError
from weal.measure import Memo, column, print_figures, read_table

BITS = 3
FULL_CODE = 2 ** BITS - 1
CODE_PINS = tuple(f"{group}_{bit}" for group in ("mod", "bias") for bit in range(BITS))

FILES = {"bias": "dc_bias.txt", "mod": "dc_mod.txt"}
# the bench's first point writes v(mismatch), 1 V in a mismatch sample and 0 in a corner run
FLAG_FILE = "dc_run.txt"
FLAG = "v(mismatch)"

SUPPLY = "v(vddl)"
LOAD = "i(vload)"
# the data input and the input buffer's two outputs inside the driver
DATA = ("din", "xdrv.d", "xdrv.db")
OP_VECTORS = (SUPPLY, *(f"v({net})" for net in DATA), *(f"v({pin})" for pin in CODE_PINS), LOAD)

# a logic pin must sit within this share of VDDL from a rail
RAIL_SHARE = 0.1


# operating points

def logic_level(voltage, supply, name, where):
    if abs(voltage) <= RAIL_SHARE * supply:
        return 0
    if abs(voltage - supply) <= RAIL_SHARE * supply:
        return 1
    raise WealError(f"{where}: {name} is {voltage:.4g} V, at neither rail of VDDL {supply:.4g} V")


def decode(table, path):
    """{(mod, bias, data): load current} of every row of an operating-point file."""
    # Each row's codes come from its pin voltages, not from its place in the file, so a point that
    # is written twice or left out fails instead of shifting every code after it.
    supplies = column(table, SUPPLY, path)
    currents = column(table, LOAD, path)
    pins = {pin: column(table, f"v({pin})", path) for pin in (*DATA, *CODE_PINS)}
    points = {}
    for row, supply in enumerate(supplies):
        where = f"{path.name} row {row + 1}"
        if not supply > 0:
            raise WealError(f"{where}: VDDL is {supply:.4g} V")
        levels = {pin: logic_level(values[row], supply, f"v({pin})", where) for pin, values in pins.items()}
        data, d, db = (levels[net] for net in DATA)
        if d == db:
            raise WealError(f"{where}: d and db are both {describe(d)}")
        if d != data:
            raise WealError(f"{where}: d is {describe(d)} with din {describe(data)}")
        mod = sum(levels[f"mod_{bit}"] << bit for bit in range(BITS))
        bias = sum(levels[f"bias_{bit}"] << bit for bit in range(BITS))
        key = (mod, bias, data)
        if key in points:
            raise WealError(f"{where}: mod {mod}, bias {bias}, data {describe(data)} is written twice")
        points[key] = float(currents[row])
    return points


def describe(data):
    return "high" if data else "low"


def steps(currents):
    """(least, its code, greatest, its code) of I(k) - I(k - 1) over k = 1 .. 7."""
    differences = [(currents[code] - currents[code - 1], code) for code in range(1, FULL_CODE + 1)]
    least = min(differences)
    greatest = max(differences)
    return least[0], least[1], greatest[0], greatest[1]


class DcRun(Memo):
    def __init__(self, folder):
        self.folder = Path(folder)

    def points(self, sweep):
        return self._once(sweep, lambda: self._read(sweep))

    def _read(self, sweep):
        path = self.folder / FILES[sweep]
        return decode(read_table(path), path)

    def sample(self):
        """Whether the run is a mismatch sample, which holds the points of ibias and imod alone."""
        path = self.folder / FLAG_FILE
        values = column(read_table(path), FLAG, path)
        if len(values) != 1:
            raise WealError(f"{path.name} holds {len(values)} rows, not one")
        flag = float(values[0])
        if abs(flag) < 1e-3:
            return False
        if abs(flag - 1) < 1e-3:
            return True
        raise WealError(f"{path.name}: {FLAG} is {flag:.4g} V, neither 0 nor 1")

    def sweep_current(self, sweep, code, data):
        """Load current at one code of a sweep, the other code held as the file holds it."""
        points = self.points(sweep)
        held = self.held(sweep)
        key = (FULL_CODE, code, data) if sweep == "bias" else (code, held, data)
        if key not in points:
            name = f"bias {code}" if sweep == "bias" else f"mod {code}"
            raise WealError(f"{FILES[sweep]} has no point at {name} with data {describe(data)}")
        return points[key]

    def held(self, sweep):
        """The code that a sweep holds still: mod 7 for the bias sweep, the bias setting for the mod sweep."""
        points = self.points(sweep)
        if sweep == "bias":
            others = {mod for mod, _, _ in points}
            if others != {FULL_CODE}:
                raise WealError(f"{FILES[sweep]} holds mod {sorted(others)}, not only {FULL_CODE}")
            return FULL_CODE
        others = {bias for _, bias, _ in points}
        if len(others) != 1:
            raise WealError(f"{FILES[sweep]} holds bias {sorted(others)}, not one setting")
        return others.pop()

    def curve(self, sweep, data):
        return [self.sweep_current(sweep, code, data) for code in range(FULL_CODE + 1)]

    # figures

    def ibias_ma(self):
        bias = self.held("mod")
        return self.sweep_current("mod", FULL_CODE, 0) * 1e3, f"ibias_ma and imod_ma at bias {bias}, mod {FULL_CODE}"

    def imod(self):
        imod = self.sweep_current("mod", FULL_CODE, 1) - self.sweep_current("mod", FULL_CODE, 0)
        if not imod > 0:
            raise WealError(f"data high gives {imod * 1e3:.4g} mA over data low at mod {FULL_CODE}")
        return imod

    def imod_ma(self):
        return self.imod() * 1e3

    def bias_steps(self):
        return steps(self.curve("bias", 0))

    def bias_step_min_ma(self):
        least, code, _, _ = self.bias_steps()
        return least * 1e3, f"bias_step_min_ma is set by bias {code - 1} to {code}"

    def bias_step_max_ma(self):
        _, _, greatest, code = self.bias_steps()
        return greatest * 1e3, f"bias_step_max_ma is set by bias {code - 1} to {code}"

    def mod_steps(self):
        slice_current = self.imod() / FULL_CODE
        least, low_code, greatest, high_code = steps(self.curve("mod", 1))
        return least / slice_current, low_code, greatest / slice_current, high_code

    def mod_step_min_ratio(self):
        least, code, _, _ = self.mod_steps()
        return least, f"mod_step_min_ratio is set by mod {code - 1} to {code}"

    def mod_step_max_ratio(self):
        _, _, greatest, code = self.mod_steps()
        return greatest, f"mod_step_max_ratio is set by mod {code - 1} to {code}"


def dc_figures(run):
    return (
        ("ibias_ma", run.ibias_ma),
        ("imod_ma", run.imod_ma),
        ("bias_step_min_ma", run.bias_step_min_ma),
        ("bias_step_max_ma", run.bias_step_max_ma),
        ("mod_step_min_ratio", run.mod_step_min_ratio),
        ("mod_step_max_ratio", run.mod_step_max_ratio),
    )


def evaluate(figures):
    """(name, value, note, problem) of each figure; problem is "fails" with value None."""
    for name, work in figures:
        try:
            value = work()
        except WealError as error:
            yield name, None, str(error), "fails"
            continue
        value, note = value if isinstance(value, tuple) else (value, None)
        if np.isfinite(value):
            yield name, float(value), note, None
        else:
            yield name, None, f"came out as {value}", "fails"


def main(folder):
    run = DcRun(folder)
    try:
        sample = run.sample()
    except WealError as error:
        print(f"weal.measure: {error}", file=sys.stderr)
        return 1
    figures = dc_figures(run)
    if sample:
        if (run.folder / FILES["bias"]).exists():
            print(f"weal.measure: a mismatch sample wrote {FILES['bias']}", file=sys.stderr)
            return 1
        figures = figures[:2]
    return print_figures(evaluate(figures))
