import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from weal import ac, design, measure, netlist
from weal import kit as kits
from weal.errors import WealError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ac"
DESIGN = ROOT / "designs" / "sky130.toml"
KIT = measure.load_kit("sky130")
FIGURES = ["cutoff_ghz", "cutoff_err_pct"]
FREQUENCY = np.logspace(6, 11, 101)

TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
      "SIGNOFF_VDDH": "3.3", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}


def predicted(corner):
    return tomllib.loads(DESIGN.read_text())["hfd"]["prediction"][corner]["cutoff_ghz"]


def tt():
    return kits.from_environment(kits.load("sky130"), TT)


# run folders

def write_ac(folder, gain, frequency=FREQUENCY, drop=None, scale=2.0):
    """gain is i_junction / i_injected; the injection is scale amperes, phase 30 degrees."""
    folder.mkdir(exist_ok=True)
    injected = scale * np.exp(1j * math.pi / 6) * np.ones_like(frequency)
    junction = gain * injected
    table = {"frequency": frequency,
             "real(i(v.xload.vlight))": junction.real, "imag(i(v.xload.vlight))": junction.imag,
             "real(i(vinj))": injected.real, "imag(i(vinj))": injected.imag}
    if drop:
        del table[drop]
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(folder / ac.FILE, rows, fmt="%.12e", header=" ".join(names), comments=" ")
    return folder


def low_pass(cutoff, frequency=FREQUENCY):
    return 1 / (1 + 1j * frequency / cutoff)


def figures(folder, where=None):
    run = ac.AcRun(folder, KIT, tt() if where is None else where)
    return {name: (value, note) for name, value, note, _ in ac.evaluate(ac.ac_figures(run))}


def value(results, name):
    number, note = results[name]
    assert number is not None, f"{name} not computed: {note}"
    return number


def failed(results, name):
    return results[name][0] is None


# cutoff

@pytest.mark.parametrize("resistance, capacitance", [(50.0, 5e-12), (25.0, 5e-12)])
def test_cutoff_of_a_first_order_low_pass(tmp_path, resistance, capacitance):
    cutoff = 1 / (2 * math.pi * resistance * capacitance)
    results = figures(write_ac(tmp_path / "ac", 0.9 * low_pass(cutoff)))
    assert value(results, "cutoff_ghz") == pytest.approx(cutoff / 1e9, rel=2e-3)
    measured = value(results, "cutoff_ghz")
    assert value(results, "cutoff_err_pct") == pytest.approx(abs(measured / predicted("tt") - 1) * 100, rel=1e-6)
    # within 0.2 % of the exact pole, the error is within 0.25 points of the exact pole's error
    assert value(results, "cutoff_err_pct") == pytest.approx(abs(cutoff / 1e9 / predicted("tt") - 1) * 100, abs=0.25)


def test_cutoff_is_the_first_crossing(tmp_path):
    # a notch between 0.2 and 0.3 GHz dips under -3 dB before the pole at 2 GHz
    gain = low_pass(2e9) * np.where((FREQUENCY > 2e8) & (FREQUENCY < 3e8), 0.5, 1.0)
    results = figures(write_ac(tmp_path / "ac", gain))
    assert 0.1995 < value(results, "cutoff_ghz") < 0.2239
    # peaking above the low-frequency value comes before the crossing and does not count
    peaked = 1 / (1 - (FREQUENCY / 1e9) ** 2 + 1j * FREQUENCY / 1e9 * 0.5)
    results = figures(write_ac(tmp_path / "peak", peaked))
    # |H|^2 = 1 / ((1 - x^2)^2 + x^2 / 4) = 1 / 2 at x^2 = (1.75 + sqrt(1.75^2 + 4)) / 2
    exact = math.sqrt((1.75 + math.sqrt(1.75 ** 2 + 4)) / 2)
    assert value(results, "cutoff_ghz") == pytest.approx(exact, rel=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_cutoff_error_just_past_its_limit(tmp_path, sign):
    cutoff = predicted("tt") * (1 + sign * 0.2525) * 1e9
    frequency = np.logspace(6, 11, 2001)
    results = figures(write_ac(tmp_path / "ac", low_pass(cutoff, frequency), frequency=frequency))
    assert value(results, "cutoff_err_pct") == pytest.approx(25.25, rel=1e-3)
    assert value(results, "cutoff_err_pct") > 25
    assert ("above" if sign > 0 else "below") in results["cutoff_err_pct"][1]


def test_cutoff_error_at_another_corner(tmp_path):
    # the same cutoff is held against ff_cold's own prediction
    where = kits.corner(kits.load("sky130"), "ff_cold")
    results = figures(write_ac(tmp_path / "ac", low_pass(0.5e9)), where)
    measured = value(results, "cutoff_ghz")
    assert value(results, "cutoff_err_pct") == pytest.approx(abs(measured / predicted("ff_cold") - 1) * 100, rel=1e-6)


# unusable runs

@pytest.mark.parametrize("vector", ac.VECTORS)
def test_missing_vector_fails(tmp_path, vector):
    results = figures(write_ac(tmp_path / "ac", low_pass(1e9), drop=vector))
    assert results["cutoff_ghz"][1] == f"ac.txt has no column {vector}"
    assert failed(results, "cutoff_err_pct")


def test_cutoff_needs_a_usable_sweep(tmp_path):
    results = figures(write_ac(tmp_path / "flat", low_pass(1e12)))
    assert "stays within 3 dB" in results["cutoff_ghz"][1]
    late = np.logspace(8.5, 11, 51)
    results = figures(write_ac(tmp_path / "late", low_pass(1e9, late), frequency=late))
    assert "less than a decade below" in results["cutoff_ghz"][1]
    results = figures(write_ac(tmp_path / "zero", low_pass(1e9), scale=0.0))
    assert "the injected current i(vinj) is zero at 0.001 GHz" in results["cutoff_ghz"][1]
    results = figures(write_ac(tmp_path / "dark", 0 * low_pass(1e9)))
    assert "no junction current at 0.001 GHz" in results["cutoff_ghz"][1]
    backwards = FREQUENCY[::-1]
    results = figures(write_ac(tmp_path / "backwards", low_pass(1e9, backwards), frequency=backwards))
    assert "frequencies must be positive and rise" in results["cutoff_ghz"][1]


def test_garbled_or_missing_file_fails(tmp_path):
    folder = write_ac(tmp_path / "garbled", low_pass(1e9))
    lines = (folder / "ac.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (folder / "ac.txt").write_text("\n".join(lines) + "\n")
    results = figures(folder)
    assert "ac.txt:41" in results["cutoff_ghz"][1]
    assert failed(results, "cutoff_err_pct")
    (folder / "ac.txt").unlink()
    assert "can't read" in figures(folder)["cutoff_ghz"][1]


# command line

def run_main(monkeypatch, capsys, folder, **changes):
    for name, text in (TT | {"SIGNOFF_DIR": str(folder)} | changes).items():
        if text is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, text)
    code = measure.main(["ac", "--kit", "sky130"])
    out, err = capsys.readouterr()
    return code, dict(re.findall(r"^(\w+) = (\S+)$", out, flags=re.M)), err


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    code, printed, err = run_main(monkeypatch, capsys, write_ac(tmp_path / "ac", low_pass(0.6e9)))
    assert code == 0, err
    assert list(printed) == FIGURES
    assert float(printed["cutoff_ghz"]) == pytest.approx(0.6, rel=2e-3)
    assert err == ""


def test_cutoff_error_needs_a_prediction(tmp_path, monkeypatch, capsys):
    # a run whose corner is not described has a cutoff but no prediction to hold it against
    folder = write_ac(tmp_path / "ac", low_pass(0.6e9))
    code, printed, err = run_main(monkeypatch, capsys, folder, SIGNOFF_PROCESS=None)
    assert code == 1
    assert list(printed) == ["cutoff_ghz"]
    assert "cutoff_err_pct (SIGNOFF_PROCESS is not set)" in err
    code, printed, err = run_main(monkeypatch, capsys, folder, SIGNOFF_PROCESS="nokit")
    assert code == 1
    assert list(printed) == ["cutoff_ghz"]
    assert "cutoff_err_pct (" in err and "nokit" in err


@pytest.mark.parametrize("environment, kit, reason", [
    ({}, "sky130", "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_DIR": "."}, "nokit", "unknown kit 'nokit'"),
])
def test_command_line_refuses(environment, kit, reason):
    run = subprocess.run([sys.executable, "-m", "weal.measure", "ac", "--kit", kit], cwd=ROOT, capture_output=True,
                         text=True, timeout=60, env={"PATH": "/usr/bin:/bin", **environment})
    assert run.returncode != 0
    assert run.stdout == ""
    assert reason in run.stderr


def test_command_line_fails_an_empty_run_folder(tmp_path):
    run = subprocess.run([sys.executable, "-m", "weal.measure", "ac", "--kit", "sky130"], cwd=ROOT,
                         capture_output=True, text=True, timeout=60,
                         env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), **TT})
    assert run.returncode == 1
    assert run.stdout == ""
    assert "cutoff_ghz (can't read" in run.stderr and "cutoff_err_pct (can't read" in run.stderr


# the committed bench on a stand-in, run with ngspice

def test_bench_on_a_single_pole(tmp_path):
    # The stand-in sources 1 mA a bias code and, with the data high, 1 mA a mod code, so mod 7 and
    # bias 4 with the data high give 11 mA, and the VCSEL's junction reads r_d = n V_T / I =
    # 2 x 25.865 mV / 11 mA = 4.703 Ohm. Out carries the stand-in's 20 pF and the pad's 0.1 pF, which
    # drive R_s + r_d = 54.70 Ohm: f_c = 1 / (2 pi x 54.70 Ohm x 20.1 pF) = 144.8 MHz. L_bond raises it
    # by about L / (R^2 C) = 0.8 % and C_j lowers it by under 0.1 %. With the data low r_d would be
    # 12.9 Ohm at 4 mA and f_c 125.8 MHz, and with the bias bits reversed (8 mA) 140.2 MHz.
    folder = tmp_path / "run"
    folder.mkdir()
    title, body = (ROOT / "benches" / "sky130" / "ac.spice").read_text().split("\n", 1)
    body = body.replace(".include benches/vcsel.spice", f".include {ROOT / 'benches' / 'vcsel.spice'}")
    (folder / "stand_in.spice").write_text((CASES / "single_pole.spice").read_text())
    (folder / "run.sp").write_text(f"{title}\n.param vdd=1.8 vddh=3.3\n.include stand_in.spice\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    resistance = 50 + 2 * thermal / 11e-3
    cutoff = 1 / (2 * math.pi * resistance * 20.1e-12)
    assert cutoff == pytest.approx(144.8e6, rel=1e-3)
    results = figures(folder)
    assert value(results, "cutoff_ghz") * 1e9 == pytest.approx(cutoff, rel=0.015)
    assert value(results, "cutoff_err_pct") == pytest.approx((1 - value(results, "cutoff_ghz") / predicted("tt")) * 100,
                                                            rel=1e-6)


# the deck

def test_committed_bench_is_the_rendered_one():
    assert netlist.render_ac_bench("sky130", DESIGN) == (ROOT / "benches" / "sky130" / "ac.spice").read_text()


def test_bench_holds_the_data_high_at_mod_7_and_bias_4():
    text = (ROOT / "benches" / "sky130" / "ac.spice").read_text()
    # din, mod 7, bias 4, the HFD at p1 7 and everything else of it off
    assert re.search(r"^xdrv vddl vddl vddl vddl 0 0 vddl vddl vddl vddl 0 0 0 0 0 0 0 0 "
                     r"iref out vddl vddh 0 ldd_sky130$", text, re.M)
    assert re.search(r"^iiref vddh iref 50u$", text, re.M)
    assert re.search(r"^iinj 0 inj dc 0 ac 1$", text, re.M) and re.search(r"^vinj inj out 0$", text, re.M)
    assert re.search(r"^wrdata ac\.txt " + re.escape(" ".join(ac.VECTORS)) + "$", text, re.M)


@pytest.mark.parametrize("table", ["lfd", "hfd"])
def test_design_without_a_table_fails(monkeypatch, table):
    point = design.load(DESIGN)
    del point[table]
    monkeypatch.setattr(design, "load", lambda path: point)
    with pytest.raises(WealError, match=f"no \\[{table}\\] table"):
        netlist.render_ac_bench("sky130", DESIGN)


def test_unknown_kit_fails():
    with pytest.raises(WealError, match="unknown kit 'nokit'"):
        netlist.render_ac_bench("nokit", DESIGN)
