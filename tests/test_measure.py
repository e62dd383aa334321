import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from weal import bench, measure
from weal.kit import Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
KIT = measure.load_kit("sky130")
UI = 0.4e-9
STEP = 4e-12
TIME = np.arange(12801) * STEP
BITS = np.array(bench.slice_bits())
ION = 1.4e-3
VDDL = 1.8
VDDH = 3.3
TARGETS = {"ion_ma": 1.35, "gate_swing_v": 0.5, "vth_v": 0.9}

FIGURES = [
    "phase_ui", "ion_ma", "ion_err_pct", "ioff_ua", "first_bit_pct",
    "gate_swing_v", "gate_err_pct", "gate_drift_mv", "gate_over_vddh_mv",
    "tail_shift_pct", "disabled_margin_mv", "disabled_gate_mv",
    "stress_thick_pct", "stress_thin_pct",
]


# waveforms

def run_bits(name):
    first, count = bench.section(name)
    return np.arange(first, first + count)


def stepped(levels, delay=0.0, edge=20e-12):
    """Per-bit levels joined by linear edges that start at each bit boundary plus delay."""
    times = [0.0]
    values = [levels[0]]
    for index in range(1, len(levels)):
        start = index * UI + delay
        times += [start, start + edge]
        values += [levels[index - 1], levels[index]]
    return np.interp(TIME, times, values)


def rc_response(tau, delay=0.0):
    """Exact first-order response to ideal steps at k UI + delay, settled on bit 0 at t = 0."""
    decay = math.exp(-UI / tau)
    starts = [float(BITS[0])]
    for bit in BITS[:-1]:
        starts.append(bit + (starts[-1] - bit) * decay)
    starts = np.array(starts)

    index = np.clip(np.floor((TIME - delay) / UI + 1e-9).astype(int), 0, len(BITS) - 1)
    since = np.maximum(TIME - delay - index * UI, 0.0)
    level = BITS[index]
    response = level + (starts[index] - level) * np.exp(-since / tau)
    return np.where(TIME < delay, float(BITS[0]), response)


def gate_wave(delay=0.0):
    # 2.0 V while on, 2.5 V rising linearly by 0.1 V over the zeros, 1.9 V after
    drift = 2.5 + 0.1 * (TIME - (48.5 * UI + delay)) / (31 * UI)
    gate = np.where(TIME < 48 * UI + delay, 2.0, np.where(TIME < 80 * UI + delay, drift, 1.9))
    gate[10000] = 3.35
    return gate


def columns(current=None, delay=0.0):
    if current is None:
        current = stepped(np.where(BITS == 1, ION, 0.0), delay)
    data = stepped(BITS * VDDL, delay)
    return {
        "time": TIME,
        "i(vdut_out)": current,
        "i(vdut_vddh)": current + 0.18e-3,
        "i(voff_out)": np.zeros_like(TIME),
        "v(xoff.g)": np.full_like(TIME, 2.9),
        "v(d)": data,
        "v(db)": VDDL - data,
        "v(vddl)": np.full_like(TIME, VDDL),
        "v(nb_dut)": np.full_like(TIME, 1.2),
        "v(out_dut)": np.full_like(TIME, 1.2),
        "v(vddh_dut)": np.full_like(TIME, VDDH),
        "v(xdut.g)": gate_wave(delay),
        "v(xdut.cs)": np.full_like(TIME, 0.7),
        "v(xdut.kb)": VDDL - data,
    }


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, fmt="%.12e", header=" ".join(names), comments=" ")


def write_op(path, vddh_current, out_current):
    path.write_text(f" vddl i(vdut_vddh) i(vdut_out)\n 1.8 {vddh_current:.9e} {out_current:.9e}\n")


def make_run(folder, table=None):
    folder.mkdir(exist_ok=True)
    write_table(folder / "slice_tran.txt", columns() if table is None else table)
    write_op(folder / "slice_tail_min.txt", 1.60e-3, 1.42e-3)
    write_op(folder / "slice_tail_nom.txt", 1.59e-3, 1.40e-3)
    shutil.copy(CASES / "cells.spice", folder / "cells.spice")
    shutil.copy(CASES / "run.sp", folder / "run.sp")
    return folder


def figures(folder, targets=TARGETS, vddh=VDDH):
    run = measure.SliceRun(folder, KIT, targets, vddh)
    return {name: (value, note) for name, value, note in measure.slice_figures(run)}


def value(results, name):
    number, note = results[name]
    assert number is not None, f"{name} not computed: {note}"
    return number


def failed(results, name):
    number, note = results[name]
    return number is None


# sampling phase and bit centres

@pytest.mark.parametrize("delay, phase", [(0.0, 0.06), (0.5 * UI, 0.56)])
def test_phase_first_of_tied_openings(tmp_path, delay, phase):
    # Edges take 20 ps from boundary + delay, so every phase from the first one
    # past the edge (8 ps steps) to the end of the bit has the full opening.
    results = figures(make_run(tmp_path / "run", columns(delay=delay)))
    assert value(results, "phase_ui") == pytest.approx(phase, abs=1e-12)
    assert value(results, "ion_ma") == pytest.approx(1.4, rel=1e-9)
    assert value(results, "first_bit_pct") == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("delay, into_bit", [(0.0, 0.98), (0.5 * UI, 0.48)])
def test_rc_response(tmp_path, delay, into_bit):
    # For tau = UI / 4 the opening only grows through the bit, so the last phase
    # (0.98) wins with or without the delay. Without it the centres sit 0.98 UI
    # into each bit, with half a UI of delay only 0.48 UI, and the first bit of a
    # run then misses its settled level by exp(-into_bit UI / tau) of the swing.
    tau = UI / 4
    current = ION * rc_response(tau, delay)
    results = figures(make_run(tmp_path / "run", columns(current, delay)))
    assert value(results, "phase_ui") == pytest.approx(0.98, abs=1e-12)
    assert value(results, "first_bit_pct") == pytest.approx(100 * math.exp(-into_bit * UI / tau), rel=1e-6)
    assert value(results, "ion_ma") == pytest.approx(1.4, rel=1e-9)


def test_first_bit_with_droop(tmp_path):
    # A fast RC (tau = 20 ps) with a sag of 0.1 mA decaying over 2 ns on the
    # ones after zeros, which start at 32 ns. Sampled 0.98 UI into each bit.
    tau, sag, slow = 20e-12, 0.1e-3, 2e-9
    current = ION * rc_response(tau)
    current -= np.where(TIME >= 80 * UI, sag * np.exp(-(TIME - 80 * UI) / slow), 0.0)
    results = figures(make_run(tmp_path / "run", columns(current)))

    first = sag * math.exp(-0.98 * UI / slow)
    last = sag * math.exp(-31.98 * UI / slow)
    assert value(results, "phase_ui") == pytest.approx(0.98, abs=1e-12)
    assert value(results, "first_bit_pct") == pytest.approx(100 * (first - last) / ION, rel=1e-6)
    assert "ones_after_zeros, bit 1 of 32 (pattern bit 80" in results["first_bit_pct"][1]
    assert value(results, "ion_ma") == pytest.approx((ION - last) * 1e3, rel=1e-9)


def test_no_eye_fails(tmp_path):
    levels = np.where(BITS == 1, ION, 0.0)
    levels[run_bits("toggle")] = ION / 2
    results = figures(make_run(tmp_path / "run", columns(stepped(levels))))
    assert "no eye on the toggle section (largest opening 0 uA)" in results["phase_ui"][1]
    for name in ("phase_ui", "ion_ma", "ion_err_pct", "ioff_ua", "first_bit_pct", "gate_swing_v", "gate_drift_mv"):
        assert failed(results, name)
    for name in ("tail_shift_pct", "disabled_margin_mv", "stress_thick_pct", "stress_thin_pct"):
        assert not failed(results, name)


def test_inverted_toggle_reads_as_one_ui_late(tmp_path):
    # An inverted toggle section is the pattern one UI late, so its eye opens at
    # phase 0, where each sample still holds the previous bit's level.
    levels = np.where(BITS == 1, ION, 0.0)
    toggle = run_bits("toggle")
    levels[toggle] = ION - levels[toggle]
    results = figures(make_run(tmp_path / "run", columns(stepped(levels))))
    assert value(results, "phase_ui") == 0.0


def test_short_transient_fails(tmp_path):
    table = {name: wave[TIME <= 50.9e-9] for name, wave in columns().items()}
    results = figures(make_run(tmp_path / "run", table))
    assert "transient ends at 50.9 ns" in results["phase_ui"][1]
    assert failed(results, "ion_ma")


# levels

@pytest.mark.parametrize("ones, again", [(1.5e-3, 1.3e-3), (1.3e-3, 1.5e-3)])
def test_ion_picks_lower_level_and_larger_error(tmp_path, ones, again):
    levels = np.where(BITS == 1, ION, 0.0)
    levels[run_bits("ones")] = ones
    levels[run_bits("ones_after_zeros")] = again
    results = figures(make_run(tmp_path / "run", columns(stepped(levels))))
    assert value(results, "ion_ma") == pytest.approx(1.3, rel=1e-9)
    assert value(results, "ion_err_pct") == pytest.approx((1.5 / 1.35 - 1) * 100, rel=1e-9)


@pytest.mark.parametrize("settled", [5e-6, -5e-6])
def test_ioff_is_the_settled_magnitude(tmp_path, settled):
    # the first zeros still slew through the drain capacitance; only the last zero counts
    levels = np.where(BITS == 1, ION, 0.0)
    levels[48] = 40e-6
    levels[79] = settled
    results = figures(make_run(tmp_path / "run", columns(stepped(levels))))
    assert value(results, "ioff_ua") == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("probed, disabled, ioff", [(6e-6, 6e-6, 6.0), (6e-6, 0.0, 6.0), (0.0, 6e-6, 0.0)])
def test_ioff_shows_a_leak_that_both_slices_carry(tmp_path, probed, disabled, ioff):
    # A leak of the cell (say an output unit with its gate on vddl) flows in the disabled slice
    # too. 6 uA is past the 5 uA row; the replica difference read 0 uA when both carried it.
    table = columns()
    table["i(vdut_out)"] = table["i(vdut_out)"] + probed
    table["i(voff_out)"] = table["i(voff_out)"] + disabled
    folder = make_run(tmp_path / "run", table)
    results = figures(folder)
    assert value(results, "ioff_ua") == pytest.approx(ioff, rel=1e-9, abs=1e-9)
    channel = measure.SliceRun(folder, KIT, TARGETS, VDDH).settled("zeros")
    assert channel * 1e6 == pytest.approx((probed - disabled) * 1e6, abs=1e-9)


def test_ioff_of_a_leaking_cell_on_the_schematic(tmp_path):
    # The slice bench at tt on a netlist whose output unit xmo1 has its gate on vddl, through
    # signoff and this post script: one ngspice run of about a minute. The replica difference
    # read 0.00007 uA here.
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    run = subprocess.run(["signoff", "sim", "tests/cases/leak/ldd_sky130_leak.toml", "slice", "--corner", "tt",
                          "--schematic", "-j", "1", "--out", str(tmp_path / "signoff")],
                         cwd=ROOT, capture_output=True, text=True, env=environment, timeout=900)
    printed = re.search(r"^slice tt: .*\bioff_ua=(\S+?),", run.stdout, flags=re.M)
    assert printed, run.stdout + run.stderr
    assert float(printed[1]) > 100
    assert "row slice_ioff, missed on the schematic" in run.stdout
    assert run.returncode == 1


def test_first_bit_names_run_and_bit(tmp_path):
    # settled 1.40 and 1.38 mA, 1 uA off; worst step is 80 uA on the first one after the zeros
    levels = np.where(BITS == 1, ION, 1e-6)
    levels[16] = 1.45e-3
    levels[48] = 60e-6
    levels[run_bits("ones_after_zeros")] = 1.38e-3
    levels[80] = 1.30e-3
    results = figures(make_run(tmp_path / "run", columns(stepped(levels))))
    assert value(results, "first_bit_pct") == pytest.approx(0.08 / 1.399 * 100, rel=1e-9)
    assert "ones_after_zeros, bit 1 of 32 (pattern bit 80" in results["first_bit_pct"][1]
    assert value(results, "ioff_ua") == pytest.approx(1.0, rel=1e-9)


def test_first_bit_needs_a_swing(tmp_path):
    levels = np.where(BITS == 1, ION, 0.0)
    levels[run_bits("zeros")[-4:]] = 2e-3
    levels[run_bits("toggle")] = np.where(BITS[run_bits("toggle")] == 1, ION, 0.0)
    results = figures(make_run(tmp_path / "run", columns(stepped(levels))))
    assert "not above the off level" in results["first_bit_pct"][1]


# gate

@pytest.mark.parametrize("delay, phase", [(0.0, 0.06), (0.5 * UI, 0.56)])
def test_gate_swing(tmp_path, delay, phase):
    # off step g(48) - 2.0, on step g(79) - 1.9, with g = 2.5 + 0.1 (t - 48.5 UI - delay) / 31 UI.
    # The centres move with the delay, so both cases read the same swing.
    results = figures(make_run(tmp_path / "run", columns(delay=delay)))
    swing = 0.6 + 0.1 * (phase - 0.5 - delay / UI) / 31
    assert swing == pytest.approx(0.6 - 0.1 * 0.44 / 31)
    assert value(results, "gate_swing_v") == pytest.approx(swing, rel=1e-9)
    assert value(results, "gate_err_pct") == pytest.approx((swing / 0.5 - 1) * 100, rel=1e-9)
    assert value(results, "gate_drift_mv") == pytest.approx(100.0, rel=1e-9)
    assert value(results, "gate_over_vddh_mv") == pytest.approx(50.0, rel=1e-9)


def test_gate_over_vddh_can_be_negative(tmp_path):
    results = figures(make_run(tmp_path / "run"), vddh=3.6)
    assert value(results, "gate_over_vddh_mv") == pytest.approx(-250.0, rel=1e-9)
    results = figures(make_run(tmp_path / "run"), vddh=None)
    assert "SIGNOFF_VDDH" in results["gate_over_vddh_mv"][1]


@pytest.mark.parametrize("targets, reason", [
    (None, "no design value"),
    ({"ion_ma": 1.4}, "no design value gate_swing_v"),
    ({"ion_ma": 0.0, "gate_swing_v": float("nan")}, "not a positive number"),
])
def test_design_values_must_be_usable(tmp_path, targets, reason):
    results = figures(make_run(tmp_path / "run"), targets=targets)
    assert reason in results["gate_err_pct"][1]
    assert failed(results, "gate_err_pct")
    assert not failed(results, "gate_swing_v")


# tail, disabled slice

def test_tail_shift(tmp_path):
    # tails are 180 uA at VDDL minimum and 190 uA at nominal
    results = figures(make_run(tmp_path / "run"))
    assert value(results, "tail_shift_pct") == pytest.approx((1 - 180 / 190) * 100, rel=1e-6)


def test_tail_needs_one_row(tmp_path):
    folder = make_run(tmp_path / "run")
    path = folder / "slice_tail_nom.txt"
    path.write_text(path.read_text() + " 1.8 1.5e-3 1.4e-3\n")
    assert "one operating point row" in figures(folder)["tail_shift_pct"][1]


@pytest.mark.parametrize("first, second", [(2.85, 2.95), (2.95, 2.85)])
def test_disabled_margin_takes_the_lowest_gate(tmp_path, first, second):
    # turn-off point 3.3 - 0.9 = 2.4 V, lowest gate 2.85 V
    table = columns()
    table["v(xoff.g)"][3000] = first
    table["v(xoff.g)"][7000] = second
    results = figures(make_run(tmp_path / "run", table))
    assert value(results, "disabled_margin_mv") == pytest.approx(450.0, rel=1e-9)
    assert value(results, "disabled_gate_mv") == pytest.approx(100.0, rel=1e-6)


def test_disabled_margin_of_a_kicked_gate_is_negative(tmp_path):
    # a kick of 0.8 V from 2.9 V lands 0.3 V past the turn-off point towards on
    table = columns()
    table["v(xoff.g)"][4000:4050] = 2.1
    results = figures(make_run(tmp_path / "run", table))
    assert value(results, "disabled_margin_mv") == pytest.approx(-300.0, rel=1e-9)


def test_disabled_margin_needs_vth_and_vddh(tmp_path):
    results = figures(make_run(tmp_path / "run"), targets={"ion_ma": 1.35, "gate_swing_v": 0.5})
    assert "no design value vth_v" in results["disabled_margin_mv"][1]
    results = figures(make_run(tmp_path / "run"), vddh=None)
    assert "SIGNOFF_VDDH" in results["disabled_margin_mv"][1]


def test_displacement_of_the_drain_capacitance_is_taken_off(tmp_path):
    # both slices carry 80 uA of displacement decaying after every edge; the
    # difference is the probed slice's own current, so the first zero reads clean
    slew = np.zeros_like(TIME)
    for index in range(1, len(BITS)):
        if BITS[index] != BITS[index - 1]:
            start = index * UI
            sign = 1.0 if BITS[index] else -1.0
            since = np.clip(TIME - start, 0.0, None)
            slew += np.where(TIME >= start, sign * 80e-6 * np.exp(-since / (0.15 * UI)), 0.0)
    table = columns()
    table["i(vdut_out)"] = table["i(vdut_out)"] + slew
    table["i(voff_out)"] = slew
    results = figures(make_run(tmp_path / "run", table))
    assert value(results, "first_bit_pct") == pytest.approx(0.0, abs=1e-9)
    assert value(results, "ioff_ua") == pytest.approx(0.0, abs=1e-9)
    # without the replica the first zero would read the slewing current
    alone = columns()
    alone["i(vdut_out)"] = alone["i(vdut_out)"] + slew
    results = figures(make_run(tmp_path / "alone", alone))
    assert value(results, "first_bit_pct") == pytest.approx(80e-6 * math.exp(-0.06 / 0.15) / ION * 100, rel=1e-6)


# stress through the run folder

def test_stress_of_the_case_netlist(tmp_path):
    # thick: X5 (MIM) has the 3.35 V gate spike at 40 ns over kb at 0 V, 67 % of 5 V.
    # thin: X4 sees 1.8 V from t = 0, 92.3 % of 1.95 V.
    results = figures(make_run(tmp_path / "run"))
    assert value(results, "stress_thick_pct") == pytest.approx(3.35 / 5.0 * 100, rel=1e-9)
    assert results["stress_thick_pct"][1] == "stress_thick_pct is set by x5 V_CAP 3.35 V at 40 ns, rated 5 V"
    assert value(results, "stress_thin_pct") == pytest.approx(1.8 / 1.95 * 100, rel=1e-9)
    assert "x4 V_DS -1.8 V at 0 ns" in results["stress_thin_pct"][1]


def test_stress_net_without_waveform_fails(tmp_path):
    folder = make_run(tmp_path / "run")
    text = (folder / "cells.spice").read_text()
    text = text.replace(".ends", "X6 a_12_n40# en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends")
    (folder / "cells.spice").write_text(text)
    results = figures(folder)
    assert "v(xdut.a_12_n40#)" in results["stress_thin_pct"][1]
    assert failed(results, "stress_thin_pct")
    assert not failed(results, "stress_thick_pct")


# unusable inputs

def test_missing_file_fails(tmp_path):
    folder = make_run(tmp_path / "run")
    (folder / "slice_tail_min.txt").unlink()
    (folder / "cells.spice").unlink()
    results = figures(folder)
    assert "can't read" in results["tail_shift_pct"][1]
    assert failed(results, "stress_thick_pct") and failed(results, "stress_thin_pct")
    assert not failed(results, "ion_ma")


def test_missing_column_fails(tmp_path):
    table = columns()
    del table["i(voff_out)"]
    results = figures(make_run(tmp_path / "run", table))
    for name in ("phase_ui", "ion_ma", "ioff_ua", "first_bit_pct", "gate_swing_v"):
        assert results[name][1] == "slice_tran.txt has no column i(voff_out)", name
    assert not failed(results, "stress_thick_pct") and not failed(results, "disabled_margin_mv")

    table = columns()
    del table["v(xdut.g)"]
    results = figures(make_run(tmp_path / "gate", table))
    for name in ("gate_swing_v", "gate_err_pct", "gate_drift_mv", "gate_over_vddh_mv", "stress_thick_pct"):
        assert "v(xdut.g)" in results[name][1]
    assert not failed(results, "ion_ma") and not failed(results, "disabled_margin_mv")


@pytest.mark.parametrize("bad", ["1.2.3e-3", "nan"])
def test_garbled_number_fails(tmp_path, bad):
    folder = make_run(tmp_path / "run")
    lines = (folder / "slice_tran.txt").read_text().splitlines()
    fields = lines[5000].split()
    fields[2] = bad
    lines[5000] = " ".join(fields)
    (folder / "slice_tran.txt").write_text("\n".join(lines) + "\n")
    results = figures(folder)
    for name in FIGURES:
        if name != "tail_shift_pct":
            assert failed(results, name), name
            assert "slice_tran.txt:5001" in results[name][1]
    assert not failed(results, "tail_shift_pct")


def test_short_row_and_empty_file_fail(tmp_path):
    folder = make_run(tmp_path / "run")
    with open(folder / "slice_tran.txt", "a") as handle:
        handle.write(" 5.2e-8 1e-3\n")
    assert "2 fields under a header of 14" in figures(folder)["ion_ma"][1]
    (folder / "slice_tail_nom.txt").write_text("")
    assert "empty" in figures(folder)["tail_shift_pct"][1]


def test_time_must_run_forward(tmp_path):
    table = columns()
    table["time"] = table["time"].copy()
    table["time"][[3000, 3001]] = table["time"][[3001, 3000]]
    assert "time runs backwards" in figures(make_run(tmp_path / "run", table))["disabled_margin_mv"][1]


def test_first_column_must_be_time(tmp_path):
    table = {"t": TIME, **{name: wave for name, wave in columns().items() if name != "time"}}
    assert "first column is t, expected time" in figures(make_run(tmp_path / "run", table))["ion_ma"][1]


def test_unknown_kit_fails():
    with pytest.raises(measure.WealError, match="unknown kit 'nokit'"):
        measure.load_kit("nokit")


# command line

def run_main(monkeypatch, capsys, folder, targets=TARGETS, vddh="3.3", **changes):
    # what signoff sets for a post script at tt, found by printing the environment from one
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_VDDH": vddh, "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}
    for name, text in (environment | changes).items():
        monkeypatch.setenv(name, text)
    code = measure.main(["slice", "--kit", "sky130"], targets=targets)
    out, err = capsys.readouterr()
    printed = dict(re.findall(r"^(\w+) = (\S+)$", out, flags=re.M))
    return code, printed, out, err


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    code, printed, out, err = run_main(monkeypatch, capsys, make_run(tmp_path / "run"))
    assert code == 0, err
    assert list(printed) == FIGURES
    assert float(printed["phase_ui"]) == pytest.approx(0.06)
    assert float(printed["tail_shift_pct"]) == pytest.approx((1 - 180 / 190) * 100, rel=1e-5)
    assert "stress_thick_pct is set by x5" in out
    assert "first_bit_pct is set by" in out
    assert err == ""


def test_main_asks_weal_predict(tmp_path, monkeypatch, capsys):
    asked = []
    monkeypatch.setattr(measure, "load_targets", lambda kit, corner: asked.append((kit, corner)) or TARGETS)
    code, printed, out, err = run_main(monkeypatch, capsys, make_run(tmp_path / "run"), targets=None)
    assert code == 0, err
    assert asked == [("sky130", Corner("tt", "tt", 1.8, 27.0, "typ", "typ", 3.3))]
    assert "gate_err_pct" in printed
    assert "predictions at tt, 27 C, VDDL 1.8 V, VDDH 3.3 V\n" in out


def test_main_predicts_for_the_conditions_not_the_name(tmp_path, monkeypatch, capsys):
    # a row's at = {vdd = 1.62, vddh = 3.0} keeps SIGNOFF_CORNER at tt
    asked = []
    monkeypatch.setattr(measure, "load_targets", lambda kit, corner: asked.append(corner) or TARGETS)
    code, _, _, err = run_main(monkeypatch, capsys, make_run(tmp_path / "run"), targets=None, vddh="3.0", SIGNOFF_VDD="1.62")
    assert code == 0, err
    assert asked == [Corner("tt", "tt", 1.62, 27.0, "typ", "typ", 3.0)]


@pytest.mark.parametrize("variable, text, reason", [
    ("SIGNOFF_PROCESS", "noprocess", "kit sky130 has no process 'noprocess'"),
    ("SIGNOFF_CAP", "", "SIGNOFF_CAP is not set"),
    ("SIGNOFF_TEMP", "hot", "temp 'hot' is not a number"),
])
def test_main_with_an_unusable_corner_fails_the_predicted_figures(tmp_path, monkeypatch, capsys, variable, text, reason):
    code, printed, _, err = run_main(monkeypatch, capsys, make_run(tmp_path / "run"), targets=None, **{variable: text})
    assert code == 1
    assert set(FIGURES) - set(printed) == {"ion_err_pct", "gate_err_pct", "disabled_margin_mv"}
    assert reason in err


def test_main_without_predictor_fails_after_printing(tmp_path, monkeypatch, capsys):
    def missing(kit, corner):
        raise ModuleNotFoundError("No module named 'weal.predict'")

    monkeypatch.setattr(measure, "load_targets", missing)
    code, printed, _, err = run_main(monkeypatch, capsys, make_run(tmp_path / "run"), targets=None)
    assert code == 1
    assert set(FIGURES) - set(printed) == {"ion_err_pct", "gate_err_pct", "disabled_margin_mv"}
    assert len(err.strip().splitlines()) == 1
    assert "weal.predict" in err


def test_main_extracted_net_without_waveform(tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path / "run")
    text = (folder / "cells.spice").read_text()
    (folder / "cells.spice").write_text(text.replace("X3 vddh db cs", "X3 vddh db a_40_n12#"))
    code, printed, _, err = run_main(monkeypatch, capsys, folder)
    assert code == 1
    assert "stress_thick_pct" not in printed and "stress_thin_pct" in printed
    assert "a_40_n12#" in err


def test_main_crash_fails_after_printing(tmp_path, monkeypatch, capsys):
    def broken(self):
        raise ZeroDivisionError("float division by zero")

    monkeypatch.setattr(measure.SliceRun, "disabled_margin_mv", broken)
    code, printed, _, err = run_main(monkeypatch, capsys, make_run(tmp_path / "run"))
    assert code == 1
    assert list(printed) == FIGURES[:FIGURES.index("disabled_margin_mv")]
    assert err.strip() == "weal.measure: not computed: crashed with ZeroDivisionError: float division by zero"


@pytest.mark.parametrize("environment, reason", [
    ({}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_DIR": "/nonexistent"}, "unknown kit 'nokit'"),
])
def test_command_line_refuses(environment, reason):
    kit = "nokit" if "SIGNOFF_DIR" in environment else "sky130"
    run = subprocess.run(
        [sys.executable, "-m", "weal.measure", "slice", "--kit", kit],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
        env={"PATH": "/usr/bin:/bin", **environment},
    )
    assert run.returncode != 0
    assert run.stdout == ""
    assert reason in run.stderr
    assert len(run.stderr.strip().splitlines()) == 1


# just past each row of the slice in signoff/ldd_sky130.toml

def slice_rows():
    import tomllib

    table = tomllib.loads((ROOT / "signoff" / "ldd_sky130.toml").read_text())
    return {row["figure"].split(".", 1)[1]: row for row in table["spec"] if row.get("cell") == "ldd_lfd_slice"}


def past(row):
    """A value 1 % of the limit past it, on the failing side."""
    if "min" in row:
        return row["min"] - 0.01 * abs(row["min"])
    return row["max"] + 0.01 * abs(row["max"])


def test_every_slice_row_has_a_case_past_its_limit():
    assert set(slice_rows()) == {"ion_ma", "ion_err_pct", "ioff_ua", "first_bit_pct", "gate_err_pct", "tail_shift_pct",
                                 "disabled_margin_mv", "stress_thick_pct"}


def run_past(tmp_path, name):
    row = slice_rows()[name]
    target = past(row)
    levels = np.where(BITS == 1, ION, 0.0)
    table = None
    targets = dict(TARGETS)
    folder = tmp_path / name
    if name == "ion_ma":
        levels[BITS == 1] = target * 1e-3
    elif name == "ion_err_pct":
        levels[BITS == 1] = TARGETS["ion_ma"] * 1e-3 * (1 + target / 100)
    elif name == "ioff_ua":
        levels[run_bits("zeros")[-1]] = target * 1e-6
    elif name == "first_bit_pct":
        levels[run_bits("ones_after_zeros")[0]] = ION * (1 + target / 100)
    if name == "gate_err_pct":
        swing = value(figures(make_run(tmp_path / "probe")), "gate_swing_v")
        targets["gate_swing_v"] = swing / (1 + target / 100)
    if name == "disabled_margin_mv":
        table = columns()
        table["v(xoff.g)"][5000] = VDDH - TARGETS["vth_v"] + target / 1e3
    if name == "stress_thick_pct":
        table = columns()
        # the MIM X5 from g to kb; kb is 0 V at 40 ns, where the spike sits
        table["v(xdut.g)"][10000] = 5.0 * target / 100
    make_run(folder, table if table is not None else columns(stepped(levels)))
    if name == "tail_shift_pct":
        write_op(folder / "slice_tail_min.txt", 1.40e-3 + 0.18e-3 * (1 + target / 100), 1.40e-3)
        write_op(folder / "slice_tail_nom.txt", 1.40e-3 + 0.18e-3, 1.40e-3)
    return value(figures(folder, targets=targets), name), row


@pytest.mark.parametrize("name", ["ion_ma", "ion_err_pct", "ioff_ua", "first_bit_pct", "gate_err_pct",
                                  "tail_shift_pct", "disabled_margin_mv", "stress_thick_pct"])
def test_case_just_past_each_row_limit_reads_past_it(tmp_path, name):
    measured, row = run_past(tmp_path, name)
    assert measured == pytest.approx(past(row), rel=1e-6)
    if "min" in row:
        assert measured < row["min"]
    else:
        assert measured > row["max"]
