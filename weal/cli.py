"""The weal command line."""

import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

from weal import ROOT, characterize, cutoff, energy, equations, kit as kits, netlist, predict, size
from weal.errors import WealError


def _write(path, text):
    """Write a whole file or nothing."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)
    print(f"wrote {path}")


def _out(arguments, default):
    return Path(arguments.out) if arguments.out else default


def command_characterize(arguments):
    text = characterize.run(arguments.kit, arguments.build, jobs=arguments.jobs)
    _write(_out(arguments, characterize.table_path(arguments.kit)), text)


def command_size(arguments):
    text, _ = size.render(arguments.kit)
    _write(_out(arguments, predict.design_path(arguments.kit)), text)


def command_explain(arguments):
    point, record = equations.size(arguments.kit)
    print(f"# {arguments.kit}: every size with the relation and inputs that set it")
    for step in record.steps:
        inputs = ", ".join(f"{key}={value}" for key, value in step.inputs.items())
        print(f"{step.name} = {step.value:.6g} {step.unit}")
        print(f"    {step.relation}")
        if inputs:
            print(f"    inputs: {inputs}")
    print("\n# per corner")
    print(f"{'corner':8} {'V_th':>6} {'V_ov':>6} {'C_G fF':>7} {'C_m fF':>7} {'dV_G':>6} {'V_G peak':>8}")
    for name, entry in point["gate"].items():
        print(f"{name:8} {entry['vth']:6.3f} {entry['vov']:6.3f} {entry['c_gate']:7.1f} {entry['c_m']:7.1f} "
              f"{entry['dv_g']:6.3f} {entry['g_peak']:8.3f}")
    print("\n# HFD per corner: output node of the step model, cutoff (from the output node below), predicted step "
          "error at the edge and at the bit centre, keeper")
    print(f"{'corner':8} {'C_u fF':>7} {'C_out fF':>8} {'tau UI':>6} {'f_c GHz':>7} {'step %':>7} {'droop %':>7} "
          f"{'park V':>6} {'keeper %':>8} {'tap':>3}")
    for name, entry in point["hfd"]["prediction"].items():
        print(f"{name:8} {entry['c_u_ff']:7.1f} {entry['c_out_ff']:8.1f} {entry['tau_ui']:6.3f} {entry['cutoff_ghz']:7.3f} "
              f"{entry['step_error_pct']:7.2f} {entry['droop_pct']:7.2f} {entry['park_v']:6.3f} "
              f"{entry['keeper_share_pct']:8.3f} {entry['tap']:3d}")
    print("\n# output node per corner, data high at mod 7 and bias 4: the drains, the HFD and the wiring (C_fixed),")
    print("# the outputs' g_ds, and each on mirror's reference g_m, gate-out C_c, gate C_G and gate pole; C_1MHz is")
    print("# Im(Y) / omega of the whole node at the ac bench's first point, f_c its junction current's -3 dB point")
    print(f"{'corner':8} {'C_fixed pF':>10} {'g_ds mS':>7} {'slice g_m mS':>12} {'C_c fF':>6} {'C_G fF':>6} "
          f"{'pole MHz':>8} {'bias g_m mS':>11} {'C_c fF':>6} {'C_G fF':>6} {'pole MHz':>8} {'C_1MHz pF':>9} {'f_c GHz':>7}")
    for name, terms in point["output"].items():
        cells = []
        for kind in ("slice", "bias"):
            _, entry = terms["mirrors"][kind]
            cells.append(f"{entry['g_m'] * 1e3:{12 if kind == 'slice' else 11}.3f} {entry['c_c'] * 1e15:6.1f} "
                         f"{entry['c_g'] * 1e15:6.0f} {entry['pole_hz'] / 1e6:8.1f}")
        low = cutoff.admittance(terms, [cutoff.REFERENCE_HZ])[0].imag / (2 * math.pi * cutoff.REFERENCE_HZ)
        print(f"{name:8} {terms['c_fixed'] * 1e12:10.3f} {terms['g_ds'] * 1e3:7.3f} {cells[0]} {cells[1]} "
              f"{low * 1e12:9.2f} {point['hfd']['prediction'][name]['cutoff_ghz']:7.3f}")
    kit = kits.load(arguments.kit)
    print("\n# devices")
    for entry in size.devices(kit, point):
        print(f"x{entry['name']:5} {entry['model'].removeprefix('sky130_fd_pr__'):18} w={entry['w']:<7g} l={entry['l']:<5g} "
              f"nf={entry.get('nf', 1):<3} count={entry['count']:<2} from {entry['sized_by']}")
    print("\n# ldd_lfd besides its seven slices: bias mirror, bias DAC, iref legs and the array's dummies")
    for entry in size.lfd_devices(kit, point):
        print(f"x{entry['name']:5} {entry['model'].removeprefix('sky130_fd_pr__'):18} w={entry['w']:<7g} l={entry['l']:<5g} "
              f"nf={entry.get('nf', 1):<3} count={entry['count']:<2} from {entry['sized_by']}")
    share = equations.load_targets()["inbuf"]
    print(f"\n# input buffer per corner: d's 10 to 90 % edge (at most {share['edge_ui']} UI), the time between "
          f"the mid-VDDL crossings of d and db (at most {share['skew_ui']} UI) and din to d, the worse data edge of each")
    print(f"{'corner':8} {'edge UI':>7} {'edge ps':>7} {'skew UI':>7} {'skew ps':>7} {'delay UI':>8}")
    ui_ps = 1e3 / kit["bit_rate_gbps"]
    for name, entry in point["inbuf"]["prediction"].items():
        print(f"{name:8} {entry['edge_ui']:7.3f} {entry['edge_ui'] * ui_ps:7.1f} {entry['skew_ui']:7.3f} "
              f"{entry['skew_ui'] * ui_ps:7.1f} {entry['delay_ui']:8.3f}")
    print("\n# ldd_inbuf: din -> t0 (pass gate) -> i1 -> i2 -> i3 -> i4 = d, din -> j0 -> j1 -> j2 -> j3 -> j4 = db")
    for entry in size.inbuf_devices(kit, point):
        print(f"x{entry['name']:5} {entry['model'].removeprefix('sky130_fd_pr__'):18} w={entry['w']:<7g} l={entry['l']:<5g} "
              f"nf={entry.get('nf', 1):<3} count={entry['count']:<2} from {entry['sized_by']}")
    print("\n# energy floor of the driver (stretch row energy, at most 4 pJ/bit)")
    for corner, floor in energy.floors(arguments.kit, point):
        print(f"{corner:8} {floor['headroom_pj']:.2f} pJ/bit headroom + {floor['reference_pj']:.2f} pJ/bit references "
              f"= {floor['floor_pj']:.2f} pJ/bit")


def command_netlist(arguments):
    design_path = Path(arguments.design) if arguments.design else predict.design_path(arguments.kit)
    kits.load(arguments.kit)
    texts = {"netlists/ldd_lfd_slice.spice": netlist.render_slice(design_path),
             f"benches/{arguments.kit}/slice.spice": netlist.render_slice_bench(arguments.kit, design_path),
             "netlists/ldd_hfd.spice": netlist.render_hfd(arguments.kit, design_path),
             "netlists/ldd_lfd.spice": netlist.render_lfd(design_path),
             "netlists/ldd_sky130.spice": netlist.render_top(arguments.kit, design_path),
             f"benches/{arguments.kit}/tran.spice": netlist.render_tran_bench(arguments.kit, design_path),
             f"benches/{arguments.kit}/tran_low.spice": netlist.render_tran_bench(arguments.kit, design_path,
                                                                                 "tran_low"),
             f"benches/{arguments.kit}/codes.spice": netlist.render_codes_bench(arguments.kit, design_path),
             f"benches/{arguments.kit}/dc.spice": netlist.render_dc_bench(arguments.kit, design_path),
             f"benches/{arguments.kit}/ac.spice": netlist.render_ac_bench(arguments.kit, design_path)}
    root = Path(arguments.out) if arguments.out else ROOT
    for relative, text in texts.items():
        _write(root / relative, text)


def command_layout(arguments):
    kits.load(arguments.kit)
    design_path = Path(arguments.design) if arguments.design else predict.design_path(arguments.kit)
    writers = layout_writers()
    for cell in [arguments.cell] if arguments.cell else list(writers):
        for path in writers[cell](design_path, Path(arguments.build)).values():
            print(f"wrote {path}")


def layout_writers():
    from weal.layout import hfd, lfd, magic, top

    return {magic.CELL: magic.build, hfd.CELL: hfd.build, lfd.CELL: lfd.build, top.CELL: top.build}


def command_predict(arguments):
    kit = kits.load(arguments.kit)
    given = [arguments.process, arguments.temp, arguments.vdd, arguments.vddh]
    if arguments.corner:
        if any(value is not None for value in given + [arguments.res, arguments.cap]):
            raise WealError("give --corner or the conditions (--process --temp --vdd --vddh, --res --cap), not both")
        corner = kits.corner(kit, arguments.corner)
    else:
        if any(value is None for value in given):
            raise WealError("give --corner NAME, or --process, --temp, --vdd and --vddh (and --res, --cap if not typ)")
        corner = kits.described(kit, "given", arguments.process, arguments.vdd, arguments.temp, arguments.vddh,
                                arguments.res or "typ", arguments.cap or "typ")
    locked = kits.locked(kit, corner)
    print(f"# {corner.describe()}, " + (f"locked corner {locked.name}" if locked else "characterised on demand"))
    targets = predict.slice_targets(arguments.kit, corner)
    print(f"ion_design_ma = {targets['ion_ma']:.5g}")
    print(f"gate_swing_v = {targets['gate_swing_v']:.4g}")
    print(f"vth_v = {targets['vth_v']:.4g}")
    print(f"cutoff_ghz = {predict.hfd_prediction(arguments.kit, corner, 'cutoff_ghz'):.4g}")


def parser():
    top = argparse.ArgumentParser(prog="weal", description="Sizes, netlists and lays out the VCSEL driver.")
    commands = top.add_subparsers(dest="command", required=True)

    def add(name, function, help_text):
        sub = commands.add_parser(name, help=help_text)
        sub.add_argument("--kit", required=True)
        sub.set_defaults(function=function)
        return sub

    sub = add("characterize", command_characterize, "unit-device tables at every locked corner")
    sub.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub.add_argument("--out")
    sub = add("size", command_size, "design equations to designs/KIT.toml")
    sub.add_argument("--out")
    add("explain", command_explain, "every size with its equation and inputs")
    sub = add("netlist", command_netlist, "Jinja2 templates to the netlists and benches")
    sub.add_argument("--design")
    sub.add_argument("--out", help="root folder to write under (default: the repository)")
    sub = add("layout", command_layout, "Magic layouts of the slice, the HFD, the LFD and the whole driver")
    sub.add_argument("--design")
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub.add_argument("--cell", choices=list(layout_writers()), help="one cell only (default: every cell)")
    sub = add("predict", command_predict, "WEAL's predictions at a locked corner or at any other given by its conditions")
    sub.add_argument("--corner", help="a corner of the locked specification")
    sub.add_argument("--process", help="tt, ss, ff, sf or fs")
    sub.add_argument("--temp", type=float, help="temperature in C")
    sub.add_argument("--vdd", type=float, help="VDDL in V")
    sub.add_argument("--vddh", type=float, help="VDDH in V")
    sub.add_argument("--res", choices=["typ", "low", "high"])
    sub.add_argument("--cap", choices=["typ", "low", "high"])
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.function(arguments)
    except WealError as error:
        print(f"weal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
