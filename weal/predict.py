"""WEAL's predictions for the benches, read from the committed design point."""

import math

from weal import ROOT, design, kit as kits
from weal.errors import WealError


def design_path(kit_name):
    return ROOT / "designs" / f"{kit_name}.toml"


def slice_targets(kit_name, corner, path=None):
    """Design on current of one slice and the predicted Cm gate swing at a corner."""
    kit = kits.load(kit_name)
    kits.corner(kit, corner)
    point = design.load(path or design_path(kit_name))
    table = point["slice"]
    try:
        return {"ion_ma": float(table["ion_design_ma"]), "gate_swing_v": float(table["gate_swing_v"][corner]),
                "vth_v": float(table["vth_v"][corner])}
    except (KeyError, TypeError, ValueError):
        raise WealError(f"the design point of {kit_name} has no slice prediction for {corner}") from None


class NoPrediction(WealError):
    """The design point holds no prediction for the conditions asked about."""


def same_conditions(first, second):
    return ((first.process, first.res, first.cap) == (second.process, second.res, second.cap)
            and all(abs(a - b) <= 1e-9 for a, b in ((first.vdd, second.vdd), (first.temp, second.temp),
                                                     (first.vddh, second.vddh))))


def hfd_prediction(kit_name, corner, key, path=None):
    """One of the HFD's predictions ([hfd.prediction.NAME] of the design point) at a corner.

    corner is a locked corner's name or a kit.Corner. The design point predicts at the locked
    corners only, so a kit.Corner is matched by its conditions, whatever its name, and one that
    matches none raises NoPrediction.
    """
    kit = kits.load(kit_name)
    if isinstance(corner, str):
        locked = kits.corner(kit, corner)
    else:
        locked = next((entry for entry in kits.corners(kit) if same_conditions(entry, corner)), None)
        if locked is None:
            raise NoPrediction(f"no locked corner of {kit_name} has the conditions {corner.process}, {corner.temp:g} C, "
                               f"VDDL {corner.vdd:g} V, VDDH {corner.vddh:g} V, res {corner.res}, cap {corner.cap}, "
                               f"so the design point predicts nothing there")
    path = path or design_path(kit_name)
    point = design.load(path)
    predictions = point.get("hfd", {}).get("prediction")
    table = predictions.get(locked.name) if isinstance(predictions, dict) else None
    if not isinstance(table, dict):
        raise WealError(f"{path} has no [hfd.prediction.{locked.name}]")
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WealError(f"{path}: [hfd.prediction.{locked.name}] {key} is {value!r}, not a number")
    return float(value)
