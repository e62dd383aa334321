import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from weal import dc, design, netlist
from weal.errors import WealError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dc"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402  (the case generator beside its cases)
DESIGN = ROOT / "designs" / "sky130.toml"
FIGURES = ["ibias_ma", "imod_ma", "bias_step_min_ma", "bias_step_max_ma", "mod_step_min_ratio",
           "mod_step_max_ratio"]
VDDL = 1.8

# steps of the sound case, in mA for bias 0 to 7 (mod 7, data low) and in slices for mod 0 to 7
# (bias 4, data high), least and greatest apart
BIAS_STEPS = [1.0, 1.1, 0.9, 1.0, 1.2, 0.8, 1.0]
MOD_STEPS = [1.0, 1.1, 0.9, 1.0, 0.8, 1.2, 1.0]
SLICE_MA = 1.5


# run folders

def sound_run(tmp_path):
    """A fresh copy of the sound run from the case generator, with the garbled sweep beside it."""
    return make_cases.write(tmp_path / "cases") / "sound"


def sample_run(tmp_path):
    """A fresh copy of the mismatch sample: the sound run's two points at mod 7 alone."""
    return make_cases.write(tmp_path / "cases") / "sample"


def write_sweep(folder, sweep, currents):
    """Rewrites the load current of each point, {(code, data): amps}, keeping the pin voltages."""
    path = folder / dc.FILES[sweep]
    lines = path.read_text().splitlines()
    for index in range(1, len(lines)):
        fields = lines[index].split()
        data = int(float(fields[2]) > VDDL / 2)
        pins = [int(float(field) > VDDL / 2) for field in fields[5:11]]
        mod = pins[0] + 2 * pins[1] + 4 * pins[2]
        bias = pins[3] + 2 * pins[4] + 4 * pins[5]
        code = bias if sweep == "bias" else mod
        if (code, data) in currents:
            fields[-1] = f"{currents[code, data]:.8e}"
        lines[index] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def levels(steps, unit):
    currents = [0.0]
    for step in steps:
        currents.append(currents[-1] + step * unit)
    return currents


def set_bias_steps(folder, steps):
    write_sweep(folder, "bias", {(code, 0): current for code, current in enumerate(levels(steps, 1e-3))})


def set_mod_steps(folder, steps):
    write_sweep(folder, "mod", {(code, 1): 4e-3 + current for code, current in enumerate(levels(steps, SLICE_MA * 1e-3))})
    write_sweep(folder, "mod", {(code, 0): 4e-3 for code in range(8)})


def figures(folder):
    return {name: (value, note) for name, value, note, _ in dc.evaluate(dc.dc_figures(dc.DcRun(folder)))}


def value(results, name):
    number, note = results[name]
    assert number is not None, f"{name} not computed: {note}"
    return number


def failed(results, name):
    return results[name][0] is None


def swapped_weights(first, second):
    """Units of each code 0 to 7 when the bits first and second trade places."""
    weights = [1, 2, 4]
    weights[first], weights[second] = weights[second], weights[first]
    return [sum(weights[bit] for bit in range(3) if code >> bit & 1) for code in range(8)]


def steps_of(units):
    return [units[code] - units[code - 1] for code in range(1, 8)]


# the sound case

def test_sound_case(tmp_path):
    results = figures(sound_run(tmp_path))
    assert value(results, "ibias_ma") == pytest.approx(4.0, rel=1e-9)
    assert results["ibias_ma"][1] == "ibias_ma and imod_ma at bias 4, mod 7"
    assert value(results, "imod_ma") == pytest.approx(10.5, rel=1e-9)
    assert value(results, "bias_step_min_ma") == pytest.approx(0.8, rel=1e-6)
    assert results["bias_step_min_ma"][1] == "bias_step_min_ma is set by bias 5 to 6"
    assert value(results, "bias_step_max_ma") == pytest.approx(1.2, rel=1e-6)
    assert results["bias_step_max_ma"][1] == "bias_step_max_ma is set by bias 4 to 5"
    assert value(results, "mod_step_min_ratio") == pytest.approx(0.8, rel=1e-6)
    assert results["mod_step_min_ratio"][1] == "mod_step_min_ratio is set by mod 4 to 5"
    assert value(results, "mod_step_max_ratio") == pytest.approx(1.2, rel=1e-6)
    assert results["mod_step_max_ratio"][1] == "mod_step_max_ratio is set by mod 5 to 6"


# least and greatest steps

@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_bias_steps_in_both_orders(tmp_path, order):
    steps = BIAS_STEPS if order == "as written" else BIAS_STEPS[::-1]
    folder = sound_run(tmp_path)
    set_bias_steps(folder, steps)
    results = figures(folder)
    assert value(results, "bias_step_min_ma") == pytest.approx(0.8, rel=1e-6)
    assert value(results, "bias_step_max_ma") == pytest.approx(1.2, rel=1e-6)
    least, greatest = steps.index(0.8) + 1, steps.index(1.2) + 1
    assert results["bias_step_min_ma"][1] == f"bias_step_min_ma is set by bias {least - 1} to {least}"
    assert results["bias_step_max_ma"][1] == f"bias_step_max_ma is set by bias {greatest - 1} to {greatest}"


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_mod_steps_in_both_orders(tmp_path, order):
    steps = MOD_STEPS if order == "as written" else MOD_STEPS[::-1]
    folder = sound_run(tmp_path)
    set_mod_steps(folder, steps)
    results = figures(folder)
    assert value(results, "imod_ma") == pytest.approx(7 * SLICE_MA, rel=1e-9)
    assert value(results, "mod_step_min_ratio") == pytest.approx(0.8, rel=1e-6)
    assert value(results, "mod_step_max_ratio") == pytest.approx(1.2, rel=1e-6)
    least, greatest = steps.index(0.8) + 1, steps.index(1.2) + 1
    assert results["mod_step_min_ratio"][1] == f"mod_step_min_ratio is set by mod {least - 1} to {least}"
    assert results["mod_step_max_ratio"][1] == f"mod_step_max_ratio is set by mod {greatest - 1} to {greatest}"


def test_swapped_bits_step_back_by_one(tmp_path):
    # bits 0 and 1 traded: codes read 0, 2, 1, 3, 4, 6, 5, 7 units
    folder = sound_run(tmp_path)
    steps = steps_of(swapped_weights(0, 1))
    set_bias_steps(folder, steps)
    set_mod_steps(folder, steps)
    results = figures(folder)
    assert value(results, "bias_step_min_ma") == pytest.approx(-1.0, rel=1e-6)
    assert value(results, "bias_step_max_ma") == pytest.approx(2.0, rel=1e-6)
    assert value(results, "mod_step_min_ratio") == pytest.approx(-1.0, rel=1e-6)
    assert value(results, "mod_step_max_ratio") == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("bit, least, greatest", [(0, 0.0, 2.0), (1, -1.0, 3.0), (2, -3.0, 1.0)])
def test_dead_bit(tmp_path, bit, least, greatest):
    units = [sum(1 << index for index in range(3) if code >> index & 1 and index != bit) for code in range(8)]
    folder = sound_run(tmp_path)
    set_bias_steps(folder, steps_of(units))
    results = figures(folder)
    assert value(results, "bias_step_min_ma") == pytest.approx(least, abs=1e-9)
    assert value(results, "bias_step_max_ma") == pytest.approx(greatest, rel=1e-6)

    # imod at mod 7 is then short of the dead bit's slices, and each step is read against it
    set_mod_steps(folder, steps_of(units))
    results = figures(folder)
    slices = 7 - (1 << bit)
    assert value(results, "imod_ma") == pytest.approx(slices * SLICE_MA, rel=1e-9)
    assert value(results, "mod_step_min_ratio") == pytest.approx(least * 7 / slices, abs=1e-9)
    assert value(results, "mod_step_max_ratio") == pytest.approx(greatest * 7 / slices, rel=1e-6)


def test_no_modulation_fails(tmp_path):
    folder = sound_run(tmp_path)
    write_sweep(folder, "mod", {(7, 1): 4e-3})
    results = figures(folder)
    assert "data high gives 0 mA over data low at mod 7" in results["imod_ma"][1]
    assert failed(results, "mod_step_min_ratio") and failed(results, "mod_step_max_ratio")
    assert not failed(results, "ibias_ma")


# points that the file does not hold as expected

def replace_line(path, index, change):
    lines = path.read_text().splitlines()
    lines[index] = change(lines[index])
    path.write_text("\n".join(lines) + "\n")


def test_point_written_twice_fails(tmp_path):
    # a failed op leaves the previous plot, which wrdata writes again in the next point's place
    folder = sound_run(tmp_path)
    lines = (folder / "dc_bias.txt").read_text().splitlines()
    replace_line(folder / "dc_bias.txt", 6, lambda line: lines[5])
    results = figures(folder)
    assert "dc_bias.txt row 6: mod 7, bias 2, data low is written twice" in results["bias_step_min_ma"][1]
    assert failed(results, "bias_step_max_ma")
    assert not failed(results, "mod_step_min_ratio")


def test_missing_point_fails(tmp_path):
    folder = sound_run(tmp_path)
    lines = (folder / "dc_mod.txt").read_text().splitlines()
    (folder / "dc_mod.txt").write_text("\n".join(lines[:-1]) + "\n")
    results = figures(folder)
    for name in ("imod_ma", "mod_step_min_ratio", "mod_step_max_ratio"):
        assert results[name][1] == "dc_mod.txt has no point at mod 7 with data high", name
    assert not failed(results, "ibias_ma") and not failed(results, "bias_step_min_ma")


@pytest.mark.parametrize("column, text, reason", [
    (6, "9.00000000e-01", "v(mod_1) is 0.9 V, at neither rail of VDDL 1.8 V"),
    (4, "1.80000000e+00", "d and db are both high"),
    (2, "0.00000000e+00", "d is high with din low"),
    (3, "9.00000000e-01", "v(xdrv.d) is 0.9 V, at neither rail"),
    (1, "0.00000000e+00", "VDDL is 0 V"),
])
def test_unreadable_levels_fail(tmp_path, column, text, reason):
    folder = sound_run(tmp_path)

    def change(line):
        fields = line.split()
        fields[column] = text
        return " " + " ".join(fields)

    replace_line(folder / "dc_mod.txt", 4, change)
    results = figures(folder)
    assert f"dc_mod.txt row 4: {reason}" in results["ibias_ma"][1]


def test_mod_sweep_must_hold_one_bias_setting(tmp_path):
    folder = sound_run(tmp_path)

    def change(line):
        fields = line.split()
        fields[8] = "1.80000000e+00"
        return " " + " ".join(fields)

    replace_line(folder / "dc_mod.txt", 3, change)
    assert "dc_mod.txt holds bias [4, 5], not one setting" in figures(folder)["ibias_ma"][1]


def test_bias_sweep_must_hold_mod_7(tmp_path):
    folder = sound_run(tmp_path)

    def change(line):
        fields = line.split()
        fields[5] = "0.00000000e+00"
        return " " + " ".join(fields)

    replace_line(folder / "dc_bias.txt", 16, change)
    assert "dc_bias.txt holds mod [6, 7], not only 7" in figures(folder)["bias_step_min_ma"][1]


# unusable files

def test_garbled_file_fails(tmp_path):
    folder = sound_run(tmp_path)
    shutil.copy(folder.parent / "dc_mod_garbled.txt", folder / "dc_mod.txt")
    results = figures(folder)
    for name in ("ibias_ma", "imod_ma", "mod_step_min_ratio", "mod_step_max_ratio"):
        assert "dc_mod.txt:9: unreadable number" in results[name][1], name
    for name in ("bias_step_min_ma", "bias_step_max_ma"):
        assert not failed(results, name)


@pytest.mark.parametrize("name", ["dc_bias.txt", "dc_mod.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = sound_run(tmp_path)
    (folder / name).unlink()
    results = figures(folder)
    lost = {"dc_bias.txt": ["bias_step_min_ma", "bias_step_max_ma"],
            "dc_mod.txt": ["ibias_ma", "imod_ma", "mod_step_min_ratio", "mod_step_max_ratio"]}[name]
    for figure in FIGURES:
        assert failed(results, figure) == (figure in lost), figure
    assert "can't read" in results[lost[0]][1]


@pytest.mark.parametrize("name, old, new", [
    ("dc_bias.txt", "5.20000000e-03", "nan"),
    ("dc_mod.txt", "1.45000000e-02", "inf"),
])
def test_non_finite_value_fails(tmp_path, name, old, new):
    folder = sound_run(tmp_path)
    path = folder / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    results = figures(folder)
    failing = [figure for figure in FIGURES if failed(results, figure)]
    assert failing == (["bias_step_min_ma", "bias_step_max_ma"] if name == "dc_bias.txt" else FIGURES[:2] + FIGURES[4:])
    assert "value that is not finite" in results[failing[0]][1]


def test_empty_file_fails(tmp_path):
    folder = sound_run(tmp_path)
    (folder / "dc_bias.txt").write_text("")
    assert "empty" in figures(folder)["bias_step_min_ma"][1]


# command line

def post(folder, kit="sky130"):
    return subprocess.run([sys.executable, "-m", "weal.measure", "dc", "--kit", kit], cwd=ROOT, capture_output=True,
                          text=True, timeout=120, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)})


def printed(run):
    return dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, flags=re.M))


def test_post_prints_every_figure(tmp_path):
    run = post(sound_run(tmp_path))
    assert run.returncode == 0, run.stderr
    assert list(printed(run)) == FIGURES
    assert run.stderr == ""


def test_post_fails_after_printing_the_rest(tmp_path):
    folder = sound_run(tmp_path)
    (folder / "dc_bias.txt").unlink()
    run = post(folder)
    assert run.returncode == 1
    assert list(printed(run)) == FIGURES[:2] + FIGURES[4:]
    assert "not computed: bias_step_min_ma (can't read" in run.stderr


def test_post_refuses_an_unknown_kit(tmp_path):
    run = post(sound_run(tmp_path), kit="nokit")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "unknown kit 'nokit'" in run.stderr


# mismatch samples

def test_sample_prints_ibias_and_imod_alone(tmp_path):
    run = post(sample_run(tmp_path))
    assert run.returncode == 0, run.stderr
    assert printed(run) == {"ibias_ma": "4", "imod_ma": "10.5"}


@pytest.mark.parametrize("volts, reason", [
    (0.5, "v(mismatch) is 0.5 V, neither 0 nor 1"),
    (float("nan"), "value that is not finite"),
])
def test_sample_flag_at_neither_level_fails(tmp_path, volts, reason):
    folder = sample_run(tmp_path)
    (folder / "dc_run.txt").write_text(make_cases.flag_text(volts))
    run = post(folder)
    assert run.returncode == 1 and run.stdout == ""
    assert reason in run.stderr


@pytest.mark.parametrize("kind", ["sample", "sound"])
def test_missing_or_garbled_flag_fails(tmp_path, kind):
    folder = sample_run(tmp_path) if kind == "sample" else sound_run(tmp_path)
    (folder / "dc_run.txt").unlink()
    run = post(folder)
    assert run.returncode == 1 and run.stdout == "" and "can't read" in run.stderr
    (folder / "dc_run.txt").write_text(make_cases.flag_text(0.0).replace("0.00000000e+00\n", "O.00000000e+00\n"))
    run = post(folder)
    assert run.returncode == 1 and run.stdout == ""


def test_flag_of_two_rows_fails(tmp_path):
    folder = sound_run(tmp_path)
    text = make_cases.flag_text(0.0)
    (folder / "dc_run.txt").write_text(text + text.splitlines()[1] + "\n")
    run = post(folder)
    assert run.returncode == 1 and "holds 2 rows, not one" in run.stderr


def test_sample_with_a_missing_point_fails(tmp_path):
    folder = sample_run(tmp_path)
    lines = (folder / "dc_mod.txt").read_text().splitlines()
    (folder / "dc_mod.txt").write_text("\n".join(lines[:-1]) + "\n")
    run = post(folder)
    assert run.returncode == 1
    assert list(printed(run)) == ["ibias_ma"]
    assert "dc_mod.txt has no point at mod 7 with data high" in run.stderr


def test_sample_that_ran_the_sweeps_fails(tmp_path):
    folder = sample_run(tmp_path)
    shutil.copy(folder.parent / "sound" / "dc_bias.txt", folder / "dc_bias.txt")
    run = post(folder)
    assert run.returncode == 1 and "a mismatch sample wrote dc_bias.txt" in run.stderr


# the bench with a stand-in for ldd_sky130 whose figures are known, run with ngspice

def run_bench(folder, stand_in, sample=False):
    """Runs the committed dc bench on a stand-in subckt, as signoff would with the models left out,
    for a corner or for a mismatch sample."""
    folder.mkdir()
    title, body = (ROOT / "benches" / "sky130" / "dc.spice").read_text().split("\n", 1)
    body = body.replace(".include benches/vcsel.spice", f".include {ROOT / 'benches' / 'vcsel.spice'}")
    (folder / "stand_in.spice").write_text(stand_in)
    (folder / "run.sp").write_text(f"{title}\n.param vdd={VDDL} vddh=3.3 MC_MM_SWITCH={int(sample)}\n"
                                   f".include stand_in.spice\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return post(folder)


def bench_figures(folder, stand_in):
    run = run_bench(folder, stand_in)
    assert run.returncode == 0, run.stderr
    return figures(folder)


@pytest.mark.parametrize("weights, least, greatest", [
    ("", 1.0, 1.0),
    ("bias_w0=2 bias_w1=1 bias_w2=4", -1.0, 2.0),
    ("mod_w0=2 mod_w1=1 mod_w2=4", -1.0, 2.0),
])
def test_bench_on_ideal_sources(tmp_path, weights, least, greatest):
    # 1 mA a bias unit and 1.4 mA a slice, the bits weighted 1, 2, 4 or two of them traded, with the
    # data on din and d and db taken from it inside the stand-in. The bias steps keep the 1e-5 of
    # the bench with 1 nS shunts (which took about 3 nA from the VCSEL's nodes) and the rest 1e-6.
    # A dead or doubled bit moves a step by a whole 1.
    stand_in = (CASES / "ideal_sources.spice").read_text()
    if weights:
        stand_in += f".param {weights}\n"
    results = bench_figures(tmp_path / "run", stand_in)
    assert value(results, "ibias_ma") == pytest.approx(4.0, rel=1e-6)
    assert value(results, "imod_ma") == pytest.approx(9.8, rel=1e-6)
    bias = (least, greatest) if weights.startswith("bias") else (1.0, 1.0)
    mod = (least, greatest) if weights.startswith("mod") else (1.0, 1.0)
    assert value(results, "bias_step_min_ma") == pytest.approx(bias[0], rel=1e-5)
    assert value(results, "bias_step_max_ma") == pytest.approx(bias[1], rel=1e-5)
    assert value(results, "mod_step_min_ratio") == pytest.approx(mod[0], rel=1e-6)
    assert value(results, "mod_step_max_ratio") == pytest.approx(mod[1], rel=1e-6)


def test_bench_sample_reads_as_the_corner_run(tmp_path):
    # the same stand-in as a mismatch sample: two points, and ibias and imod as the whole sweep reads them
    stand_in = (CASES / "ideal_sources.spice").read_text()
    corner = printed(run_bench(tmp_path / "corner", stand_in))
    sample = run_bench(tmp_path / "sample", stand_in, sample=True)
    assert sample.returncode == 0, sample.stderr
    assert printed(sample) == {name: corner[name] for name in ("ibias_ma", "imod_ma")}
    assert not (tmp_path / "sample" / "dc_bias.txt").exists()
    assert len((tmp_path / "sample" / "dc_mod.txt").read_text().splitlines()) == 3


# the deck

def test_committed_bench_is_the_rendered_one():
    assert netlist.render_dc_bench("sky130", DESIGN) == (ROOT / "benches" / "sky130" / "dc.spice").read_text()


def test_bench_sets_every_code_with_data_low_then_high():
    text = (ROOT / "benches" / "sky130" / "dc.spice").read_text()
    control = text[text.index(".control"):]
    sample, sweeps = control[:control.index("\nelse\n")], control[control.index("\nelse\n"):]
    assert sample.count("\nop\n") == 3 and sample.count("wrdata dc_mod.txt") == 2
    assert sweeps.count("\nop\n") == 32
    assert sweeps.count("wrdata dc_bias.txt") == 16 and sweeps.count("wrdata dc_mod.txt") == 16
    assert re.search(r"^vmismatch mismatch 0 \{MC_MM_SWITCH\}$", text, re.M)
    # the data on din, the codes on their pins, the HFD at p1 7 and everything else of it off
    assert re.search(r"^xdrv din mod_0 mod_1 mod_2 bias_0 bias_1 bias_2 vddl vddl vddl 0 0 0 0 0 0 0 0 "
                     r"iref out vddl vddh 0 ldd_sky130$", text, re.M)
    assert re.search(r"^bdin din 0 v = v\(vddl\) \* v\(data\)$", text, re.M)
    assert re.search(r"^iiref vddh iref 50u$", text, re.M)


def test_design_without_lfd_fails(monkeypatch):
    point = design.load(DESIGN)
    del point["lfd"]
    monkeypatch.setattr(design, "load", lambda path: point)
    with pytest.raises(WealError, match="no \\[lfd\\] table"):
        netlist.render_dc_bench("sky130", DESIGN)


def test_unknown_kit_fails():
    with pytest.raises(WealError, match="unknown kit 'nokit'"):
        netlist.render_dc_bench("nokit", DESIGN)
