import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "guardring"
RING_LAYERS = {"tap", "licon1", "li1", "mcon", "met1"}


def kit_python():
    # A missing KLayout Python must fail the run, never skip it.
    path = os.environ.get("PYTHON_EXE")
    assert path, "PYTHON_EXE is not set, so the guard ring check can't run"
    assert Path(path).is_file(), f"PYTHON_EXE {path} does not exist"
    return path


def run_check(gds, cell):
    run = subprocess.run(
        [kit_python(), "-m", "weal.checks.guardring", str(gds), cell],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    lines = run.stdout.strip().splitlines()
    assert lines, f"no output\n{run.stderr}"
    return run.returncode, lines


def failing_layers(lines):
    return {match.group(1) for line in lines for match in [re.search(r"no closed ring on (\w+) \(", line)] if match}


def failing_gates(lines):
    return {match.group(1) for line in lines for match in [re.search(r" at (\(.*?\) um)", line)] if match}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("guardring")
    run = subprocess.run(
        [kit_python(), str(CASES / "make_cases.py"), str(out)],
        capture_output=True, text=True, timeout=120,
    )
    assert run.returncode == 0, run.stderr
    return out / "cases.gds"


def assert_pass(code, lines, cell, gates=1):
    assert code == 0, lines
    assert lines[-1].startswith(f"guardring PASS {cell}: {gates} thick-oxide gates"), lines


def assert_fail(code, lines, exit_code=1):
    assert code == exit_code, lines
    assert lines[-1].startswith("guardring FAIL"), lines


def test_closed_ring_passes(cases):
    assert_pass(*run_check(cases, "closed"), "closed")


@pytest.mark.parametrize("layer", ["tap", "licon1", "li1", "mcon", "met1"])
def test_gap_in_one_layer_fails(cases, layer):
    code, lines = run_check(cases, f"gap_{layer}")
    assert_fail(code, lines)
    assert failing_layers(lines) == {layer}


def test_cut_gap_just_past_limit_fails(cases):
    code, lines = run_check(cases, "cut_gap_051")
    assert_fail(code, lines)
    assert failing_layers(lines) == {"licon1"}


def test_cut_gap_just_under_limit_passes(cases):
    assert_pass(*run_check(cases, "cut_gap_049"), "cut_gap_049")


def test_ring_closed_only_at_corner_points_fails(cases):
    code, lines = run_check(cases, "kissing_tap")
    assert_fail(code, lines)
    assert failing_layers(lines) == {"tap"}


@pytest.mark.parametrize("cell", ["outside", "straddle"])
def test_device_not_inside_fails_on_every_layer(cases, cell):
    code, lines = run_check(cases, cell)
    assert_fail(code, lines)
    assert failing_layers(lines) == RING_LAYERS


@pytest.mark.parametrize("cell, outside", [
    ("inside_first", "(5.750, -1.000; 6.250, 1.000) um"),
    ("outside_first", "(-6.250, -1.000; -5.750, 1.000) um"),
])
def test_only_the_outside_device_is_reported(cases, cell, outside):
    code, lines = run_check(cases, cell)
    assert_fail(code, lines)
    assert failing_gates(lines) == {outside}
    assert failing_layers(lines) == RING_LAYERS
    assert "2 thick-oxide gates" in lines[-1]


def test_missing_ring_layer_fails(cases):
    code, lines = run_check(cases, "no_met1")
    assert_fail(code, lines)
    assert "layer met1 (68/20) has no shapes in no_met1" in lines
    assert failing_layers(lines) == {"met1"}


def test_thin_device_outside_is_not_checked(cases):
    assert_pass(*run_check(cases, "thin_outside"), "thin_outside")


def test_cell_without_thick_device_fails(cases):
    code, lines = run_check(cases, "no_thick")
    assert_fail(code, lines)
    assert any("no thick-oxide gate" in line for line in lines)


def test_loose_strap_over_gate_passes(cases):
    assert_pass(*run_check(cases, "island"), "island")


def test_closed_outer_ring_covers_open_inner_ring(cases):
    assert_pass(*run_check(cases, "nested"), "nested")


def test_rotated_and_mirrored_subcells_are_flattened(cases):
    assert_pass(*run_check(cases, "hierarchy"), "hierarchy", gates=2)


def test_missing_cell_fails(cases):
    code, lines = run_check(cases, "nocell")
    assert_fail(code, lines, exit_code=2)
    assert "has no cell nocell" in lines[-1]


def test_missing_file_fails(tmp_path):
    assert_fail(*run_check(tmp_path / "absent.gds", "closed"), exit_code=2)


@pytest.mark.parametrize("content", ["text", "truncated", "empty"])
def test_garbled_file_fails(cases, tmp_path, content):
    garbled = tmp_path / "garbled.gds"
    if content == "text":
        garbled.write_text("this is not a layout\n")
    elif content == "truncated":
        garbled.write_bytes(cases.read_bytes()[:3000])
    else:
        garbled.write_bytes(b"")
    assert_fail(*run_check(garbled, "closed"), exit_code=2)


@pytest.fixture(scope="module")
def magic_cases(tmp_path_factory):
    assert shutil.which("magic"), "magic is not on the PATH"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    out = tmp_path_factory.mktemp("guardring_magic")
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", f"{pdk}/sky130A/libs.tech/magic/sky130A.magicrc",
         str(CASES / "magic_pfet.tcl")],
        cwd=out, capture_output=True, text=True, timeout=300,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    return out


def test_magic_ring_strapped_on_met1_passes(magic_cases):
    assert_pass(*run_check(magic_cases / "pfet_met1_ring.gds", "pfet_met1_ring"), "pfet_met1_ring", gates=2)


def test_magic_ring_on_li1_only_fails(magic_cases):
    code, lines = run_check(magic_cases / "pfet_li_ring.gds", "pfet_li_ring")
    assert_fail(code, lines)
    assert failing_layers(lines) == {"mcon", "met1"}
