import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from weal import ROOT, predict, spice, kit as kits
from weal.errors import WealError


def weal(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "weal", *arguments], cwd=ROOT, capture_output=True, text=True, env=env)


def test_unknown_kit_is_refused_and_nothing_written(tmp_path):
    result = weal("size", "--kit", "nokit", "--out", str(tmp_path / "nokit.toml"))
    assert result.returncode == 1
    assert "unknown kit 'nokit'" in result.stderr
    assert not any(tmp_path.iterdir())


def test_garbled_design_file_writes_nothing(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('kit = "sky130"\n[slice\nmirror_ratio = 8\n')
    result = weal("netlist", "--kit", "sky130", "--design", str(garbled), "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "not a readable design file" in result.stderr
    assert not (tmp_path / "out").exists()


def test_design_with_a_bad_device_writes_nothing(tmp_path):
    text = (ROOT / "designs" / "sky130.toml").read_text().replace("nf = 5", "nf = -5", 1)
    bad = tmp_path / "bad.toml"
    bad.write_text(text)
    result = weal("netlist", "--kit", "sky130", "--design", str(bad), "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "nf must be a positive number" in result.stderr
    assert not (tmp_path / "out").exists()


def _path_without(tool, tmp_path):
    """A PATH with python but without the named tool."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in ("python3",):
        os.symlink(shutil.which(name) or sys.executable, folder / name)
    env = dict(os.environ, PATH=str(folder))
    assert shutil.which(tool, path=env["PATH"]) is None
    return env


def test_missing_ngspice_is_reported_and_nothing_written(tmp_path):
    env = _path_without("ngspice", tmp_path)
    out = tmp_path / "units.csv"
    result = weal("characterize", "--kit", "sky130", "--out", str(out), "--build", str(tmp_path / "build"), env=env)
    assert result.returncode == 1
    assert "ngspice is not on PATH" in result.stderr
    assert not out.exists()


def test_missing_magic_is_reported_and_nothing_written(tmp_path):
    env = _path_without("magic", tmp_path)
    result = weal("layout", "--kit", "sky130", "--build", str(tmp_path / "build"), env=env)
    assert result.returncode == 1
    assert "magic" in result.stderr
    assert not (tmp_path / "build" / "mag").exists()


def test_failed_simulation_is_an_error(tmp_path):
    kit = kits.load("sky130")
    deck = "broken deck\nx1 a b nosuchcell\n.end\n"
    with pytest.raises(WealError, match="ngspice failed"):
        spice.run(kit, deck, tmp_path / "run")


def test_predict_prints_the_slice_targets():
    result = weal("predict", "--kit", "sky130", "--corner", "tt")
    assert result.returncode == 0, result.stderr
    assert "ion_design_ma = 1.4286" in result.stdout
    assert "gate_swing_v = " in result.stdout
    committed = tomllib.loads(predict.design_path("sky130").read_text())["hfd"]["prediction"]["tt"]["cutoff_ghz"]
    assert f"cutoff_ghz = {committed:.4g}" in result.stdout


def test_predict_refuses_an_unknown_corner():
    result = weal("predict", "--kit", "sky130", "--corner", "nocorner")
    assert result.returncode == 1
    assert "no corner" in result.stderr


def test_predict_by_conditions_finds_the_locked_corner():
    result = weal("predict", "--kit", "sky130", "--process", "ss", "--temp", "125", "--vdd", "1.62", "--vddh", "3.0",
                  "--res", "high", "--cap", "low")
    assert result.returncode == 0, result.stderr
    assert "locked corner ss_hot" in result.stdout
    assert "gate_swing_v = 0.6622" in result.stdout


@pytest.mark.parametrize("arguments, reason", [
    (["--process", "noprocess", "--temp", "27", "--vdd", "1.8", "--vddh", "3.3"], "kit sky130 has no process 'noprocess'"),
    (["--process", "tt", "--temp", "27", "--vdd", "1.8"], "give --corner NAME, or --process"),
    (["--corner", "tt", "--vdd", "1.62"], "not both"),
])
def test_predict_refuses_an_unusable_corner(arguments, reason):
    result = weal("predict", "--kit", "sky130", *arguments)
    assert result.returncode == 1
    assert reason in result.stderr
    assert "gate_swing_v" not in result.stdout


def test_explain_prints_every_size_with_its_relation():
    result = weal("explain", "--kit", "sky130")
    assert result.returncode == 0, result.stderr
    for name in ("i_r", "l_mirror", "w_unit", "c_m", "mim_side", "w_steer_unit", "w_tail_unit", "w_nand_n", "dv_g_needed"):
        assert f"\n{name} = " in result.stdout
    assert "energy floor" in result.stdout
    table = result.stdout.split("# output node per corner")[1].split("\n\n")[0]
    assert re.search(r"^tt +4\.910 +1\.336 +0\.836 +116\.0 +1792 +74\.3 ", table, re.M)
