"""Tests of the SKY130 Magic layout writer."""

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from weal import ROOT, design
from weal.errors import WealError
from weal.layout import common, magic
from weal.layout.placer import mirror_row

DESIGN = ROOT / "designs" / "sky130.toml"

# Layouts are written under build/ only; WEAL_TEST_BUILD can move them within it.
BUILD = Path(os.environ.get("WEAL_TEST_BUILD", ROOT / "build" / "tests")).resolve() / "layout_magic"


def fresh(name):
    folder = BUILD / name
    shutil.rmtree(folder, ignore_errors=True)
    return folder


def write_design(path, kit="sky130", changes=None):
    """The design point written back with some devices changed (a dict of fields) or left out (None)."""
    changes = changes or {}
    lines = [f'kit = "{kit}"', "", "[slice]", "mirror_ratio = 8", ""]
    for device in design.load(DESIGN)["devices"]:
        fields = {"name": device.name, "role": device.role, "model": device.model, "w": device.w, "l": device.l,
                  "nf": device.nf, "count": device.count, "nets": device.nets}
        if device.is_cap:
            del fields["nf"]
        change = changes.get(device.name, {})
        if change is None:
            continue
        fields.update(change)
        lines.append("[[device]]")
        for key, value in fields.items():
            if key == "nets":
                value = "{" + ", ".join(f"{pin} = {json.dumps(net)}" for pin, net in value.items()) + "}"
            else:
                value = json.dumps(value)
            lines.append(f"{key} = {value}")
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def nothing_left(root):
    return not root.exists() or not any(root.iterdir())


@pytest.fixture(scope="module")
def built():
    """The one real Magic run, on the design point."""
    root = fresh("design_point")
    return magic.build(DESIGN, root), root


# Real run

def test_script_draws_every_instance_once_with_its_size(built):
    paths, _ = built
    script = paths["tcl"].read_text()
    cells = {}
    for index, model, parameters in re.findall(r"set cell\((\d+)\) \[magic::gencell_makecell sky130::(\S+) ([^\]]+)\]",
                                                script):
        words = parameters.split()
        cells[index] = (model, dict(zip(words[0::2], words[1::2])))
    placed = re.findall(r"getcell \$cell\((\d+)\) child 0 0 parent -?\d+ -?\d+\n\s*identify (\S+)", script)
    names = [name for _, name in placed]
    assert len(names) == len(set(names))

    expected = set()
    for device in design.load(DESIGN)["devices"]:
        for instance in device.instances():
            expected.add(instance)
            index = next(index for index, name in placed if name == instance)
            model, parameters = cells[index]
            assert model == device.model
            assert float(parameters["l"]) == pytest.approx(device.l, abs=0.0025)
            if device.is_cap:
                assert float(parameters["w"]) == pytest.approx(device.w, abs=0.0025)
            else:
                # the generator's w is one finger's
                assert int(parameters["nf"]) == device.nf
                assert float(parameters["w"]) * device.nf == pytest.approx(device.w, abs=0.0025 * device.nf)
    assert set(names) == expected


def test_placement_follows_the_placer(built):
    paths, _ = built
    placement = json.loads(paths["place"].read_text())
    points = {device.name: device for device in design.load(DESIGN)["devices"]}
    ref, out, dummy = points["mr"], points["mo"], points["md"]
    slots = mirror_row(ref.count, out.count, dummy.count // 2)
    names = {"ref": ref.instances(), "out": out.instances(), "dummy": dummy.instances()}

    assert placement["cell"] == "ldd_lfd_slice"
    assert [row["name"] for row in placement["rows"]] == ["mirror"]
    units = placement["rows"][0]["units"]
    assert [unit["role"] for unit in units] == [slot.role for slot in slots]
    assert [unit["instance"] for unit in units] == [names[slot.role][slot.index - 1] for slot in slots]
    assert len(units) == ref.count + out.count + dummy.count
    xs = [unit["x"] for unit in units]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)
    assert len({unit["y"] for unit in units}) == 1
    assert len({(unit["w"], unit["h"]) for unit in units}) == 1 and units[0]["w"] > 0 and units[0]["h"] > 0

    def centre(role):
        chosen = [unit["x"] for unit in units if unit["role"] == role]
        return sum(chosen) / len(chosen)
    assert centre("ref") == pytest.approx(centre("out"), abs=0.001)


def test_outputs_carry_the_ports_in_order(built):
    paths, root = built
    mag = paths["mag"].read_text()
    labels = re.findall(r"^flabel (\S+) .* (\S+)\n(port (\d+) )?", mag, re.MULTILINE)
    ports = sorted((int(index), net) for _, net, _, index in labels if index)
    assert [net for _, net in ports] == magic.ports() == ["d", "db", "en", "nb", "out", "vddl", "vddh", "vss"]
    assert all(layer.startswith("metal") for layer, _, _, _ in labels)
    assert [(net, index) for _, net, _, index in labels if net == "g"] == [("g", "")]

    assert paths["gds"].read_bytes()[:4] == b"\x00\x06\x00\x02"
    lef = paths["lef"].read_text()
    assert "MACRO ldd_lfd_slice" in lef
    assert all(f"PIN {net}\n" in lef for net in magic.ports())
    assert sorted(path.name for path in root.iterdir()) == ["gds", "layout", "lef", "mag"]


# Failures

GARBLED = {
    "toml_syntax": "kit = \"sky130\"\n[[device]\nname = \"mr\"\n",
}

BAD_POINTS = {
    "wrong_kit": {"kit": "nokit"},
    "no_dummies": {"changes": {"md": None}},
    "odd_dummies": {"changes": {"md": {"count": 3}}},
    "mixed_mirror": {"changes": {"mo": {"l": 2.0}}},
    "thin_mirror": {"changes": {"mr": {"model": magic.THIN_P}, "mo": {"model": magic.THIN_P},
                                "md": {"model": magic.THIN_P}}},
    "finger_under_minimum": {"changes": {"mtr": {"w": 0.895 * 3, "nf": 3}}},
    "mirror_finger_under_minimum": {"changes": {name: {"w": 1.245 * 2, "nf": 2} for name in ("mr", "mo", "md")}},
    "mim_over_maximum": {"changes": {"cm": {"w": 30.005}}},
    "mim_under_minimum": {"changes": {"cm": {"l": 1.995}}},
    "output_outside_mirror": {"changes": {"ms2": {"nets": {"d": "out", "g": "db", "s": "cs", "b": "vss"}}}},
    "unknown_device": {"changes": {"msr": {"model": "sky130_fd_pr__nfet_01v8_lvt"}}},
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_design_raises_and_leaves_nothing(name):
    root = fresh(f"garbled_{name}")
    source = root.parent / f"garbled_{name}.toml"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(GARBLED[name])
    with pytest.raises(WealError):
        magic.build(source, root)
    assert nothing_left(root)


@pytest.mark.parametrize("name", sorted(BAD_POINTS))
def test_design_the_writer_cannot_draw_raises_and_leaves_nothing(name):
    root = fresh(f"bad_{name}")
    source = write_design(root.parent / f"bad_{name}.toml", **BAD_POINTS[name])
    with pytest.raises(WealError):
        magic.build(source, root)
    assert nothing_left(root)


@pytest.mark.parametrize("changes", [
    {"mtr": {"w": 0.9 * 3, "nf": 3}},
    {name: {"w": 1.25 * 2, "nf": 2} for name in ("mr", "mo", "md")},
    {"cm": {"w": 30.0, "l": 2.0}},
], ids=["finger_at_minimum", "mirror_finger_at_minimum", "mim_at_both_limits"])
def test_limits_themselves_are_accepted(changes):
    source = write_design(BUILD / "limits.toml", changes=changes)
    magic.read_design(source)


def test_missing_magic_raises_and_leaves_nothing(monkeypatch):
    root = fresh("no_magic")
    empty = fresh("empty_path")
    empty.mkdir(parents=True)
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(WealError, match="magic is not on PATH"):
        magic.build(DESIGN, root)
    assert nothing_left(root)


def fake_magic(folder, body):
    folder.mkdir(parents=True)
    executable = folder / "magic"
    executable.write_text("#!/bin/sh\n" + body)
    executable.chmod(0o755)
    return folder


@pytest.mark.parametrize("body", [
    "echo 'weal done'; exit 1\n",
    "echo 'Error parsing \"x.tcl\": boom'; echo 'weal done'\n",
    "echo 'weal done'\n",
    "echo 'Mcon width must be at least 0.17um'; echo 'weal done'\n",
], ids=["exit_status", "script_error", "no_cells", "generator_fault"])
def test_magic_failure_raises_and_leaves_nothing(monkeypatch, body):
    root = fresh("bad_magic")
    bin_folder = fake_magic(fresh("fake_magic_bin"), body)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(WealError):
        magic.build(DESIGN, root)
    assert nothing_left(root)


def test_late_magic_failure_leaves_no_partial_output(monkeypatch):
    """The probe runs for real; the layout run then writes half a GDS and fails."""
    real = shutil.which("magic")
    assert real, "magic is not on PATH"
    root = fresh("late_failure")
    body = (f'case "$*" in *probe.tcl) exec {real} "$@";; esac\n'
            "mkdir -p ../gds; echo partial > ../gds/ldd_lfd_slice.gds; echo 'weal failed: boom'; exit 1\n")
    bin_folder = fake_magic(fresh("late_magic_bin"), body)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(WealError, match="boom"):
        magic.build(DESIGN, root)
    assert nothing_left(root)


# Reading generated cells

MAG = """magic
tech sky130A
{scale}timestamp 0
<< metal1 >>
rect -23 -100 23 100
rect 77 -100 123 100
rect -20 110 20 130
rect -20 -130 20 -110
<< checkpaint >>
rect -500 -500 500 500
<< end >>
"""


@pytest.mark.parametrize("scale, nm", [("magscale 1 2\n", 5), ("", 10)])
def test_read_mag_scales_to_nm(tmp_path, scale, nm):
    path = tmp_path / "cell.mag"
    path.write_text(MAG.format(scale=scale))
    layers = common.read_mag(path)
    assert "checkpaint" not in layers
    assert layers["metal1"][0] == common.Rect(-23 * nm, -100 * nm, 23 * nm, 100 * nm)


def test_cell_with_the_wrong_column_count_raises(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text(MAG.format(scale="magscale 1 2\n"))
    assert len(common.mos_cell("cell", path, 1).columns) == 2
    with pytest.raises(WealError, match="2 source/drain columns for 2 fingers"):
        common.mos_cell("cell", path, 2)


def test_merge_gives_the_same_groups_in_either_order():
    left = common.Rect(0, 0, 10, 10)
    touching = common.Rect(10, 5, 30, 20)
    apart = common.Rect(50, 0, 60, 40)
    groups = [common.Rect(0, 0, 30, 20), common.Rect(50, 0, 60, 40)]
    assert common.merge([left, touching, apart]) == groups
    assert common.merge([apart, touching, left]) == groups
