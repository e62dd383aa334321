"""The design equations of the LFD slice, evaluated on the unit-device tables.

Every size is recorded with the relation that set it and the inputs it used, so
`weal explain` can print the chain from the specification and the tables to the
netlist. The equations follow the plan's Design equations section, with the gate
off level and the steering stack written out for the slice.
"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from weal import ROOT, characterize, cutoff, hfd, inbuf, kit as kits, lfd, vcsel
from weal.errors import WealError

TARGETS = Path(__file__).resolve().parent / "targets.toml"
RUN_DIGITS = 32
GRID = 0.01


@dataclass
class Step:
    name: str
    value: float
    unit: str
    relation: str
    inputs: dict = field(default_factory=dict)


class Record:
    def __init__(self):
        self.steps = []

    def add(self, name, value, unit, relation, **inputs):
        if not math.isfinite(value):
            raise WealError(f"{name} came out as {value} ({relation})")
        self.steps.append(Step(name, value, unit, relation, inputs))
        return value


class Tables:
    """Lookups in the unit-device table of one kit."""

    def __init__(self, table):
        self.table = table

    def get(self, corner, device, length, quantity, bias):
        key = (corner, device, float(length), quantity, bias)
        if key not in self.table:
            raise WealError(f"the unit-device table has no {device} l={length} {quantity} {bias} at {corner}")
        return self.table[key]

    def vsg(self, corner, length, density):
        """V_SG of a thick PMOS at a current density (uA/um), interpolated in log density."""
        points = characterize.DENSITIES
        values = [self.get(corner, "thick_p", length, "vsg_v", f"j={value}") for value in points]
        return _log_interp(density, points, values, "current density")

    def density_at(self, corner, length, vsg):
        points = characterize.DENSITIES
        values = [self.get(corner, "thick_p", length, "vsg_v", f"j={value}") for value in points]
        if vsg < values[0]:
            raise WealError(f"V_SG {vsg:.3f} V is under the table at {corner}, l={length}: no headroom")
        if vsg > values[-1]:
            return float(points[-1])
        return float(np.exp(np.interp(vsg, values, np.log(points))))

    def vgs(self, corner, length, density, vsb):
        points = characterize.DENSITIES
        values = [self.get(corner, "thick_n", length, "vgs_v", f"j={value};vsb={vsb}") for value in points]
        return _log_interp(density, points, values, "current density")

    def ratio(self, corner, length, density, vsd):
        """Output over reference current of a thick PMOS mirror at an output V_SD."""
        columns = characterize.RATIO_VSD
        if vsd < columns[0]:
            raise WealError(f"V_SD {vsd:.3f} V at {corner} is below the table ({columns[0]} V): no headroom")
        rows = []
        for value in characterize.RATIO_DENSITIES:
            ratios = [self.get(corner, "thick_p", length, "ratio", f"j={value};vsd={column}") for column in columns]
            if vsd > columns[-1]:
                slope = (ratios[-1] - ratios[-2]) / (columns[-1] - columns[-2])
                rows.append(ratios[-1] + slope * (vsd - columns[-1]))
            else:
                rows.append(float(np.interp(vsd, columns, ratios)))
        return _log_interp(density, characterize.RATIO_DENSITIES, rows, "current density", clamp=True)

    def isub(self, corner, length, beyond):
        """Subthreshold current density (uA/um) with V_SG this far under the threshold."""
        points = characterize.SUB_DV
        values = [self.get(corner, "thick_p", length, "isub_ua_um", f"dv={value}") for value in points]
        slope = (math.log(values[-1]) - math.log(values[0])) / (points[-1] - points[0])
        return math.exp(math.log(values[0]) + slope * (beyond - points[0]))

    def beyond_for(self, corner, length, density):
        """How far under the threshold V_SG must be for a subthreshold density."""
        points = characterize.SUB_DV
        values = [self.get(corner, "thick_p", length, "isub_ua_um", f"dv={value}") for value in points]
        slope = (math.log(values[-1]) - math.log(values[0])) / (points[-1] - points[0])
        return points[0] + (math.log(density) - math.log(values[0])) / slope

    def cgg(self, corner, length, low, high):
        """Mean gate capacitance per area (fF/um2) for V_SG between low and high."""
        points = characterize.CAP_VSG
        values = [self.get(corner, "thick_p", length, "cgg_ff_um2", f"vsg={value}") for value in points]
        grid = np.linspace(low, high, 41)
        return float(np.mean(np.interp(grid, points, values)))

    def cdd(self, corner, length, vsg):
        points = characterize.CAP_VSG
        values = [self.get(corner, "thick_p", length, "cdd_ff_um", f"vsg={value}") for value in points]
        return float(np.interp(vsg, points, values))

    def cgd(self, corner, length, vsg):
        points = characterize.CAP_VSG
        values = [self.get(corner, "thick_p", length, "cgd_ff_um", f"vsg={value}") for value in points]
        return float(np.interp(vsg, points, values))


def _log_interp(x, points, values, what, clamp=False):
    if not clamp and not points[0] <= x <= points[-1]:
        raise WealError(f"{what} {x:.3g} is outside the table ({points[0]} to {points[-1]})")
    return float(np.interp(math.log(x), np.log(points), values))


def load_targets(path=TARGETS):
    try:
        return tomllib.loads(Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise WealError(f"{path}: can't read the targets ({error})") from None


def _round_up(value, step=GRID):
    return math.ceil(value / step - 1e-9) * step


def _fingers(width, finger_max, finger_min=1.0):
    count = max(1, math.ceil(width / finger_max - 1e-9))
    finger = max(finger_min, _round_up(width / count))
    return count, round(finger, 2)


def limits_row(kit, name):
    path = ROOT / kit["limits"]
    table = tomllib.loads(path.read_text())
    for row in table.get("spec", []):
        if row.get("name") == name:
            return row
    raise WealError(f"{path}: no row {name}")


def gate_node(tables, corner, length, width, density, ratio, budget):
    """Threshold, on level, C_G and the Miller capacitance of the mirror gate at one corner."""
    unit_area = width * length
    vth = tables.get(corner.name, "thick_p", length, "vth_v", "vsg=1.2")
    vsg_on = tables.vsg(corner.name, length, density)
    vsg_off = vth - budget["off_margin_v"]
    c_units = (1 + ratio) * unit_area * tables.cgg(corner.name, length, vsg_off, vsg_on)
    c_gate = c_units + budget["gate_wire_ff"]
    c_miller = ratio * width * tables.cgd(corner.name, length, vsg_off)
    return dict(vth=vth, vsg_on=vsg_on, vov=vsg_on - vth, c_gate=c_gate, c_miller=c_miller)


def gate_kick(tables, corner, side, entry):
    """C_m of the drawn square, the kick dV_G at the corner's VDDL and the peak of G, added to a gate_node entry."""
    cm = tables.get(corner.name, "mim", 0, "density_ff_um2", "") * (side + tables.get(corner.name, "mim", 0, "edge_um", "")) ** 2
    entry["c_m"] = cm
    entry["dv_g"] = corner.vdd * cm / (cm + entry["c_gate"])
    entry["g_peak"] = corner.vddh - entry["vsg_on"] + entry["dv_g"]
    return entry


def kick_corners(tables, corners, gate, side, thin_l, bottom_share):
    """The kick NAND at each corner with the drawn C_m at the highest MIM density: its load (C_m in
    series with C_G, and the bottom plate), the swing dV_G it gives, V_ov and the on resistances."""
    cm = max(tables.get(corner.name, "mim", 0, "density_ff_um2", "")
             * (side + tables.get(corner.name, "mim", 0, "edge_um", "")) ** 2 for corner in corners)
    found = {}
    for corner in corners:
        c_gate = gate[corner.name]["c_gate"]
        found[corner.name] = dict(
            c_m=cm, c_gate=c_gate, c_kick=cm * c_gate / (cm + c_gate) + bottom_share * cm,
            dv_g=corner.vdd * cm / (cm + c_gate), vov=gate[corner.name]["vov"],
            r_n=tables.get(corner.name, "thin_n", thin_l, "ron_ohm_um", f"vgs={corner.vdd:g}"),
            r_p=tables.get(corner.name, "thin_p", thin_l, "ron_ohm_um", f"vgs={corner.vdd:g}"))
    return found


def size(kit_name, table_path=None):
    """The slice's design point for a kit, with the record of every step."""
    kit = kits.load(kit_name)
    tables = Tables(characterize.load(kit_name, table_path))
    targets = load_targets()
    driver, budget = targets["driver"], targets["budget"]
    corners = kits.corners(kit)
    load = vcsel.load()
    supply, geometry = kit["supply"], kit["geometry"]
    record = Record()
    ui = 1e-9 / kit["bit_rate_gbps"]

    # currents
    imod_min = limits_row(kit, "imod")["min"]
    imod = record.add("i_mod", imod_min * (1 + driver["imod_margin"]), "mA", "I_mod = imod_min (1 + margin)",
                      imod_min=imod_min, margin=driver["imod_margin"])
    slices, ratio = driver["slices"], driver["mirror_ratio"]
    i_r = record.add("i_r", imod / (slices * ratio) * 1e3, "uA", "I_r = I_mod / (slices N)", slices=slices, N=ratio)
    bias = driver["bias_ma"]

    # load line
    anode = {}
    for corner in corners:
        high = vcsel.anode_voltage(load, (bias + imod) * 1e-3, corner.temp)
        low = vcsel.anode_voltage(load, (bias + imod / slices) * 1e-3, corner.temp)
        anode[corner.name] = (low, high)
    cold, hot = min(corner.temp for corner in corners), max(corner.temp for corner in corners)
    v_a_max = record.add("v_a_max", max(vcsel.anode_voltage(load, (bias + imod) * 1e-3, temp) for temp in (cold, hot)),
                         "V", "V_A,max = V_A(I_bias + I_mod) at both temperature extremes", I_bias_mA=bias, I_mod_mA=imod)
    swing = record.add("dv_out", max(high - vcsel.anode_voltage(load, bias * 1e-3, corner.temp)
                                     for corner in corners for high in [anode[corner.name][1]]),
                       "V", "dV_out = V_A(I_bias + I_mod) - V_A(I_bias), at most 0.7 V", I_bias_mA=bias, I_mod_mA=imod)
    if swing > 0.7:
        raise WealError(f"the modulation swing {swing:.3f} V exceeds 0.7 V")

    # headroom and mirror length, shortest length that meets both
    slow = [corner for corner in corners if corner.process == "ss"]
    v_ds_min = record.add("v_ds_min", supply["vddh"]["min"] - v_a_max, "V", "V_DS,min = VDDH_min - V_A,max",
                          VDDH_min=supply["vddh"]["min"], V_A_max=v_a_max)
    headroom = budget["headroom_margin_v"]
    choice = None
    for length in geometry["mirror_l"]:
        density = None
        for corner in slow:
            vth = tables.get(corner.name, "thick_p", length, "vth_v", "vsg=1.2")
            allowed = tables.density_at(corner.name, length, vth + v_ds_min - headroom)
            density = allowed if density is None else min(density, allowed)
        width = i_r / density
        count, finger = _fingers(width, geometry["finger_w_max"], geometry["finger_w_min"])
        width = count * finger
        density = i_r / width
        error = 0.0
        for corner in corners:
            low, high = anode[corner.name]
            for vsd in (corner.vddh - high, corner.vddh - low):
                error = max(error, abs(tables.ratio(corner.name, length, density, vsd) - 1))
        if choice is None or error < choice[3]:
            choice = (length, count, finger, error, density)
        if error <= budget["mirror_error"]:
            choice = (length, count, finger, error, density)
            break
    length, count, finger, error, density = choice
    record.add("l_mirror", length, "um", "shortest L with |ratio(V_SD,out) - 1| <= mirror_error at every corner",
               mirror_error=budget["mirror_error"], error_at_choice=round(error, 4), candidates=geometry["mirror_l"])
    width = record.add("w_unit", count * finger, "um",
                       "W = I_r / j, with V_ov(j) = V_DS,min - margin at the slow corners, both temperatures",
                       margin_V=headroom, j_uA_um=round(density, 3), fingers=count, finger_um=finger)
    if error > budget["mirror_error"]:
        record.add("mirror_error_miss", error, "", "no candidate L met the mirror error budget; the least error is used",
                   budget=budget["mirror_error"])

    # gate node and kick, per corner
    gate = {corner.name: gate_node(tables, corner, length, width, density, ratio, budget) for corner in corners}
    worst_c = max(gate.values(), key=lambda entry: entry["c_gate"])
    record.add("c_gate", worst_c["c_gate"], "fF", "C_G = (1 + N) W L cgg(V_SG off..on) + C_wire, largest corner",
               N=ratio, W=width, L=length, C_wire_fF=budget["gate_wire_ff"])

    # Cm from the off level at VDDL minimum, with Miller charge and drift
    vddl_min = supply["vddl"]["min"]
    low_corners = [corner for corner in corners if math.isclose(corner.vdd, vddl_min)]
    cm_needed, deciding = 0.0, None
    for corner in low_corners:
        entry = gate[corner.name]
        c_gate = entry["c_gate"]
        cm = 0.5 * c_gate
        for _ in range(50):
            total = c_gate + cm
            miller = swing * entry["c_miller"] / total
            allowed = budget["first_bit"] * entry["vov"] / 2 * total * 1e-15 / (RUN_DIGITS * ui * width * 1e-6) * 1e6
            beyond = max(budget["off_margin_v"], tables.beyond_for(corner.name, length, allowed))
            kick = entry["vov"] + beyond + miller
            share = kick / vddl_min
            if share >= 0.85:
                raise WealError(f"the kick needs {share:.0%} of VDDL at {corner.name}: the gate is too heavy")
            cm = c_gate * share / (1 - share)
        entry.update(kick_needed=kick, beyond=beyond, miller=miller)
        if cm > cm_needed:
            cm_needed, deciding = cm, corner
    entry = gate[deciding.name]
    record.add("dv_g_needed", entry["kick_needed"], "V",
               "dV_G >= V_ov + max(off margin, drift margin) + dV_out C_gd / (C_G + C_m), at VDDL_min",
               corner=deciding.name, V_ov=round(entry["vov"], 3), beyond_V=round(entry["beyond"], 3),
               miller_V=round(entry["miller"], 3), off_margin_V=budget["off_margin_v"], first_bit=budget["first_bit"])
    record.add("c_m", cm_needed, "fF", "C_m = C_G x / (1 - x), x = dV_G / VDDL_min", VDDL_min=vddl_min,
               C_G_fF=round(entry["c_gate"], 1))

    # MIM drawn for the lowest density of any corner
    mim = kit["mim"]
    density_low = min(tables.get(corner.name, "mim", 0, "density_ff_um2", "") for corner in corners)
    edge_low = min(tables.get(corner.name, "mim", 0, "edge_um", "") for corner in corners)
    side = record.add("mim_side", _round_up(math.sqrt(cm_needed / density_low) - edge_low, 0.05), "um",
                      "C_m = density (w + edge)^2, square, lowest density corner",
                      density_fF_um2=density_low, edge_um=edge_low, source=mim["source"])

    # the kick at each corner and the clamp at the fast ones
    for corner in corners:
        entry = gate_kick(tables, corner, side, gate[corner.name])
    fast = max(corners, key=lambda corner: gate[corner.name]["g_peak"] - corner.vddh)
    record.add("g_peak_over_vddh", gate[fast.name]["g_peak"] - fast.vddh, "V",
               "V_G,on + dV_G - VDDH at the highest corner; above the drain junction's clamp the kick loses charge",
               corner=fast.name, clamp_V=round(tables.get(fast.name, "thick_p", length, "clamp_v", "j=1"), 3))

    # steering stack and tail
    tail_l, steer_l = geometry["tail_l"], geometry["steer_l"]
    tail_density = None
    for corner in corners:
        vth = tables.get(corner.name, "thick_n", tail_l, "vth_v", "vsb=0.0")
        values = [tables.vgs(corner.name, tail_l, value, 0.0) - vth for value in characterize.DENSITIES]
        allowed = float(np.exp(np.interp(budget["tail_vov_v"], values, np.log(characterize.DENSITIES))))
        tail_density = allowed if tail_density is None else min(tail_density, allowed)
    tail_ratio = budget["tail_ratio"]
    tail_unit = record.add("w_tail_unit", _round_up(i_r / tail_ratio / tail_density, 0.05), "um",
                           "W_t = I_r / (M j_t), V_GS(j_t) - V_th = tail_vov at every corner",
                           M=tail_ratio, tail_vov_V=budget["tail_vov_v"], j_t=round(tail_density, 3))
    tail_density = i_r / (tail_ratio * tail_unit)
    r_on_n = max(tables.get(corner.name, "thin_n", geometry["thin_l"], "ron_ohm_um", f"vgs={corner.vdd:g}") for corner in corners)
    enable_unit = record.add("w_enable_unit", _round_up(i_r * 1e-6 / tail_ratio * r_on_n / budget["enable_drop_v"], 0.05), "um",
                             "W_en = I_r R_on / (M V_drop)", R_on_ohm_um=round(r_on_n, 1), V_drop=budget["enable_drop_v"])
    steer_density, worst_headroom = None, None
    for corner in low_corners:
        vth_t = tables.get(corner.name, "thick_n", tail_l, "vth_v", "vsb=0.0")
        dsat = tables.vgs(corner.name, tail_l, tail_density, 0.0) - vth_t
        need = dsat + budget["enable_drop_v"] + budget["tail_margin_v"]
        values = [tables.vgs(corner.name, steer_l, value, 0.5) for value in characterize.DENSITIES]
        # np.interp stops at the table's largest density, which then sets the width
        allowed = float(np.exp(np.interp(vddl_min - need, values, np.log(characterize.DENSITIES))))
        if steer_density is None or allowed < steer_density:
            steer_density, worst_headroom = allowed, (corner.name, dsat, need)
    steer_unit = record.add("w_steer_unit", _round_up(i_r / tail_ratio / steer_density, 0.05), "um",
                            "VDDL_min - V_GS,steer(j_s, V_SB 0.5) >= V_dsat,tail + V_DS,en + margin",
                            corner=worst_headroom[0], V_dsat_tail=round(worst_headroom[1], 3),
                            margin_V=budget["tail_margin_v"], j_s=round(steer_density, 3),
                            j_s_limited_by_table=steer_density >= 0.999 * characterize.DENSITIES[-1])
    for corner in low_corners:
        v_cs = vddl_min - tables.vgs(corner.name, steer_l, i_r / (tail_ratio * steer_unit), 0.5)
        vth_t = tables.get(corner.name, "thick_n", tail_l, "vth_v", "vsb=0.0")
        gate[corner.name]["stack_spare"] = v_cs - (tables.vgs(corner.name, tail_l, tail_density, 0.0) - vth_t) - budget["enable_drop_v"]
    spare = min(gate[corner.name]["stack_spare"] for corner in low_corners)
    record.add("stack_spare", spare, "V", "V_CS - V_dsat,tail - V_DS,en at VDDL_min, least corner")

    # kick driver
    # The slice stops conducting once the off kick has lifted G by V_ov, but starts only when the on
    # kick has carried G down the whole dV_G. The pull-down therefore gets tau V_ov / dV_G, and the
    # pull-up tau, but never more than the pull-down's time constant times dV_G / V_ov, so that at no
    # corner the off kick lags the on kick. Both see the high MIM corner, which the spec pairs with
    # any process and supply.
    tau = budget["kick_tau_ui"] * ui
    kicks = kick_corners(tables, corners, gate, side, geometry["thin_l"], budget["mim_bottom_share"])
    need_n = {name: 2 * kick["r_n"] * kick["c_kick"] * 1e-15 * kick["dv_g"] / (kick["vov"] * tau) for name, kick in kicks.items()}
    on = max(need_n, key=need_n.get)
    kick = kicks[on]
    nand_n = record.add("w_nand_n", _round_up(need_n[on], 0.05), "um",
                        "W_n = 2 R_on,n C_kick / tau_on (two in series), tau_on = tau V_ov / dV_G, "
                        "C_kick = C_m C_G / (C_m + C_G) + C_bottom at the highest MIM density, at the corner with the largest W_n",
                        corner=on, R_on_n=round(kick["r_n"], 1), C_kick_fF=round(kick["c_kick"], 1),
                        C_m_fF=round(kick["c_m"], 1), C_G_fF=round(kick["c_gate"], 1), V_ov=round(kick["vov"], 3),
                        dV_G=round(kick["dv_g"], 3), tau_ps=round(tau * 1e12, 1),
                        tau_on_ps=round(tau * kick["vov"] / kick["dv_g"] * 1e12, 1))
    need_p = {}
    for name, kick in kicks.items():
        tau_n = 2 * kick["r_n"] * kick["c_kick"] * 1e-15 / nand_n
        tau_p = min(tau, tau_n * kick["dv_g"] / kick["vov"])
        need_p[name] = (kick["r_p"] * kick["c_kick"] * 1e-15 / tau_p, tau_p)
    off = max(need_p, key=lambda name: need_p[name][0])
    kick = kicks[off]
    nand_p = record.add("w_nand_p", _round_up(need_p[off][0], 0.05), "um",
                        "W_p = R_on,p C_kick / tau_off, tau_off = min(tau, tau_n dV_G / V_ov) with tau_n the pull-down's "
                        "at the same corner, at the corner with the largest W_p", corner=off, R_on_p=round(kick["r_p"], 1),
                        C_kick_fF=round(kick["c_kick"], 1), V_ov=round(kick["vov"], 3), dV_G=round(kick["dv_g"], 3),
                        tau_ps=round(tau * 1e12, 1), tau_off_ps=round(need_p[off][1] * 1e12, 1))

    # output node of the slice bench: eight slices and the pad, and the HFD stand-in for a flat step
    typical = next(corner for corner in corners if corner.process == "tt")
    sd = geometry["sd_um"]
    first = geometry["mirror_l"][0]
    cj = tables.get(typical.name, "thick_p", first, "cj_ff_um2", "vr=1.0")
    cjsw = tables.get(typical.name, "thick_p", first, "cjsw_ff_um", "vr=1.0")
    vsg_off = gate[typical.name]["vth"] - budget["off_margin_v"]
    intrinsic = tables.cdd(typical.name, length, vsg_off)
    drains = math.ceil(count / 2)
    unit_drain = count * finger * intrinsic + drains * (finger * sd * cj + 2 * (finger + sd) * cjsw)
    c_drain = record.add("c_d_slice", ratio * unit_drain + budget["out_wire_ff"], "fF",
                         "C_d = N [nf w_f C_dd + ceil(nf/2) (w_f sd C_j + 2 (w_f + sd) C_jsw)] + C_wire,out, typical corner",
                         N=ratio, nf=count, w_f=finger, sd_um=sd, C_dd_fF_um=round(intrinsic, 4), C_j=round(cj, 4),
                         C_jsw=round(cjsw, 4), C_wire_out_fF=budget["out_wire_ff"])
    bench_targets = targets["bench"]
    c_rest = (slices + 1) * c_drain + bench_targets["pad_ff"]
    vddl_nom = supply["vddl"]["nom"]
    entry = gate[typical.name]
    c_gate_out = ratio * width * tables.cgd(typical.name, length, vsg_off) + budget["gate_out_wire_ff"]
    feedthrough = slices * c_gate_out * entry["dv_g"]
    c_hfd = record.add("c_hfd_bench", (c_rest * swing + feedthrough) / (vddl_nom - swing), "fF",
                       "C_c = (C_rest dV_out + slices C_g,out dV_G) / (VDDL - dV_out), C_rest = (slices + 1) C_d + C_pad, "
                       "nominal VDDL", C_rest_fF=round(c_rest, 1), C_pad_fF=bench_targets["pad_ff"], VDDL=vddl_nom,
                       C_g_out_fF=round(c_gate_out, 1), dV_G=round(entry["dv_g"], 3))

    point = dict(i_r=i_r, c_drain=c_drain, c_hfd=c_hfd, i_mod=imod, length=length, count=count, finger=finger, width=width, side=side,
                 tail_unit=tail_unit, steer_unit=steer_unit, enable_unit=enable_unit, nand_n=nand_n, nand_p=nand_p,
                 tail_ratio=tail_ratio, mirror_ratio=ratio, gate=gate, anode=anode, c_gate_out=c_gate_out,
                 kick_tau_on=tau * kicks[on]["vov"] / kicks[on]["dv_g"], kick_tau_off=need_p[off][1], v_a_max=v_a_max)
    point["hfd"] = hfd.size(kit, tables, targets, corners, point, record)
    point["lfd"] = lfd.size(kit, tables, targets, corners, point, record)

    # output node and cutoff at each corner, once the bias mirror is sized
    values = cutoff.inputs(dict(unit_w=width, unit_l=length, unit_nf=count, mirror_ratio=ratio, slices=slices,
                                i_r_ua=i_r, kick_side_um=side, bias_units=point["lfd"]["bias_ref_units"],
                                i_bias_ref_ua=point["lfd"]["i_ref_bias_ua"], hfd_side_um=point["hfd"]["units"]["side"]),
                           point["hfd"]["inputs"], budget)
    point["output"] = {}
    for corner in corners:
        ghz, terms = cutoff.predict(tables, corner, geometry, values, load)
        point["hfd"]["prediction"][corner.name]["cutoff_ghz"] = ghz
        point["output"][corner.name] = terms
    point["inbuf"] = inbuf.size(kit, tables, targets, corners, point, record)
    return point, record
