import math
import re
import subprocess

import numpy as np
import pytest

from weal import ac, characterize, cutoff, design, equations, predict, vcsel
from weal import kit as kits
from weal.errors import WealError
from weal.measure import load_kit

ROOT = predict.ROOT
KIT = kits.load("sky130")
TABLES = equations.Tables(characterize.load("sky130"))
POINT = design.load(predict.design_path("sky130"))
BUDGET = equations.load_targets()["budget"]
VALUES = cutoff.design_inputs(POINT, BUDGET)
MODEL = vcsel.load()
TT = kits.corner(KIT, "tt")


def bare_load(**changes):
    """The VCSEL model without L_bond, C_j and the pad, so out drives R_s + r_d alone."""
    return MODEL | {"lbond": 0.0, "cj": 0.0, "cpad": 0.0} | changes


def plain_node(capacitance, conductance=0.0, current=14e-3, temp=27.0):
    return dict(g_ds=conductance, c_fixed=capacitance, mirrors={}, current=current, temp=temp)


def r_load(current=14e-3, temp=27.0):
    return MODEL["rs"] + MODEL["n"] * vcsel.BOLTZMANN_Q * (temp + 273.15) / current


# single pole by hand

@pytest.mark.parametrize("pole", [20e6, 0.5e9])
def test_single_pole_by_hand(pole):
    # out sees C against R_L = R_s + n V_T / I = 50 + 2 x 25.865 mV / 14 mA = 53.695 Ohm. Against the
    # value at 1 MHz the gain falls 3 dB at f_p sqrt(1 + 2 (1 MHz / f_p)^2): 1.0025 f_p for a pole at
    # 20 MHz, and f_p to within 4e-6 for one at 0.5 GHz
    resistance = r_load()
    assert resistance == pytest.approx(53.695, abs=1e-3)
    capacitance = 1 / (2 * math.pi * resistance * pole)
    found = cutoff.cutoff_hz(plain_node(capacitance), bare_load())
    assert found == pytest.approx(pole * math.sqrt(1 + 2 * (1e6 / pole) ** 2), rel=1e-6)


def test_output_conductance_shares_the_load():
    # 1 mS beside 53.695 Ohm leaves 50.96 Ohm, so the same 5 pF cuts off 5.4 % higher
    resistance = 1 / (1 / r_load() + 1e-3)
    assert resistance == pytest.approx(50.96, abs=0.01)
    found = cutoff.cutoff_hz(plain_node(5e-12, 1e-3), bare_load())
    assert found == pytest.approx(1 / (2 * math.pi * resistance * 5e-12), rel=1e-4)
    assert found / cutoff.cutoff_hz(plain_node(5e-12), bare_load()) == pytest.approx(1.0537, abs=1e-4)


def test_hot_junction_lowers_the_cutoff():
    # r_d grows with the temperature: 2 x 34.31 mV / 14 mA = 4.90 Ohm at 125 C against 3.70 at 27 C
    cold = cutoff.cutoff_hz(plain_node(5e-12), bare_load())
    hot = cutoff.cutoff_hz(plain_node(5e-12, temp=125.0), bare_load())
    assert cold / hot == pytest.approx(r_load(temp=125.0) / r_load(), rel=1e-5)
    assert r_load(temp=125.0) - r_load() == pytest.approx(1.206, abs=1e-3)


# the mirror's feed-forward term

def test_mirror_admittance_at_low_and_high_frequency():
    g_m, g_m_out, c_c, c_g = 1e-3, 7.5e-3, 100e-15, 1.8e-12
    pole = g_m / (2 * math.pi * c_g)
    low, high = pole * 1e-4, pole * 1e4
    y_low, y_high = cutoff.mirror_admittance([low, high], g_m, g_m_out, c_c, c_g)
    # far below the gate's pole out sees c_c (1 + g_m_out / g_m) = 0.85 pF, and a conductance that
    # grows as f^2, here under a thousandth of the susceptance
    assert y_low.imag / (2 * math.pi * low) == pytest.approx(c_c * (1 + g_m_out / g_m), rel=1e-6)
    assert 0 < y_low.real < 1e-3 * y_low.imag
    # far above, (g_m_out + g_m c_c / c_g) c_c / c_g = 0.4198 mS and c_c in series with the rest of
    # c_g, 94.4 fF
    assert y_high.real == pytest.approx((g_m_out + g_m * c_c / c_g) * c_c / c_g, rel=1e-6)
    assert y_high.real == pytest.approx(0.41975e-3, rel=1e-4)
    assert y_high.imag / (2 * math.pi * high) == pytest.approx(c_c * (c_g - c_c) / c_g, rel=1e-6)
    # a gate without outputs is c_c in series with the rest of c_g at every frequency
    y_bare = cutoff.mirror_admittance([low], g_m, 0.0, c_c, c_g)[0]
    assert y_bare.imag / (2 * math.pi * low) == pytest.approx(c_c, rel=1e-6)


def test_gate_that_follows_out_lowers_the_cutoff():
    # the same 3 pF node, with and without one mirror of a 1.8 pF gate under it
    plain = plain_node(3e-12)
    mirrored = plain | {"mirrors": {"slice": (7, dict(g_m=0.84e-3, g_m_out=6.5e-3, c_c=116e-15, c_g=1.79e-12))}}
    assert cutoff.cutoff_hz(mirrored, MODEL) < 0.8 * cutoff.cutoff_hz(plain, MODEL)


# the slice's mirror at tt by hand

def test_slice_mirror_at_tt_by_hand():
    # I_r = 178.571 uA in one unit of 44.95 um: 3.973 uA/um, V_SG 1.4174 V and V_th 0.9903 V, so
    # g_m = 2 I_r / V_ov = 0.8362 mS. C_c = 8 W C_gd + 38 fF of wiring = 115.96 fF. C_G =
    # 9 W L C_gg + 160 fF of wiring + C_m (2.0 fF/um2 (18.9 + 0.15 um)^2 = 725.8 fF) = 1791.6 fF, so
    # the gate's pole is at 74.3 MHz
    terms = cutoff.output_node(TABLES, TT, KIT["geometry"], VALUES, MODEL)
    count, entry = terms["mirrors"]["slice"]
    assert count == 7
    vsg = TABLES.vsg("tt", 1.0, 178.571 / 44.95)
    vov = vsg - TABLES.get("tt", "thick_p", 1.0, "vth_v", "vsg=1.2")
    assert entry["g_m"] == pytest.approx(2 * 178.571e-6 / vov, rel=1e-6)
    assert entry["g_m"] == pytest.approx(0.8362e-3, rel=1e-3)
    assert entry["c_c"] == pytest.approx((8 * 44.95 * TABLES.cgd("tt", 1.0, vsg) + 38) * 1e-15, rel=1e-6)
    assert entry["c_c"] == pytest.approx(115.96e-15, rel=1e-3)
    c_m = 2.0 * (18.9 + 0.15) ** 2
    assert entry["c_g"] == pytest.approx((9 * 44.95 * TABLES.cgg("tt", 1.0, vsg, vsg) + 160 + c_m) * 1e-15, rel=1e-6)
    assert entry["c_g"] == pytest.approx(1791.6e-15, rel=1e-3)
    assert entry["pole_hz"] == pytest.approx(74.3e6, rel=2e-3)
    # the bias mirror: 500 uA in three units, 24 outputs, three blocks of gate wiring and no C_m
    _, bias = terms["mirrors"]["bias"]
    vsg_b = TABLES.vsg("tt", 1.0, 500 / (3 * 44.95))
    assert bias["c_c"] == pytest.approx((24 * 44.95 * TABLES.cgd("tt", 1.0, vsg_b) + 3 * 38) * 1e-15, rel=1e-6)
    assert bias["c_g"] == pytest.approx((27 * 44.95 * TABLES.cgg("tt", 1.0, vsg_b, vsg_b) + 3 * 160) * 1e-15, rel=1e-6)


def test_out_wiring_counts_every_block():
    # seven slices and three bias blocks of 120 - 38 fF each, and the HFD's 55 fF
    terms = cutoff.output_node(TABLES, TT, KIT["geometry"], VALUES, MODEL)
    assert terms["c_wire"] == pytest.approx((10 * 82 + 55) * 1e-15, rel=1e-9)


def test_ratio_slope_of_a_parabola():
    # a ratio of 0.9 + 0.1 (V_SD - 1) - 0.05 (V_SD - 1)^2 has the slope 0.1 - 0.1 (V_SD - 1)
    class Curve:
        def ratio(self, corner, length, density, vsd):
            return 0.9 + 0.1 * (vsd - 1) - 0.05 * (vsd - 1) ** 2

    for v_sd in (0.7, 1.085, 1.39, 1.9):
        assert cutoff.ratio_slope(Curve(), "tt", 1.0, 4.0, v_sd) == pytest.approx(0.1 - 0.1 * (v_sd - 1), rel=1e-9)


# the committed prediction

@pytest.mark.parametrize("name", [corner.name for corner in kits.corners(KIT)])
def test_design_file_reproduces_the_committed_cutoff(name):
    # the path taken at a corner outside the lock, on the committed table at a locked one
    found, _ = cutoff.predict(TABLES, kits.corner(KIT, name), KIT["geometry"], VALUES, MODEL)
    assert found == pytest.approx(POINT["hfd"]["prediction"][name]["cutoff_ghz"], abs=1e-4)


def test_reference_point_is_the_bench_s_first_point():
    text = (ROOT / "benches" / "sky130" / "ac.spice").read_text()
    start = re.search(r"^ac dec \d+ (\S+) ", text, re.M)[1]
    assert start == "1meg" and cutoff.REFERENCE_HZ == 1e6


# unusable inputs

@pytest.mark.parametrize("key", ["i_r_ua", "bias_units", "hfd_c_node_ff", "budget_gate_out_wire_ff"])
def test_missing_input_fails(key):
    values = dict(VALUES)
    del values[key]
    with pytest.raises(WealError, match=f"lacks {key}"):
        cutoff.output_node(TABLES, TT, KIT["geometry"], values, MODEL)


@pytest.mark.parametrize("garbled", ["178.6", None, float("nan"), -1.0, True])
def test_garbled_input_fails(garbled):
    values = dict(VALUES, i_r_ua=garbled)
    with pytest.raises(WealError, match="the output-node model's i_r_ua is"):
        cutoff.output_node(TABLES, TT, KIT["geometry"], values, MODEL)


def test_design_without_the_bias_path_fails():
    point = dict(POINT)
    del point["lfd"]
    with pytest.raises(WealError, match="no \\[lfd\\]"):
        cutoff.design_inputs(point, BUDGET)
    point = dict(POINT, lfd=dict(POINT["lfd"]))
    del point["lfd"]["i_dac_ua"]
    with pytest.raises(WealError, match="i_bias_ref_ua is None"):
        cutoff.design_inputs(point, BUDGET)
    with pytest.raises(WealError, match="lacks budget_gate_wire_ff"):
        cutoff.design_inputs(POINT, {key: value for key, value in BUDGET.items() if key != "gate_wire_ff"})


def test_corner_missing_from_the_table_fails():
    with pytest.raises(WealError, match="at nocorner"):
        cutoff.output_node(TABLES, kits.Corner("nocorner", "tt", 1.8, 27.0, "typ", "typ", 3.3), KIT["geometry"],
                           VALUES, MODEL)


def test_mirror_below_its_threshold_fails():
    class Low(equations.Tables):
        def vsg(self, corner, length, density):
            return 0.5

    with pytest.raises(WealError, match="is not over its V_th"):
        cutoff.output_node(Low(TABLES.table), TT, KIT["geometry"], VALUES, MODEL)


def test_response_without_a_cutoff_fails():
    with pytest.raises(WealError, match="stays within 3 dB"):
        cutoff.cutoff_hz(plain_node(1e-18), bare_load())
    # a pole at 3 MHz is too close to the 1 MHz reference for the bench's reading
    with pytest.raises(WealError, match="less than a decade above"):
        cutoff.cutoff_hz(plain_node(1 / (2 * math.pi * r_load() * 3e6)), bare_load())


# the model as an RC network in ngspice, read by the bench's own post script

def model_deck(terms):
    """The output node's terms as a network: each mirror's gate is a node with 1 / g_m and the rest
    of C_G to ground and c_c to out, and its outputs a VCCS from out. count equal mirrors in
    parallel are one with count times each value, their gates moving together."""
    lines = ["output-node model of WEAL as an RC network", f".include {ROOT / 'benches' / 'vcsel.spice'}",
             f"idc 0 out dc {terms['current']:.12g}", "iinj 0 inj dc 0 ac 1", "vinj inj out 0", "xload out 0 vcsel",
             # the output conductance carries no DC, so the VCSEL takes the whole current
             f"rds out ds {1 / terms['g_ds']:.12g}", "cds ds 0 1", f"cfixed out 0 {terms['c_fixed']:.12g}"]
    for name, (count, entry) in terms["mirrors"].items():
        lines += [f"cc_{name} out g_{name} {count * entry['c_c']:.12g}",
                  f"cg_{name} g_{name} 0 {count * (entry['c_g'] - entry['c_c']):.12g}",
                  f"rg_{name} g_{name} 0 {1 / (count * entry['g_m']):.12g}",
                  f"gm_{name} out 0 g_{name} 0 {count * entry['g_m_out']:.12g}"]
    lines += [f".temp {terms['temp']:g}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "ac dec 40 1meg 100g", f"wrdata {ac.FILE} {' '.join(ac.VECTORS)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_model_network_in_ngspice_matches_the_formula(tmp_path, name):
    corner = kits.corner(KIT, name)
    terms = cutoff.output_node(TABLES, corner, KIT["geometry"], VALUES, MODEL)
    (tmp_path / "run.sp").write_text(model_deck(terms))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    run = ac.AcRun(tmp_path, load_kit("sky130"), corner)
    frequency = run.table["frequency"]
    simulated = run.phasor(ac.JUNCTION) / run.phasor(ac.INJECTED)
    formula = cutoff.junction_gain(terms, MODEL, frequency)
    # the diode's r_d in ngspice includes its saturation current, about 1e-12 of the DC current
    assert np.allclose(np.abs(simulated), np.abs(formula), rtol=1e-4)
    assert np.allclose(np.angle(simulated), np.angle(formula), atol=1e-4)
    # the bench's 40 points a decade, read on log frequency, against the exact crossing
    found, _ = run.cutoff
    assert found == pytest.approx(cutoff.cutoff_hz(terms, MODEL), rel=2e-3)
