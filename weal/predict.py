"""WEAL's predictions for the benches, from the committed design point."""

import math
from dataclasses import replace

from weal import ROOT, characterize, design, equations, kit as kits
from weal.errors import WealError


def design_path(kit_name):
    return ROOT / "designs" / f"{kit_name}.toml"


def slice_targets(kit_name, corner, path=None, build_root=None):
    """Design on current of one slice, the predicted Cm gate swing and the mirror's V_th at a corner.

    corner is a locked corner's name or a kit.Corner. A corner with the conditions of a locked one
    gets the committed prediction. Any other is characterised on demand, and the per-corner gate
    equations are evaluated there for the committed sizes.
    """
    kit = kits.load(kit_name)
    if isinstance(corner, str):
        corner = kits.corner(kit, corner)
    else:
        corner = kits.described(kit, corner.name, corner.process, corner.vdd, corner.temp, corner.vddh, corner.res, corner.cap)
    point = design.load(path or design_path(kit_name))
    table = point["slice"]
    try:
        ion = float(table["ion_design_ma"])
    except (KeyError, TypeError, ValueError):
        raise WealError(f"the design point of {kit_name} has no ion_design_ma") from None

    locked = kits.locked(kit, corner)
    if locked is not None:
        try:
            return {"ion_ma": ion, "gate_swing_v": float(table["gate_swing_v"][locked.name]),
                    "vth_v": float(table["vth_v"][locked.name])}
        except (KeyError, TypeError, ValueError):
            raise WealError(f"the design point of {kit_name} has no slice prediction for {locked.name}") from None

    entry = gate_at(kit, point, corner, build_root)
    return {"ion_ma": ion, "gate_swing_v": entry["dv_g"], "vth_v": entry["vth"]}


def imod_ma(kit_name, mod, path=None):
    """Modulation current at a mod code: the design's I_mod shared by its slices. WEAL sizes the
    slices for I_mod at every corner, so this holds at any corner."""
    point = design.load(path or design_path(kit_name))
    try:
        full = float(point["slice"]["i_mod_ma"])
        slices = int(point["lfd"]["slices"])
    except (KeyError, TypeError, ValueError):
        raise WealError(f"the design point of {kit_name} lacks [slice] i_mod_ma or [lfd] slices") from None
    if not 0 < mod <= slices:
        raise WealError(f"mod code {mod} enables no slice or more than {slices}")
    return full * mod / slices


def design_sizes(point):
    """The committed sizes that the gate equations need."""
    table = point["slice"]
    devices = {device.name: device for device in point["devices"]}
    if "mr" not in devices or "cm" not in devices:
        raise WealError("the design point has no mirror reference unit mr or kick capacitor cm")
    try:
        i_r, ratio = float(table["i_r_ua"]), int(table["mirror_ratio"])
    except (KeyError, TypeError, ValueError):
        raise WealError("the design point's [slice] lacks i_r_ua or mirror_ratio") from None
    mirror = devices["mr"]
    return {"length": mirror.l, "width": mirror.w, "density": i_r / mirror.w, "ratio": ratio, "side": devices["cm"].w}


def gate_at(kit, point, corner, build_root=None, units=None):
    """The gate equations for the design's sizes at a corner, on units (a unit-device table keyed by
    the corner's name) or on a table characterised for the corner."""
    sizes = design_sizes(point)
    if units is None:
        units = characterize.at_corner(kit, corner, build_root)
        corner = replace(corner, name=corner.label())
    tables = equations.Tables(units)
    budget = equations.load_targets()["budget"]
    entry = equations.gate_node(tables, corner, sizes["length"], sizes["width"], sizes["density"], sizes["ratio"], budget)
    return equations.gate_kick(tables, corner, sizes["side"], entry)


class NoPrediction(WealError):
    """The design point holds no prediction for the conditions asked about."""


def hfd_at(kit, point, corner, build_root=None):
    """The HFD's output node, cutoff and predicted droop at any corner, for the committed sizes,
    on unit-device data characterised for that corner."""
    from weal import cutoff, hfd, vcsel

    model = point.get("hfd", {}).get("model")
    if not isinstance(model, dict) or any(key not in model for key in hfd.MODEL_INPUTS):
        raise WealError("the design point has no complete [hfd.model]")
    mim = next((device for device in point["hfd"]["devices"] if device.is_cap), None)
    if mim is None:
        raise WealError("the design point's HFD unit has no MIM")
    dv_g = gate_at(kit, point, corner, build_root)["dv_g"]
    units = characterize.at_corner(kit, corner, build_root)
    named = replace(corner, name=corner.label())
    tables = equations.Tables(units)
    entry = hfd.corner_model(tables, named, mim.w, dv_g, model, vcsel.load())
    values = cutoff.design_inputs(point, equations.load_targets()["budget"])
    ghz, _ = cutoff.predict(tables, named, kit["geometry"], values, vcsel.load())
    tau_ui = entry["tau"] * kit["bit_rate_gbps"] * 1e9
    return {"cutoff_ghz": ghz, "c_out_ff": entry["c_out"], "step_error_pct": entry["error"] * 100,
            "droop_pct": abs(entry["error"]) * math.exp(-0.5 / tau_ui) * 100, "tau_ui": tau_ui}


def hfd_prediction(kit_name, corner, key, path=None, build_root=None):
    """One of the HFD's predictions at a corner: [hfd.prediction.NAME] of the design point at a
    locked corner, else evaluated for the committed sizes on the corner's own unit-device data.

    corner is a locked corner's name or a kit.Corner, which is matched by its conditions, whatever
    its name. A key that only the locked corners carry raises NoPrediction elsewhere.
    """
    kit = kits.load(kit_name)
    path = path or design_path(kit_name)
    if isinstance(corner, str):
        locked = kits.corner(kit, corner)
    else:
        locked = kits.locked(kit, corner)
        if locked is None:
            values = hfd_at(kit, design.load(path), corner, build_root)
            if key not in values:
                raise NoPrediction(f"{key} is predicted at the locked corners only, not at {corner.describe()}")
            return float(values[key])
    point = design.load(path)
    predictions = point.get("hfd", {}).get("prediction")
    table = predictions.get(locked.name) if isinstance(predictions, dict) else None
    if not isinstance(table, dict):
        raise WealError(f"{path} has no [hfd.prediction.{locked.name}]")
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WealError(f"{path}: [hfd.prediction.{locked.name}] {key} is {value!r}, not a number")
    return float(value)
