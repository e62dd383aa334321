"""Sizing of ldd_lfd's bias path and the composition of its netlist."""

import re
from collections import Counter

import pytest

from weal import ROOT, design, lfd, netlist
from weal.errors import WealError

DESIGN = ROOT / "designs" / "sky130.toml"


@pytest.fixture(scope="module")
def point():
    return design.load(DESIGN)


@pytest.mark.parametrize("index, bit", [(1, 0), (2, 1), (3, 1), (4, 2), (5, 2), (6, 2), (7, 2)])
def test_enable_groups_of_one_two_and_four(index, bit):
    assert netlist.enable_bit(index) == bit


@pytest.mark.parametrize("index", [0, 8])
def test_no_slice_outside_seven(index):
    with pytest.raises(WealError):
        netlist.enable_bit(index)


def test_reference_units_just_past_a_whole_number():
    assert lfd.reference_units(3 * 4.0 * 44.95, 4.0, 44.95) == 3
    assert lfd.reference_units(3 * 4.0 * 44.95 * 1.001, 4.0, 44.95) == 4
    assert lfd.reference_units(1.0, 4.0, 44.95) == 1


@pytest.mark.parametrize("current, density, width", [(0, 4.0, 44.95), (500, 0, 44.95), (500, 4.0, -1)])
def test_reference_units_refuse_nonsense(current, density, width):
    with pytest.raises(WealError):
        lfd.reference_units(current, density, width)


def test_bias_by_hand(point):
    # 4 mA at code 4: four DAC units of 125 uA into a 1:8 mirror
    table = point["lfd"]
    ratio = point["slice"]["mirror_ratio"]
    assert table["i_dac_ua"] == pytest.approx(125.0)
    assert table["bias_code"] * table["i_dac_ua"] * ratio / 1000 == pytest.approx(4.0)
    devices = {device.name: device for device in table["devices"]}
    assert devices["bmo"].count == ratio * devices["bmr"].count
    assert [devices[f"dt{bit}"].count for bit in range(3)] == [1, 2, 4]
    # DAC unit over the iref leg: 125 uA against 50 uA at one density, within rounding
    assert devices["dt0"].w / devices["rt"].w == pytest.approx(table["i_dac_ua"] / table["iref_ua"], rel=0.01)
    assert devices["fo1"].w / devices["fp"].w == pytest.approx(table["i_nb_ua"] / table["iref_ua"], rel=0.01)


def test_slices_renamed_and_enabled_by_their_bit(point):
    devices = netlist.lfd_devices(point)
    tails = {device.name: device for device in devices if re.fullmatch(r"s\dmen", device.name)}
    assert len(tails) == 7
    enables = Counter(device.nets["g"] for device in tails.values())
    assert enables == {"mod_0": 1, "mod_1": 2, "mod_2": 4}
    mirror = [device for device in devices if re.fullmatch(r"s3m[ro]", device.name)]
    assert {device.nets["g"] for device in mirror} == {"g3"}
    assert not any(re.fullmatch(r"s\dmd", device.name) for device in devices)
    slice_nets = {net for device in devices if device.name.startswith("s5") for net in device.nets.values()}
    assert slice_nets <= {"d", "db", "out", "vddl", "vddh", "vss", "mod_2"} | {f"{net}5" for net in
                                                                           ("g", "cs", "ten", "nb", "rx", "ren", "kb", "nx")}


def test_rendered_netlist_reaches_every_port(point):
    text = netlist.render_lfd(DESIGN)
    header = next(line for line in text.splitlines() if line.startswith(".subckt ldd_lfd "))
    assert header.split()[2:] == list(netlist.LFD_PORTS)
    assert " m=" not in text
    units = [line for line in text.splitlines() if line.startswith("x") and "pfet_g5v0d10v5 w=44.95" in line]
    assert len(units) == 7 * 9 + 27 + 6


def test_design_without_lfd_fails(point, tmp_path):
    text = DESIGN.read_text()
    cut = tmp_path / "sky130.toml"
    cut.write_text(text[:text.index("[lfd]")])
    with pytest.raises(WealError, match=r"\[lfd\]"):
        netlist.render_lfd(cut)
