"""Rendering the sized netlists from the Jinja2 templates."""

from pathlib import Path

import jinja2

from weal import ROOT, design

TEMPLATES = Path(__file__).resolve().parent / "templates"
SLICE_PORTS = ("d", "db", "en", "nb", "out", "vddl", "vddh", "vss")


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
