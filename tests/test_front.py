import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from weal import bench, front, measure

ROOT = Path(__file__).resolve().parent.parent
KIT = measure.load_kit("sky130")
UI = 0.4e-9
IMOD = 10e-3
LOW = 4e-3

CODES = ["p2_b0_ratio", "p2_b1_ratio", "p2_b2_ratio", "s_b0_ratio", "s_b1_ratio", "s_b2_ratio",
         "tap1_ps", "tap2_ps", "tap3_ps", "tap_step_ps"]

# the codes rows of the configuration, by figure
CODE_LIMITS = {row["figure"].split(".", 1)[1]: (row.get("min"), row.get("max"))
               for row in tomllib.loads((ROOT / "signoff" / "ldd_sky130.toml").read_text())["spec"]
               if row["figure"].startswith("codes.")}

TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
      "SIGNOFF_VDDH": "3.3", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}


def design_prediction(corner, key):
    return tomllib.loads((ROOT / "designs" / "sky130.toml").read_text())["hfd"]["prediction"][corner][key]


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, fmt="%.12e", header=" ".join(names), comments=" ")


def corner(**changes):
    return front.signoff_corner(TT | changes)


def value(results, name):
    number, note = results[name]
    assert number is not None, f"{name} not computed: {note}"
    return number


def failed(results, name):
    return results[name][0] is None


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
        ("codes", make_codes(tmp_path / "codes"), "codes_tran.txt", CODES if defect != "short run" else CODES[6:]),
    )
    for bench_name, folder, file_name, names in cases:
        spoil(folder, file_name, defect)
        code, printed, _, err = run_main(monkeypatch, capsys, bench_name, folder)
        assert code == 1, (bench_name, err)
        assert not set(printed) & set(names), (bench_name, printed)
        assert all(f"{name} (" in err for name in names), (bench_name, err)


@pytest.mark.parametrize("bench_name", ["codes"])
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
    for bench_name, names in (("codes", CODES),):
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


def codes_wave(p2_units=(1, 2, 4), s_units=(1, 2, 4), taps=(0, 1, 2, 3), delay=DELAY):
    """Junction current of the codes bench: a flat step of the reference for every segment, and
    a trapezoid kick per enabled unit, the S group's later by S_DELAY plus PAIR per tap."""
    junction = stepped_codes(delay)
    for first, segment in bench.code_segments():
        edge = (first + segment.rise) * UI + delay
        p2 = sum(units for bit, units in enumerate(p2_units) if segment.p2 >> bit & 1)
        s = sum(units for bit, units in enumerate(s_units) if segment.s >> bit & 1)
        if p2:
            junction += trapezoid(edge, p2 * KICK)
        if s:
            junction += trapezoid(edge + S_DELAY + taps[segment.sdly] * PAIR, s * KICK)
    return junction


def stepped_codes(delay=DELAY):
    levels = np.where(np.array(CODE_BITS) == 1, LOW + IMOD, LOW)
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        start = index * UI + delay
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


@pytest.mark.parametrize("delay", [DELAY, 1.3 * UI])
def test_codes_of_a_healthy_driver(tmp_path, delay):
    # the second driver answers 1.3 UI after the data edge, as the input buffer's delay can make
    # it, and its kicks still fall in the eight UI of each segment's ones
    results = code_figures(make_codes(tmp_path / "codes", codes_wave(delay=delay)))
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
