import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from weal import bench, front, measure, netlist, predict, stress

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tran"
KIT = measure.load_kit("sky130")
UI = 0.4e-9
BITS = np.array(bench.front_bits())
STEP = 4e-12
TIME = np.arange(round((len(BITS) + bench.TRAN_TAIL_UI) * UI / STEP) + 1) * STEP
IMOD = 10e-3
LOW = 4e-3
VDDL = 1.8
VDDH = 3.3
# slice gate: on level with data high, off level with data low
GATE_ON = 2.0
GATE_OFF = 2.8

TRAN = ["phase_ui", "imod_ma", "eye_pct", "droop_pct", "rise_ui", "fall_ui", "stress_thin_pct",
        "stress_thick_pct", "energy_pj", "imod_err_pct", "gate_err_pct", "buffer_edge_ui", "buffer_skew_ui",
        "droop_pred_pct"]
# figures of the junction current alone
JUNCTION = ["phase_ui", "imod_ma", "eye_pct", "droop_pct", "rise_ui", "fall_ui", "imod_err_pct"]

TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
      "SIGNOFF_VDDH": "3.3", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}
SS_COLD = {"SIGNOFF_CORNER": "slow", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40",
           "SIGNOFF_VDDH": "3.0", "SIGNOFF_RES": "high", "SIGNOFF_CAP": "low"}


def design():
    return tomllib.loads((ROOT / "designs" / "sky130.toml").read_text())


def design_prediction(corner_name, key):
    return design()["hfd"]["prediction"][corner_name][key]


def run_bits(name):
    first, count = bench.front_section(name)
    return np.arange(first, first + count)


# waveforms

def response(levels, taus, delay=0.0, time=TIME):
    """Exact first-order response: from bit k's boundary plus delay the wave heads for levels[k]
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
    delays = np.broadcast_to(np.asarray(delay, dtype=float), (len(levels),))
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        start = index * UI + delays[index]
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
        "i(vload)": junction.copy(),
        "v(load)": 1.7 * flat,
        "i(vvddl)": -5e-3 * flat,
        "i(vvddh)": -15e-3 * flat,
        "v(vddl)": VDDL * flat,
        "v(vddh)": VDDH * flat,
        "v(din)": data.copy(),
        "v(out)": 1.7 * flat,
        "v(iref)": 1.2 * flat,
        "v(xdrv.d)": data.copy(),
        "v(xdrv.db)": VDDL - data,
        "v(xdrv.g1)": GATE_OFF - (GATE_OFF - GATE_ON) * data / VDDL,
        "v(xdrv.xbuf.n1)": VDDL - data,
        "v(xdrv.xbuf.m2)": data.copy(),
        "v(xdrv.xhfd.enb_p10)": 0 * flat,
        "v(xdrv.xhfd.pg_p10)": VDDL - data,
        "v(xdrv.xhfd.ng_p10)": VDDL - data,
        "v(xdrv.xhfd.n_p10)": data.copy(),
        "v(xdrv.xlfd.cs1)": 0.7 * flat,
        "v(xdrv.xlfd.kb1)": VDDL - data,
    }


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, fmt="%.12e", header=" ".join(names), comments=" ")


def make_run(folder, table=None, cells="cells.spice"):
    folder.mkdir(exist_ok=True)
    write_table(folder / "tran.txt", columns() if table is None else table)
    shutil.copy(CASES / cells, folder / "cells.spice")
    shutil.copy(CASES / "run.sp", folder / "run.sp")
    return folder


def corner(**changes):
    return front.signoff_corner(TT | changes)


def figures(folder, where=None, mod=7):
    run = front.TranRun(folder, KIT, UI, corner() if where is None else where, mod)
    return {name: (value, note) for name, value, note, _ in front.evaluate(front.tran_figures(run))}


def value(results, name):
    number, note = results[name]
    assert number is not None, f"{name} not computed: {note}"
    return number


def failed(results, name):
    return results[name][0] is None


# first-order response to the pattern

@pytest.mark.parametrize("delay", [0.0, 0.5 * UI])
def test_rc_response(tmp_path, delay):
    # The opening grows through the bit, so the centres sit at the end of each bit's response, a
    # phase of 1 or 1.5 UI. A one after a run of zeros then reads 1 - exp(-UI / tau) of imod and a
    # zero after ones exp(-UI / tau), which sets the eye and the droop. Every edge takes tau ln 4
    # from 20 to 80 %.
    tau = UI / 4
    junction = LOW + IMOD * response(BITS, tau, delay)
    results = figures(make_run(tmp_path / "run", columns(junction, delay)))
    residue = math.exp(-UI / tau)
    assert value(results, "phase_ui") == pytest.approx(1 + delay / UI, abs=1e-12)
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


@pytest.mark.parametrize("lag, phase", [(0.3, 1.32), (0.9, 1.92)])
def test_phases_follow_the_switching_of_d(tmp_path, lag, phase):
    # The junction current answers 1.05 UI after din with tau = UI / 4, while d crosses mid-VDDL
    # lag + 0.025 UI after it. The phases searched run over one UI from there, so the widest eye
    # lies at the last of them, (lag + 0.025) rounded up to a step of 0.02 UI, plus 0.98 UI.
    tau = UI / 4
    table = columns(LOW + IMOD * response(BITS, tau, 1.05 * UI))
    table["v(xdrv.d)"] = stepped(BITS * VDDL, lag * UI)
    table["v(xdrv.db)"] = stepped(VDDL - BITS * VDDL, lag * UI)
    results = figures(make_run(tmp_path / "run", table))
    assert value(results, "phase_ui") == pytest.approx(phase, abs=1e-9)
    assert f"from {lag + 0.025:.4g} UI, where d first switches" in results["phase_ui"][1]
    residue = math.exp(-(phase - 1.05) * UI / tau)
    assert value(results, "eye_pct") == pytest.approx(100 * (1 - 2 * residue), rel=1e-6)
    assert value(results, "imod_ma") == pytest.approx(IMOD * 1e3, rel=1e-6)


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
    # A sag of 1.2 mA decaying over 3 ns on the ones after the zeros, from the end of their 20 ps
    # edge at 32.02 ns. What is left of it in the PRBS7 section lifts the later phases, so the
    # centres sit at the end of each bit, just before the next bit's edge.
    sag, slow, start = 1.2e-3, 3e-9, 80 * UI + 20e-12
    junction = stepped(bit_levels())
    junction -= np.where(TIME >= start, sag * np.exp(-(TIME - start) / slow), 0.0)
    results = figures(make_run(tmp_path / "run", columns(junction)))
    assert value(results, "phase_ui") == pytest.approx(1.0, abs=1e-12)
    first = sag * math.exp(-(81 * UI - start) / slow)
    last = sag * math.exp(-(112 * UI - start) / slow)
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


def test_edge_that_never_reaches_its_level_reads_its_whole_run(tmp_path):
    # the first zero of the PRBS7 section stops at half the swing, and the next one comes six bits on,
    # so the fall reads the six bits and fails the fall row's 0.3 UI; the other figures still come out
    levels = bit_levels()
    levels[run_bits("prbs7")[:6]] = LOW + 0.5 * IMOD
    results = figures(make_run(tmp_path / "run", columns(stepped(levels))))
    assert "fall into prbs7 at 44.8 ns does not pass 20% of imod" in results["fall_ui"][1]
    assert value(results, "fall_ui") == pytest.approx(6.0) and value(results, "fall_ui") > 0.3
    assert value(results, "rise_ui") < 0.3 and not failed(results, "eye_pct")


# stress over every device of xdrv

@pytest.mark.parametrize("hfd_node, buffer_node, device, net", [
    (-0.3, -0.2, "xdrv.xhfd.xp10u1.xmpo", "n_p10"), (-0.2, -0.3, "xdrv.xbuf.xi1p", "n1")])
def test_stress_worst_over_the_driver(tmp_path, hfd_node, buffer_node, device, net):
    # both are V_DS from a driven node to vddl (1.8 V): an HFD unit's output node, whose devices
    # take the parent's nets, and the buffer's first inverter
    table = columns()
    table["v(xdrv.xhfd.n_p10)"][5000] = hfd_node
    table["v(xdrv.xbuf.n1)"][6000] = buffer_node
    results = figures(make_run(tmp_path / "run", table))
    assert value(results, "stress_thin_pct") == pytest.approx(2.1 / 1.95 * 100, rel=1e-9)
    moment = 20 if net == "n_p10" else 24
    assert f"stress_thin_pct is set by {device} V_DS -2.1 V at {moment} ns" in results["stress_thin_pct"][1]


@pytest.mark.parametrize("gate, tail, device, pair, volts", [
    (4.0, -2.0, "xdrv.xlfd.xs1cm", "V_CAP", 4.0), (3.6, -2.5, "xdrv.xlfd.xs1ms", "V_GS", 4.3)])
def test_stress_thick_worst_of_two_devices(tmp_path, gate, tail, device, pair, volts):
    # at 8.2 ns the data is high, so kb1 is at 0 V and d at 1.8 V: the slice's MIM sees g1 against
    # 5 V and the steering device d - cs1 against 5.5 V, the larger share in both orders
    table = columns()
    table["v(xdrv.g1)"][2050] = gate
    table["v(xdrv.xlfd.cs1)"][2050] = tail
    results = figures(make_run(tmp_path / "run", table))
    rating = 5.0 if pair == "V_CAP" else 5.5
    assert value(results, "stress_thick_pct") == pytest.approx(abs(volts) / rating * 100, rel=1e-6)
    assert f"stress_thick_pct is set by {device} {pair} {volts:.4g} V at 8.2 ns" in results["stress_thick_pct"][1]


def test_stress_of_the_extracted_driver(tmp_path):
    # Magic's flat netlist: the hierarchy's nets as xbuf_n1 and xhfd_pg_p10, and nets with no label
    table = columns()
    data = table["v(xdrv.d)"]
    table["v(xdrv.xbuf_n1)"] = VDDL - data
    table["v(xdrv.a_310_72#)"] = np.zeros_like(TIME)
    table["v(xdrv.xhfd_pg_p10)"] = VDDL - data
    table["v(xdrv.xhfd_ng_p10)"] = VDDL - data
    table["v(xdrv.xlfd_kb1)"] = VDDL - data
    results = figures(make_run(tmp_path / "run", table, cells="cells_extracted.spice"))
    # the driven node of the unit is missing, and both its devices and its MIM are on it
    assert "x3 (sky130_fd_pr__pfet_01v8) is on a net with no waveform v(xdrv.a_920_40#)" in results["stress_thin_pct"][1]
    assert "x5 (sky130_fd_pr__cap_mim_m3_1)" in results["stress_thick_pct"][1]
    assert failed(results, "stress_thin_pct") and failed(results, "stress_thick_pct")

    table["v(xdrv.a_920_40#)"] = data.copy()
    table["v(xdrv.a_920_40#)"][7000] = 2.05
    results = figures(make_run(tmp_path / "run2", table, cells="cells_extracted.spice"))
    assert value(results, "stress_thin_pct") == pytest.approx(2.05 / 1.95 * 100, rel=1e-9)
    assert "xdrv.x4 V_DS 2.05 V at 28 ns" in results["stress_thin_pct"][1]


def test_stress_net_inside_a_call_of_a_call(tmp_path):
    # a unit with a net that is not one of its ports needs v(xdrv.xhfd.CALL.NET)
    folder = make_run(tmp_path / "run")
    text = (folder / "cells.spice").read_text()
    text = text.replace("xmno n ng vss vss", "xmno n ng tail vss").replace(
        ".ends ldd_hfd_unit", "xmnt tail ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends ldd_hfd_unit")
    (folder / "cells.spice").write_text(text)
    results = figures(folder)
    assert "xdrv.xhfd.xp10u1.xmno" in results["stress_thin_pct"][1]
    assert "v(xdrv.xhfd.xp10u1.tail)" in results["stress_thin_pct"][1]
    assert failed(results, "stress_thin_pct")


@pytest.mark.parametrize("text, reason", [
    (".subckt ldd_hfd_two a b\nx1 a b a b a b a b a ldd_hfd_unit\n.ends\n", "calls itself"),
    (".subckt other a\nr1 a 0 sky130_fd_pr__res_xhigh_po_0p35 l=3\n.ends\n", None),
])
def test_cells_that_the_probe_calls(tmp_path, text, reason):
    # a subckt that calls itself fails; an unrated device in a cell that the driver does not call does not
    folder = make_run(tmp_path / "run")
    cells = (folder / "cells.spice").read_text()
    if reason:
        cells = cells.replace(".subckt ldd_hfd_unit db en enb pg ng n out vddl vss\n",
                              ".subckt ldd_hfd_unit db en enb pg ng n out vddl vss\nxloop a b ldd_hfd_two\n")
    cells += text
    (folder / "cells.spice").write_text(cells)
    results = figures(folder)
    if reason:
        assert "calls itself" in results["stress_thin_pct"][1]
        assert failed(results, "stress_thin_pct") and failed(results, "stress_thick_pct")
    else:
        assert not failed(results, "stress_thin_pct")


# energy per bit

def test_energy_of_constant_supplies_and_load(tmp_path):
    # 1.8 V x 5 mA + 3.3 V x 15 mA = 58.5 mW from the supplies and 1.7 V x 9 mA = 15.3 mW into the
    # model leave 43.2 mW, 17.28 pJ over a 0.4 ns bit. VDDL draws 50 mA before the PRBS7 period,
    # which must not count.
    table = columns()
    table["i(vload)"] = 9e-3 * np.ones_like(TIME)
    first, _ = bench.front_section("prbs7")
    table["i(vvddl)"] = np.where(TIME < first * UI - 2 * STEP, -50e-3, -5e-3)
    results = figures(make_run(tmp_path / "run", table))
    assert value(results, "energy_pj") == pytest.approx(17.28, rel=1e-9)
    assert "58.5 mW from VDDL and VDDH less 15.3 mW into the VCSEL model" in results["energy_pj"][1]


def test_energy_of_a_pulsed_supply(tmp_path):
    # VDDH draws 20 mA more during the first 12.7 ns of the 50.8 ns PRBS7 period, a quarter of it:
    # 3.3 V x 5 mA = 16.5 mW more on average, 6.6 pJ per bit
    table = columns()
    table["i(vload)"] = 9e-3 * np.ones_like(TIME)
    first, count = bench.front_section("prbs7")
    start = first * UI
    # each edge of the pulse is half a sample late, where the interpolation's ramp over the sample
    # carries the same charge as the step
    pulse = (TIME >= start + STEP / 2) & (TIME < start + count * UI / 4 + STEP / 2)
    table["i(vvddh)"] = np.where(pulse, -35e-3, -15e-3)
    results = figures(make_run(tmp_path / "run", table))
    assert value(results, "energy_pj") == pytest.approx(17.28 + 6.6, rel=1e-9)


def test_energy_with_the_supply_currents_turned_fails(tmp_path):
    # ngspice's current through a supply is negative while it delivers power
    table = columns()
    table["i(vvddl)"] = -table["i(vvddl)"]
    table["i(vvddh)"] = -table["i(vvddh)"]
    results = figures(make_run(tmp_path / "run", table))
    assert failed(results, "energy_pj")
    assert "no more than the" in results["energy_pj"][1]


# against WEAL's predictions

@pytest.mark.parametrize("mod, imod, expected", [(7, 9e-3, 10.0), (7, 11.5e-3, 15.0), (1, 1.5e-3, 5.0)])
def test_imod_error_against_the_design(tmp_path, mod, imod, expected):
    # the design's I_mod is 10 mA at mod 7, and 10 / 7 mA for the one slice of mod 1
    assert design()["slice"]["i_mod_ma"] == 10.0
    levels = np.where(BITS == 1, LOW + imod, LOW)
    results = figures(make_run(tmp_path / "run", columns(stepped(levels))), mod=mod)
    assert value(results, "imod_err_pct") == pytest.approx(expected, rel=1e-6)
    side = "below" if imod * 1e3 < 10 * mod / 7 else "above"
    assert f"% {side} WEAL's {10 * mod / 7:.4g} mA at mod {mod}" in results["imod_err_pct"][1]


def gate_wave(on, off_first, off_last):
    """The slice gate at on with data high, and through the zeros from off_first at the first to
    off_last at the last, elsewhere at off_first with data low."""
    levels = np.where(BITS == 1, on, off_first)
    zeros = run_bits("zeros")
    levels[zeros] = np.linspace(off_first, off_last, len(zeros))
    return stepped(levels)


@pytest.mark.parametrize("conditions, name", [(TT, "tt"), (SS_COLD, "ss_cold")])
def test_gate_error_against_the_prediction_at_the_corner(tmp_path, conditions, name):
    # off step 2.8 - 2.0 = 0.8 V, on step 2.85 - 2.0 = 0.85 V, swing 0.825 V
    table = columns()
    table["v(xdrv.g1)"] = gate_wave(2.0, 2.8, 2.85)
    predicted = design()["slice"]["gate_swing_v"][name]
    results = figures(make_run(tmp_path / "run", table), front.signoff_corner(conditions))
    assert value(results, "gate_err_pct") == pytest.approx(abs(0.825 / predicted - 1) * 100, rel=1e-6)
    assert f"steps 0.8 V off and 0.85 V on, 0.825 V against WEAL's {predicted:.4g} V" in results["gate_err_pct"][1]


def test_gate_is_read_in_the_timing_of_d(tmp_path):
    # d and the gate switch 0.9 UI after din, the junction current 1.05 UI after it with a slow
    # settling, so the widest eye lies late, past the next switching of the gate. The gate is read
    # half a UI after each switching of d, on its own levels.
    table = columns(junction=LOW + IMOD * response(BITS, UI / 4, 1.05 * UI))
    table["v(xdrv.d)"] = stepped(BITS * VDDL, 0.9 * UI)
    table["v(xdrv.db)"] = stepped(VDDL - BITS * VDDL, 0.9 * UI)
    levels = np.where(BITS == 1, 2.0, 2.8)
    levels[run_bits("zeros")] = np.linspace(2.8, 2.85, 32)
    table["v(xdrv.g1)"] = stepped(levels, 0.9 * UI)
    results = figures(make_run(tmp_path / "run", table))
    assert value(results, "phase_ui") > 1.9
    predicted = design()["slice"]["gate_swing_v"]["tt"]
    assert value(results, "gate_err_pct") == pytest.approx(abs(0.825 / predicted - 1) * 100, rel=1e-6)


def test_gate_error_needs_a_corner(tmp_path):
    where = measure.WealError("SIGNOFF_PROCESS is not set")
    results = figures(make_run(tmp_path / "run"), where)
    assert results["gate_err_pct"][1] == "SIGNOFF_PROCESS is not set"
    assert failed(results, "gate_err_pct") and not failed(results, "imod_err_pct")


# input buffer

def buffer_table(data, complement):
    table = columns()
    table["v(xdrv.d)"] = data
    table["v(xdrv.db)"] = complement
    return table


def test_buffer_edge_of_an_exponential_edge(tmp_path):
    # d follows din after 30 ps with a time constant of 0.05 UI: 10 to 90 % in 0.05 ln 9 UI
    tau = 0.05 * UI
    data = VDDL * response(BITS, tau, 30e-12)
    results = figures(make_run(tmp_path / "run", buffer_table(data, VDDL - data)))
    assert value(results, "buffer_edge_ui") == pytest.approx(0.05 * math.log(9), rel=2e-3)
    assert value(results, "buffer_skew_ui") == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("slow_bit", [16, 48])
def test_buffer_edge_takes_the_slowest_edge(tmp_path, slow_bit):
    # every edge at 0.05 UI but one at 0.08 UI: the rise into the first run of ones (bit 16) or
    # the fall into the zeros (bit 48)
    taus = np.full(len(BITS), 0.05 * UI)
    taus[slow_bit] = 0.08 * UI
    data = VDDL * response(BITS, taus, 30e-12)
    results = figures(make_run(tmp_path / "run", buffer_table(data, VDDL - data)))
    assert value(results, "buffer_edge_ui") == pytest.approx(0.08 * math.log(9), rel=2e-3)
    sense = "rising" if BITS[slow_bit] else "falling"
    assert f"set by the {sense} edge of pattern bit {slow_bit}," in results["buffer_edge_ui"][1]


def test_buffer_edge_in_order(tmp_path):
    # linear edges from 50 ps after the data edge, 30 ps long but 40 ps into the zeros: bit 48
    # falls through 90 % of VDDL at 19.254 ns and 10 % at 19.286 ns
    times, values = [0.0], [BITS[0] * VDDL]
    for index in range(1, len(BITS)):
        start = index * UI + 50e-12
        times += [start, start + (40e-12 if index == 48 else 30e-12)]
        values += [BITS[index - 1] * VDDL, BITS[index] * VDDL]
    data = np.interp(TIME, times, values)
    results = figures(make_run(tmp_path / "run", buffer_table(data, VDDL - data)))
    assert value(results, "buffer_edge_ui") == pytest.approx(0.8 * 40e-12 / UI, rel=1e-6)
    assert "falling edge of pattern bit 48, 10 % at 19.286 ns and 90 % at 19.254 ns" in results["buffer_edge_ui"][1]


def test_buffer_edge_that_stops_short_fails(tmp_path):
    # d rises only to 85 % of VDDL in the first run of ones
    levels = BITS * VDDL
    levels[run_bits("ones")] = 0.85 * VDDL
    data = stepped(levels)
    results = figures(make_run(tmp_path / "run", buffer_table(data, VDDL - stepped(BITS * VDDL))))
    assert failed(results, "buffer_edge_ui")
    assert "v(xdrv.d) does not rise through 90% of VDDL (1.62 V) at the data edge of pattern bit 16," in \
        results["buffer_edge_ui"][1]
    assert not failed(results, "buffer_skew_ui")


@pytest.mark.parametrize("shift", [12e-12, -12e-12])
def test_buffer_skew_of_two_shifted_edges(tmp_path, shift):
    # d switches 50 ps after din with 20 ps edges, so it crosses mid-VDDL 60 ps after each data
    # edge. db crosses 12 ps after d, or before it, at every edge but the one into the PRBS7
    # section (bit 112, 44.8 ns), where it is 20 ps off.
    delays = np.full(len(BITS), 50e-12 + shift)
    delays[112] = 50e-12 + 20e-12 * np.sign(shift)
    data = stepped(BITS * VDDL, 50e-12)
    complement = stepped(VDDL - BITS * VDDL, delays)
    results = figures(make_run(tmp_path / "run", buffer_table(data, complement)))
    assert value(results, "buffer_skew_ui") == pytest.approx(20e-12 / UI, rel=1e-6)
    if shift > 0:
        order = "v(xdrv.d) crosses mid-VDDL first, at 44.86 ns, and v(xdrv.db) at 44.88 ns"
    else:
        order = "v(xdrv.db) crosses mid-VDDL first, at 44.84 ns, and v(xdrv.d) at 44.86 ns"
    assert f"set by the data edge of pattern bit 112, where {order}" in results["buffer_skew_ui"][1]


def test_buffer_skew_of_a_complement_that_never_switches_fails(tmp_path):
    results = figures(make_run(tmp_path / "run", buffer_table(stepped(BITS * VDDL), np.zeros_like(TIME))))
    assert failed(results, "buffer_skew_ui") and not failed(results, "buffer_edge_ui")
    edges = int(np.count_nonzero(BITS[1:] != BITS[:-1]))
    assert results["buffer_skew_ui"][1] == f"v(xdrv.db) crosses mid-VDDL 0 times, against {edges} data edges"


def test_buffer_glitch_fails(tmp_path):
    # a runt on d in the middle of the zeros crosses mid-VDDL twice more than the data has edges
    data = stepped(BITS * VDDL)
    middle = int(64 * UI / STEP)
    data[middle:middle + 10] = 0.6 * VDDL
    results = figures(make_run(tmp_path / "run", buffer_table(data, VDDL - stepped(BITS * VDDL))))
    edges = int(np.count_nonzero(BITS[1:] != BITS[:-1]))
    for name in ("buffer_edge_ui", "buffer_skew_ui"):
        assert results[name][1] == f"v(xdrv.d) crosses mid-VDDL {edges + 2} times, against {edges} data edges"


@pytest.mark.parametrize("latency", [1.2, 1.7])
def test_buffer_and_eye_after_a_latency_over_a_ui(tmp_path, latency):
    # d and db switch, and the junction current steps, latency UI after din with 20 ps edges; the
    # eye is found at the first phase past the current's edge
    delay = latency * UI
    table = columns(delay=delay)
    table["v(xdrv.d)"] = stepped(BITS * VDDL, delay)
    table["v(xdrv.db)"] = stepped(VDDL - BITS * VDDL, delay + 8e-12)
    results = figures(make_run(tmp_path / "run", table))
    assert value(results, "phase_ui") == pytest.approx(latency + 0.06, abs=1e-9)
    assert value(results, "eye_pct") == pytest.approx(100.0, rel=1e-9)
    assert value(results, "buffer_edge_ui") == pytest.approx(0.8 * 20e-12 / UI, rel=1e-6)
    assert value(results, "buffer_skew_ui") == pytest.approx(8e-12 / UI, rel=1e-6)
    expected = latency + (10e-12 / UI) - bench.EDGE_UI / 2
    assert f"d follows din's mid-VDDL crossing by {expected:.4g} to {expected:.4g} UI" in results["buffer_edge_ui"][1]


# WEAL's droop at the corner

def test_droop_prediction_at_a_locked_corner(tmp_path):
    folder = make_run(tmp_path / "run")
    results = figures(folder)
    assert value(results, "droop_pred_pct") == pytest.approx(design_prediction("tt", "droop_pct"))
    # ss_cold's conditions, whatever signoff calls the corner
    results = figures(folder, front.signoff_corner(SS_COLD))
    assert value(results, "droop_pred_pct") == pytest.approx(design_prediction("ss_cold", "droop_pct"))


# just past each row of the transient, locked and the project's

def tran_rows():
    rows = {}
    for path in ("ldd_sky130.limits.toml", "ldd_sky130.toml"):
        table = tomllib.loads((ROOT / "signoff" / path).read_text())
        rows |= {row["figure"].split(".", 1)[1]: row for row in table.get("spec", [])
                 if row["figure"].startswith("tran.")}
    return rows


def past(row):
    """A value 1 % of the limit past it, on the failing side."""
    return row["min"] * 0.99 if "min" in row else row["max"] * 1.01


def test_every_figure_has_a_row():
    assert set(tran_rows()) == set(TRAN) - {"phase_ui", "droop_pred_pct"}


@pytest.mark.parametrize("name", sorted(set(TRAN) - {"phase_ui", "droop_pred_pct"}))
def test_case_just_past_each_row_limit_reads_past_it(tmp_path, name):
    row = tran_rows()[name]
    target = past(row)
    levels = bit_levels()
    table = None
    if name == "imod_ma":
        levels[BITS == 1] = LOW + target * 1e-3
    elif name == "eye_pct":
        levels[[k for k in run_bits("prbs7") if BITS[k] == 1][3]] = LOW + target / 100 * IMOD
    elif name == "droop_pct":
        levels[run_bits("ones_after_zeros")[2]] += target / 100 * IMOD
    elif name == "imod_err_pct":
        levels[BITS == 1] = LOW + IMOD * (1 + target / 100)
    elif name in ("rise_ui", "fall_ui"):
        into = "ones_after_zeros" if name == "rise_ui" else "prbs7"
        junction = LOW + IMOD * response(BITS, edge_taus((into,), (target / math.log(4) * UI,)))
        table = columns(junction)
    elif name == "stress_thin_pct":
        # V_DS of the unit's pull-up, from its driven node to vddl
        table = columns()
        table["v(xdrv.xhfd.n_p10)"][4000] = VDDL - 1.95 * target / 100
    elif name == "stress_thick_pct":
        # the slice's MIM from g1 to kb1, which is 0 V while the data is high at 8.2 ns
        table = columns()
        table["v(xdrv.g1)"][2050] = 5.0 * target / 100
    elif name == "energy_pj":
        # the VDDH current that leaves target pJ with 15.3 mW into the model and 9 mW from VDDL
        table = columns()
        table["i(vload)"] = 9e-3 * np.ones_like(TIME)
        table["i(vvddh)"] = -(target * 1e-12 / UI + 15.3e-3 - 9e-3) / VDDH * np.ones_like(TIME)
    elif name == "gate_err_pct":
        table = columns()
        swing = design()["slice"]["gate_swing_v"]["tt"] * (1 + target / 100)
        table["v(xdrv.g1)"] = gate_wave(GATE_ON, GATE_ON + swing, GATE_ON + swing)
    elif name == "buffer_edge_ui":
        table = columns()
        table["v(xdrv.d)"] = stepped(BITS * VDDL, edge=target * UI / 0.8)
    elif name == "buffer_skew_ui":
        table = columns()
        delays = np.zeros(len(BITS))
        delays[112] = target * UI
        table["v(xdrv.db)"] = stepped(VDDL - BITS * VDDL, delays)
    results = figures(make_run(tmp_path / name, table if table is not None else columns(stepped(levels))))
    measured = value(results, name)
    assert measured == pytest.approx(target, rel=2e-3 if name in ("rise_ui", "fall_ui") else 1e-6)
    assert measured < row["min"] if "min" in row else measured > row["max"]


# unusable inputs

def test_missing_file_fails(tmp_path):
    folder = make_run(tmp_path / "run")
    (folder / "tran.txt").unlink()
    (folder / "cells.spice").unlink()
    results = figures(folder)
    for name in TRAN[:-1]:
        assert failed(results, name), name
        assert "can't read" in results[name][1]
    assert not failed(results, "droop_pred_pct")


@pytest.mark.parametrize("vector, broken", [
    ("i(v.xload.vlight)", JUNCTION),
    ("v(xdrv.d)", JUNCTION + ["buffer_edge_ui", "buffer_skew_ui", "gate_err_pct", "stress_thin_pct",
                              "stress_thick_pct"]),
    ("v(xdrv.db)", ["buffer_skew_ui", "stress_thin_pct"]),
    ("v(xdrv.g1)", ["gate_err_pct", "stress_thick_pct"]),
    ("i(vload)", ["energy_pj"]),
    ("v(load)", ["energy_pj"]),
    ("i(vvddh)", ["energy_pj"]),
    ("v(vddl)", JUNCTION + ["energy_pj", "buffer_edge_ui", "buffer_skew_ui", "gate_err_pct", "stress_thin_pct"]),
    ("v(xdrv.xbuf.m2)", ["stress_thin_pct"]),
    ("v(xdrv.xlfd.cs1)", ["stress_thick_pct"]),
])
def test_missing_vector_fails_what_needs_it(tmp_path, vector, broken):
    table = columns()
    del table[vector]
    results = figures(make_run(tmp_path / "run", table))
    for name in TRAN:
        if name in broken:
            assert failed(results, name), name
            assert vector in results[name][1], name
        elif name != "droop_pred_pct":
            assert not failed(results, name), (name, results[name][1])


@pytest.mark.parametrize("bad", ["1.2.3e-3", "nan", "-"])
def test_garbled_line_fails(tmp_path, bad):
    folder = make_run(tmp_path / "run")
    lines = (folder / "tran.txt").read_text().splitlines()
    fields = lines[9000].split()
    fields[1] = bad
    lines[9000] = " ".join(fields)
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")
    results = figures(folder)
    for name in TRAN[:-1]:
        assert failed(results, name), name
        assert "tran.txt:9001" in results[name][1]


def test_short_run_fails(tmp_path):
    # the transient stops in the PRBS7 section
    table = {name: wave[TIME <= 80e-9] for name, wave in columns().items()}
    results = figures(make_run(tmp_path / "run", table))
    for name in JUNCTION + ["energy_pj", "buffer_edge_ui", "buffer_skew_ui", "gate_err_pct"]:
        assert failed(results, name), name
        assert "transient ends at 80 ns" in results[name][1], name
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


def test_main_prints_every_tran_figure(tmp_path, monkeypatch, capsys):
    code, printed, out, err = run_main(monkeypatch, capsys, "tran", make_run(tmp_path / "run"))
    assert code == 0, err
    assert list(printed) == TRAN
    assert float(printed["droop_pred_pct"]) == pytest.approx(design_prediction("tt", "droop_pct"))
    for name in TRAN:
        assert re.search(rf"^{name} = \S+\n{name}\b.*\n", out, flags=re.M), name
    assert err == ""


def test_main_of_the_lowest_codes_holds_imod_at_mod_1(tmp_path, monkeypatch, capsys):
    # 10 mA of modulation against 10 / 7 mA for one slice
    code, printed, _, err = run_main(monkeypatch, capsys, "tran_low", make_run(tmp_path / "run"))
    assert code == 0, err
    assert list(printed) == TRAN
    assert float(printed["imod_err_pct"]) == pytest.approx(600.0, rel=1e-5)


def test_main_prints_the_predictions_at_an_unlocked_corner(tmp_path, monkeypatch, capsys):
    # tt with VDDL 1.7 V is no locked corner: WEAL predicts it from the corner's own unit-device data
    code, printed, _, err = run_main(monkeypatch, capsys, "tran", make_run(tmp_path / "run"), SIGNOFF_VDD="1.7")
    assert code == 0, err
    assert list(printed) == TRAN
    where = corner(SIGNOFF_VDD="1.7")
    expected = predict.hfd_prediction("sky130", where, "droop_pct")
    assert float(printed["droop_pred_pct"]) == pytest.approx(expected, rel=1e-5)
    assert float(printed["droop_pred_pct"]) != pytest.approx(design_prediction("tt", "droop_pct"), rel=1e-3)
    swing = predict.slice_targets("sky130", where)["gate_swing_v"]
    assert swing != pytest.approx(design()["slice"]["gate_swing_v"]["tt"], rel=1e-3)
    assert float(printed["gate_err_pct"]) == pytest.approx(abs((GATE_OFF - GATE_ON) / swing - 1) * 100, rel=1e-5)


def test_main_with_an_undescribed_corner_fails_the_predictions(tmp_path, monkeypatch, capsys):
    code, printed, _, err = run_main(monkeypatch, capsys, "tran", make_run(tmp_path / "run"), SIGNOFF_PROCESS=None)
    assert code == 1
    assert list(printed) == [name for name in TRAN if name not in ("gate_err_pct", "droop_pred_pct")]
    assert "gate_err_pct (SIGNOFF_PROCESS is not set)" in err
    assert "droop_pred_pct (SIGNOFF_PROCESS is not set)" in err


@pytest.mark.parametrize("defect", ["missing file", "missing column", "garbled line", "short run"])
def test_main_fails_each_defect(tmp_path, monkeypatch, capsys, defect):
    folder = make_run(tmp_path / "run")
    path = folder / "tran.txt"
    lines = path.read_text().splitlines()
    if defect == "missing file":
        path.unlink()
    elif defect == "missing column":
        table = columns()
        del table["i(v.xload.vlight)"]
        write_table(path, table)
    elif defect == "garbled line":
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "#", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    code, printed, _, err = run_main(monkeypatch, capsys, "tran", folder)
    assert code == 1, err
    assert not set(printed) & set(JUNCTION[:6])
    assert all(f"{name} (" in err for name in JUNCTION[:6]), err


def test_main_fails_without_the_waveforms(tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path / "run")
    (folder / "tran.txt").unlink()
    code, printed, _, err = run_main(monkeypatch, capsys, "tran", folder)
    assert code == 1
    assert list(printed) == ["droop_pred_pct"]
    assert "imod_ma (can't read" in err


def test_main_crash_fails_after_printing(tmp_path, monkeypatch, capsys):
    def broken(self):
        raise ZeroDivisionError("float division by zero")

    monkeypatch.setattr(front.TranRun, "droop_pct", broken)
    code, printed, _, err = run_main(monkeypatch, capsys, "tran", make_run(tmp_path / "run"))
    assert code == 1
    assert list(printed) == TRAN[:3]
    assert err.strip() == "weal.measure: not computed: crashed with ZeroDivisionError: float division by zero"


@pytest.mark.parametrize("gbps, code", [("2.5", 0), ("fast", 2)])
def test_main_takes_the_rows_bit_rate(tmp_path, monkeypatch, capsys, gbps, code):
    monkeypatch.setenv("SIGNOFF_GBPS", gbps)
    for name, text in (TT | {"SIGNOFF_DIR": str(make_run(tmp_path / "run"))}).items():
        monkeypatch.setenv(name, text)
    assert measure.main(["tran", "--kit", "sky130"]) == code
    assert ("not a positive number" in capsys.readouterr().err) == (code == 2)


@pytest.mark.parametrize("bench_name", ["tran", "tran_low"])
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
    run = subprocess.run([sys.executable, "-m", "weal.measure", "tran", "--kit", "sky130"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60,
                         env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), **TT})
    assert run.returncode == 1
    printed = re.findall(r"^(\w+) = ", run.stdout, flags=re.M)
    assert printed == ["droop_pred_pct"]
    assert "can't read" in run.stderr


# the decks against the measurement, on the driver's own netlist

def deck_lines(text):
    return [line for _, line in stress.join_lines(text, "deck")]


@pytest.mark.parametrize("name, codes", [
    ("tran", "din vddl vddl vddl 0 0 vddl vddl vddl vddl 0 0 0 0 0 0 0 0"),
    ("tran_low", "din vddl 0 0 0 0 vddl vddl 0 0 0 0 0 0 0 0 0 0")])
def test_deck_writes_every_vector_the_measurement_reads(tmp_path, name, codes):
    # the default codes p1 7, p2 0, s 0, sdly 0 at mod 7 and bias 4, and the lowest: mod 1, p1 1
    assert design()["hfd"]["codes"] == {"p1": 7, "p2": 0, "s": 0, "sdly": 0}
    design_path = ROOT / "designs" / "sky130.toml"
    text = netlist.render_tran_bench("sky130", design_path, name)
    assert text == (ROOT / "benches" / "sky130" / f"{name}.spice").read_text()
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / "cells.spice").write_text(netlist.render_top("sky130", design_path))
    lines = deck_lines(text)
    assert f"xdrv {codes} iref out vddl vddh 0 ldd_sky130" in lines
    written = next(line for line in lines if line.startswith("wrdata ")).split()
    assert written[1] == bench.TRAN_FILE

    devices, vectors = stress.probed_devices(tmp_path / "cells.spice", tmp_path / "run.sp", "xdrv", "ldd_sky130",
                                             KIT["ratings"])
    needed = set(stress.probe_vectors(devices, vectors, "xdrv"))
    needed |= {front.JUNCTION, front.DATA, front.DATA_BAR, front.GATE, front.SUPPLY_L, front.LOAD_V, front.LOAD_I}
    needed |= {vector for pair in front.SUPPLIES for vector in pair}
    assert needed <= set(written[2:]), sorted(needed - set(written[2:]))
    # every inner net of the buffer and some of the HFD's and LFD's, flattened as ngspice names them
    for vector in ("v(xdrv.xbuf.n1)", "v(xdrv.xbuf.m2)", "v(xdrv.xhfd.n_p10)", "v(xdrv.xlfd.kb1)", "v(din)", "v(out)"):
        assert vector in written, vector
    assert len(written) == len(set(written))


def test_codes_deck_drives_the_driver():
    text = (ROOT / "benches" / "sky130" / "codes.spice").read_text()
    assert text == netlist.render_codes_bench("sky130", ROOT / "designs" / "sky130.toml")
    codes = " ".join(name for name in netlist.TOP_PORTS[7:18])
    assert f"xdrv din vddl vddl vddl 0 0 vddl {codes} iref out vddl vddh 0 ldd_sky130" in deck_lines(text)
    assert len(netlist.TOP_PORTS) == 23
