import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "guardring"
DESIGN = ROOT / "designs" / "sky130.toml"
BUILD = Path(os.environ.get("WEAL_TEST_BUILD", ROOT / "build" / "tests")).resolve() / "guardring"

N_RING = "N-ring at (-2.245, -2.585; 2.245, 2.585) um"
P_RING = "P-ring at (-9.205, -4.205; 14.205, 4.205) um"
RING = {"N": N_RING, "P": P_RING}
PMOS = "(-0.250, -1.000; 0.250, 1.000) um"
NMOS = "(5.750, -1.000; 6.250, 1.000) um"


def kit_python():
    # A missing KLayout Python must fail the run, never skip it.
    path = os.environ.get("PYTHON_EXE")
    assert path, "PYTHON_EXE is not set, so the guard ring check can't run"
    assert Path(path).is_file(), f"PYTHON_EXE {path} does not exist"
    return path


# every case cell through the check in one KLayout process, the CLI only where it matters
BATCH = """
import contextlib, io, json, sys
import klayout.db as db
from weal.checks import guardring
layout = db.Layout()
layout.read(sys.argv[1])
results = {}
for cell in layout.top_cells():
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        code = guardring.main([sys.argv[1], cell.name])
    results[cell.name] = [code, out.getvalue().strip().splitlines()]
print(json.dumps(results))
"""


def run_check(gds, cell):
    run = subprocess.run(
        [kit_python(), "-m", "weal.checks.guardring", str(gds), cell],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    lines = run.stdout.strip().splitlines()
    assert lines, f"no output\n{run.stderr}"
    return run.returncode, lines


@pytest.fixture(scope="module")
def cases_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("guardring")
    run = subprocess.run(
        [kit_python(), str(CASES / "make_cases.py"), str(out)],
        capture_output=True, text=True, timeout=120,
    )
    assert run.returncode == 0, run.stderr
    return out / "cases.gds"


@pytest.fixture(scope="module")
def cases(cases_gds):
    run = subprocess.run(
        [kit_python(), "-c", BATCH, str(cases_gds)],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    assert run.returncode == 0, run.stderr
    return json.loads(run.stdout)


def outcome(source, cell):
    if isinstance(source, dict):
        assert cell in source, f"no case cell {cell}"
        return source[cell]
    return run_check(source, cell)


def passes(source, cell):
    code, lines = outcome(source, cell)
    assert code == 0, lines
    assert len(lines) == 1 and lines[0].startswith(f"guardring PASS {cell}: "), lines
    return lines[0]


def faults(source, cell, exit_code=1):
    code, lines = outcome(source, cell)
    assert code == exit_code, lines
    assert lines[-1].startswith("guardring FAIL"), lines
    return lines[:-1]


# Clean rings

def test_clean_case_passes_through_the_command_line(cases_gds):
    line = passes(cases_gds, "clean")
    assert "2 thick-oxide gates (1 PMOS, 1 NMOS)" in line
    assert f"{N_RING} on vddh round 1 gate;" in line
    assert f"{P_RING} on vss round 2 gates;" in line


@pytest.mark.parametrize("cell", ["label_met1", "label_pin", "label_drawing"])
def test_label_on_met1_pin_or_drawing_layer_passes(cases, cell):
    assert f"{N_RING} on vddh" in passes(cases, cell)


def test_two_separate_n_rings_pass(cases):
    line = passes(cases, "two_N_rings")
    assert line.count("on vddh round 1 gate;") == 2
    assert f"{P_RING} on vss round 3 gates;" in line


def test_thin_n_ring_on_its_own_net_passes(cases):
    assert "thin N-ring at (8.255, -2.585; 12.745, 2.585) um on vddl round 0 gates" in passes(cases, "thin_N_ring")


def test_thin_n_ring_without_label_fails(cases):
    assert faults(cases, "thin_N_unlabelled") == ["thin N-ring at (8.255, -2.585; 12.745, 2.585) um: reaches no label"]


def test_thin_device_outside_is_not_checked(cases):
    passes(cases, "thin_outside")


def test_loose_strap_over_gate_passes(cases):
    passes(cases, "island")


def test_rotated_and_mirrored_subcells_are_flattened(cases):
    line = passes(cases, "hierarchy")
    assert "4 thick-oxide gates (2 PMOS, 2 NMOS)" in line
    assert line.count("on vddh round 1 gate;") == 2
    assert line.count("on vss round 2 gates;") == 2


# Closure, each ring on its own

@pytest.mark.parametrize("role", ["N", "P"])
@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_band_gap_fails_for_its_ring_only(cases, role, layer):
    assert faults(cases, f"gap_{role}_{layer}") == [f"{RING[role]}: {layer} is not closed over its tap"]


@pytest.mark.parametrize("role", ["N", "P"])
@pytest.mark.parametrize("layer", ["licon1", "mcon"])
@pytest.mark.parametrize("count", [1, 3])
def test_missing_cuts_fail_for_their_ring_only(cases, role, layer, count):
    assert faults(cases, f"missing_{count}_{role}_{layer}") == [f"{RING[role]}: {layer} is not closed over its tap"]


def test_open_n_tap_leaves_the_pmos_in_no_n_ring(cases):
    assert faults(cases, "gap_N_tap") == [
        f"thick PMOS gate 1 of gap_N_tap at {PMOS} lies in no N-ring "
        "(the tap at (-2.245, -2.585; 2.245, 2.585) um around it is open)"]


def test_open_p_tap_leaves_every_gate_in_no_p_ring(cases):
    lines = faults(cases, "gap_P_tap")
    assert [line.split(" lies in ")[1] for line in lines] == [
        "no P-ring (the tap at (-9.205, -4.205; 14.205, 4.205) um around it is open)"] * 2


@pytest.mark.parametrize("cell", ["gap_N_tap", "missing_1_N_licon1", "gap_N_li1", "missing_1_N_mcon", "gap_N_met1"])
def test_open_inner_ring_inside_closed_outer_ring_is_reported(cases, cell):
    lines = faults(cases, cell)
    assert lines and all(N_RING in line or "lies in no N-ring" in line for line in lines), lines
    assert not any("P-ring" in line for line in lines), lines


@pytest.mark.parametrize("cell", ["met1_elsewhere", "li1_elsewhere"])
def test_loop_closed_off_the_tap_does_not_close_the_ring(cases, cell):
    layer = cell.split("_")[0]
    assert faults(cases, cell) == [f"{N_RING}: {layer} is not closed over its tap"]


@pytest.mark.parametrize("layer", ["licon1", "mcon"])
def test_stray_cuts_beside_a_gap_bridge_nothing(cases, layer):
    assert faults(cases, f"stray_{layer}") == [f"{N_RING}: {layer} is not closed over its tap"]


@pytest.mark.parametrize("cell", ["space_licon1_045", "space_mcon_040"])
def test_cut_space_at_the_bridge_passes(cases, cell):
    passes(cases, cell)


@pytest.mark.parametrize("cell, layer", [("space_licon1_046", "licon1"), ("space_mcon_041", "mcon")])
def test_cut_space_just_past_the_bridge_fails(cases, cell, layer):
    assert faults(cases, cell) == [f"{N_RING}: {layer} is not closed over its tap"]


def test_ring_closed_only_at_corner_points_fails(cases):
    assert faults(cases, "kissing_tap") == [f"thick PMOS gate 1 of kissing_tap at {PMOS} lies in no N-ring"]


def test_missing_ring_layer_fails(cases):
    lines = faults(cases, "no_met1")
    assert "layer met1 (68/20) has no shapes in no_met1" in lines
    assert f"{N_RING}: met1 is not closed over its tap" in lines
    assert f"{P_RING}: met1 is not closed over its tap" in lines


@pytest.mark.xfail(strict=True, reason="a missing corner cut is bridged, because the generator's own rings have none")
def test_missing_corner_cut_fails(cases):
    faults(cases, "missing_corner_licon1")


@pytest.mark.xfail(strict=True,
                   reason="a cut missing where a tap strip joins the ring is bridged by the strip's first cut")
def test_cut_missing_at_a_strip_junction_fails(cases):
    faults(cases, "missing_at_strip_licon1")


@pytest.mark.xfail(strict=True, reason="cuts on a bulge of the ring's own tap count as ring cuts and bridge the gap")
def test_cuts_on_a_tap_bulge_beside_a_gap_fail(cases):
    faults(cases, "stray_on_tap_bulge")


# Nets

@pytest.mark.parametrize("cell, expected", [
    ("no_label", [f"{N_RING}: reaches no label (it must reach vddh)"]),
    ("floating_label", [f"{N_RING}: reaches no label (it must reach vddh)"]),
    ("wrong_label_N", [f"{N_RING}: reaches vss, but it must reach vddh only"]),
    ("wrong_label_P", [f"{P_RING}: reaches vddh, but it must reach vss only"]),
    ("swapped_labels", [f"{N_RING}: reaches vss, but it must reach vddh only",
                        f"{P_RING}: reaches vddh, but it must reach vss only"]),
    ("shorted_labels", [f"{N_RING}: reaches vddh, vss, but it must reach vddh only"]),
    ("unreadable_label", [f"{N_RING}: its net carries a label the check can't read"]),
])
def test_ring_without_its_own_label_fails(cases, cell, expected):
    assert faults(cases, cell) == expected


# Implant

@pytest.mark.parametrize("cell, cover", [
    ("N_psdm", "nsdm over none of it, psdm over all of it, nwell under all of it"),
    ("N_mixed", "nsdm over part of it, psdm over part of it, nwell under all of it"),
    ("N_outside_well", "nsdm over all of it, psdm over none of it, nwell under none of it"),
])
def test_n_tap_loop_with_wrong_implant_or_well_fails(cases, cell, cover):
    lines = faults(cases, cell)
    assert lines == [f"tap loop at (-2.245, -2.585; 2.245, 2.585) um is neither an N-ring nor a P-ring: {cover}",
                     f"thick PMOS gate 1 of {cell} at {PMOS} lies in no N-ring"]


def test_n_ring_half_under_hvi_fails(cases):
    assert faults(cases, "N_hvi_half")[0] == (
        "N-tap loop at (-2.245, -2.585; 2.245, 2.585) um: hvi covers only part of it, "
        "so it is neither a thick nor a thin N-ring")


@pytest.mark.parametrize("cell, cover", [
    ("P_nsdm", "nsdm over all of it, psdm over none of it, nwell under none of it"),
    ("P_in_well", "nsdm over none of it, psdm over all of it, nwell under part of it"),
])
def test_p_tap_loop_with_wrong_implant_or_well_fails(cases, cell, cover):
    lines = faults(cases, cell)
    assert lines == [f"tap loop at (-9.205, -4.205; 14.205, 4.205) um is neither an N-ring nor a P-ring: {cover}",
                     f"thick PMOS gate 1 of {cell} at {PMOS} lies in no P-ring",
                     f"thick NMOS gate 2 of {cell} at {NMOS} lies in no P-ring"]


# Enclosure

@pytest.mark.parametrize("cell, expected", [
    ("pmos_outside_first", "thick PMOS gate 1 of pmos_outside_first at (-6.250, -1.000; -5.750, 1.000) um "
                           "lies in no N-ring"),
    ("pmos_inside_first", "thick PMOS gate 3 of pmos_inside_first at (10.250, -1.000; 10.750, 1.000) um "
                          "lies in no N-ring"),
    ("nmos_outside_first", "thick NMOS gate 1 of nmos_outside_first at (-13.250, -1.000; -12.750, 1.000) um "
                           "lies in no P-ring"),
    ("nmos_outside", "thick NMOS gate 3 of nmos_outside at (17.750, -1.000; 18.250, 1.000) um lies in no P-ring"),
])
def test_only_the_gate_outside_its_ring_is_reported(cases, cell, expected):
    assert faults(cases, cell) == [expected]


def test_pmos_across_the_n_ring_fails(cases):
    lines = faults(cases, "pmos_straddle")
    assert "thick PMOS gate 2 of pmos_straddle at (1.790, -1.000; 2.290, 1.000) um lies in no N-ring" in lines


@pytest.mark.parametrize("cell, expected", [
    ("nested_N_rings", f"{N_RING} lies inside N-ring at (-3.005, -3.305; 3.005, 3.305) um; "
                       "the check can't decide which of the two is the N-ring"),
    ("nested_P_rings", f"P-ring at (4.095, -2.505; 7.905, 2.905) um lies inside {P_RING}; "
                       "the check can't decide which of the two is the P-ring"),
])
def test_nested_rings_of_one_role_fail_as_undecided(cases, cell, expected):
    assert faults(cases, cell) == [expected]


def test_nested_rings_drawn_outer_first_give_the_same_fault(cases):
    assert faults(cases, "nested_N_rings_outer_first") == faults(cases, "nested_N_rings")


def test_thick_pmos_in_a_thin_n_ring_fails(cases):
    assert faults(cases, "thick_pmos_in_thin_ring") == [
        "thick PMOS gate 3 of thick_pmos_in_thin_ring at (10.250, -1.000; 10.750, 1.000) um lies in no N-ring "
        "(it lies in the thin N-ring at (8.255, -2.585; 12.745, 2.585) um)"]


def test_cell_without_thick_device_fails(cases):
    assert "no thick-oxide gate in no_thick, so there is nothing to prove" in faults(cases, "no_thick")


# Unusable input

def test_missing_cell_fails(cases_gds):
    code, lines = run_check(cases_gds, "nocell")
    assert code == 2, lines
    assert lines == [f"guardring FAIL {cases_gds} has no cell nocell"]


def test_missing_file_fails(tmp_path):
    faults(tmp_path / "absent.gds", "clean", exit_code=2)


@pytest.mark.parametrize("content", ["text", "truncated", "empty"])
def test_garbled_file_fails(cases_gds, tmp_path, content):
    garbled = tmp_path / "garbled.gds"
    if content == "text":
        garbled.write_text("this is not a layout\n")
    elif content == "truncated":
        garbled.write_bytes(cases_gds.read_bytes()[:3000])
    else:
        garbled.write_bytes(b"")
    faults(garbled, "clean", exit_code=2)


# Magic's own rings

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
    line = passes(magic_cases / "pfet_met1_ring.gds", "pfet_met1_ring")
    assert "N-ring at (-0.145, -0.145; 3.065, 4.165) um on vddh round 2 gates;" in line
    assert "P-ring at (-1.600, -1.600; 5.000, 6.100) um on vss round 2 gates;" in line


def test_magic_ring_on_li1_only_fails(magic_cases):
    ring = "N-ring at (-0.145, -0.145; 3.065, 4.165) um"
    assert faults(magic_cases / "pfet_li_ring.gds", "pfet_li_ring") == [
        f"{ring}: mcon is not closed over its tap", f"{ring}: met1 is not closed over its tap"]


# The slice as laid out

@pytest.fixture(scope="module")
def slice_gds():
    from weal.layout import magic

    root = BUILD / "slice"
    shutil.rmtree(root, ignore_errors=True)
    return magic.build(DESIGN, root)["gds"]


def test_slice_passes_with_its_three_rings(slice_gds):
    line = passes(slice_gds, "ldd_lfd_slice")
    total, pmos, nmos = map(int, re.search(r": (\d+) thick-oxide gates \((\d+) PMOS, (\d+) NMOS\)", line).groups())
    assert pmos and nmos and total == pmos + nmos
    rings = re.findall(r"(thin N-ring|N-ring|P-ring) at \([^)]*\) um on (\w+) round (\d+) gates", line)
    assert sorted(rings) == sorted([("N-ring", "vddh", str(pmos)), ("thin N-ring", "vddl", "0"),
                                    ("P-ring", "vss", str(total))]), line
