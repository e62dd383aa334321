import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from weal import bench, front, measure, predict

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "front"
KIT = measure.load_kit("sky130")
UI = 0.4e-9
BITS = np.array(bench.front_bits())
STEP = 4e-12
TIME = np.arange(round(len(BITS) * UI / STEP) + 1) * STEP
IMOD = 10e-3
LOW = 4e-3
VDDL = 1.8
VDDH = 3.3

FRONT = ["phase_ui", "imod_ma", "eye_pct", "droop_pct", "rise_ui", "fall_ui", "stress_thin_pct",
         "stress_thick_pct", "droop_pred_pct"]
CODES = ["p2_b0_ratio", "p2_b1_ratio", "p2_b2_ratio", "s_b0_ratio", "s_b1_ratio", "s_b2_ratio",
         "tap1_ps", "tap2_ps", "tap3_ps", "tap_step_ps"]

# the limits proposed for the codes figures in weal.front
# the codes rows of the configuration, by figure
CODE_LIMITS = {row["figure"].split(".", 1)[1]: (row.get("min"), row.get("max"))
               for row in tomllib.loads((ROOT / "signoff" / "ldd_sky130.toml").read_text())["spec"]
               if row["figure"].startswith("codes.")}

TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
      "SIGNOFF_VDDH": "3.3", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}


def design_prediction(corner, key):
    return tomllib.loads((ROOT / "designs" / "sky130.toml").read_text())["hfd"]["prediction"][corner][key]


def run_bits(name):
    first, count = bench.front_section(name)
    return np.arange(first, first + count)


# waveforms

def response(levels, taus, delay=0.0, time=TIME):
    """Exact first-order response: from bit k's boundary plus delay the current heads for levels[k]
    with time constant taus[k], starting settled on levels[0]."""
    levels = np.asarray(levels, dtype=float)
    taus = np.broadcast_to(np.asarray(taus, dtype=float), levels.shape)
    starts = [levels[0]]
    for k in range(len(levels) - 1):
        starts.append(levels[k] + (starts[-1] - levels[k]) * math.exp(-UI / taus[k]))
    starts = np.array(starts)
    index = np.clip(np.floor((time - delay) / UI + 1e-9).astype(int), 0, len(levels) - 1)
    since = np.maximum(time - delay - index * UI, 0.0)
    wave = levels[index] + (starts[index] - levels[index]) * np.exp(-since / taus[index])
    return np.where(time < delay, levels[0], wave)


def stepped(levels, delay=0.0, edge=20e-12):
    """Per-bit levels joined by linear edges that start at each bit boundary plus delay."""
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        start = index * UI + delay
        times += [start, start + edge]
        values += [levels[index - 1], levels[index]]
    return np.interp(TIME, times, values)


def bit_levels():
    return np.where(BITS == 1, LOW + IMOD, LOW)


def columns(junction=None, delay=0.0):
    if junction is None:
        junction = stepped(bit_levels(), delay)
    data = stepped(BITS * VDDL, delay)
    flat = np.ones_like(TIME)
    return {
        "time": TIME,
        "i(v.xload.vlight)": junction,
        "v(out)": 1.7 * flat,
        "i(vvddl)": -5e-3 * flat,
        "i(vvddh)": -15e-3 * flat,
        "v(d)": data,
        "v(db)": VDDL - data,
        "v(p1_0)": VDDL * flat,
        "v(vddl)": VDDL * flat,
        "v(vddh)": VDDH * flat,
        "v(nb1)": 1.2 * flat,
        "v(xhfd.enb_p10)": 0 * flat,
        "v(xhfd.pg_p10)": VDDL - data,
        "v(xhfd.ng_p10)": VDDL - data,
        "v(xhfd.n_p10)": data.copy(),
        "v(x1.g)": 2.5 * flat,
        "v(x1.cs)": 0.7 * flat,
        "v(x1.kb)": VDDL - data,
    }


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, fmt="%.12e", header=" ".join(names), comments=" ")


def make_run(folder, table=None, cells="cells.spice"):
    folder.mkdir(exist_ok=True)
    write_table(folder / "front_tran.txt", columns() if table is None else table)
    shutil.copy(CASES / cells, folder / "cells.spice")
    shutil.copy(CASES / "run.sp", folder / "run.sp")
    return folder


def corner(**changes):
    environ = TT | changes
    return front.signoff_corner(environ)


def figures(folder, where=None):
    run = front.FrontRun(folder, KIT, UI, corner() if where is None else where)
    return {name: (value, note) for name, value, note, _ in front.evaluate(front.front_figures(run))}


def value(results, name):
    number, note = results[name]
    assert number is not None, f"{name} not computed: {note}"
    return number


def failed(results, name):
    return results[name][0] is None


# first-order response to the pattern

@pytest.mark.parametrize("delay", [0.0, 0.5 * UI])
def test_rc_response(tmp_path, delay):
    # The opening grows through the bit, so the last phase (0.98) wins with or without the delay,
    # and the centres sit 0.98 or 0.48 UI into each bit's response. A one after a run of zeros
    # then reads 1 - exp(-s / tau) of imod and a zero after ones exp(-s / tau), which sets the eye
    # and the droop. Every edge takes tau ln 4 from 20 to 80 %.
    tau = UI / 4
    into = 0.98 - delay / UI
    junction = LOW + IMOD * response(BITS, tau, delay)
    results = figures(make_run(tmp_path / "run", columns(junction, delay)))
    residue = math.exp(-into * UI / tau)
    assert value(results, "phase_ui") == pytest.approx(0.98, abs=1e-12)
    assert value(results, "imod_ma") == pytest.approx(IMOD * 1e3, rel=1e-9)
    assert value(results, "eye_pct") == pytest.approx(100 * (1 - 2 * residue), rel=1e-6)
    assert value(results, "droop_pct") == pytest.approx(100 * residue, rel=1e-6)
    assert value(results, "rise_ui") == pytest.approx(math.log(4) * tau / UI, rel=2e-3)
    assert value(results, "fall_ui") == pytest.approx(math.log(4) * tau / UI, rel=2e-3)


def test_delay_shifts_the_phase_of_a_fast_response(tmp_path):
    # linear 20 ps edges: the first phase past the edge has the full opening
    for delay, phase in ((0.0, 0.06), (0.5 * UI, 0.56)):
        results = figures(make_run(tmp_path / f"run{phase}", columns(delay=delay)))
        assert value(results, "phase_ui") == pytest.approx(phase, abs=1e-12)
        assert value(results, "eye_pct") == pytest.approx(100.0, rel=1e-9)
        assert value(results, "droop_pct") == pytest.approx(0.0, abs=1e-9)
        assert value(results, "rise_ui") == pytest.approx(0.6 * 20e-12 / UI, rel=1e-6)


def test_inverted_prbs_closes_the_eye(tmp_path):
    levels = bit_levels()
    prbs = run_bits("prbs7")
    levels[prbs] = 2 * LOW + IMOD - levels[prbs]
    results = figures(make_run(tmp_path / "run", columns(stepped(levels))))
    assert value(results, "eye_pct") < 0
    assert "closed at every phase" in results["phase_ui"][1]


@pytest.mark.parametrize("better, worse", [(0.3, 0.7), (0.7, 0.3)])
def test_phase_takes_the_larger_of_two_openings(tmp_path, better, worse):
    # Every bit above the low level is cut by 20 % of its swing, except in a notch at each of two
    # phases, to 5 % at one and 10 % at the other. The centres then sit at the better notch.
    phases = [0.0, better - 0.04, better, better + 0.04, worse - 0.04, worse, worse + 0.04, 1.0]
    cuts = [0.2, 0.2, 0.05, 0.2, 0.2, 0.1, 0.2, 0.2]
    order = np.argsort(phases)
    cut = np.interp((TIME / UI) % 1.0, np.array(phases)[order], np.array(cuts)[order])
    junction = LOW + (stepped(bit_levels()) - LOW) * (1 - cut)
    results = figures(make_run(tmp_path / "run", columns(junction)))
    assert value(results, "phase_ui") == pytest.approx(better, abs=1e-12)
    assert value(results, "imod_ma") == pytest.approx(IMOD * 0.95 * 1e3, rel=1e-9)
    assert "by 9.5 mA" in results["phase_ui"][1]


# levels, eye and droop, each picking a worst

@pytest.mark.parametrize("ones, again", [(15e-3, 13e-3), (13e-3, 15e-3)])
def test_imod_takes_the_lower_run_of_ones(tmp_path, ones, again):
    levels = bit_levels()
    levels[run_bits("ones")] = ones
    levels[run_bits("ones_after_zeros")] = again
    results = figures(make_run(tmp_path / "run", columns(stepped(levels))))
    assert value(results, "imod_ma") == pytest.approx(9.0, rel=1e-9)
    lower = "ones_after_zeros (pattern bit 111)" if again < ones else "ones (pattern bit 47)"
    assert f"high level from {lower}, the lower of the two runs of ones by 2 mA" in results["imod_ma"][1]
    assert "zeros (pattern bit 79)" in results["imod_ma"][1]


@pytest.mark.parametrize("order", [1, -1])
def test_eye_names_lowest_one_and_highest_zero(tmp_path, order):
    # two ones of the PRBS7 section at 80 and 85 % of imod and two zeros at 10 and 5 %, each
    # pair in both orders
    prbs = run_bits("prbs7")
    ones = [int(k) for k in prbs if BITS[k] == 1][:2][::order]
    zeros = [int(k) for k in prbs if BITS[k] == 0][:2][::order]
    levels = bit_levels()
    levels[ones] = LOW + np.array([0.8, 0.85]) * IMOD
    levels[zeros] = LOW + np.array([0.1, 0.05]) * IMOD
    results = figures(make_run(tmp_path / "run", columns(stepped(levels))))
    assert value(results, "eye_pct") == pytest.approx(70.0, rel=1e-9)
    assert f"lowest one at pattern bit {ones[0]} " in results["eye_pct"][1]
    assert f"highest zero at pattern bit {zeros[0]} " in results["eye_pct"][1]


@pytest.mark.parametrize("run, index, error", [
    ("ones", 3, 0.6e-3), ("zeros", 0, 0.5e-3), ("ones_after_zeros", 30, -0.7e-3)])
def test_droop_names_run_and_bit(tmp_path, run, index, error):
    # one bit off by the given error in each run, the named run's the largest; the other runs
    # carry smaller errors so that the worst is picked among unequal ones
    levels = bit_levels()
    for name, smaller in (("ones", 0.2e-3), ("zeros", 0.3e-3), ("ones_after_zeros", -0.4e-3)):
        levels[run_bits(name)[5]] += smaller
    levels[run_bits(run)[index]] += error
    results = figures(make_run(tmp_path / "run", columns(stepped(levels))))
    assert value(results, "droop_pct") == pytest.approx(abs(error) / IMOD * 100, rel=1e-9)
    bit = run_bits(run)[index]
    assert f"droop_pct is set by {run}, bit {index + 1} of 32 (pattern bit {bit}," in results["droop_pct"][1]


def test_droop_of_a_slow_sag_after_the_zeros(tmp_path):
    # A sag of 1.2 mA decaying over 3 ns on the ones after the zeros, which start at 32 ns.
    # What is left of it in the PRBS7 section lifts the later phases, so the centres sit 0.98 UI
    # into each bit.
    sag, slow = 1.2e-3, 3e-9
    junction = stepped(bit_levels())
    junction -= np.where(TIME >= 80 * UI, sag * np.exp(-(TIME - 80 * UI) / slow), 0.0)
    results = figures(make_run(tmp_path / "run", columns(junction)))
    assert value(results, "phase_ui") == pytest.approx(0.98, abs=1e-12)
    first = sag * math.exp(-0.98 * UI / slow)
    last = sag * math.exp(-31.98 * UI / slow)
    assert value(results, "droop_pct") == pytest.approx(100 * (first - last) / (IMOD - last), rel=1e-6)
    assert "ones_after_zeros, bit 1 of 32 (pattern bit 80" in results["droop_pct"][1]


# rise and fall

def edge_taus(into, tau, rest=UI / 10):
    """tau for every transition, with the given one on the edge into a section"""
    taus = np.full(len(BITS), rest)
    for name, value in zip(into, tau):
        taus[bench.front_section(name)[0]] = value
    return taus


@pytest.mark.parametrize("first, second", [(0.15, 0.2), (0.2, 0.15)])
def test_rise_takes_the_slower_edge(tmp_path, first, second):
    taus = edge_taus(("ones", "ones_after_zeros"), (first * UI, second * UI))
    junction = LOW + IMOD * response(BITS, taus)
    results = figures(make_run(tmp_path / "run", columns(junction)))
    assert value(results, "rise_ui") == pytest.approx(0.2 * math.log(4), rel=2e-3)
    assert value(results, "fall_ui") == pytest.approx(0.1 * math.log(4), rel=2e-3)
    into = "ones at 6.4 ns" if first > second else "ones_after_zeros at 32 ns"
    assert f"rise_ui is set by the edge into {into}" in results["rise_ui"][1]


@pytest.mark.parametrize("first, second", [(0.15, 0.2), (0.2, 0.15)])
def test_fall_takes_the_slower_edge(tmp_path, first, second):
    taus = edge_taus(("zeros", "prbs7"), (first * UI, second * UI))
    junction = LOW + IMOD * response(BITS, taus)
    results = figures(make_run(tmp_path / "run", columns(junction)))
    assert value(results, "fall_ui") == pytest.approx(0.2 * math.log(4), rel=2e-3)
    assert value(results, "rise_ui") == pytest.approx(0.1 * math.log(4), rel=2e-3)
    into = "zeros at 19.2 ns" if first > second else "prbs7 at 44.8 ns"
    assert f"fall_ui is set by the edge into {into}" in results["fall_ui"][1]


def test_rise_and_fall_in_order(tmp_path):
    # linear edges with 0.5 UI of delay: rises of 20 ps, falls of 30 ps and 40 ps into the zeros,
    # so the 80 % point of a fall comes first
    levels = bit_levels()
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        start = index * UI + 0.5 * UI
        edge = 20e-12 if levels[index] > levels[index - 1] else 40e-12 if index == 48 else 30e-12
        times += [start, start + edge]
        values += [levels[index - 1], levels[index]]
    results = figures(make_run(tmp_path / "run", columns(np.interp(TIME, times, values))))
    assert value(results, "rise_ui") == pytest.approx(0.6 * 20e-12 / UI, rel=1e-6)
    assert value(results, "fall_ui") == pytest.approx(0.6 * 40e-12 / UI, rel=1e-6)
    assert "20 % at 6.604 ns and 80 % at 6.616 ns" in results["rise_ui"][1]
    assert "the edge into zeros at 19.2 ns, 20 % at 19.432 ns and 80 % at 19.408 ns" in results["fall_ui"][1]


def test_edge_that_never_reaches_its_level_fails(tmp_path):
    # the first zero of the PRBS7 section stops at half the swing, and the next one comes six bits on
    levels = bit_levels()
    levels[run_bits("prbs7")[:6]] = LOW + 0.5 * IMOD
    results = figures(make_run(tmp_path / "run", columns(stepped(levels))))
    assert "fall into prbs7 at 44.8 ns does not pass 20% of imod" in results["fall_ui"][1]
    assert failed(results, "fall_ui") and not failed(results, "rise_ui")


# stress over both probed instances

def stress_table(hfd_node, slice_kb, time_index=5000):
    table = columns()
    table["v(xhfd.n_p10)"][time_index] = hfd_node
    table["v(x1.kb)"][time_index + 1000] = slice_kb
    return table


@pytest.mark.parametrize("hfd_node, slice_kb, device, volts", [
    (-0.3, -0.2, "xhfd.xp10u1.xmpo", -2.1), (-0.2, -0.3, "x1.x4", -2.1)])
def test_stress_worst_over_both_instances(tmp_path, hfd_node, slice_kb, device, volts):
    # both are V_DS from the driven node to vddl (1.8 V); the unit's devices take the parent's nets
    results = figures(make_run(tmp_path / "run", stress_table(hfd_node, slice_kb)))
    assert value(results, "stress_thin_pct") == pytest.approx(2.1 / 1.95 * 100, rel=1e-9)
    assert f"stress_thin_pct is set by {device} V_DS {volts:g} V at" in results["stress_thin_pct"][1]
    # thick: x1's MIM from g (2.5 V) to kb, 2.5 V over 0 V and more at the kb spike
    assert value(results, "stress_thick_pct") == pytest.approx((2.5 - slice_kb) / 5.0 * 100, rel=1e-9)
    assert "x1.x5 V_CAP" in results["stress_thick_pct"][1]


def test_stress_of_the_extracted_hfd(tmp_path):
    table = columns()
    for net in ("enb_p10", "pg_p10", "ng_p10", "n_p10"):
        del table[f"v(xhfd.{net})"]
    data = table["v(d)"]
    table["v(xhfd.a_310_72#)"] = np.zeros_like(TIME)
    table["v(xhfd.pg_p10)"] = VDDL - data
    table["v(xhfd.ng_p10)"] = VDDL - data
    folder = make_run(tmp_path / "run", table, cells="cells_extracted.spice")
    results = figures(folder)
    # the driven node of the unit is missing, and both its devices and its MIM are on it
    assert "x3 (sky130_fd_pr__pfet_01v8) is on a net with no waveform v(xhfd.a_920_40#)" in results["stress_thin_pct"][1]
    assert "x5 (sky130_fd_pr__cap_mim_m3_1)" in results["stress_thick_pct"][1]
    assert failed(results, "stress_thin_pct") and failed(results, "stress_thick_pct")

    table["v(xhfd.a_920_40#)"] = data.copy()
    table["v(xhfd.a_920_40#)"][7000] = 2.05
    results = figures(make_run(tmp_path / "run2", table, cells="cells_extracted.spice"))
    assert value(results, "stress_thin_pct") == pytest.approx(2.05 / 1.95 * 100, rel=1e-9)
    assert "xhfd.x4 V_DS 2.05 V at 28 ns" in results["stress_thin_pct"][1]


def test_stress_net_inside_a_call(tmp_path):
    # a unit with a net that is not one of its ports needs v(xhfd.CALL.NET)
    folder = make_run(tmp_path / "run")
    text = (folder / "cells.spice").read_text()
    text = text.replace("xmno n ng vss vss", "xmno n ng tail vss").replace(
        ".ends ldd_hfd_unit", "xmnt tail ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends ldd_hfd_unit")
    (folder / "cells.spice").write_text(text)
    results = figures(folder)
    assert "xhfd.xp10u1.xmno" in results["stress_thin_pct"][1]
    assert "v(xhfd.xp10u1.tail)" in results["stress_thin_pct"][1]
    assert failed(results, "stress_thin_pct")


@pytest.mark.parametrize("text, reason", [
    (".subckt ldd_hfd_unit a b\nx1 a b ldd_hfd_unit\n.ends\n", "calls itself"),
    (".subckt other a\nr1 a 0 sky130_fd_pr__res_xhigh_po_0p35 l=3\n.ends\n", None),
])
def test_cells_that_the_probes_call(tmp_path, text, reason):
    # a subckt that calls itself fails; an unrated device in a cell that no probe calls does not
    folder = make_run(tmp_path / "run")
    cells = (folder / "cells.spice").read_text()
    if reason:
        cells = cells.replace(".subckt ldd_hfd_unit db en enb pg ng n out vddl vss\n",
                              ".subckt ldd_hfd_unit db en enb pg ng n out vddl vss\nxloop a b ldd_hfd_two\n")
        cells += text.replace("ldd_hfd_unit a b", "ldd_hfd_two a b")
    else:
        cells += text
    (folder / "cells.spice").write_text(cells)
    results = figures(folder)
    if reason:
        assert "ldd_hfd_two" in results["stress_thin_pct"][1] or "ldd_hfd_unit" in results["stress_thin_pct"][1]
        assert failed(results, "stress_thin_pct") and failed(results, "stress_thick_pct")
    else:
        assert not failed(results, "stress_thin_pct")


# WEAL's droop at the corner

def test_droop_prediction_at_a_locked_corner(tmp_path):
    folder = make_run(tmp_path / "run")
    results = figures(folder)
    assert value(results, "droop_pred_pct") == pytest.approx(design_prediction("tt", "droop_pct"))
    # ss_cold's conditions, whatever signoff calls the corner
    where = corner(SIGNOFF_CORNER="slow", SIGNOFF_PROCESS="ss", SIGNOFF_VDD="1.62", SIGNOFF_TEMP="-40",
                   SIGNOFF_VDDH="3.0", SIGNOFF_RES="high", SIGNOFF_CAP="low")
    results = figures(folder, where)
    assert value(results, "droop_pred_pct") == pytest.approx(design_prediction("ss_cold", "droop_pct"))


# just past each row of the front end in the locked limits

def front_rows():
    table = tomllib.loads((ROOT / "signoff" / "ldd_sky130.limits.toml").read_text())
    return {row["figure"].split(".", 1)[1]: row for row in table["spec"] if row["figure"].startswith("tran.")}


def past(row):
    """A value 1 % of the limit past it, on the failing side."""
    return row["min"] * 0.99 if "min" in row else row["max"] * 1.01


@pytest.mark.parametrize("name", ["imod_ma", "eye_pct", "droop_pct", "rise_ui", "fall_ui", "stress_thin_pct",
                                  "stress_thick_pct"])
def test_case_just_past_each_row_limit_reads_past_it(tmp_path, name):
    row = front_rows()[name]
    target = past(row)
    levels = bit_levels()
    table = None
    if name == "imod_ma":
        levels[BITS == 1] = LOW + target * 1e-3
    elif name == "eye_pct":
        levels[[k for k in run_bits("prbs7") if BITS[k] == 1][3]] = LOW + target / 100 * IMOD
    elif name == "droop_pct":
        levels[run_bits("ones_after_zeros")[2]] += target / 100 * IMOD
    elif name in ("rise_ui", "fall_ui"):
        into = "ones_after_zeros" if name == "rise_ui" else "prbs7"
        junction = LOW + IMOD * response(BITS, edge_taus((into,), (target / math.log(4) * UI,)))
        table = columns(junction)
    elif name == "stress_thin_pct":
        # V_DS of the unit's pull-up, from its driven node to vddl
        table = columns()
        table["v(xhfd.n_p10)"][4000] = VDDL - 1.95 * target / 100
    elif name == "stress_thick_pct":
        # x1's MIM from g to kb, which is 0 V while the data is high at 8.2 ns
        table = columns()
        table["v(x1.g)"][2050] = 5.0 * target / 100
    results = figures(make_run(tmp_path / name, table if table is not None else columns(stepped(levels))))
    measured = value(results, name)
    assert measured == pytest.approx(target, rel=2e-3 if name.endswith("_ui") else 1e-9)
    assert measured < row["min"] if "min" in row else measured > row["max"]


# unusable inputs

def test_missing_file_fails(tmp_path):
    folder = make_run(tmp_path / "run")
    (folder / "front_tran.txt").unlink()
    (folder / "cells.spice").unlink()
    results = figures(folder)
    for name in FRONT[:-1]:
        assert failed(results, name), name
        assert "can't read" in results[name][1]
    assert not failed(results, "droop_pred_pct")


def test_missing_column_fails(tmp_path):
    table = columns()
    del table["i(v.xload.vlight)"]
    results = figures(make_run(tmp_path / "run", table))
    for name in FRONT[:6]:
        assert results[name][1] == "front_tran.txt has no column i(v.xload.vlight)", name
    assert not failed(results, "stress_thin_pct")

    table = columns()
    del table["v(vddh)"]
    results = figures(make_run(tmp_path / "vddh", table))
    assert "v(vddh)" in results["stress_thick_pct"][1]
    assert failed(results, "stress_thick_pct") and not failed(results, "eye_pct")


@pytest.mark.parametrize("bad", ["1.2.3e-3", "nan", "-"])
def test_garbled_line_fails(tmp_path, bad):
    folder = make_run(tmp_path / "run")
    lines = (folder / "front_tran.txt").read_text().splitlines()
    fields = lines[9000].split()
    fields[1] = bad
    lines[9000] = " ".join(fields)
    (folder / "front_tran.txt").write_text("\n".join(lines) + "\n")
    results = figures(folder)
    for name in FRONT[:-1]:
        assert failed(results, name), name
        assert "front_tran.txt:9001" in results[name][1]


def test_short_run_fails(tmp_path):
    # the transient stops in the PRBS7 section
    table = {name: wave[TIME <= 80e-9] for name, wave in columns().items()}
    results = figures(make_run(tmp_path / "run", table))
    assert "transient ends at 80 ns" in results["phase_ui"][1]
    for name in FRONT[:6]:
        assert failed(results, name), name
    assert not failed(results, "stress_thin_pct")


# command line

def run_main(monkeypatch, capsys, bench_name, folder, **changes):
    for name, text in (TT | {"SIGNOFF_DIR": str(folder)} | changes).items():
        if text is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, text)
    monkeypatch.delenv("SIGNOFF_GBPS", raising=False)
    code = measure.main([bench_name, "--kit", "sky130"])
    out, err = capsys.readouterr()
    printed = dict(re.findall(r"^(\w+) = (\S+)$", out, flags=re.M))
    return code, printed, out, err


def spoil(folder, file_name, defect):
    path = folder / file_name
    lines = path.read_text().splitlines()
    if defect == "missing file":
        path.unlink()
    elif defect == "missing column":
        names = lines[0].split()
        position = names.index(next(name for name in names if "vlight" in name))
        path.write_text("\n".join(" ".join(field for index, field in enumerate(line.split()) if index != position)
                                   for line in lines) + "\n")
    elif defect == "garbled line":
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "#", 1)
        path.write_text("\n".join(lines) + "\n")
    elif defect == "short run":
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")


@pytest.mark.parametrize("defect", ["missing file", "missing column", "garbled line", "short run"])
def test_main_fails_each_defect(tmp_path, monkeypatch, capsys, defect):
    cases = (
        ("front", make_run(tmp_path / "front"), "front_tran.txt", FRONT[:6]),
        ("codes", make_codes(tmp_path / "codes"), "codes_tran.txt", CODES if defect != "short run" else CODES[6:]),
    )
    for bench_name, folder, file_name, names in cases:
        spoil(folder, file_name, defect)
        code, printed, _, err = run_main(monkeypatch, capsys, bench_name, folder)
        assert code == 1, (bench_name, err)
        assert not set(printed) & set(names), (bench_name, printed)
        assert all(f"{name} (" in err for name in names), (bench_name, err)


def test_main_prints_every_front_figure(tmp_path, monkeypatch, capsys):
    code, printed, out, err = run_main(monkeypatch, capsys, "front", make_run(tmp_path / "run"))
    assert code == 0, err
    assert list(printed) == FRONT
    assert float(printed["droop_pred_pct"]) == pytest.approx(design_prediction("tt", "droop_pct"))
    for name in FRONT:
        assert re.search(rf"^{name} = \S+\n{name}\b.*\n", out, flags=re.M), name
    assert err == ""


def test_main_prints_the_prediction_at_an_unlocked_corner(tmp_path, monkeypatch, capsys):
    # tt with VDDL 1.7 V is no locked corner: WEAL predicts it from the corner's own unit-device data
    code, printed, _, err = run_main(monkeypatch, capsys, "front", make_run(tmp_path / "run"), SIGNOFF_VDD="1.7")
    assert code == 0, err
    assert list(printed) == FRONT
    expected = predict.hfd_prediction("sky130", corner(SIGNOFF_VDD="1.7"), "droop_pct")
    assert float(printed["droop_pred_pct"]) == pytest.approx(expected, rel=1e-5)
    # the corner's own supply is used, not tt's
    assert float(printed["droop_pred_pct"]) != pytest.approx(design_prediction("tt", "droop_pct"), rel=1e-3)


def test_main_with_an_undescribed_corner_fails_the_prediction(tmp_path, monkeypatch, capsys):
    code, printed, _, err = run_main(monkeypatch, capsys, "front", make_run(tmp_path / "run"), SIGNOFF_PROCESS=None)
    assert code == 1
    assert list(printed) == FRONT[:-1]
    assert "droop_pred_pct (SIGNOFF_PROCESS is not set)" in err


def test_main_fails_without_the_waveforms(tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path / "run")
    (folder / "front_tran.txt").unlink()
    code, printed, _, err = run_main(monkeypatch, capsys, "front", folder)
    assert code == 1
    assert list(printed) == ["droop_pred_pct"]
    assert "imod_ma (can't read" in err


def test_main_crash_fails_after_printing(tmp_path, monkeypatch, capsys):
    def broken(self):
        raise ZeroDivisionError("float division by zero")

    monkeypatch.setattr(front.FrontRun, "droop_pct", broken)
    code, printed, _, err = run_main(monkeypatch, capsys, "front", make_run(tmp_path / "run"))
    assert code == 1
    assert list(printed) == FRONT[:3]
    assert err.strip() == "weal.measure: not computed: crashed with ZeroDivisionError: float division by zero"


@pytest.mark.parametrize("gbps, code", [("2.5", 0), ("fast", 2)])
def test_main_takes_the_rows_bit_rate(tmp_path, monkeypatch, capsys, gbps, code):
    monkeypatch.setenv("SIGNOFF_GBPS", gbps)
    for name, text in (TT | {"SIGNOFF_DIR": str(make_run(tmp_path / "run"))}).items():
        monkeypatch.setenv(name, text)
    assert measure.main(["front", "--kit", "sky130"]) == code
    assert ("not a positive number" in capsys.readouterr().err) == (code == 2)


@pytest.mark.parametrize("bench_name", ["front", "codes"])
def test_command_line_refuses(tmp_path, bench_name):
    for environment, reason in (({}, "SIGNOFF_DIR is not set"),
                                ({"SIGNOFF_DIR": str(tmp_path)}, "unknown kit 'nokit'")):
        kit = "nokit" if environment else "sky130"
        run = subprocess.run([sys.executable, "-m", "weal.measure", bench_name, "--kit", kit],
                             cwd=ROOT, capture_output=True, text=True, timeout=60,
                             env={"PATH": "/usr/bin:/bin", **environment})
        assert run.returncode != 0
        assert run.stdout == ""
        assert reason in run.stderr


def test_command_line_fails_an_empty_run_folder(tmp_path):
    for bench_name, names in (("front", FRONT[:-1]), ("codes", CODES)):
        run = subprocess.run([sys.executable, "-m", "weal.measure", bench_name, "--kit", "sky130"],
                             cwd=ROOT, capture_output=True, text=True, timeout=60,
                             env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), **TT})
        assert run.returncode == 1, bench_name
        printed = re.findall(r"^(\w+) = ", run.stdout, flags=re.M)
        assert not set(printed) & set(names), bench_name
        assert "can't read" in run.stderr


# codes

CODE_BITS = bench.code_bits()
CODE_STEP = 1e-12
CODE_TIME = np.arange(round(len(CODE_BITS) * UI / CODE_STEP) + 1) * CODE_STEP
KICK = 1.2e-3
PAIR = 44e-12
DELAY = 120e-12
S_DELAY = 60e-12


def trapezoid(start, height, rise=20e-12, top=10e-12, fall=200e-12):
    return np.interp(CODE_TIME, [start, start + rise, start + rise + top, start + rise + top + fall],
                     [0.0, height, height, 0.0], left=0.0, right=0.0)


def codes_wave(p2_units=(1, 2, 4), s_units=(1, 2, 4), taps=(0, 1, 2, 3)):
    """Junction current of the codes bench: a flat step of the reference for every segment, and
    a trapezoid kick per enabled unit, the S group's later by S_DELAY plus PAIR per tap."""
    junction = stepped_codes()
    for first, segment in bench.code_segments():
        edge = (first + segment.rise) * UI + DELAY
        p2 = sum(units for bit, units in enumerate(p2_units) if segment.p2 >> bit & 1)
        s = sum(units for bit, units in enumerate(s_units) if segment.s >> bit & 1)
        if p2:
            junction += trapezoid(edge, p2 * KICK)
        if s:
            junction += trapezoid(edge + S_DELAY + taps[segment.sdly] * PAIR, s * KICK)
    return junction


def stepped_codes():
    levels = np.where(np.array(CODE_BITS) == 1, LOW + IMOD, LOW)
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        start = index * UI + DELAY
        times += [start, start + 20e-12]
        values += [levels[index - 1], levels[index]]
    return np.interp(CODE_TIME, times, values)


def make_codes(folder, junction=None, time=CODE_TIME):
    folder.mkdir(exist_ok=True)
    junction = codes_wave() if junction is None else junction
    write_table(folder / "codes_tran.txt", {"time": time, "i(v.xload.vlight)": junction})
    return folder


def code_figures(folder):
    run = front.CodesRun(folder, KIT, UI)
    return {name: (value, note) for name, value, note, _ in front.evaluate(front.codes_figures(run))}


def within(number, limits):
    low, high = limits
    return (low is None or number >= low) and (high is None or number <= high)


def test_codes_schedule():
    # the reference first, each P2 and S bit alone, then all of S at each tap, every segment
    # with one rising edge after the code change
    names = [segment.name for segment in bench.CODE_SEGMENTS]
    assert names[0] == "reference" and bench.CODE_SEGMENTS[0].p2 == bench.CODE_SEGMENTS[0].s == 0
    assert [bench.CODE_SEGMENTS[names.index(f"p2_b{bit}")].p2 for bit in range(3)] == [1, 2, 4]
    assert [bench.CODE_SEGMENTS[names.index(f"s_b{bit}")].s for bit in range(3)] == [1, 2, 4]
    assert [bench.CODE_SEGMENTS[names.index(f"tap{tap}")].sdly for tap in range(4)] == [0, 1, 2, 3]
    assert all(segment.rise > 0 and segment.bits[0] == 0 and segment.bits[-1] == 0 for segment in bench.CODE_SEGMENTS)
    first, segment = bench.code_segments()[1]
    levels = bench.code_levels("p2", 0)
    assert levels[first - 1] == 0 and levels[first] == 1 and levels[first + len(segment.bits)] == 0
    assert len(levels) == len(CODE_BITS)
    with pytest.raises(KeyError):
        bench.code_levels("sdly", 2)


def test_codes_of_a_healthy_driver(tmp_path):
    results = code_figures(make_codes(tmp_path / "codes"))
    for name in ("p2", "s"):
        for bit in range(3):
            assert value(results, f"{name}_b{bit}_ratio") == pytest.approx(2 ** bit, rel=1e-9)
    for tap in (1, 2, 3):
        assert value(results, f"tap{tap}_ps") == pytest.approx(tap * PAIR * 1e12, abs=1e-6)
    assert value(results, "tap_step_ps") == pytest.approx(PAIR * 1e12, abs=1e-6)
    assert all(within(value(results, name), limits) for name, limits in CODE_LIMITS.items())


@pytest.mark.parametrize("case, wave, expected", [
    ("dead p2 bit 0", dict(p2_units=(0, 2, 4)), {"p2_b0_ratio": 0.0}),
    ("dead p2 bit 1", dict(p2_units=(1, 0, 4)), {"p2_b0_ratio": 1.4, "p2_b1_ratio": 0.0}),
    ("dead s bit 2", dict(s_units=(1, 2, 0)), {"s_b2_ratio": 0.0}),
    ("p2 bits 0 and 1 swapped", dict(p2_units=(2, 1, 4)), {"p2_b0_ratio": 2.0, "p2_b1_ratio": 1.0}),
    ("s bits 1 and 2 swapped", dict(s_units=(1, 4, 2)), {"s_b1_ratio": 4.0, "s_b2_ratio": 2.0}),
    ("tap 2 dead, as tap 1", dict(taps=(0, 1, 1, 3)), {"tap_step_ps": 0.0}),
    ("taps 1 and 2 swapped", dict(taps=(0, 2, 1, 3)), {"tap_step_ps": -PAIR * 1e12, "tap1_ps": 2 * PAIR * 1e12}),
    ("dead delay line", dict(taps=(0, 0, 0, 0)), {"tap1_ps": 0.0, "tap_step_ps": 0.0}),
])
def test_codes_faults_fail_a_limit(tmp_path, case, wave, expected):
    results = code_figures(make_codes(tmp_path / "codes", codes_wave(**wave)))
    for name, number in expected.items():
        assert value(results, name) == pytest.approx(number, abs=1e-6), name
    broken = [name for name, limits in CODE_LIMITS.items() if not within(value(results, name), limits)]
    assert broken, case


@pytest.mark.parametrize("name", ["p2_b0_ratio", "s_b1_ratio", "s_b2_ratio", "tap1_ps", "tap_step_ps"])
def test_codes_just_past_a_limit(tmp_path, name):
    # 1 % past the nearer limit on its failing side
    low, high = CODE_LIMITS[name]
    target = low * 0.99 if name in ("s_b2_ratio", "tap1_ps", "tap_step_ps") else high * 1.01
    if name.endswith("ratio"):
        # bit b at x units against 2^c units for the other two: 7 x / (x + 7 - 2^b) = target
        group, bit = name[:-6].rsplit("_b", 1)
        bit = int(bit)
        units = target * (7 - 2 ** bit) / (7 - target)
        counts = [1, 2, 4]
        counts[bit] = units
        wave = codes_wave(**{f"{group}_units": tuple(counts)})
    elif name == "tap1_ps":
        wave = codes_wave(taps=(0, target / (PAIR * 1e12), 2, 3))
    else:
        wave = codes_wave(taps=(0, 1, 1 + target / (PAIR * 1e12), 3))
    results = code_figures(make_codes(tmp_path / "codes", wave))
    assert value(results, name) == pytest.approx(target, rel=1e-6)
    assert not within(value(results, name), CODE_LIMITS[name])


@pytest.mark.parametrize("order", [1, -1])
def test_tap_step_names_the_least_step(tmp_path, order):
    taps = (0, 1, 1.5, 3) if order == 1 else (0, 1, 2.5, 3)
    results = code_figures(make_codes(tmp_path / "codes", codes_wave(taps=taps)))
    assert value(results, "tap_step_ps") == pytest.approx(0.5 * PAIR * 1e12, abs=1e-6)
    pair = "tap 1 to tap 2" if order == 1 else "tap 2 to tap 3"
    assert results["tap_step_ps"][1] == f"tap_step_ps is set by {pair}"


def test_codes_dead_group_fails(tmp_path):
    results = code_figures(make_codes(tmp_path / "codes", codes_wave(s_units=(0, 0, 0))))
    for bit in range(3):
        assert failed(results, f"s_b{bit}_ratio")
        assert "the S group adds" in results[f"s_b{bit}_ratio"][1]
        assert not failed(results, f"p2_b{bit}_ratio")


def test_codes_unusable_inputs_fail(tmp_path):
    folder = make_codes(tmp_path / "short", codes_wave()[CODE_TIME <= 70e-9], time=CODE_TIME[CODE_TIME <= 70e-9])
    results = code_figures(folder)
    assert "transient ends at 70 ns" in results["tap1_ps"][1]
    # the tap segments come last, and the bits' segments are all there
    assert all(failed(results, name) for name in ("tap1_ps", "tap2_ps", "tap3_ps", "tap_step_ps"))
    assert not failed(results, "p2_b0_ratio") and not failed(results, "s_b2_ratio")

    folder = make_codes(tmp_path / "garbled")
    lines = (folder / "codes_tran.txt").read_text().splitlines()
    lines[300] = lines[300] + " 1e-3"
    (folder / "codes_tran.txt").write_text("\n".join(lines) + "\n")
    results = code_figures(folder)
    assert all(failed(results, name) and "codes_tran.txt:301" in results[name][1] for name in CODES)

    folder = tmp_path / "column"
    folder.mkdir()
    write_table(folder / "codes_tran.txt", {"time": CODE_TIME, "i(vload)": codes_wave()})
    results = code_figures(folder)
    assert all(results[name][1] == "codes_tran.txt has no column i(v.xload.vlight)" for name in CODES)


def test_main_prints_every_codes_figure(tmp_path, monkeypatch, capsys):
    code, printed, out, err = run_main(monkeypatch, capsys, "codes", make_codes(tmp_path / "codes"))
    assert code == 0, err
    assert list(printed) == CODES
    assert float(printed["p2_b2_ratio"]) == pytest.approx(4.0)


def test_prediction_of_a_design_point_without_the_corner(tmp_path):
    text = (ROOT / "designs" / "sky130.toml").read_text()
    start = text.index("[hfd.prediction.ss_hot]")
    path = tmp_path / "sky130.toml"
    path.write_text(text[:start] + text[text.index("[hfd.prediction.ff_cold]"):])
    with pytest.raises(measure.WealError, match=r"has no \[hfd.prediction.ss_hot\]") as caught:
        front.predict.hfd_prediction("sky130", "ss_hot", "droop_pct", path)
    assert not isinstance(caught.value, front.predict.NoPrediction)
    assert front.predict.hfd_prediction("sky130", "ff_cold", "cutoff_ghz", path) == design_prediction("ff_cold", "cutoff_ghz")


def test_every_codes_figure_has_a_row():
    expected = {f"{group}_b{bit}_ratio" for group in ("p2", "s") for bit in range(3)}
    expected |= {f"tap{tap}_ps" for tap in (1, 2, 3)} | {"tap_step_ps"}
    assert set(CODE_LIMITS) == expected
