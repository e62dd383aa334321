import re
import shutil
import subprocess
import tomllib

import pytest

from weal import ROOT

FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "ldd_sky130.toml"
PATCHES = sorted(FAULTS.glob("*.patch"))
HEADER_LINES = 3


def config():
    return tomllib.loads(CONFIG.read_text())


def entries():
    return config().get("fault", [])


def spec_rows():
    table = config()
    rows = {row["name"] for row in table.get("spec", [])}
    limits = ROOT / table["include"]
    rows |= {row["name"] for row in tomllib.loads(limits.read_text()).get("spec", [])}
    return rows


def touched(patch):
    """Files that a patch for -p1 changes."""
    names = re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)
    assert names, f"{patch.name} changes no file"
    return names


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    head = "\n".join(patch.read_text().splitlines()[:HEADER_LINES])
    assert "deliberate test bug" in head.lower()


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_tree(patch, tmp_path):
    # a dry run on copies of the files it touches, so a stale patch shows here and not in signoff
    for name in touched(patch):
        source = ROOT / name
        assert source.is_file(), f"{patch.name} changes {name}, which is not in the tree"
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--force", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout, result.stdout


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_changes_sources_only(patch):
    generated = ("netlists/", "benches/", "designs/", "lef/", "build/")
    assert not [name for name in touched(patch) if name.startswith(generated)]


def test_every_entry_names_an_existing_patch():
    listed = [entry for entry in entries() if "patch" in entry]
    assert listed
    for entry in listed:
        assert (ROOT / entry["patch"]).is_file(), entry["patch"]
        assert (ROOT / entry["patch"]).parent == FAULTS


def test_every_patch_has_an_entry():
    used = {ROOT / entry["patch"] for entry in entries() if "patch" in entry}
    assert set(PATCHES) <= used


def test_entries_fail_existing_rows():
    rows = spec_rows()
    names = [entry.get("name") for entry in entries()]
    assert len(set(names)) == len(names)
    for entry in entries():
        check, _, row = entry["fails"].partition(":")
        if check == "spec":
            assert row in rows, entry["fails"]
