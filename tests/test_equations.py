import math

import pytest

from weal import characterize, energy, equations, kit as kits, vcsel
from weal.errors import WealError


@pytest.fixture(scope="module")
def sized():
    return equations.size("sky130")


@pytest.fixture(scope="module")
def tables():
    return equations.Tables(characterize.load("sky130"))


def step(record, name):
    return next(entry for entry in record.steps if entry.name == name)


def test_reference_current_by_hand(sized):
    point, record = sized
    # 8 mA * 1.25 over seven slices of a 1:8 mirror
    assert point["i_r"] == pytest.approx(10.0 / 56 * 1000, rel=1e-9)
    assert step(record, "i_r").value == pytest.approx(178.571, rel=1e-4)


def test_headroom_by_hand(sized):
    _, record = sized
    model = vcsel.load()
    anode = max(vcsel.anode_voltage(model, 14e-3, temp) for temp in (-40, 125))
    assert step(record, "v_ds_min").value == pytest.approx(3.0 - anode, abs=1e-6)


def test_cm_divider_by_hand(sized, tables):
    point, _ = sized
    entry = point["gate"]["ss_cold"]
    side = point["side"]
    cm = 1.78 * (side + 0.055) ** 2
    assert entry["c_m"] == pytest.approx(cm, rel=1e-3)
    assert entry["dv_g"] == pytest.approx(1.62 * cm / (cm + entry["c_gate"]), rel=1e-6)
    # the swing must clear the off level at VDDL minimum
    assert entry["dv_g"] >= entry["vov"] + 0.1


def test_cm_meets_needed_swing_at_every_low_corner(sized):
    point, record = sized
    needed = step(record, "dv_g_needed").value
    for name in ("ss_cold", "ss_hot", "fs_cold"):
        assert point["gate"][name]["dv_g"] >= needed - 2e-3, name


def test_steering_stack_by_hand(sized, tables):
    point, record = sized
    # R6: VDDL_min - V_GS,steer >= V_dsat,tail + V_en + 0.1 at the slow cold corner
    density_tail = point["i_r"] / (point["tail_ratio"] * point["tail_unit"])
    density_steer = point["i_r"] / (point["tail_ratio"] * point["steer_unit"])
    v_cs = 1.62 - tables.vgs("ss_cold", 0.5, density_steer, 0.5)
    dsat = tables.vgs("ss_cold", 1.0, density_tail, 0.0) - tables.get("ss_cold", "thick_n", 1.0, "vth_v", "vsb=0.0")
    assert v_cs - dsat - 0.02 >= 0.1
    assert step(record, "stack_spare").value <= v_cs - dsat - 0.02 + 1e-9


def test_kick_driver_by_hand(sized, tables):
    point, record = sized
    side = point["side"]
    # drawn C_m at the high MIM corner (2.23 fF/um2, edge 0.245 um) in series with C_G at ss_hot,
    # plus a tenth of C_m for the bottom plate
    cm = 2.23 * (side + 0.245) ** 2
    c_gate = point["gate"]["ss_hot"]["c_gate"]
    c_kick = cm * c_gate / (cm + c_gate) + 0.1 * cm
    assert c_kick == pytest.approx(515.6, abs=0.5)
    # the on kick at VDDL 1.62 V must cover dV_G in the time the off kick covers V_ov
    dv_g = 1.62 * cm / (cm + c_gate)
    vov = point["gate"]["ss_hot"]["vov"]
    tau = 0.035 * 400e-12
    tau_on = tau * vov / dv_g
    assert tau_on == pytest.approx(9.82e-12, rel=2e-3)
    # two devices in series at 1436.37 ohm um
    assert point["nand_n"] == pytest.approx(2 * 1436.37 * c_kick * 1e-15 / tau_on, abs=0.05)
    assert step(record, "w_nand_n").inputs["corner"] == "ss_hot"
    # the pull-up at ss_cold (4913.19 ohm um) may not lag the pull-down there (872.942 ohm um), whose
    # time constant times dV_G / V_ov is under tau
    c_gate = point["gate"]["ss_cold"]["c_gate"]
    c_kick = cm * c_gate / (cm + c_gate) + 0.1 * cm
    tau_n = 2 * 872.942 * c_kick * 1e-15 / point["nand_n"]
    tau_off = tau_n * (1.62 * cm / (cm + c_gate)) / point["gate"]["ss_cold"]["vov"]
    assert tau_off == pytest.approx(12.6e-12, rel=5e-3)
    assert point["nand_p"] == pytest.approx(4913.19 * c_kick * 1e-15 / tau_off, abs=0.05)
    assert step(record, "w_nand_p").inputs["corner"] == "ss_cold"


def test_mirror_length_is_shortest_within_budget(sized):
    _, record = sized
    chosen = step(record, "l_mirror")
    assert chosen.inputs["error_at_choice"] <= chosen.inputs["mirror_error"]
    assert chosen.value == 1.0


def test_energy_floor_by_hand():
    # R9: 9 mA average, VDDH 3.3 V, anode 1.9 V, 1.8 mA of references, 2.5 Gb/s
    floor = energy.floor(3.3, 1.9, 9.0, 1.8, 2.5)
    assert floor["headroom_pj"] == pytest.approx(1.4 * 9e-3 / 2.5e9 * 1e12)
    assert floor["reference_pj"] == pytest.approx(3.3 * 1.8e-3 / 2.5e9 * 1e12)
    assert floor["floor_pj"] == pytest.approx(5.04 + 2.376)


def test_energy_floor_is_over_the_stretch_row_at_every_corner(sized):
    point, _ = sized
    floors = dict(energy.floors("sky130", point))
    assert len(floors) == 7
    assert min(entry["floor_pj"] for entry in floors.values()) > 4


def test_log_interpolation_hand_values():
    assert equations._log_interp(2.0, (1, 4), (1.0, 2.0), "x") == pytest.approx(1.5)
    with pytest.raises(WealError):
        equations._log_interp(5.0, (1, 4), (1.0, 2.0), "x")


def test_fingers_round_up():
    assert equations._fingers(44.9, 10.0) == (5, 8.98)
    assert equations._fingers(10.01, 10.0) == (2, 5.01)
    assert equations._fingers(0.2, 10.0, 1.0) == (1, 1.0)


def test_unknown_kit_fails():
    with pytest.raises(WealError, match="nokit"):
        equations.size("nokit")


def test_table_without_a_needed_entry_fails(tmp_path):
    source = characterize.table_path("sky130").read_text().splitlines()
    kept = [line for line in source if ",thick_p,1,cgg_ff_um2,vsg=1.0," not in line]
    path = tmp_path / "units.csv"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(WealError, match="cgg"):
        equations.size("sky130", table_path=path)
