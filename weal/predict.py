"""WEAL's predictions for the benches, read from the committed design point."""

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
