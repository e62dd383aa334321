"""The energy floor of the driver: headroom loss and reference currents from VDDH."""

from weal import kit as kits, vcsel

def floor(vddh, anode, i_avg_ma, references_ma, gbps):
    """pJ per bit from the headroom loss (VDDH - V_A) I_avg and the references drawn from VDDH."""
    headroom = (vddh - anode) * i_avg_ma * 1e-3 / (gbps * 1e9) * 1e12
    reference = vddh * references_ma * 1e-3 / (gbps * 1e9) * 1e12
    return {"headroom_pj": headroom, "reference_pj": reference, "floor_pj": headroom + reference}


def references_ma(point, bias_ma, slices):
    """7 I_r, the slices' own reference legs, the bias mirror's reference (I_bias / N), iref, and the
    reference leg of the PMOS mirror that feeds the slices' legs, which draws one more iref."""
    i_r, iref = point["i_r"] * 1e-3, point["lfd"]["iref_ua"] * 1e-3
    return slices * i_r + slices * i_r / point["tail_ratio"] + bias_ma / point["mirror_ratio"] + 2 * iref


def floors(kit_name, point):
    kit = kits.load(kit_name)
    from weal import equations

    driver = equations.load_targets()["driver"]
    model = vcsel.load()
    i_avg = driver["bias_ma"] + point["i_mod"] / 2
    references = references_ma(point, driver["bias_ma"], driver["slices"])
    for corner in kits.corners(kit):
        anode = vcsel.anode_voltage(model, i_avg * 1e-3, corner.temp)
        yield corner.name, floor(corner.vddh, anode, i_avg, references, kit["bit_rate_gbps"])
