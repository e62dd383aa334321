"""Unit-device tables: the kit's devices simulated at every locked corner, or at any other on demand."""

import csv
import fcntl
import hashlib
import io
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from weal import ROOT, kit as kits, spice
from weal.errors import WealError

# bias points of the table
UNIT_W = 10.0
DENSITIES = (1, 2, 4, 8, 16)  # uA per um of width
RATIO_DENSITIES = (2, 4, 8)
RATIO_VSD = (0.6, 0.8, 1.0, 1.4, 2.0)
SUB_DV = (0.1, 0.2, 0.3)
CAP_VSG = (0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
JUNCTION_AREA = 10.0
JUNCTION_PERIMETER = 20.0
SWEEP_STEP = 0.002
SWEEP_STOP = 3.3
AC_HZ = 1e7
CHAIN = 8
EDGE_PS = 20

HEADER = ("corner", "device", "l_um", "quantity", "bias", "value")


def _deck(kit, corner):
    devices = kit["devices"]
    pch, nch, thin_n, thin_p, mim = devices["thick_p"], devices["thick_n"], devices["thin_n"], devices["thin_p"], devices["mim"]
    geometry = kit["geometry"]
    lines = [f"unit devices of {kit['name']} at {corner.name}", spice.header(kit, corner).rstrip(),
             "vh vh 0 {vddh}", "vl vl 0 {vdd}", "vsw sw 0 0"]
    saves = []

    # thick PMOS: diode, mirror copies, subthreshold, clamp, capacitances
    for index, length in enumerate(geometry["mirror_l"]):
        tag = f"p{index}"
        lines += [f"* {pch} l={length}",
                  f"eg_{tag} g_{tag} 0 vh sw 1",
                  f"vmd_{tag} g_{tag} d_{tag} 0",
                  f"xd_{tag} d_{tag} g_{tag} vh vh {pch} w={UNIT_W} l={length} nf=1"]
        saves += [f"i(vmd_{tag})", f"@m.xd_{tag}.m{pch}[vth]"]
        for position, vsd in enumerate(RATIO_VSD):
            lines += [f"vmo_{tag}_{position} o_{tag}_{position} 0 {{vddh-{vsd}}}",
                      f"xo_{tag}_{position} o_{tag}_{position} g_{tag} vh vh {pch} w={UNIT_W} l={length} nf=1"]
            saves.append(f"i(vmo_{tag}_{position})")
        if index == 0:
            # drain junction per area and per perimeter, against the bare device above
            lines += [f"vja j_a 0 dc {{vddh-1.0}} ac 1", f"xja j_a vh vh vh {pch} w={UNIT_W} l={length} nf=1 ad={JUNCTION_AREA} pd=0",
                      f"vjp j_p 0 dc {{vddh-1.0}} ac 1", f"xjp j_p vh vh vh {pch} w={UNIT_W} l={length} nf=1 ad=0 pd={JUNCTION_PERIMETER}",
                      f"vj0 j_0 0 dc {{vddh-1.0}} ac 1", f"xj0 j_0 vh vh vh {pch} w={UNIT_W} l={length} nf=1"]
        lines += [f"ec_{tag} c_{tag} vh sw 0 1",
                  f"vmc_{tag} c_{tag} cd_{tag} 0",
                  f"xc_{tag} cd_{tag} cd_{tag} vh vh {pch} w={UNIT_W} l={length} nf=1"]
        saves.append(f"i(vmc_{tag})")
        for position, vsg in enumerate(CAP_VSG):
            lines += [f"vga_{tag}_{position} ga_{tag}_{position} 0 dc {{vddh-{vsg}}} ac 1",
                      f"vda_{tag}_{position} da_{tag}_{position} 0 dc {{vddh-1.0}}",
                      f"xga_{tag}_{position} da_{tag}_{position} ga_{tag}_{position} vh vh {pch} w={UNIT_W} l={length} nf=1",
                      f"vgb_{tag}_{position} gb_{tag}_{position} 0 dc {{vddh-{vsg}}}",
                      f"vdb_{tag}_{position} db_{tag}_{position} 0 dc {{vddh-1.0}} ac 1",
                      f"xgb_{tag}_{position} db_{tag}_{position} gb_{tag}_{position} vh vh {pch} w={UNIT_W} l={length} nf=1"]

    # thick NMOS: tail and steering lengths, source at 0 and 0.5 V
    for role, length in (("tail", geometry["tail_l"]), ("steer", geometry["steer_l"])):
        for vsb in (0.0, 0.5):
            tag = f"n{role}{int(vsb * 10)}"
            lines += [f"* {nch} {role} l={length} vsb={vsb}",
                      f"vs_{tag} s_{tag} 0 {vsb}",
                      f"eg_{tag} g_{tag} s_{tag} sw 0 1",
                      f"vmd_{tag} g_{tag} d_{tag} 0",
                      f"xd_{tag} d_{tag} g_{tag} s_{tag} 0 {nch} w={UNIT_W} l={length} nf=1"]
            saves += [f"i(vmd_{tag})", f"@m.xd_{tag}.m{nch}[vth]"]

    # thin devices: on resistance at VDDL and gate capacitance
    lines += [f"vtn tn 0 0.05", f"xtn tn vl 0 0 {thin_n} w=1 l={geometry['thin_l']} nf=1",
              f"vtp tp 0 {{vdd-0.05}}", f"xtp tp 0 vl vl {thin_p} w=1 l={geometry['thin_l']} nf=1",
              f"vcn cn 0 dc 0 ac 1", f"xcn 0 cn 0 0 {thin_n} w=10 l={geometry['thin_l']} nf=1",
              f"vcp cp 0 dc {{vdd}} ac 1", f"xcp vl cp vl vl {thin_p} w=10 l={geometry['thin_l']} nf=1"]
    saves += ["i(vtn)", "i(vtp)"]

    # MIM at two sizes, for density and edge
    lines += [f"vm1 m1 0 dc 0 ac 1", f"xm1 m1 0 {mim} w=10 l=10", f"vm2 m2 0 dc 0 ac 1", f"xm2 m2 0 {mim} w=20 l=20"]

    ac_vectors = [f"i(vga_p{index}_{position})" for index in range(len(geometry["mirror_l"])) for position in range(len(CAP_VSG))]
    ac_vectors += [f"i(vgb_p{index}_{position})" for index in range(len(geometry["mirror_l"])) for position in range(len(CAP_VSG))]
    ac_vectors += [f"i(vdb_p{index}_{position})" for index in range(len(geometry["mirror_l"])) for position in range(len(CAP_VSG))]
    ac_vectors += ["i(vcn)", "i(vcp)", "i(vm1)", "i(vm2)", "i(vja)", "i(vjp)", "i(vj0)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"save {' '.join(saves)}",
              f"dc vsw 0 {SWEEP_STOP} {SWEEP_STEP}",
              f"wrdata dc.txt {' '.join(saves)}",
              "save all",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              f"wrdata ac.txt {' '.join(f'imag({vector})' for vector in ac_vectors)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _logic_deck(kit, corner):
    """Thin devices of the HFD: keeper resistance, drain junctions and the delay-line stage."""
    devices, geometry = kit["devices"], kit["geometry"]
    thin_n, thin_p = devices["thin_n"], devices["thin_p"]
    thin_l, keeper_l = geometry["thin_l"], geometry["keeper_l"]
    stage = geometry["delay_stage"]
    lines = [f"logic devices of {kit['name']} at {corner.name}", spice.header(kit, corner).rstrip(),
             "vl vl 0 {vdd}"]

    # keeper devices across half of VDDL, where they hold a parked node between them
    lines += ["vkn kn 0 {vdd/2}", f"xkn kn vl 0 0 {thin_n} w=1 l={keeper_l} nf=1",
              "vkp kp 0 {vdd/2}", f"xkp kp 0 vl vl {thin_p} w=1 l={keeper_l} nf=1"]

    # drain junctions at half VDDL, per area and per perimeter against the bare device
    for tag, model, bulk, gate in (("n", thin_n, "0", "0"), ("p", thin_p, "vl", "vl")):
        bias = "{vdd/2}"
        lines += [f"vja{tag} ja{tag} 0 dc {bias} ac 1", f"xja{tag} ja{tag} {gate} {bulk} {bulk} {model} w=1 l={thin_l} nf=1 ad={JUNCTION_AREA} pd=0",
                  f"vjp{tag} jp{tag} 0 dc {bias} ac 1", f"xjp{tag} jp{tag} {gate} {bulk} {bulk} {model} w=1 l={thin_l} nf=1 ad=0 pd={JUNCTION_PERIMETER}",
                  f"vj0{tag} j0{tag} 0 dc {bias} ac 1", f"xj0{tag} j0{tag} {gate} {bulk} {bulk} {model} w=1 l={thin_l} nf=1"]

    # a chain of delay-line stages, each loading the one before
    rise = EDGE_PS * 1e-3
    lines.append(f"vin c0 0 pwl(0 0 1n 0 {1 + rise:g}n {{vdd}} 3n {{vdd}} {3 + rise:g}n 0)")
    for index in range(1, CHAIN + 1):
        lines += [f"xcn{index} c{index} c{index - 1} 0 0 {thin_n} w={stage['wn']} l={thin_l} nf=1",
                  f"xcp{index} c{index} c{index - 1} vl vl {thin_p} w={stage['wp']} l={thin_l} nf=1",
                  f"ccw{index} c{index} 0 {stage['wire_ff']}f"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "op", "wrdata logic_op.txt i(vkn) i(vkp)",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              "wrdata logic_ac.txt " + " ".join(f"imag(i(v{name}))" for name in ("jan", "jpn", "j0n", "jap", "jpp", "j0p")),
              "tran 0.5p 5n",
              "wrdata logic_tran.txt " + " ".join(f"v(c{index})" for index in range(CHAIN + 1)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _crossings(time, wave, level):
    """Times where wave crosses level, rising and falling alike."""
    above = wave >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, y0, y1 = time[index], time[index + 1], wave[index], wave[index + 1]
        found.append(float(t0 + (level - y0) * (t1 - t0) / (y1 - y0)))
    return found


def _logic_extract(kit, corner, folder):
    op = _read_wrdata(folder / "logic_op.txt")
    ac = _read_wrdata(folder / "logic_ac.txt")
    tran = _read_wrdata(folder / "logic_tran.txt")
    geometry = kit["geometry"]
    thin_l, keeper_l = geometry["thin_l"], geometry["keeper_l"]
    rows = []

    def add(device, length, quantity, bias, value):
        if not math.isfinite(value) or value <= 0:
            raise WealError(f"{corner.name}: {device} {quantity} {bias} came out as {value}")
        rows.append((corner.name, device, f"{length:g}", quantity, bias, f"{value:.6g}"))

    add("thin_n", keeper_l, "rhalf_ohm_um", f"vgs={corner.vdd:g}", corner.vdd / 2 / abs(float(op["i(vkn)"][0])))
    add("thin_p", keeper_l, "rhalf_ohm_um", f"vgs={corner.vdd:g}", corner.vdd / 2 / abs(float(op["i(vkp)"][0])))

    omega = 2 * math.pi * AC_HZ
    for tag, device in (("n", "thin_n"), ("p", "thin_p")):
        bare = abs(float(ac[f"imag(i(vj0{tag}))"][0]))
        add(device, thin_l, "cj_ff_um2", "vr=vdd/2", (abs(float(ac[f"imag(i(vja{tag}))"][0])) - bare) / omega * 1e15 / JUNCTION_AREA)
        add(device, thin_l, "cjsw_ff_um", "vr=vdd/2", (abs(float(ac[f"imag(i(vjp{tag}))"][0])) - bare) / omega * 1e15 / JUNCTION_PERIMETER)

    # a pair of stages, between the outputs of stages 2 and 4, averaged over both edges
    time = tran["time"] if "time" in tran else next(iter(tran.values()))
    level = corner.vdd / 2
    second, fourth = _crossings(time, tran["v(c2)"], level), _crossings(time, tran["v(c4)"], level)
    if len(second) != 2 or len(fourth) != 2:
        raise WealError(f"{corner.name}: the delay-line chain did not switch once each way")
    add("thin_stage", thin_l, "pair_ps", "", (fourth[0] - second[0] + fourth[1] - second[1]) / 2 * 1e12)
    return rows


def _read_wrdata(path):
    try:
        text = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise WealError(f"{path} was not written") from None
    lines = [line.split() for line in text if line.strip()]
    if len(lines) < 2 or any(len(words) != len(lines[0]) for words in lines[1:]):
        raise WealError(f"{path}: columns do not match the header")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise WealError(f"{path}: a value is not a number") from None
    return {name: rows[:, column] for column, name in enumerate(names)}


def _at(x, y, target):
    """Linear interpolation of x where a rising y reaches target."""
    if not (y.min() <= target <= y.max()):
        raise WealError(f"the sweep does not reach {target:g}")
    above = int(np.argmax(y >= target))
    if above == 0:
        return float(x[0])
    x0, x1, y0, y1 = x[above - 1], x[above], y[above - 1], y[above]
    return float(x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def _extract(kit, corner, folder):
    dc = _read_wrdata(folder / "dc.txt")
    ac = _read_wrdata(folder / "ac.txt")
    devices, geometry = kit["devices"], kit["geometry"]
    pch, nch = devices["thick_p"], devices["thick_n"]
    sweep = dc["v-sweep"]
    rows = []

    def add(device, length, quantity, bias, value):
        if not math.isfinite(value):
            raise WealError(f"{corner.name}: {device} {quantity} {bias} is not a number")
        rows.append((corner.name, device, f"{length:g}", quantity, bias, f"{value:.6g}"))

    omega = 2 * math.pi * AC_HZ
    for index, length in enumerate(geometry["mirror_l"]):
        tag = f"p{index}"
        current = np.abs(dc[f"i(vmd_{tag})"])
        density = current / UNIT_W * 1e6
        vsg_at_12 = _at(sweep, sweep, 1.2)
        vth = float(np.interp(vsg_at_12, sweep, np.abs(dc[f"@m.xd_{tag}.m{pch}[vth]"])))
        add("thick_p", length, "vth_v", "vsg=1.2", vth)
        for value in DENSITIES:
            add("thick_p", length, "vsg_v", f"j={value}", _at(sweep, density, value))
        for value in RATIO_DENSITIES:
            vsg = _at(sweep, density, value)
            reference = float(np.interp(vsg, sweep, current))
            for position, vsd in enumerate(RATIO_VSD):
                output = float(np.interp(vsg, sweep, np.abs(dc[f"i(vmo_{tag}_{position})"])))
                add("thick_p", length, "ratio", f"j={value};vsd={vsd}", output / reference)
        for dv in SUB_DV:
            add("thick_p", length, "isub_ua_um", f"dv={dv}", float(np.interp(vth - dv, sweep, density)))
        clamp = np.abs(dc[f"i(vmc_{tag})"]) / UNIT_W * 1e6
        add("thick_p", length, "clamp_v", "j=1", _at(sweep, clamp, 1.0))
        area = UNIT_W * length
        for position, vsg in enumerate(CAP_VSG):
            add("thick_p", length, "cgg_ff_um2", f"vsg={vsg}", abs(float(ac[f"imag(i(vga_{tag}_{position}))"][0])) / omega * 1e15 / area)
            add("thick_p", length, "cgd_ff_um", f"vsg={vsg}", abs(float(ac[f"imag(i(vgb_{tag}_{position}))"][0])) / omega * 1e15 / UNIT_W)
            add("thick_p", length, "cdd_ff_um", f"vsg={vsg}", abs(float(ac[f"imag(i(vdb_{tag}_{position}))"][0])) / omega * 1e15 / UNIT_W)

    bare = abs(float(ac["imag(i(vj0))"][0]))
    first = geometry["mirror_l"][0]
    add("thick_p", first, "cj_ff_um2", "vr=1.0", (abs(float(ac["imag(i(vja))"][0])) - bare) / omega * 1e15 / JUNCTION_AREA)
    add("thick_p", first, "cjsw_ff_um", "vr=1.0", (abs(float(ac["imag(i(vjp))"][0])) - bare) / omega * 1e15 / JUNCTION_PERIMETER)

    for role, length in (("tail", geometry["tail_l"]), ("steer", geometry["steer_l"])):
        for vsb in (0.0, 0.5):
            tag = f"n{role}{int(vsb * 10)}"
            density = np.abs(dc[f"i(vmd_{tag})"]) / UNIT_W * 1e6
            vgs_at_12 = _at(sweep, sweep, 1.2)
            add("thick_n", length, "vth_v", f"vsb={vsb}", float(np.interp(vgs_at_12, sweep, np.abs(dc[f"@m.xd_{tag}.m{nch}[vth]"]))))
            for value in DENSITIES:
                add("thick_n", length, "vgs_v", f"j={value};vsb={vsb}", _at(sweep, density, value))

    thin_l = geometry["thin_l"]
    add("thin_n", thin_l, "ron_ohm_um", f"vgs={corner.vdd:g}", 0.05 / abs(float(dc["i(vtn)"][0])))
    add("thin_p", thin_l, "ron_ohm_um", f"vgs={corner.vdd:g}", 0.05 / abs(float(dc["i(vtp)"][0])))
    add("thin_n", thin_l, "cgg_ff_um", "on", abs(float(ac["imag(i(vcn))"][0])) / omega * 1e15 / 10)
    add("thin_p", thin_l, "cgg_ff_um", "on", abs(float(ac["imag(i(vcp))"][0])) / omega * 1e15 / 10)

    # C = density (w + edge)^2 at two sizes
    small = abs(float(ac["imag(i(vm1))"][0])) / omega * 1e15
    large = abs(float(ac["imag(i(vm2))"][0])) / omega * 1e15
    root_small, root_large = math.sqrt(small), math.sqrt(large)
    density = ((root_large - root_small) / 10.0) ** 2
    edge = root_small / math.sqrt(density) - 10.0
    add("mim", 0, "density_ff_um2", "", density)
    add("mim", 0, "edge_um", "", edge)
    return rows


def run(kit_name, build_root, jobs=2):
    kit = kits.load(kit_name)
    corners = kits.corners(kit)
    build_root = Path(build_root) / "characterize" / kit_name

    def one(corner):
        folder = build_root / corner.name
        spice.run(kit, _deck(kit, corner), folder)
        spice.run(kit, _logic_deck(kit, corner), folder / "logic")
        return _extract(kit, corner, folder) + _logic_extract(kit, corner, folder / "logic")

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, corners))
    rows = [row for result in results for row in result]
    buffer = io.StringIO()
    buffer.write(f"# Generated by weal characterize --kit {kit_name} from {kit['path'].relative_to(ROOT)} and "
                 f"{kit['limits']}; do not edit\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(HEADER)
    writer.writerows(rows)
    return buffer.getvalue()


def at_corner(kit, corner, build_root=None):
    """The unit-device table at one corner as {(label, device, l, quantity, bias): value}, keyed by
    corner.label(). Simulated once per corner description into its own folder under build/ and
    taken from there while the deck is unchanged."""
    corner = replace(corner, name=corner.label())
    folder = Path(build_root or ROOT / "build") / "characterize" / kit["name"] / "corners" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = _deck(kit, corner)
    digest = hashlib.sha256(deck.encode()).hexdigest()
    done = folder / "done"

    # one run per folder even when several post scripts ask for the same corner at once
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not done.is_file() or done.read_text().strip() != digest:
            done.unlink(missing_ok=True)
            spice.run(kit, deck, folder)
            done.write_text(digest + "\n")
        rows = _extract(kit, corner, folder)

    table = {}
    for name, device, length, quantity, bias, value in rows:
        table[(name, device, float(length), quantity, bias)] = float(value)
    return table


def table_path(kit_name):
    return ROOT / "weal" / "data" / f"{kit_name}_units.csv"


def load(kit_name, path=None):
    """The committed table as {(corner, device, l, quantity, bias): value}."""
    path = Path(path or table_path(kit_name))
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WealError(f"{path}: no unit-device table; run weal characterize --kit {kit_name}") from None
    if not lines or not lines[0].startswith("# Generated by weal characterize"):
        raise WealError(f"{path}: not a table written by weal characterize")
    reader = csv.reader(lines[1:])
    if tuple(next(reader, ())) != HEADER:
        raise WealError(f"{path}: the header is not {','.join(HEADER)}")
    table = {}
    for number, row in enumerate(reader, 3):
        if len(row) != len(HEADER):
            raise WealError(f"{path}:{number}: expected {len(HEADER)} fields")
        try:
            table[(row[0], row[1], float(row[2]), row[3], row[4])] = float(row[5])
        except ValueError:
            raise WealError(f"{path}:{number}: not a number") from None
    return table
