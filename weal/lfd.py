"""Sizes of the LFD's bias path and its iref distribution, from the slice's equations and tables.

The bias mirror is built from the slice's own mirror unit, so it shares the slice's
headroom and length; the DAC units, their cascodes and switches are the slice's
tail, steering device and enable switch scaled to the DAC's current.
"""

import math

from weal import vcsel
from weal.errors import WealError

BITS = 3
GRID = 0.05


def _round_up(value, step=GRID):
    return round(math.ceil(value / step - 1e-9) * step, 2)


def headroom_density(tables, corners, length, v_ds_min, headroom):
    """Largest current density of a mirror unit whose V_ov fits V_DS,min less the margin at the slow corners."""
    density = None
    for corner in corners:
        if corner.process != "ss":
            continue
        vth = tables.get(corner.name, "thick_p", length, "vth_v", "vsg=1.2")
        allowed = tables.density_at(corner.name, length, vth + v_ds_min - headroom)
        density = allowed if density is None else min(density, allowed)
    if density is None:
        raise WealError("no slow corner to size the bias mirror's headroom at")
    return density


def reference_units(current, density, width):
    """Least number of mirror units that carry a current at no more than a density each."""
    if not (current > 0 and density > 0 and width > 0):
        raise WealError(f"can't share {current} uA among units of {width} um at {density} uA/um")
    return math.ceil(current / (density * width) * (1 - 1e-9))


def mirror_error(tables, corners, length, density, spans):
    """Largest |ratio - 1| of a thick PMOS mirror over the output V_SD spans of every corner."""
    error, where = 0.0, None
    for corner in corners:
        for vsd in spans[corner.name]:
            value = abs(tables.ratio(corner.name, length, density, vsd) - 1)
            if value > error:
                error, where = value, (corner.name, vsd)
    return error, where


def size(kit, tables, targets, corners, point, record):
    """The bias mirror, the bias DAC and the iref legs of ldd_lfd."""
    driver, budget = targets["driver"], targets["budget"]
    supply, geometry = kit["supply"], kit["geometry"]
    model = vcsel.load()
    ratio, slices = driver["mirror_ratio"], driver["slices"]
    bias = driver["bias_ma"]
    code = driver["bias_code"]
    iref = driver["iref_ua"]
    length, width = point["length"], point["width"]
    vddl_min = supply["vddl"]["min"]
    low_corners = [corner for corner in corners if math.isclose(corner.vdd, vddl_min)]

    # DAC step and reference of the bias mirror
    step = record.add("bias_step_ma", bias / code, "mA", "I_step = I_bias / code, the 4 mA setting at code 4",
                      I_bias_mA=bias, code=code)
    unit = record.add("i_dac_unit", step / ratio * 1e3, "uA", "I_dac = I_step / N", N=ratio)
    i_ref = unit * code

    # bias mirror: the slice's unit, as many in the reference as the slow corners' headroom needs
    v_a_max = point["v_a_max"]
    v_ds_min = supply["vddh"]["min"] - v_a_max
    allowed = headroom_density(tables, corners, length, v_ds_min, budget["headroom_margin_v"])
    units = record.add("bias_ref_units", reference_units(i_ref, allowed, width), "",
                       "n_b = ceil(I_ref / (j_max W)), j_max from V_ov = V_DS,min - margin at the slow corners",
                       I_ref_uA=round(i_ref, 1), W_um=width, j_max_uA_um=round(allowed, 3), V_DS_min=round(v_ds_min, 3))
    density = i_ref / (units * width)
    spans = {}
    for corner in corners:
        idle = vcsel.anode_voltage(model, bias * 1e-3, corner.temp)
        lit = vcsel.anode_voltage(model, (bias + point["i_mod"]) * 1e-3, corner.temp)
        spans[corner.name] = (corner.vddh - lit, corner.vddh - idle)
    error, where = mirror_error(tables, corners, length, density, spans)
    record.add("bias_mirror_error", error, "", "|ratio(V_SD,out) - 1| of the bias mirror, data low and high, worst corner",
               corner=where[0], V_SD=round(where[1], 3), j_uA_um=round(density, 3), L_um=length,
               budget=budget["mirror_error"])
    if error > budget["mirror_error"]:
        record.add("bias_mirror_error_miss", error, "", "the bias mirror's error is over the mirror error budget",
                   budget=budget["mirror_error"])

    # top code: V_ov of the reference units against V_DS at the top code with full modulation
    top = (2 ** BITS - 1) * step
    spare = None
    for corner in corners:
        if corner.process != "ss":
            continue
        vth = tables.get(corner.name, "thick_p", length, "vth_v", "vsg=1.2")
        vov = tables.vsg(corner.name, length, (2 ** BITS - 1) * unit / (units * width)) - vth
        v_ds = corner.vddh - vcsel.anode_voltage(model, (top + point["i_mod"]) * 1e-3, corner.temp)
        value = v_ds - vov
        spare = value if spare is None else min(spare, value)
    record.add("bias_top_spare", spare, "V", "V_DS - V_ov of the bias mirror at the top code with full modulation, "
               "slow corners (information: no row is set at the top code)", code=2 ** BITS - 1, I_bias_mA=top)

    # DAC units: the slice's tail, steering and enable densities at the DAC's current
    tail_density = point["i_r"] / (point["tail_ratio"] * point["tail_unit"])
    steer_density = point["i_r"] / (point["tail_ratio"] * point["steer_unit"])
    enable_density = point["i_r"] / (point["tail_ratio"] * point["enable_unit"])
    dac_tail = record.add("w_dac_unit", _round_up(unit / tail_density), "um", "W = I_dac / j_t, the slice's tail density",
                          j_t=round(tail_density, 3), L_um=geometry["tail_l"])
    dac_cascode = record.add("w_dac_cascode", _round_up(unit / steer_density), "um",
                             "W = I_dac / j_s, the slice's steering density, gate on VDDL",
                             j_s=round(steer_density, 3), L_um=geometry["steer_l"])
    dac_switch = record.add("w_dac_switch", _round_up(unit / enable_density), "um",
                            "W = I_dac R_on / V_drop, the slice's enable switch scaled", j_en=round(enable_density, 3))
    spare = None
    for corner in low_corners:
        vth = tables.get(corner.name, "thick_n", geometry["tail_l"], "vth_v", "vsb=0.0")
        dsat = tables.vgs(corner.name, geometry["tail_l"], unit / dac_tail, 0.0) - vth
        v_x = vddl_min - tables.vgs(corner.name, geometry["steer_l"], unit / dac_cascode, 0.5)
        value = v_x - dsat - budget["enable_drop_v"]
        spare = value if spare is None else min(spare, value)
    record.add("dac_stack_spare", spare, "V", "VDDL_min - V_GS,cascode - V_dsat,unit - V_DS,switch, least corner",
               margin_V=budget["tail_margin_v"])
    if spare < budget["tail_margin_v"]:
        raise WealError(f"the bias DAC's stack has {spare:.3f} V at VDDL minimum, under {budget['tail_margin_v']} V")

    # iref legs: the reference with its replicas, and the sink that feeds the slices' PMOS mirror
    ref_tail = record.add("w_iref_unit", _round_up(iref / tail_density), "um", "W = I_ref / j_t", I_ref_uA=iref)
    ref_cascode = record.add("w_iref_cascode", _round_up(iref / steer_density), "um", "W = I_ref / j_s")
    ref_switch = record.add("w_iref_switch", _round_up(iref / enable_density), "um", "W = I_ref R_on / V_drop, scaled")

    # PMOS feed of the slices' reference legs, at the slice mirror's density, shortest length within the budget
    i_nb = point["i_r"] / point["tail_ratio"]
    feed_density = point["i_r"] / width
    feed_spans = {}
    for corner in corners:
        v_nb = tables.vgs(corner.name, geometry["tail_l"], tail_density, 0.0)
        feed_spans[corner.name] = (corner.vddh - v_nb,)
    choice = None
    for candidate in geometry["mirror_l"]:
        error, where = mirror_error(tables, corners, candidate, feed_density, feed_spans)
        if choice is None or error < choice[1]:
            choice = (candidate, error, where)
        if error <= budget["mirror_error"]:
            choice = (candidate, error, where)
            break
    feed_l, error, where = choice
    record.add("l_feed", feed_l, "um", "shortest L with |ratio(V_SD = VDDH - V_nb) - 1| <= mirror_error at every corner",
               error_at_choice=round(error, 4), corner=where[0], V_SD=round(where[1], 3), candidates=geometry["mirror_l"])
    feed_in = record.add("w_feed_ref", _round_up(iref / feed_density), "um",
                         "W = I_ref / j, the slice mirror's density", j_uA_um=round(feed_density, 3))
    feed_out = record.add("w_feed_out", _round_up(feed_in * i_nb / iref), "um", "W = W_ref I_nb / I_ref",
                          I_nb_uA=round(i_nb, 3), I_ref_uA=iref)

    return dict(i_dac_ua=unit, bias_ref_units=units, bias_density=density, i_ref_bias_ua=i_ref, iref_ua=iref,
                i_nb_ua=i_nb, dac_tail=dac_tail, dac_cascode=dac_cascode, dac_switch=dac_switch, ref_tail=ref_tail,
                ref_cascode=ref_cascode, ref_switch=ref_switch, feed_in=feed_in, feed_out=feed_out, feed_l=feed_l, code=code,
                slices=slices, ratio=ratio)
