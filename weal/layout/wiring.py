"""Wire widths and via counts from the kit's current-density rules, and Elmore delays of wiring."""

import math
from dataclasses import dataclass

from weal.errors import WealError

# Magic's layer names against the LEF's
LEF_NAME = {"m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5", "via1": "via", "via2": "via2",
            "via3": "via3", "via4": "via4"}


@dataclass(frozen=True)
class Rules:
    wire_ma_um: dict
    via_ma: dict
    temp_c: float
    ohm_sq: dict
    via_ohm: dict
    area_ff_um2: dict
    edge_ff_um: dict
    via_cut: dict
    source: str


def _table(kit, name, keys):
    table = kit.get(name)
    if not isinstance(table, dict):
        raise WealError(f"kit {kit.get('name', '?')}: no [{name}] table")
    missing = [key for key in keys if key not in table]
    if missing:
        raise WealError(f"kit {kit.get('name', '?')}: [{name}] lacks {', '.join(missing)}")
    return table


def _positive(values, where):
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise WealError(f"{where}: {key} must be a positive number, not {value!r}")
    return dict(values)


def rules(kit):
    density = _table(kit, "current_density", ("wire_ma_um", "via_ma", "temp_c", "source"))
    sheet = _table(kit, "sheet", ("ohm_sq", "via_ohm", "area_ff_um2", "edge_ff_um"))
    cuts = _table(kit, "via_cut", ())
    via_cut = {}
    for via, entry in cuts.items():
        if via == "source":
            continue
        if not isinstance(entry, list) or len(entry) != 3 or not all(isinstance(value, int) and value > 0 for value in entry):
            raise WealError(f"kit {kit.get('name', '?')}: [via_cut] {via} must be three whole nm (border, cut, space)")
        via_cut[via] = tuple(entry)
    return Rules(_positive(density["wire_ma_um"], "[current_density] wire_ma_um"),
                 _positive(density["via_ma"], "[current_density] via_ma"), float(density["temp_c"]),
                 _positive(sheet["ohm_sq"], "[sheet] ohm_sq"), _positive(sheet["via_ohm"], "[sheet] via_ohm"),
                 _positive(sheet["area_ff_um2"], "[sheet] area_ff_um2"), _positive(sheet["edge_ff_um"], "[sheet] edge_ff_um"),
                 via_cut, density["source"])


def _lef(layer, table, what):
    name = LEF_NAME.get(layer, layer)
    if name not in table:
        raise WealError(f"the kit gives no {what} for {layer}")
    return name


def wire_width(rules, layer, current_ma, grid=5):
    """Least width in nm, on the grid, that carries current_ma."""
    name = _lef(layer, rules.wire_ma_um, "current density")
    return math.ceil(current_ma / rules.wire_ma_um[name] * 1000 / grid - 1e-9) * grid


def via_cuts_needed(rules, via, current_ma):
    name = _lef(via, rules.via_ma, "current per via")
    return math.ceil(current_ma / rules.via_ma[name] - 1e-9)


def cuts_along(rules, via, length):
    """Cuts that Magic puts along length nm of a drawn via, counting one fewer where the grid may fall badly."""
    name = _lef(via, rules.via_cut, "cut geometry")
    border, size, space = rules.via_cut[name]
    room = length - 2 * border - size
    return max(room // (size + space), 0) if room >= size + space else (1 if room >= 0 else 0)


def cuts(rules, via, width, height):
    return cuts_along(rules, via, width) * cuts_along(rules, via, height)


def check_wire(rules, layer, width, current_ma, what):
    """Raises unless width nm of layer carries current_ma; returns the figures."""
    need = wire_width(rules, layer, current_ma)
    if width < need:
        raise WealError(f"{what}: {width / 1000:.3f} um of {layer} carries "
                        f"{width / 1000 * rules.wire_ma_um[LEF_NAME.get(layer, layer)]:.2f} mA, under {current_ma:.2f} mA "
                        f"(needs {need / 1000:.3f} um)")
    return {"what": what, "layer": layer, "width_um": width / 1000, "need_um": need / 1000,
            "current_ma": round(current_ma, 3)}


def check_vias(rules, via, count, current_ma, what):
    need = via_cuts_needed(rules, via, current_ma)
    if count < need:
        raise WealError(f"{what}: {count} {via} cuts carry {count * rules.via_ma[LEF_NAME.get(via, via)]:.2f} mA, "
                        f"under {current_ma:.2f} mA (needs {need})")
    return {"what": what, "layer": via, "cuts": count, "need_cuts": need, "current_ma": round(current_ma, 3)}


def wire_resistance(rules, layer, length, width):
    return rules.ohm_sq[_lef(layer, rules.ohm_sq, "sheet resistance")] * length / width


def wire_capacitance(rules, layer, length, width):
    """fF of a straight wire to the substrate, its area and both long edges."""
    name = _lef(layer, rules.area_ff_um2, "area capacitance")
    return rules.area_ff_um2[name] * length * width / 1e6 + rules.edge_ff_um[name] * 2 * length / 1000


def elmore(segments, load_ff):
    """Delay in ps of a chain of (ohm, fF) segments from the driver, each wire's own capacitance
    split half before and half after its resistance, into load_ff at the far end."""
    total, downstream = 0.0, load_ff
    for ohm, farad in reversed(segments):
        total += ohm * (downstream + farad / 2)
        downstream += farad
    return total * 1e-3
