"""From the equation point to a design point file (designs/KIT.toml)."""

import hashlib
import math

from weal import ROOT, characterize, equations, kit as kits
from weal.errors import WealError
from weal.layout.placer import array_dummies


def _digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def _fingers(width, finger_max):
    count = max(1, math.ceil(width / finger_max - 1e-9))
    return count, round(width / count, 2)


def devices(kit, point):
    """The slice's devices from the equation point, in netlist order."""
    names = kit["devices"]
    geometry = kit["geometry"]
    finger_max = geometry["finger_w_max"]
    ratio, tail_ratio = point["mirror_ratio"], point["tail_ratio"]
    thick_p, thick_n, thin_n, thin_p = names["thick_p"], names["thick_n"], names["thin_n"], names["thin_p"]
    unit = dict(w=round(point["count"] * point["finger"], 2), l=point["length"], nf=point["count"])

    def scaled(width, count):
        per_unit, finger = _fingers(width, finger_max)
        return dict(w=round(count * per_unit * finger, 2), nf=count * per_unit)

    entries = [
        dict(name="mr", role="mirror reference unit", model=thick_p, count=1, sized_by="w_unit l_mirror", nets=dict(d="g", g="g", s="vddh", b="vddh"), **unit),
        dict(name="mo", role="mirror output units", model=thick_p, count=ratio, sized_by="w_unit l_mirror", nets=dict(d="out", g="g", s="vddh", b="vddh"), **unit),
        dict(name="md", role="row-end dummies", model=thick_p, count=2, sized_by="w_unit l_mirror", nets=dict(d="vddh", g="vddh", s="vddh", b="vddh"), **unit),
        dict(name="ms1", role="steering device, sinks I_r from G", model=thick_n, l=geometry["steer_l"], count=1,
             sized_by="w_steer_unit x tail_ratio",
             nets=dict(d="g", g="d", s="cs", b="vss"), **scaled(point["steer_unit"], tail_ratio)),
        dict(name="ms2", role="steering device, dumps I_r to VDDH", model=thick_n, l=geometry["steer_l"], count=1,
             sized_by="w_steer_unit x tail_ratio",
             nets=dict(d="vddh", g="db", s="cs", b="vss"), **scaled(point["steer_unit"], tail_ratio)),
        dict(name="mt", role="tail", model=thick_n, l=geometry["tail_l"], count=1, sized_by="w_tail_unit x tail_ratio",
             nets=dict(d="cs", g="nb", s="ten", b="vss"), **scaled(point["tail_unit"], tail_ratio)),
        dict(name="men", role="tail enable switch", model=thin_n, l=geometry["thin_l"], count=1,
             sized_by="w_enable_unit x tail_ratio",
             nets=dict(d="ten", g="en", s="vss", b="vss"), **scaled(point["enable_unit"], tail_ratio)),
        dict(name="msr", role="replica steering device", model=thick_n, l=geometry["steer_l"], count=1,
             sized_by="w_steer_unit",
             nets=dict(d="nb", g="vddl", s="rx", b="vss"), **scaled(point["steer_unit"], 1)),
        dict(name="mtr", role="tail reference", model=thick_n, l=geometry["tail_l"], count=1, sized_by="w_tail_unit",
             nets=dict(d="rx", g="nb", s="ren", b="vss"), **scaled(point["tail_unit"], 1)),
        dict(name="menr", role="replica enable switch", model=thin_n, l=geometry["thin_l"], count=1,
             sized_by="w_enable_unit",
             nets=dict(d="ren", g="vddl", s="vss", b="vss"), **scaled(point["enable_unit"], 1)),
        dict(name="mpa", role="kick NAND pull-up, data", model=thin_p, l=geometry["thin_l"], count=1, sized_by="w_nand_p",
             nets=dict(d="kb", g="d", s="vddl", b="vddl"), **scaled(point["nand_p"], 1)),
        dict(name="mpb", role="kick NAND pull-up, enable", model=thin_p, l=geometry["thin_l"], count=1, sized_by="w_nand_p",
             nets=dict(d="kb", g="en", s="vddl", b="vddl"), **scaled(point["nand_p"], 1)),
        dict(name="mna", role="kick NAND pull-down, data", model=thin_n, l=geometry["thin_l"], count=1, sized_by="w_nand_n",
             nets=dict(d="kb", g="d", s="nx", b="vss"), **scaled(point["nand_n"], 1)),
        dict(name="mnb", role="kick NAND pull-down, enable", model=thin_n, l=geometry["thin_l"], count=1, sized_by="w_nand_n",
             nets=dict(d="nx", g="en", s="vss", b="vss"), **scaled(point["nand_n"], 1)),
        dict(name="cm", role="gate kick capacitor", model=names["mim"], w=point["side"], l=point["side"], count=1,
             sized_by="mim_side",
             nets=dict(c0="g", c1="kb")),
    ]
    return entries


def hfd_devices(kit, point):
    """Devices of one HFD unit; every net is a port, joined across the units of a bit."""
    names, geometry = kit["devices"], kit["geometry"]
    thin_n, thin_p, thin_l = names["thin_n"], names["thin_p"], geometry["thin_l"]
    finger_max = geometry["finger_w_max"]
    unit = point["hfd"]["units"]

    def sized(width):
        count, finger = _fingers(width, finger_max)
        return dict(w=round(count * finger, 2), nf=count)

    # the enable devices sit at the rails, so their channels stay quiet while the data switches
    entries = [
        dict(name="mpa", role="NAND pull-up, data", model=thin_p, l=thin_l, count=1, sized_by="hfd_w_nand_p",
             nets=dict(d="pg", g="d", s="vddl", b="vddl"), **sized(unit["nand_p"])),
        dict(name="mpb", role="NAND pull-up, enable", model=thin_p, l=thin_l, count=1, sized_by="hfd_w_nand_p",
             nets=dict(d="pg", g="en", s="vddl", b="vddl"), **sized(unit["nand_p"])),
        dict(name="mna", role="NAND pull-down, data", model=thin_n, l=thin_l, count=1, sized_by="hfd_w_nand_n",
             nets=dict(d="pg", g="d", s="x", b="vss"), **sized(unit["nand_n"])),
        dict(name="mnb", role="NAND pull-down, enable", model=thin_n, l=thin_l, count=1, sized_by="hfd_w_nand_n",
             nets=dict(d="x", g="en", s="vss", b="vss"), **sized(unit["nand_n"])),
        dict(name="mpc", role="NOR pull-up, data", model=thin_p, l=thin_l, count=1, sized_by="hfd_w_nor_p",
             nets=dict(d="ng", g="d", s="y", b="vddl"), **sized(unit["nor_p"])),
        dict(name="mpd", role="NOR pull-up, enable", model=thin_p, l=thin_l, count=1, sized_by="hfd_w_nor_p",
             nets=dict(d="y", g="enb", s="vddl", b="vddl"), **sized(unit["nor_p"])),
        dict(name="mnc", role="NOR pull-down, data", model=thin_n, l=thin_l, count=1, sized_by="hfd_w_nor_n",
             nets=dict(d="ng", g="d", s="vss", b="vss"), **sized(unit["nor_n"])),
        dict(name="mnd", role="NOR pull-down, enable", model=thin_n, l=thin_l, count=1, sized_by="hfd_w_nor_n",
             nets=dict(d="ng", g="enb", s="vss", b="vss"), **sized(unit["nor_n"])),
        dict(name="mpo", role="output pull-up", model=thin_p, l=thin_l, count=1, sized_by="hfd_w_out_p",
             nets=dict(d="n", g="pg", s="vddl", b="vddl"), **sized(unit["w_po"])),
        dict(name="mno", role="output pull-down", model=thin_n, l=thin_l, count=1, sized_by="hfd_w_out_n",
             nets=dict(d="n", g="ng", s="vss", b="vss"), **sized(unit["w_no"])),
    ]
    stack = unit["keeper_stack"]
    for side, model, gate, rail, width in (("p", thin_p, "en", "vddl", unit["keeper_wp"]),
                                           ("n", thin_n, "enb", "vss", unit["keeper_w"])):
        nodes = ["n"] + [f"k{side}{index}" for index in range(1, stack)] + [rail]
        for index in range(stack):
            entries.append(dict(name=f"m{side}k{index + 1}", role=f"keeper, {'pull-up' if side == 'p' else 'pull-down'} stack",
                                model=model, l=unit["keeper_l"], count=1, sized_by="hfd_keeper_stack",
                                nets=dict(d=nodes[index], g=gate, s=nodes[index + 1], b=rail), w=round(width, 2), nf=1))
    entries.append(dict(name="cu", role="coupling capacitor C_u", model=names["mim"], w=unit["side"], l=unit["side"], count=1,
                        sized_by="hfd_mim_side", nets=dict(c0="out", c1="n")))
    return entries


def lfd_devices(kit, point):
    """Devices of ldd_lfd besides its seven slices: the bias path, the iref legs and the array's dummies."""
    names, geometry, targets = kit["devices"], kit["geometry"], equations.load_targets()
    thick_p, thick_n, thin_n = names["thick_p"], names["thick_n"], names["thin_n"]
    finger_max = geometry["finger_w_max"]
    lfd = point["lfd"]
    unit = dict(w=round(point["count"] * point["finger"], 2), l=point["length"], nf=point["count"])

    def sized(width):
        count, finger = _fingers(width, finger_max)
        return dict(w=round(count * finger, 2), nf=count)

    entries = [
        dict(name="bmr", role="bias mirror reference units", model=thick_p, count=lfd["bias_ref_units"],
             sized_by="w_unit l_mirror bias_ref_units", nets=dict(d="gb", g="gb", s="vddh", b="vddh"), **unit),
        dict(name="bmo", role="bias mirror output units", model=thick_p, count=lfd["bias_ref_units"] * point["mirror_ratio"],
             sized_by="w_unit l_mirror bias_ref_units", nets=dict(d="out", g="gb", s="vddh", b="vddh"), **unit),
        dict(name="amd", role="row-end dummies of the mirror array", model=thick_p,
             count=array_dummies(targets["lfd"]["array_rows"], point["mirror_ratio"], lfd["slices"] + lfd["bias_ref_units"]),
             sized_by="w_unit l_mirror", nets=dict(d="vddh", g="vddh", s="vddh", b="vddh"), **unit),
    ]
    for bit in range(3):
        count = 2 ** bit
        entries += [
            dict(name=f"dt{bit}", role=f"bias DAC bit {bit}, units", model=thick_n, l=geometry["tail_l"], count=count,
                 sized_by="w_dac_unit", nets=dict(d=f"dx{bit}", g="iref", s=f"ds{bit}", b="vss"), **sized(lfd["dac_tail"])),
            dict(name=f"dc{bit}", role=f"bias DAC bit {bit}, cascodes", model=thick_n, l=geometry["steer_l"], count=count,
                 sized_by="w_dac_cascode", nets=dict(d="gb", g="vddl", s=f"dx{bit}", b="vss"), **sized(lfd["dac_cascode"])),
            dict(name=f"dw{bit}", role=f"bias DAC bit {bit}, switches", model=thin_n, l=geometry["thin_l"], count=count,
                 sized_by="w_dac_switch", nets=dict(d=f"ds{bit}", g=f"bias_{bit}", s="vss", b="vss"), **sized(lfd["dac_switch"])),
        ]
    for prefix, role, top in (("r", "iref reference", "iref"), ("f", "sink of the slices' feed", "pf")):
        entries += [
            dict(name=f"{prefix}c", role=f"{role}, replica cascode", model=thick_n, l=geometry["steer_l"], count=1,
                 sized_by="w_iref_cascode", nets=dict(d=top, g="vddl", s=f"{prefix}x", b="vss"), **sized(lfd["ref_cascode"])),
            dict(name=f"{prefix}t", role=f"{role}, unit", model=thick_n, l=geometry["tail_l"], count=1,
                 sized_by="w_iref_unit", nets=dict(d=f"{prefix}x", g="iref", s=f"{prefix}s", b="vss"), **sized(lfd["ref_tail"])),
            dict(name=f"{prefix}w", role=f"{role}, replica switch", model=thin_n, l=geometry["thin_l"], count=1,
                 sized_by="w_iref_switch", nets=dict(d=f"{prefix}s", g="vddl", s="vss", b="vss"), **sized(lfd["ref_switch"])),
        ]
    entries.append(dict(name="fp", role="feed mirror reference", model=thick_p, l=lfd["feed_l"], count=1,
                        sized_by="w_feed_ref l_feed", nets=dict(d="pf", g="pf", s="vddh", b="vddh"), **sized(lfd["feed_in"])))
    for index in range(1, point["lfd"]["slices"] + 1):
        entries.append(dict(name=f"fo{index}", role=f"feed of slice {index}'s reference leg", model=thick_p, l=lfd["feed_l"],
                            count=1, sized_by="w_feed_out l_feed", nets=dict(d=f"nb{index}", g="pf", s="vddh", b="vddh"),
                            **sized(lfd["feed_out"])))
    return entries


# the widest stages are drawn as several devices of at most this many fingers each
INBUF_FINGERS = 20
INBUF_NETS = {"t0": ("din", "x0"), "i1": ("x0", "n1"), "i2": ("n1", "n2"), "i3": ("n2", "n3"), "i4": ("n3", "d"),
              "j0": ("din", "y0"), "j1": ("y0", "m1"), "j2": ("m1", "m2"), "j3": ("m2", "m3"), "j4": ("m3", "db")}


def inbuf_devices(kit, point):
    """Devices of ldd_inbuf; a stage wider than INBUF_FINGERS fingers is repeated as equal devices."""
    names, geometry = kit["devices"], kit["geometry"]
    entries = []
    for stage, sizes in point["inbuf"]["stages"].items():
        source, drain = INBUF_NETS[stage]
        for side, model, rail in (("n", names["thin_n"], "vss"), ("p", names["thin_p"], "vddl")):
            width = sizes[f"w{side}"]
            fingers = max(1, math.ceil(width / geometry["finger_w_max"] - 1e-9))
            parts = math.ceil(fingers / INBUF_FINGERS)
            per_part = math.ceil(fingers / parts)
            finger = round(width / (parts * per_part), 2)
            if stage == "t0":
                # the pass gate: both devices always on, din on one side and x0 on the other
                gate = "vddl" if side == "n" else "vss"
                nets, role = dict(d=drain, g=gate, s=source, b=rail), f"pass gate t0, {'NMOS' if side == 'n' else 'PMOS'}"
            else:
                nets = dict(d=drain, g=source, s=rail, b=rail)
                role = f"stage {stage}, {'pull-down' if side == 'n' else 'pull-up'}"
            entries.append(dict(name=f"{stage}{side}", role=role, model=model, l=geometry["thin_l"], count=parts,
                                sized_by=f"inbuf_{stage}", nets=nets, w=round(per_part * finger, 2), nf=per_part))
    return entries


def hfd_logic(kit, point):
    """Sizes of the decode inverters, the delay line, its multiplexer and the S group's data buffer."""
    stage = kit["geometry"]["delay_stage"]
    hfd = point["hfd"]
    first_n = _round(math.sqrt(stage["wn"] * hfd["buffer_n"]))
    first_p = _round(math.sqrt(stage["wp"] * hfd["buffer_p"]))
    decode = {"wn": _round(max(stage["wn"], hfd["decode_n"])), "wp": _round(max(stage["wp"], hfd["decode_p"]))}
    stage = {"wn": stage["wn"], "wp": stage["wp"]}
    return {"decode": decode, "delay": dict(stage), "mux": dict(stage),
            "buffer1": {"wn": first_n, "wp": first_p},
            "buffer2": {"wn": _round(hfd["buffer_n"]), "wp": _round(hfd["buffer_p"])}}


def _round(value):
    return round(math.ceil(value / 0.05 - 1e-9) * 0.05, 2)


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(round(value, 6)) if isinstance(value, float) else str(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_toml_value(item)}" for key, item in value.items()) + "}"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise WealError(f"can't write {value!r} to TOML")


def render(kit_name):
    kit = kits.load(kit_name)
    point, record = equations.size(kit_name)
    table = characterize.table_path(kit_name)
    inputs = [kit["path"], ROOT / kit["limits"], table, equations.TARGETS, ROOT / "benches" / "vcsel.spice"]
    lines = [f"# Generated by weal size --kit {kit_name}; edit the inputs listed under provenance, not this file",
             f'kit = "{kit_name}"', "", "[provenance]", f'command = "weal size --kit {kit_name}"']
    lines += [f"{path.stem.replace('.', '_').replace('-', '_')} = {_toml_value(f'{path.relative_to(ROOT)} sha256:{_digest(path)}')}"
              for path in inputs]
    lines += ["", "[slice]",
              f"mirror_ratio = {point['mirror_ratio']}",
              f"tail_ratio = {point['tail_ratio']}",
              f"i_mod_ma = {_toml_value(round(point['i_mod'], 4))}",
              f"i_r_ua = {_toml_value(round(point['i_r'], 3))}",
              f"i_nb_ua = {_toml_value(round(point['i_r'] / point['tail_ratio'], 3))}",
              f"ion_design_ma = {_toml_value(round(point['i_r'] * point['mirror_ratio'] / 1000, 5))}",
              f"c_d_ff = {_toml_value(round(point['c_drain'], 1))}",
              f"c_hfd_bench_ff = {_toml_value(round(point['c_hfd'], 1))}",
              "", "[slice.gate_swing_v]"]
    lines += [f"{name} = {_toml_value(round(entry['dv_g'], 4))}" for name, entry in point["gate"].items()]
    lines += ["", "[slice.vth_v]"]
    lines += [f"{name} = {_toml_value(round(entry['vth'], 4))}" for name, entry in point["gate"].items()]
    lines += ["", "[equations]"]
    lines += [f"{step.name} = {_toml_value(round(step.value, 6))}" for step in record.steps]
    for entry in devices(kit, point):
        lines += ["", "[[device]]"] + [f"{key} = {_toml_value(value)}" for key, value in entry.items()]

    hfd = point["hfd"]
    lines += ["", "[hfd]",
              f"c_u_ff = {_toml_value(round(hfd['c_u'], 1))}",
              f"c_node_ff = {_toml_value(round(hfd['c_node'], 1))}",
              f"c_on_ff = {_toml_value(round(hfd['c_on'], 1))}",
              f"t_ring_ps = {_toml_value(round(hfd['t_ring_ps'], 2))}",
              f"codes = {_toml_value(dict(hfd['codes'], sdly=hfd['sdly']))}"]
    for kind, sizes in hfd_logic(kit, point).items():
        lines.append(f"logic_{kind} = {_toml_value(sizes)}")
    lines += ["", "[hfd.model]"]
    lines += [f"{key} = {_toml_value(round(value, 6) if isinstance(value, float) else value)}"
              for key, value in hfd["inputs"].items()]
    for name, entry in hfd["prediction"].items():
        lines += ["", f"[hfd.prediction.{name}]"]
        lines += [f"{key} = {_toml_value(round(value, 4) if isinstance(value, float) else value)}" for key, value in entry.items()]
    for entry in hfd_devices(kit, point):
        lines += ["", "[[hfd.unit]]"] + [f"{key} = {_toml_value(value)}" for key, value in entry.items()]

    lfd = point["lfd"]
    lines += ["", "[lfd]",
              f"slices = {lfd['slices']}",
              f"bias_code = {lfd['code']}",
              f"bias_ref_units = {lfd['bias_ref_units']}",
              f"i_dac_ua = {_toml_value(round(lfd['i_dac_ua'], 3))}",
              f"iref_ua = {_toml_value(round(lfd['iref_ua'], 3))}",
              f"i_nb_ua = {_toml_value(round(lfd['i_nb_ua'], 3))}"]
    for entry in lfd_devices(kit, point):
        lines += ["", "[[lfd.device]]"] + [f"{key} = {_toml_value(value)}" for key, value in entry.items()]

    buffer = point["inbuf"]
    lines += ["", "[inbuf]",
              f"c_d_ff = {_toml_value(round(buffer['c_d'], 1))}",
              f"c_db_ff = {_toml_value(round(buffer['c_db'], 1))}"]
    for name, entry in buffer["prediction"].items():
        lines += ["", f"[inbuf.prediction.{name}]"]
        lines += [f"{key} = {_toml_value(round(value, 4))}" for key, value in entry.items()]
    for entry in inbuf_devices(kit, point):
        lines += ["", "[[inbuf.device]]"] + [f"{key} = {_toml_value(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n", record
