"""The driver's output node against frequency and the cutoff of the VCSEL's junction current.

With the data high every slice and the bias mirror are on, and each mirror's gate follows out
through its output units' C_gd. The gate sits on the reference's 1 / g_m, so below g_m / (2 pi C_G)
the outputs turn that swing back into current on out, and above it the gate holds still. The
cutoff is read as the ac bench reads it, against the junction current's value at 1 MHz.
"""

import math

import numpy as np

from weal import characterize, hfd, vcsel
from weal.errors import WealError

# the ac bench's first point, where it takes the low-frequency value
REFERENCE_HZ = 1e6
STOP_HZ = 1e11
POINTS_PER_DECADE = 200

SLICE_KEYS = ("unit_w", "unit_l", "unit_nf", "mirror_ratio", "slices", "i_r_ua", "kick_side_um", "bias_units",
              "i_bias_ref_ua", "hfd_side_um")
HFD_KEYS = ("plate_wire_ff", "c_node_ff", "p1_units", "off_units", "out_wire_ff", "i_mod_ma", "bias_ma")
BUDGET_KEYS = ("gate_wire_ff", "gate_out_wire_ff", "out_wire_ff")
INPUTS = SLICE_KEYS + tuple(f"hfd_{key}" for key in HFD_KEYS) + tuple(f"budget_{key}" for key in BUDGET_KEYS)


def _inputs(values):
    missing = [key for key in INPUTS if key not in values]
    if missing:
        raise WealError(f"the output-node model lacks {', '.join(missing)}")
    for key in INPUTS:
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise WealError(f"the output-node model's {key} is {value!r}, not a number of at least 0")
    return {key: float(values[key]) for key in INPUTS}


def inputs(slice_values, hfd_model, budget):
    """The model's inputs: SLICE_KEYS, the HFD's [hfd.model] entries and the wiring budget."""
    values = dict(slice_values)
    values.update({f"hfd_{key}": hfd_model[key] for key in HFD_KEYS if key in hfd_model})
    values.update({f"budget_{key}": budget[key] for key in BUDGET_KEYS if key in budget})
    return _inputs(values)


def design_inputs(point, budget):
    """The inputs from a design point file (designs/KIT.toml) and the targets' wiring budget."""
    devices = {device.name: device for device in point["devices"]}
    lfd = point.get("lfd")
    hfd_table = point.get("hfd")
    if not isinstance(lfd, dict) or not isinstance(hfd_table, dict):
        raise WealError("the design point has no [lfd] or no [hfd] table")
    if "mr" not in devices or "cm" not in devices:
        raise WealError("the design point has no mirror reference unit mr or kick capacitor cm")
    mim = next((device for device in hfd_table["devices"] if device.is_cap), None)
    if mim is None:
        raise WealError("the design point's HFD unit has no MIM")
    unit = devices["mr"]
    table = point["slice"]
    values = dict(unit_w=unit.w, unit_l=unit.l, unit_nf=unit.nf, mirror_ratio=table.get("mirror_ratio"),
                  slices=lfd.get("slices"), i_r_ua=table.get("i_r_ua"), kick_side_um=devices["cm"].w,
                  bias_units=lfd.get("bias_ref_units"),
                  i_bias_ref_ua=_product(lfd.get("i_dac_ua"), lfd.get("bias_code")), hfd_side_um=mim.w)
    model = hfd_table.get("model")
    if not isinstance(model, dict):
        raise WealError("the design point has no [hfd.model]")
    return inputs(values, model, budget)


def _product(first, second):
    try:
        return float(first) * float(second)
    except (TypeError, ValueError):
        return None


def drain_junction(tables, corner, geometry, finger, fingers):
    """Drain junction of one thick PMOS unit, whose drains are every other strip."""
    first = geometry["mirror_l"][0]
    cj = tables.get(corner, "thick_p", first, "cj_ff_um2", "vr=1.0")
    cjsw = tables.get(corner, "thick_p", first, "cjsw_ff_um", "vr=1.0")
    sd = geometry["sd_um"]
    return math.ceil(fingers / 2) * (finger * sd * cj + 2 * (finger + sd) * cjsw)


def ratio_slope(tables, corner, length, density, v_sd):
    """d ratio / d V_SD of a thick PMOS mirror, from the parabola through the table's three V_SD
    columns nearest V_SD. The ratio bends over V_SD, so the straight line between two columns
    gives the slope at their middle and not at V_SD."""
    columns = sorted(sorted(characterize.RATIO_VSD, key=lambda column: abs(column - v_sd))[:3])
    ratios = [tables.ratio(corner, length, density, column) for column in columns]
    curve = np.polyfit(columns, ratios, 2)
    return float(2 * curve[0] * v_sd + curve[1])


def mirror(tables, corner, geometry, values, current_ua, references, v_sd, gate_wire_ff, gate_out_wire_ff, kick_ff=0.0):
    """Small-signal figures of one on mirror: references diode units carrying current_ua, and
    mirror_ratio outputs for each on out at V_SD. Each reference unit brings its block's gate
    wiring (gate_wire_ff, of which gate_out_wire_ff runs along out). Capacitances in F,
    conductances in S."""
    name = corner.name
    length, width, fingers = values["unit_l"], values["unit_w"], int(values["unit_nf"])
    ratio = values["mirror_ratio"]
    density = current_ua / (references * width)
    vth = tables.get(name, "thick_p", length, "vth_v", "vsg=1.2")
    vsg = tables.vsg(name, length, density)
    vov = vsg - vth
    if not vov > 0:
        raise WealError(f"the mirror's V_SG {vsg:.3f} V at {name} is not over its V_th {vth:.3f} V")
    current = current_ua * 1e-6
    g_m = 2 * current / vov

    # the outputs carry ratio(V_SD) of the reference's current at the same V_ov, and their
    # channel-length modulation is the slope of that ratio at V_SD
    share = tables.ratio(name, length, density, v_sd)
    slope = ratio_slope(tables, name, length, density, v_sd)
    outputs = ratio * references

    cgd = tables.cgd(name, length, vsg)
    cdd = tables.cdd(name, length, vsg)
    c_c = outputs * width * cgd + references * gate_out_wire_ff
    c_g = (references + outputs) * width * length * tables.cgg(name, length, vsg, vsg) + references * gate_wire_ff + kick_ff
    junction = drain_junction(tables, name, geometry, width / fingers, fingers)
    c_drain = outputs * (width * (cdd - cgd) + junction)
    return dict(g_m=g_m, g_m_out=ratio * share * g_m, g_ds=ratio * current * slope, vov=vov, c_c=c_c * 1e-15,
                c_g=c_g * 1e-15, c_drain=c_drain * 1e-15, pole_hz=g_m / (2 * math.pi * c_g * 1e-15))


def mirror_admittance(frequency, g_m, g_m_out, c_c, c_g):
    """Admittance into out of a mirror whose gate couples to out through c_c.

    The gate sees the reference's g_m and its whole capacitance c_g (c_c included), so it follows
    out by v_G / v_out = s c_c / (g_m + s c_g), and the outputs' g_m_out turns that into current:
    Y = s c_c + (g_m_out - s c_c) s c_c / (g_m + s c_g). Below g_m / c_g this is s c_c (1 + g_m_out /
    g_m). Far above, it is c_c in series with the rest of c_g and a conductance (g_m_out + g_m c_c /
    c_g) c_c / c_g, the outputs' share of the gate's swing and the reference's own loss.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return s * c_c + (g_m_out - s * c_c) * s * c_c / (g_m + s * c_g)


def output_node(tables, corner, geometry, values, vcsel_model):
    """The terms of the driver's output node at one corner, with the data high at the default codes.

    tables holds the unit-device data under corner.name; values are inputs(...).
    """
    values = _inputs(values)
    current = (values["hfd_bias_ma"] + values["hfd_i_mod_ma"]) * 1e-3
    if not current > 0:
        raise WealError("the output-node model needs a positive VCSEL current")
    v_sd = corner.vddh - vcsel.anode_voltage(vcsel_model, current, corner.temp)
    density = tables.get(corner.name, "mim", 0, "density_ff_um2", "")
    edge = tables.get(corner.name, "mim", 0, "edge_um", "")
    kick = density * (values["kick_side_um"] + edge) ** 2
    gate_wire, gate_out_wire = values["budget_gate_wire_ff"], values["budget_gate_out_wire_ff"]

    # every slice, with C_m to kb, which the kick NAND holds low; the bias mirror, whose gb
    # runs to as many blocks of the array as it has reference units
    slice_mirror = mirror(tables, corner, geometry, values, values["i_r_ua"], 1, v_sd, gate_wire, gate_out_wire, kick)
    units = values["bias_units"]
    bias_mirror = mirror(tables, corner, geometry, values, values["i_bias_ref_ua"], units, v_sd, gate_wire, gate_out_wire)
    slices = values["slices"]

    hfd_model = {key: values[f"hfd_{key}"] for key in HFD_KEYS}
    _, c_on, c_off = hfd.unit_node(tables, corner, values["hfd_side_um"], hfd_model)
    # the slice's out wiring besides its run along G, once per block of the array
    wiring = (slices + units) * (values["budget_out_wire_ff"] - gate_out_wire) + values["hfd_out_wire_ff"]
    c_fixed = (slices * slice_mirror["c_drain"] + bias_mirror["c_drain"]
               + (c_on + c_off + wiring) * 1e-15)
    return dict(g_ds=slices * slice_mirror["g_ds"] + bias_mirror["g_ds"], c_fixed=c_fixed,
                c_hfd=(c_on + c_off) * 1e-15, c_wire=wiring * 1e-15,
                c_drain=slices * slice_mirror["c_drain"] + bias_mirror["c_drain"],
                mirrors={"slice": (slices, slice_mirror), "bias": (1, bias_mirror)},
                current=current, temp=corner.temp, v_sd=v_sd)


def admittance(terms, frequency):
    """Admittance of the driver into out (S) at each frequency."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    total = terms["g_ds"] + s * terms["c_fixed"]
    for count, entry in terms["mirrors"].values():
        total = total + count * mirror_admittance(frequency, entry["g_m"], entry["g_m_out"], entry["c_c"], entry["c_g"])
    return total


def junction_gain(terms, vcsel_model, frequency):
    """i_junction / i_injected for a current injected at out, the bench's transfer."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    r_d = vcsel_model["n"] * vcsel.BOLTZMANN_Q * (terms["temp"] + 273.15) / terms["current"]
    z_junction = r_d / (1 + s * r_d * vcsel_model["cj"])
    z_branch = s * vcsel_model["lbond"] + vcsel_model["rs"] + z_junction
    v_out = 1 / (admittance(terms, frequency) + s * vcsel_model["cpad"] + 1 / z_branch)
    return v_out / z_branch * z_junction / r_d


def cutoff_hz(terms, vcsel_model):
    """First frequency where |i_junction / i_injected| falls 3 dB under its value at REFERENCE_HZ."""
    level = abs(junction_gain(terms, vcsel_model, [REFERENCE_HZ])[0]) / math.sqrt(2)
    decades = math.log10(STOP_HZ / REFERENCE_HZ)
    grid = np.logspace(math.log10(REFERENCE_HZ), math.log10(STOP_HZ), int(decades * POINTS_PER_DECADE) + 1)
    below = np.nonzero(np.abs(junction_gain(terms, vcsel_model, grid)) < level)[0]
    if not below.size:
        raise WealError(f"the predicted junction current stays within 3 dB of its {REFERENCE_HZ / 1e9:g} GHz value "
                        f"up to {STOP_HZ / 1e9:g} GHz")
    low, high = math.log10(grid[below[0] - 1]), math.log10(grid[below[0]])
    for _ in range(50):
        middle = (low + high) / 2
        if abs(junction_gain(terms, vcsel_model, [10 ** middle])[0]) < level:
            high = middle
        else:
            low = middle
    cutoff = 10 ** ((low + high) / 2)
    if cutoff < 10 * REFERENCE_HZ:
        raise WealError(f"the predicted cutoff {cutoff / 1e9:.4g} GHz is less than a decade above "
                        f"{REFERENCE_HZ / 1e9:g} GHz, where the bench takes its low-frequency value")
    return cutoff


def predict(tables, corner, geometry, values, vcsel_model):
    """Cutoff in GHz and the output node's terms at one corner."""
    terms = output_node(tables, corner, geometry, values, vcsel_model)
    return cutoff_hz(terms, vcsel_model) / 1e9, terms
