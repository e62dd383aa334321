"""The design equations of the HFD, on top of the LFD slice's design point.

The HFD is three 3-bit groups (P1, P2, S) of one unit slice: a gated predriver
(a NAND for the pull-up gate, a NOR for the pull-down gate, their enable devices
at the rails), a tri-state output inverter, a weak keeper and the coupling
capacitor C_u. P1 at code 7 matches the seven LFD
slices, so the unit comes from the flat-response equation on the output node.
"""

import math

from weal import characterize, vcsel
from weal.errors import WealError

GROUPS = ("p1", "p2", "s")
BITS = 3
UNITS = 2 ** BITS - 1
RUN_DIGITS = 32


def _round_up(value, step=0.01):
    return math.ceil(value / step - 1e-9) * step


def _fingers(width, finger_max):
    count = max(1, math.ceil(width / finger_max - 1e-9))
    return count, round(_round_up(width / count, 0.01), 2)


def _junction(tables, corner, device, width, fingers, sd):
    """Drain junction of a device whose drains are every other strip, ceil(nf / 2) of them."""
    cj = tables.get(corner, device, 0.15, "cj_ff_um2", "vr=vdd/2")
    cjsw = tables.get(corner, device, 0.15, "cjsw_ff_um", "vr=vdd/2")
    finger = width / fingers
    drains = math.ceil(fingers / 2)
    return drains * (finger * sd * cj + 2 * (finger + sd) * cjsw)


def ringing_delay(model, c_out_ff):
    """Half the ringing period of the bond wire with the junction capacitance seen through C_out."""
    series = model["cj"] * c_out_ff * 1e-15 / (model["cj"] + c_out_ff * 1e-15)
    return math.pi * math.sqrt(model["lbond"] * series)


def unit_node(tables, corner, side_um, inputs):
    """C_u with its plate wiring, and what the enabled and the disabled units put on out (fF).

    An enabled unit's output stage holds its node, so out sees the whole C_u; a disabled unit's node
    floats on its own capacitance, so out sees C_u in series with C_node.
    """
    density = tables.get(corner.name, "mim", 0, "density_ff_um2", "")
    edge = tables.get(corner.name, "mim", 0, "edge_um", "")
    c_u = density * (side_um + edge) ** 2 + inputs["plate_wire_ff"]
    c_node = inputs["c_node_ff"]
    return c_u, inputs["p1_units"] * c_u, inputs["off_units"] * c_u * c_node / (c_u + c_node)


def corner_model(tables, corner, side_um, dv_g, inputs, vcsel_model):
    """Output node and predicted step error of the HFD at one corner, for a MIM side.

    inputs holds what the sizing fixed (see MODEL_INPUTS); the tables are the unit-device data of
    that corner, under the corner's name, and dv_g is the slices' kick there.
    """
    name = corner.name
    c_u, c_on, c_off = unit_node(tables, corner, side_um, inputs)
    c_rest = inputs["c_lfd_ff"] + inputs["pad_ff"] + c_off + inputs["out_wire_ff"]
    c_out = c_rest + c_on
    i_mod, bias = inputs["i_mod_ma"] * 1e-3, inputs["bias_ma"] * 1e-3
    d_v = (vcsel.anode_voltage(vcsel_model, bias + i_mod, corner.temp)
           - vcsel.anode_voltage(vcsel_model, bias, corner.temp))
    tau = d_v / i_mod * c_out * 1e-15
    # the predriver is sized at the weakest corner, so it is that much faster elsewhere
    thin_l = inputs["thin_l"]
    speed = (tables.get(name, "thin_n", thin_l, "ron_ohm_um", f"vgs={corner.vdd:g}") / inputs["r_n_worst"]
             + tables.get(name, "thin_p", thin_l, "ron_ohm_um", f"vgs={corner.vdd:g}") / inputs["r_p_worst"]) / 2
    late = math.exp(inputs["delay_worst_ps"] * 1e-12 * speed / tau)
    q_hfd = c_on * (corner.vdd - d_v) * late * 1e-3
    q_need = c_rest * d_v * 1e-3 + inputs["slices"] * inputs["c_g_out_ff"] * dv_g * 1e-3
    return dict(c_u=c_u, c_out=c_out, d_v=d_v, tau=tau, error=(q_hfd - q_need) / (c_out * 1e-3 * d_v))


MODEL_INPUTS = ("plate_wire_ff", "c_node_ff", "p1_units", "off_units", "slices", "c_lfd_ff", "pad_ff", "out_wire_ff",
                "i_mod_ma", "bias_ma", "thin_l", "r_n_worst", "r_p_worst", "delay_worst_ps", "c_g_out_ff")


def size(kit, tables, targets, corners, slice_point, record):
    """Sizes of the HFD, its default codes and its per-corner predictions."""
    hfd, budget = targets["hfd"], targets["budget"]
    geometry, supply = kit["geometry"], kit["supply"]
    thin_l, sd = geometry["thin_l"], geometry["sd_um"]
    finger_max = geometry["finger_w_max"]
    ui = 1e-9 / kit["bit_rate_gbps"]
    model = vcsel.load()
    slices = targets["driver"]["slices"]
    bias = targets["driver"]["bias_ma"] * 1e-3
    i_mod = slice_point["i_mod"] * 1e-3
    typical = next(corner for corner in corners if corner.process == "tt")
    gate = slice_point["gate"]
    c_lfd = hfd["lfd_c_out_ff"]

    codes = {group: int(hfd["codes"][group]) for group in GROUPS}
    if codes["p1"] != UNITS:
        raise WealError(f"the default p1 code must be {UNITS}, so P1 matches every LFD slice")
    on_units = sum(codes.values())
    off_units = len(GROUPS) * UNITS - on_units

    # swing and the kick charge, typical corner
    def swing(corner):
        return vcsel.anode_voltage(model, bias + i_mod, corner.temp) - vcsel.anode_voltage(model, bias, corner.temp)

    d_v = record.add("hfd_dv_out", swing(typical), "V", "dV_out = V_A(I_bias + I_mod) - V_A(I_bias), typical corner",
                     I_bias_mA=bias * 1e3, I_mod_mA=i_mod * 1e3)
    c_g_out = slice_point["c_gate_out"]
    q_kick = record.add("hfd_q_kick", slices * c_g_out * gate[typical.name]["dv_g"] * 1e-3, "pC",
                        "Q_kick = slices C_g,out dV_G, the charge the gate kicks pull off out through C_gd and wiring",
                        slices=slices, C_g_out_fF=round(c_g_out, 1), dV_G=round(gate[typical.name]["dv_g"], 3))

    # worst on resistances and the time budgets of the drivers
    r_n = max(tables.get(corner.name, "thin_n", thin_l, "ron_ohm_um", f"vgs={corner.vdd:g}") for corner in corners)
    r_p = max(tables.get(corner.name, "thin_p", thin_l, "ron_ohm_um", f"vgs={corner.vdd:g}") for corner in corners)
    cgg_n = tables.get(typical.name, "thin_n", thin_l, "cgg_ff_um", "on")
    cgg_p = tables.get(typical.name, "thin_p", thin_l, "cgg_ff_um", "on")
    # The output inverter copies the kick NAND's two time constants, so the HFD's rising edge goes
    # with the on kick and its falling edge with the off kick at every corner.
    tau_rise, tau_fall = slice_point["kick_tau_on"], slice_point["kick_tau_off"]
    tau_pre = hfd["pre_tau_ui"] * ui

    # keeper: the shortest stack of long devices that holds for keeper_runs runs of 32 digits
    keeper_l, keeper_w = geometry["keeper_l"], hfd["keeper_w"]
    # V/I across half of VDDL, where the keeper holds the parked node between its two stacks
    kn = {corner.name: tables.get(corner.name, "thin_n", keeper_l, "rhalf_ohm_um", f"vgs={corner.vdd:g}") for corner in corners}
    kp = {corner.name: tables.get(corner.name, "thin_p", keeper_l, "rhalf_ohm_um", f"vgs={corner.vdd:g}") for corner in corners}
    keeper_wp = _round_up(keeper_w * kp[typical.name] / kn[typical.name], 0.01)

    # C_u from the flat step: the unit's own node capacitance enters through the off units
    density = tables.get(typical.name, "mim", 0, "density_ff_um2", "")
    edge = tables.get(typical.name, "mim", 0, "edge_um", "")
    # The HFD switches one predriver stage after the kick: that stage's own delay (ln 2 tau_pre)
    # and the slower edge it hands to the output stage (half its 10 to 90 % time, 1.1 tau_pre).
    # Its charge reaches out that much later, so less of it is needed by exp(-delay / tau_out).
    delay_worst = (math.log(2) + 1.1) * tau_pre
    speed_typical = (tables.get(typical.name, "thin_n", thin_l, "ron_ohm_um", f"vgs={typical.vdd:g}") / r_n
                     + tables.get(typical.name, "thin_p", thin_l, "ron_ohm_um", f"vgs={typical.vdd:g}") / r_p) / 2
    delay = delay_worst * speed_typical
    c_u, w_po, w_no = 200.0, 50.0, 20.0
    for _ in range(60):
        nf_po, _ = _fingers(w_po, finger_max)
        nf_no, _ = _fingers(w_no, finger_max)
        c_node = (_junction(tables, typical.name, "thin_p", w_po, nf_po, sd)
                  + _junction(tables, typical.name, "thin_n", w_no, nf_no, sd)
                  + _junction(tables, typical.name, "thin_p", keeper_wp, 1, sd)
                  + _junction(tables, typical.name, "thin_n", keeper_w, 1, sd)
                  + budget["mim_bottom_share"] * c_u + hfd["node_wire_ff"])
        c_off = off_units * c_u * c_node / (c_u + c_node)
        c_rest = c_lfd + hfd["pad_ff"] + c_off + hfd["out_wire_ff"]
        c_on = (c_rest * d_v + q_kick * 1e3) / (supply["vddl"]["nom"] - d_v)
        tau_out = d_v / i_mod * (c_rest + c_on) * 1e-15
        late = math.exp(-delay / tau_out)
        c_u = c_on * late / codes["p1"] - hfd["plate_wire_ff"]
        w_po = r_p * (c_u + c_node) * 1e-15 / tau_rise
        w_no = r_n * (c_u + c_node) * 1e-15 / tau_fall
    record.add("hfd_c_node", c_node, "fF",
               "C_node = drain junctions of the output and keeper devices + MIM bottom plate + node wiring",
               mim_bottom_share=budget["mim_bottom_share"], node_wire_fF=hfd["node_wire_ff"])
    record.add("hfd_c_off", c_off, "fF", "C_c,off = N_off C_u C_node / (C_u + C_node), the disabled units at the default codes",
               N_off=off_units)
    record.add("hfd_c_rest", c_rest, "fF", "C_rest = C_LFD + C_pad + C_c,off + C_wire,out, C_LFD the capacitance that "
               "the extracted ldd_lfd puts on out", C_LFD_fF=c_lfd, C_pad_fF=hfd["pad_ff"],
               C_wire_out_fF=hfd["out_wire_ff"])
    c_on = record.add("hfd_c_on", c_on, "fF", "C_c,on = (C_rest dV_out + Q_kick) / (VDDL - dV_out), nominal VDDL",
                      VDDL=supply["vddl"]["nom"])
    record.add("hfd_late", late, "", "exp(-t_pre / tau_out), t_pre = (ln 2 + 1.1) tau_pre the predriver's delay, "
               "tau_out = (dV_out / I_mod) C_out", t_pre_ps=round(delay * 1e12, 1), tau_out_ps=round(tau_out * 1e12, 1))
    c_u = record.add("hfd_c_u", c_u, "fF", "C_u = C_c,on exp(-t_pre / tau_out) / 7 - C_plate, P1 at code 7 matching the "
                     "seven slices; C_plate is the unit's own wiring between out and its node", C_plate_fF=hfd["plate_wire_ff"])
    side = record.add("hfd_mim_side", _round_up(math.sqrt(c_u / density) - edge, 0.05), "um",
                      "C_u = density (w + edge)^2, square, typical density", density_fF_um2=density, edge_um=edge)
    c_u = density * (side + edge) ** 2

    # the step error that each corner predicts at a MIM side
    inputs = dict(plate_wire_ff=hfd["plate_wire_ff"], c_node_ff=c_node, p1_units=codes["p1"], off_units=off_units,
                  slices=slices, c_lfd_ff=c_lfd, pad_ff=hfd["pad_ff"], out_wire_ff=hfd["out_wire_ff"],
                  i_mod_ma=i_mod * 1e3, bias_ma=bias * 1e3, thin_l=thin_l, r_n_worst=r_n, r_p_worst=r_p,
                  delay_worst_ps=delay_worst * 1e12, c_g_out_ff=c_g_out)

    def at_corner(corner, side_um):
        return corner_model(tables, corner, side_um, gate[corner.name]["dv_g"], inputs, model)

    # centre the unit between the corners' predicted step errors, on the MIM's drawing grid
    candidates = [round(side + step * 0.05, 2) for step in range(-60, 61) if side + step * 0.05 >= 2.0]
    centred = min(candidates, key=lambda value: (max(abs(at_corner(corner, value)["error"]) for corner in corners),
                                                 abs(value - side)))
    spread = {corner.name: round(at_corner(corner, centred)["error"] * 100, 2) for corner in corners}
    side = record.add("hfd_mim_side_centred", centred, "um",
                      "the side whose worst predicted step error over the corners is least: error = (7 C_u (VDDL - dV_out) "
                      "exp(t_pre / tau_out) - C_rest dV_out - Q_kick) / (C_out dV_out) at each corner",
                      balance_um=round(side, 2), errors_pct=spread)
    c_u = density * (side + edge) ** 2

    # output stage and predriver
    w_po = record.add("hfd_w_out_p", _round_up(r_p * (c_u + c_node) * 1e-15 / tau_rise, 0.05), "um",
                      "W_p = R_on,p (C_u + C_node) / tau_rise, tau_rise = the kick NAND's pull-down (on kick) time constant",
                      R_on_p=round(r_p, 1), tau_rise_ps=round(tau_rise * 1e12, 1))
    w_no = record.add("hfd_w_out_n", _round_up(r_n * (c_u + c_node) * 1e-15 / tau_fall, 0.05), "um",
                      "W_n = R_on,n (C_u + C_node) / tau_fall, tau_fall = the kick NAND's pull-up (off kick) time constant",
                      R_on_n=round(r_n, 1), tau_fall_ps=round(tau_fall * 1e12, 1))
    c_pg = w_po * cgg_p + hfd["gate_wire_ff"]
    c_ng = w_no * cgg_n + hfd["gate_wire_ff"]
    nand_n = record.add("hfd_w_nand_n", _round_up(2 * r_n * c_pg * 1e-15 / tau_pre, 0.05), "um",
                        "W = 2 R_on,n C_pg / tau_pre (two in series)", C_pg_fF=round(c_pg, 1),
                        tau_pre_ps=round(tau_pre * 1e12, 1))
    nand_p = record.add("hfd_w_nand_p", _round_up(r_p * c_pg * 1e-15 / tau_pre, 0.05), "um", "W = R_on,p C_pg / tau_pre")
    nor_p = record.add("hfd_w_nor_p", _round_up(2 * r_p * c_ng * 1e-15 / tau_pre, 0.05), "um",
                       "W = 2 R_on,p C_ng / tau_pre (two in series)", C_ng_fF=round(c_ng, 1))
    nor_n = record.add("hfd_w_nor_n", _round_up(r_n * c_ng * 1e-15 / tau_pre, 0.05), "um", "W = R_on,n C_ng / tau_pre")

    # One long device a side: in a stack the middle node floats above the rail while the keeper is
    # off, and overstresses it. Its time constant with C_u is held against the 32-digit run through
    # the droop share that its recharge current puts on out (checked per corner below).
    stack = 1
    tau_k = min((kn[name] / keeper_w) * (kp[name] / keeper_wp) / ((kn[name] / keeper_w) + (kp[name] / keeper_wp))
                * (c_u + c_node) * 1e-15 for name in kn)
    record.add("hfd_keeper_tau", tau_k * 1e9, "ns", "(R_n || R_p)(C_u + C_node), L = keeper_l, strongest corner, "
               "against a 32-digit run", keeper_l_um=keeper_l, W_n=keeper_w, W_p=keeper_wp,
               run_ns=round(RUN_DIGITS * ui * 1e9, 2))

    # delay line: taps from the ringing of the bond wire
    c_out_typical = c_rest + c_on
    t_d = record.add("hfd_t_ring_ps", ringing_delay(model, c_out_typical) * 1e12, "ps",
                     "t_d = pi sqrt(L_bond C_j C_out / (C_j + C_out)), half the ringing period",
                     L_bond_nH=round(model["lbond"] * 1e9, 3), C_j_fF=round(model["cj"] * 1e15, 1))
    taps = {}
    for corner in corners:
        pair = tables.get(corner.name, "thin_stage", thin_l, "pair_ps", "")
        taps[corner.name] = max(1, min(4, round(t_d / pair)))
    default_tap = taps[typical.name]
    record.add("hfd_tap", default_tap, "", "taps = round(t_d / t_pair), at least 1, typical corner (sdly = taps - 1)",
               t_pair_ps=round(tables.get(typical.name, "thin_stage", thin_l, "pair_ps", ""), 1))

    # S buffer that drives the seven S units' data inputs
    c_ds = UNITS * ((nand_n + nand_p) * cgg_n + (nor_p + nor_n) * cgg_p) + hfd["gate_wire_ff"]
    buffer_n = record.add("hfd_w_buffer_n", _round_up(r_n * c_ds * 1e-15 / tau_pre, 0.05), "um",
                          "W = R_on,n C_ds / tau_pre, the S group's data line", C_ds_fF=round(c_ds, 1))
    buffer_p = record.add("hfd_w_buffer_p", _round_up(r_p * c_ds * 1e-15 / tau_pre, 0.05), "um", "W = R_on,p C_ds / tau_pre")

    # decode inverter of the widest bit: enb is static, but it holds the NOR's enable and the
    # keeper's long NMOS gates, whose channels follow a disabled unit's node, so it must recover
    # from that coupling within decode_tau of a UI
    keeper_gate = stack * keeper_w * keeper_l * cgg_n / thin_l
    c_enb = 2 ** (BITS - 1) * (nor_p * cgg_p + keeper_gate) + hfd["gate_wire_ff"]
    tau_decode = hfd["decode_tau_ui"] * ui
    decode_n = record.add("hfd_w_decode_n", _round_up(r_n * c_enb * 1e-15 / tau_decode, 0.05), "um",
                          "W = R_on,n C_enb / tau_decode, enb of the widest bit", C_enb_fF=round(c_enb, 1),
                          tau_decode_ps=round(tau_decode * 1e12, 1))
    decode_p = record.add("hfd_w_decode_p", _round_up(r_p * c_enb * 1e-15 / tau_decode, 0.05), "um",
                          "W = R_on,p C_enb / tau_decode")

    # per corner: output node, the predicted step error and the keeper
    prediction = {}
    for corner in corners:
        name = corner.name
        entry = at_corner(corner, side)
        c_u_c, c_out, d_v_c, tau, error = entry["c_u"], entry["c_out"], entry["d_v"], entry["tau"], entry["error"]
        r_large = d_v_c / i_mod
        name_tau = tau / ui
        level = (kn[name] / keeper_w) / ((kn[name] / keeper_w) + (kp[name] / keeper_wp)) * corner.vdd
        r_k = stack * (kn[name] / keeper_w) * (kp[name] / keeper_wp) / ((kn[name] / keeper_w) + (kp[name] / keeper_wp))
        tau_k = r_k * (c_u_c + c_node) * 1e-15
        follow = d_v_c * c_u_c / (c_u_c + c_node)
        keeper_current = off_units * (c_u_c + c_node) * 1e-15 * follow / tau_k
        keeper_share = keeper_current * r_large * (1 - math.exp(-RUN_DIGITS * ui / tau_k)) / d_v_c
        if keeper_share > hfd["keeper_share"]:
            raise WealError(f"the keepers' recharge current puts {keeper_share:.2%} of the swing on out at {name}, "
                            f"over {hfd['keeper_share']:.0%}")
        prediction[name] = dict(c_out_ff=c_out, c_u_ff=c_u_c,
                                tau_ui=name_tau, step_error_pct=error * 100,
                                droop_pct=abs(error) * math.exp(-0.5 / name_tau) * 100,
                                park_v=level, keeper_tau_ns=tau_k * 1e9, keeper_share_pct=keeper_share * 100,
                                tap=taps[name])

    units = dict(w_po=w_po, w_no=w_no, nand_n=nand_n, nand_p=nand_p, nor_p=nor_p, nor_n=nor_n,
                 keeper_w=keeper_w, keeper_wp=keeper_wp, keeper_l=keeper_l, keeper_stack=stack, side=side)
    return dict(codes=codes, sdly=default_tap - 1, c_u=c_u, c_node=c_node, c_on=c_on, units=units, inputs=inputs,
                buffer_n=buffer_n, buffer_p=buffer_p, decode_n=decode_n, decode_p=decode_p, t_ring_ps=t_d, prediction=prediction,
                q_kick=q_kick, d_v=d_v, off_units=off_units)
