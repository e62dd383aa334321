"""Figures of the driver's ac bench: the output cutoff and its error against WEAL's prediction.

The deck holds the data high, injects an AC current at out through the 0 V source vinj and
writes ac.txt by wrdata with wr_singlescale and wr_vecnames: frequency, then real() and imag() of
i(v.xload.vlight) and i(vinj), since wrdata gives both columns of a complex vector one name.
"""

import math
import os
from pathlib import Path

import numpy as np

from weal import kit as kits
from weal import predict
from weal.errors import WealError
from weal.measure import Memo, column, print_figures, read_table

FILE = "ac.txt"
JUNCTION = "i(v.xload.vlight)"
INJECTED = "i(vinj)"
PARTS = ("real({})", "imag({})")
VECTORS = tuple(part.format(name) for name in (JUNCTION, INJECTED) for part in PARTS)


class AcRun(Memo):
    def __init__(self, folder, kit, corner=None):
        self.folder = Path(folder)
        self.kit = kit
        self.corner = corner

    @property
    def path(self):
        return self.folder / FILE

    @property
    def table(self):
        return self._once("table", self._read)

    def _read(self):
        table = read_table(self.path, scale="frequency")
        frequency = table["frequency"]
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise WealError(f"{self.path}: frequencies must be positive and rise from row to row")
        return table

    def phasor(self, name):
        real, imaginary = (column(self.table, part.format(name), self.path) for part in PARTS)
        return real + 1j * imaginary

    @property
    def cutoff(self):
        return self._once("cutoff", self._cutoff)

    def _cutoff(self):
        frequency = self.table["frequency"]
        injected = np.abs(self.phasor(INJECTED))
        if np.any(injected == 0):
            raise WealError(f"{self.path.name}: the injected current {INJECTED} is zero at "
                            f"{frequency[np.argmax(injected == 0)] / 1e9:.4g} GHz")
        gain = np.abs(self.phasor(JUNCTION)) / injected
        if gain[0] <= 0:
            raise WealError(f"no junction current at {frequency[0] / 1e9:.4g} GHz, the lowest frequency")

        # first fall through -3 dB, interpolated on log frequency
        level = gain[0] / math.sqrt(2)
        below = np.nonzero(gain < level)[0]
        if not below.size:
            raise WealError(f"|i_junction / i_injected| stays within 3 dB of its {frequency[0] / 1e9:.4g} GHz value "
                            f"up to {frequency[-1] / 1e9:.4g} GHz")
        k = int(below[0])
        decibels = 20 * np.log10(gain[k - 1:k + 1] / gain[0])
        logs = np.log10(frequency[k - 1:k + 1])
        target = 20 * math.log10(1 / math.sqrt(2))
        cutoff = 10 ** (logs[0] + (target - decibels[0]) / (decibels[1] - decibels[0]) * (logs[1] - logs[0]))
        if frequency[0] > cutoff / 10:
            raise WealError(f"the sweep starts at {frequency[0] / 1e9:.4g} GHz, less than a decade below the "
                            f"cutoff at {cutoff / 1e9:.4g} GHz, so its first point is no low-frequency value")
        note = (f"cutoff_ghz: |i_junction / i_injected| falls 3 dB below {gain[0]:.4g}, its value at "
                f"{frequency[0] / 1e9:.4g} GHz, between {frequency[k - 1] / 1e9:.4g} and {frequency[k] / 1e9:.4g} GHz")
        return float(cutoff), note

    def cutoff_ghz(self):
        cutoff, note = self.cutoff
        return cutoff / 1e9, note

    def cutoff_err_pct(self):
        cutoff, _ = self.cutoff
        if isinstance(self.corner, WealError):
            raise self.corner
        predicted = predict.hfd_prediction(self.kit["name"], self.corner, "cutoff_ghz")
        if not predicted > 0:
            raise WealError(f"WEAL's cutoff at this corner is {predicted:g} GHz, not positive")
        error = cutoff / 1e9 / predicted - 1
        side = "above" if error >= 0 else "below"
        note = (f"cutoff_err_pct: {cutoff / 1e9:.4g} GHz is {abs(error) * 100:.3g} % {side} "
                f"WEAL's {predicted:.4g} GHz")
        return abs(error) * 100, note


def ac_figures(run):
    return (("cutoff_ghz", run.cutoff_ghz), ("cutoff_err_pct", run.cutoff_err_pct))


def evaluate(figures):
    """(name, value, note, problem) of each figure; problem is "fails" with value None."""
    for name, work in figures:
        try:
            value, note = work()
        except WealError as error:
            yield name, None, str(error), "fails"
            continue
        if math.isfinite(value):
            yield name, float(value), note, None
        else:
            yield name, None, f"came out as {value}", "fails"


def main(kit, folder, environ=None):
    environ = os.environ if environ is None else environ
    try:
        corner = kits.from_environment(kits.load(kit["name"]), environ)
    except WealError as error:
        corner = error
    return print_figures(evaluate(ac_figures(AcRun(folder, kit, corner))))
