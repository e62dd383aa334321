"""Rendering the sized netlists from the Jinja2 templates."""

import math
from pathlib import Path

import jinja2

from weal import ROOT, design
from weal.errors import WealError

TEMPLATES = Path(__file__).resolve().parent / "templates"
SLICE_PORTS = ("d", "db", "en", "nb", "out", "vddl", "vddh", "vss")
LFD_PORTS = ("d", "db", "mod_0", "mod_1", "mod_2", "bias_0", "bias_1", "bias_2", "iref", "out", "vddl", "vddh", "vss")
LFD_GLOBAL = ("d", "db", "out", "vddl", "vddh", "vss")
# the slice's own row-end dummies give way to the array's
SLICE_DUMMY = "md"
HFD_GROUPS = ("p1", "p2", "s")
HFD_PORTS = ("d", "db", "p1_0", "p1_1", "p1_2", "p2_0", "p2_1", "p2_2", "s_0", "s_1", "s_2", "sdly_0", "sdly_1",
             "out", "vddl", "vss")
HFD_GLOBAL = ("out", "vddl", "vss")
# the lowest codes of R1: one LFD slice and one P1 unit, everything else off
LOWEST_CODES = {"p1": 1, "p2": 0, "s": 0, "sdly": 0}
# (name, source, drain, select, complement): a pass-gate pair conducts from source to drain while select is high
HFD_SWITCHES = (
    ("mux0a", "t1", "m0", "sdlyb_0", "sdly_0"), ("mux0b", "t3", "m0", "sdly_0", "sdlyb_0"),
    ("mux1a", "t5", "m1", "sdlyb_0", "sdly_0"), ("mux1b", "t7", "m1", "sdly_0", "sdlyb_0"),
    ("mux2a", "m0", "mx", "sdlyb_1", "sdly_1"), ("mux2b", "m1", "mx", "sdly_1", "sdlyb_1"),
)


def render_slice(design_path):
    point = design.load(design_path)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    source = Path(design_path).resolve()
    try:
        source = source.relative_to(ROOT)
    except ValueError:
        pass
    return environment.get_template("ldd_lfd_slice.spice.j2").render(
        kit=point["kit"], source=source.as_posix(), slice=point["slice"], devices=point["devices"])


def enable_bit(index):
    """The mod bit that enables slice index (1 to 7): groups of one, two and four slices."""
    if not 1 <= index <= 7:
        raise WealError(f"there is no slice {index}")
    return index.bit_length() - 1


def lfd_devices(point):
    """Every device of ldd_lfd: the seven slices with their nets renamed, then the bias path and the array's dummies."""
    from dataclasses import replace

    lfd = point.get("lfd")
    if lfd is None:
        raise WealError("the design has no [lfd] table")
    devices = []
    for index in range(1, lfd["slices"] + 1):
        for device in point["devices"]:
            if device.name == SLICE_DUMMY:
                continue
            nets = {}
            for pin, net in device.nets.items():
                if net == "en":
                    nets[pin] = f"mod_{enable_bit(index)}"
                elif net in LFD_GLOBAL:
                    nets[pin] = net
                else:
                    nets[pin] = f"{net}{index}"
            devices.append(replace(device, name=f"s{index}{device.name}", role=f"slice {index}, {device.role}", nets=nets))
    return devices + list(lfd["devices"])


def render_lfd(design_path):
    point = design.load(design_path)
    devices = lfd_devices(point)
    nets = {net for device in devices for net in device.nets.values()}
    missing = [port for port in LFD_PORTS if port not in nets]
    if missing:
        raise WealError(f"{design_path}: ports {', '.join(missing)} of ldd_lfd reach no device")
    return _bench_environment().get_template("ldd_lfd.spice.j2").render(
        kit=point["kit"], source=_relative(design_path), ports=LFD_PORTS, devices=devices, lfd=point["lfd"],
        ratio=point["slice"]["mirror_ratio"])


def render_slice_bench(kit_name, design_path):
    from weal import bench, kit as kits

    kit = kits.load(kit_name)
    point = design.load(design_path)
    ui_ns = 1 / kit["bit_rate_gbps"]
    bits = bench.slice_bits()
    internal = sorted({net for device in point["devices"] for net in device.nets.values()} - set(SLICE_PORTS))
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("slice_bench.spice.j2").render(
        kit=kit_name, bias_ma=bench.BIAS_MA, bits=bits, gbps=kit["bit_rate_gbps"],
        points=bench.pwl_points(bits, ui_ns, bench.EDGE_UI * ui_ns), i_nb_ua=point["slice"]["i_nb_ua"],
        c_hfd_ff=point["slice"]["c_hfd_bench_ff"],
        slices=bench.SLICES, step_ps=bench.STEP_PS, stop_ns=len(bits) * ui_ns, internal=internal,
        vddl_min=kit["supply"]["vddl"]["min"], vddl_nom=kit["supply"]["vddl"]["nom"])


def unit_ports(devices):
    """Every net of the unit, in order of first use, data and enables first and the globals last."""
    nets = []
    for device in devices:
        for net in device.nets.values():
            if net not in nets:
                nets.append(net)
    first = [net for net in ("d", "en", "enb") if net in nets]
    inner = [net for net in nets if net not in first and net not in HFD_GLOBAL]
    return first + inner + [net for net in HFD_GLOBAL if net in nets]


def render_hfd(kit_name, design_path):
    from weal import kit as kits

    kit = kits.load(kit_name)
    point = design.load(design_path)
    hfd = point.get("hfd")
    if hfd is None:
        raise WealError(f"{design_path}: the design has no [hfd] table")
    ports = unit_ports(hfd["devices"])
    if ports[:3] != ["d", "en", "enb"]:
        raise WealError(f"{design_path}: the HFD unit must take d, en and enb")

    def unit_nets(group, bit):
        mapping = {"d": "ds" if group == "s" else "d", "en": f"{group}_{bit}", "enb": f"enb_{group}{bit}"}
        return [mapping.get(net, net if net in HFD_GLOBAL else f"{net}_{group}{bit}") for net in ports]

    def fingers(width):
        return max(1, math.ceil(width / kit["geometry"]["finger_w_max"] - 1e-9))

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    logic = {kind: hfd[f"logic_{kind}"] for kind in ("decode", "delay", "mux", "buffer1", "buffer2")}
    return environment.get_template("ldd_hfd.spice.j2").render(
        kit=point["kit"], source=_relative(design_path), unit=hfd["devices"], unit_ports=ports, ports=HFD_PORTS,
        groups=HFD_GROUPS, unit_nets=unit_nets, logic=logic, switches=HFD_SWITCHES, fingers=fingers,
        thin_n=kit["devices"]["thin_n"], thin_p=kit["devices"]["thin_p"], thin_l=kit["geometry"]["thin_l"])


def _relative(path):
    source = Path(path).resolve()
    try:
        return source.relative_to(ROOT).as_posix()
    except ValueError:
        return source.as_posix()


def code_nets(codes):
    """The HFD's code ports tied high (vddl) or low (0) for a code set."""
    nets = []
    for group in HFD_GROUPS:
        nets += ["vddl" if codes[group] >> bit & 1 else "0" for bit in range(3)]
    nets += ["vddl" if codes["sdly"] >> bit & 1 else "0" for bit in range(2)]
    return nets


def hfd_inner_nets(kit_name, design_path):
    """Nets of ldd_hfd other than its ports, as the flat netlist names them."""
    text = render_hfd(kit_name, design_path)
    body = text[text.index(".subckt ldd_hfd "):]
    nets = []
    for line in body.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        terminals = words[1:-1] if words[-1] == "ldd_hfd_unit" else words[1:5]
        for net in terminals:
            if net not in HFD_PORTS and net not in nets:
                nets.append(net)
    return nets


def render_front_bench(kit_name, design_path, codes=None, mod=7, title="Front-end bench"):
    from weal import bench, kit as kits

    kit = kits.load(kit_name)
    point = design.load(design_path)
    if point.get("hfd") is None:
        raise WealError(f"{design_path}: the design has no [hfd] table")
    codes = dict(point["hfd"]["codes"], **(codes or {}))
    ui_ns = 1 / kit["bit_rate_gbps"]
    bits = bench.front_bits()
    slice_nets = sorted({net for device in point["devices"] for net in device.nets.values()} - set(SLICE_PORTS))
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("front_bench.spice.j2").render(
        kit=kit_name, bias_ma=bench.BIAS_MA, bits=bits, gbps=kit["bit_rate_gbps"],
        points=bench.pwl_points(bits, ui_ns, bench.EDGE_UI * ui_ns), i_nb_ua=point["slice"]["i_nb_ua"],
        slices=bench.SLICES, step_ps=bench.STEP_PS, max_step_ps=bench.MAX_STEP_PS, stop_ns=len(bits) * ui_ns,
        code_nets=code_nets(codes),
        codes_text=", ".join(f"{key} {value}" for key, value in codes.items()), mod=mod, title=title,
        hfd_nets=hfd_inner_nets(kit_name, design_path), slice_nets=slice_nets)


def _bench_environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render_front_ac_bench(kit_name, design_path):
    from weal import bench

    point = design.load(design_path)
    if point.get("hfd") is None:
        raise WealError(f"{design_path}: the design has no [hfd] table")
    return _bench_environment().get_template("front_ac_bench.spice.j2").render(
        kit=kit_name, bias_ma=bench.BIAS_MA, i_nb_ua=point["slice"]["i_nb_ua"], slices=bench.SLICES,
        code_nets=code_nets(point["hfd"]["codes"]))


def render_codes_bench(kit_name, design_path):
    from weal import bench, kit as kits

    kit = kits.load(kit_name)
    point = design.load(design_path)
    if point.get("hfd") is None:
        raise WealError(f"{design_path}: the design has no [hfd] table")
    ui_ns = 1 / kit["bit_rate_gbps"]
    edge_ns = bench.EDGE_UI * ui_ns
    bits = bench.code_bits()
    names = [name for name in HFD_PORTS if name.startswith(("p1_", "p2_", "s_", "sdly_"))]
    waves = [("data", bench.pwl_points(bits, ui_ns, edge_ns))]
    for name in names:
        group, bit = name.rsplit("_", 1)
        waves.append((name, bench.pwl_points(bench.code_levels(group, int(bit)), ui_ns, edge_ns)))
    return _bench_environment().get_template("codes_bench.spice.j2").render(
        kit=kit_name, bias_ma=bench.BIAS_MA, bits=bits, gbps=kit["bit_rate_gbps"], waves=waves,
        code_names=names, i_nb_ua=point["slice"]["i_nb_ua"], slices=bench.SLICES, step_ps=bench.STEP_PS,
        max_step_ps=bench.MAX_STEP_PS,
        stop_ns=len(bits) * ui_ns)


def render_dc_bench(kit_name, design_path):
    from weal import dc, kit as kits

    kit = kits.load(kit_name)
    point = design.load(design_path)
    lfd = point.get("lfd")
    if lfd is None:
        raise WealError(f"{design_path}: the design has no [lfd] table")
    bias = lfd["bias_code"]
    if not 0 <= bias <= dc.FULL_CODE:
        raise WealError(f"{design_path}: bias_code {bias} is not a 3-bit code")

    state = {"vdata": 0, **{f"v{pin}_set": 0 for pin in dc.CODE_PINS}}

    def setting(mod, bias_code, data):
        wanted = {"vdata": data}
        for bit in range(dc.BITS):
            wanted[f"vmod_{bit}_set"] = mod >> bit & 1
            wanted[f"vbias_{bit}_set"] = bias_code >> bit & 1
        changes = [(source, level) for source, level in wanted.items() if state[source] != level]
        state.update(wanted)
        return changes

    sweeps = []
    for name, title in (("bias", f"bias codes at mod {dc.FULL_CODE}"), ("mod", f"mod codes at bias {bias}")):
        points = []
        for code in range(dc.FULL_CODE + 1):
            for data in (0, 1):
                mod, bias_code = (dc.FULL_CODE, code) if name == "bias" else (code, bias)
                points.append({"changes": setting(mod, bias_code, data)})
        sweeps.append({"title": title, "file": dc.FILES[name], "points": points})
    ac_points = [{"file": dc.COUT_FILES[data], "data": "high" if data else "low",
                  "changes": setting(dc.FULL_CODE, bias, data)} for data in (1, 0)]

    return _bench_environment().get_template("dc_bench.spice.j2").render(
        kit=kit_name, iref_ua=lfd["iref_ua"], code_pins=dc.CODE_PINS, sweeps=sweeps, op_vectors=dc.OP_VECTORS,
        ac_points=ac_points, ac_vectors=dc.AC_VECTORS, bias_code=bias, mod_full=dc.FULL_CODE,
        frequency_mhz=dc.frequency_hz(kit, point) / 1e6)
