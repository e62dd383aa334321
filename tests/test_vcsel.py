import subprocess

import pytest

from weal import vcsel

DECK = """vcsel model test
.include {root}/benches/vcsel.spice
iload 0 out dc 4m
xload out 0 vcsel
.control
set wr_singlescale
set wr_vecnames
foreach celsius -40 27 125
  option temp=$celsius
  dc iload 4m 13m 1m
  wrdata anode_$celsius v(xload.anode) i(v.xload.vlight)
end
.endc
.end
"""


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vcsel")
    (folder / "test.sp").write_text(DECK.format(root=vcsel.ROOT))
    result = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for temp in (-40, 27, 125):
        rows = (folder / f"anode_{temp}").read_text().split("\n")[1:]
        found[temp] = [[float(word) for word in row.split()] for row in rows if row.strip()]
    return found


def test_anode_voltage_stays_inside_window(sweeps):
    for temp, rows in sweeps.items():
        assert len(rows) == 10
        for current, anode, light in rows:
            assert 1.6 <= anode <= 2.4, (temp, current, anode)


def test_light_is_the_junction_current(sweeps):
    for rows in sweeps.values():
        for current, _, light in rows:
            assert light == pytest.approx(current, rel=1e-6)


def test_equation_matches_ngspice(sweeps):
    model = vcsel.load()
    for temp, rows in sweeps.items():
        for current, anode, _ in rows:
            assert vcsel.anode_voltage(model, current, temp) == pytest.approx(anode, abs=2e-3), (temp, current)


def test_hand_value_at_4ma():
    # 1.45 V junction at 4 mA and 27 C plus 50 ohm
    assert vcsel.anode_voltage(vcsel.load(), 4e-3, 27) == pytest.approx(1.45 + 0.2, abs=1e-3)


def test_missing_or_garbled_model_fails(tmp_path):
    with pytest.raises(vcsel.WealError):
        vcsel.load(tmp_path / "none.spice")
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt vcsel out cathode\nrs anode j fifty\n.ends\n")
    with pytest.raises(vcsel.WealError):
        vcsel.load(broken)
