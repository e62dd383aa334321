import hashlib
from dataclasses import replace

import pytest

from weal import characterize, design, kit as kits, predict, spice
from weal.errors import WealError

KIT = kits.load("sky130")
POINT = design.load(predict.design_path("sky130"))
COMMITTED = POINT["slice"]


def conditions(process="ff", vdd=1.62, temp=125, vddh=3.0, res="low", cap="high", name="crossing"):
    return kits.described(KIT, name, process, vdd, temp, vddh, res, cap)


def signoff_environment(**changes):
    # as signoff sets them for the ff_hot corner under at = {vdd = 1.62, vddh = 3.0}
    environment = {"SIGNOFF_CORNER": "ff_hot", "SIGNOFF_PROCESS": "ff", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "125",
                   "SIGNOFF_VDDH": "3.0", "SIGNOFF_RES": "low", "SIGNOFF_CAP": "high"}
    return environment | changes


# locked corners

@pytest.mark.parametrize("name", [corner.name for corner in kits.corners(KIT)])
def test_locked_corner_gives_the_committed_prediction(name):
    expected = {"ion_ma": COMMITTED["ion_design_ma"], "gate_swing_v": COMMITTED["gate_swing_v"][name],
                "vth_v": COMMITTED["vth_v"][name]}
    assert predict.slice_targets("sky130", name) == expected
    # the same conditions under another name, as a post script describes them
    locked = kits.corner(KIT, name)
    again = kits.described(KIT, "other", locked.process, locked.vdd, locked.temp, locked.vddh, locked.res, locked.cap)
    assert predict.slice_targets("sky130", again) == expected


@pytest.mark.parametrize("name", [corner.name for corner in kits.corners(KIT)])
def test_gate_equations_on_the_committed_table_reproduce_the_committed_prediction(name):
    # the path taken at any other corner, run on the committed table at a locked one
    entry = predict.gate_at(KIT, POINT, kits.corner(KIT, name), units=characterize.load("sky130"))
    assert entry["dv_g"] == pytest.approx(COMMITTED["gate_swing_v"][name], abs=5e-5)
    assert entry["vth"] == pytest.approx(COMMITTED["vth_v"][name], abs=5e-5)


def test_locked_match_needs_every_condition():
    ff_hot = kits.corner(KIT, "ff_hot")
    assert kits.locked(KIT, conditions(vdd=1.98, vddh=3.6)) == ff_hot
    assert kits.locked(KIT, conditions(vdd=1.98, vddh=3.6, cap="low")) is None
    assert kits.locked(KIT, conditions(vdd=1.98, vddh=3.0)) is None
    assert kits.locked(KIT, conditions(vdd=1.62, vddh=3.6)) is None
    assert kits.locked(KIT, conditions(vdd=1.98, vddh=3.6, temp=124)) is None


# any other corner

def test_corner_outside_the_lock_is_characterised_once(tmp_path, monkeypatch):
    # ff, 125 C, res low, cap high is ff_hot with VDDL 1.62 V and VDDH 3.0 V. VDDH shifts no device
    # figure here (every bias is taken from it), so V_th is ff_hot's and dV_G = VDDL C_m / (C_m + C_G)
    # scales with VDDL alone.
    corner = kits.from_environment(KIT, signoff_environment())
    targets = predict.slice_targets("sky130", corner, build_root=tmp_path)
    assert targets["ion_ma"] == COMMITTED["ion_design_ma"]
    assert targets["vth_v"] == pytest.approx(COMMITTED["vth_v"]["ff_hot"], abs=2e-3)
    assert targets["gate_swing_v"] == pytest.approx(COMMITTED["gate_swing_v"]["ff_hot"] * 1.62 / 1.98, rel=0.01)
    folder = tmp_path / "characterize" / "sky130" / "corners" / "ff_125C_vdd1.62_vddh3_res-low_cap-high"
    assert (folder / "done").is_file()

    def no_run(*arguments):
        raise AssertionError("simulated again")

    monkeypatch.setattr(spice, "run", no_run)
    assert predict.slice_targets("sky130", corner, build_root=tmp_path) == targets


def test_interrupted_characterisation_runs_again(tmp_path, monkeypatch):
    runs = []

    def fake_run(kit, deck, folder):
        runs.append(folder)
        raise WealError("ngspice failed")

    monkeypatch.setattr(spice, "run", fake_run)
    folder = tmp_path / "characterize" / "sky130" / "corners" / conditions().label()
    folder.mkdir(parents=True)
    (folder / "done").write_text("a deck that is not this one\n")
    with pytest.raises(WealError, match="ngspice failed"):
        predict.slice_targets("sky130", conditions(), build_root=tmp_path)
    assert runs == [folder]
    assert not (folder / "done").exists()


def test_garbled_cached_table_fails(tmp_path, monkeypatch):
    # a folder marked done for this very deck, whose ngspice output was cut short afterwards
    corner = replace(conditions(), name=conditions().label())
    deck = characterize._deck(KIT, corner)
    folder = tmp_path / "characterize" / "sky130" / "corners" / corner.name
    folder.mkdir(parents=True)
    (folder / "done").write_text(hashlib.sha256(deck.encode()).hexdigest() + "\n")
    monkeypatch.setattr(spice, "run", lambda *arguments: pytest.fail("simulated again"))
    for text, reason in ((" v-sweep i(vmd_p0)\n 0.0 1e-9\n 0.002\n", "columns do not match the header"),
                         ("", "columns do not match the header"),
                         (" v-sweep i(vmd_p0)\n 0.0 1e-9\n 0.002 1e-9.5\n", "a value is not a number")):
        (folder / "dc.txt").write_text(text)
        with pytest.raises(WealError, match=f"dc.txt: {reason}"):
            predict.slice_targets("sky130", conditions(), build_root=tmp_path)


def test_each_description_has_its_own_folder():
    labels = {conditions().label(), conditions(process="ss").label(), conditions(vddh=3.3).label(),
              conditions(temp=-40).label(), conditions(res="high", cap="low").label(), conditions(vdd=1.8).label()}
    assert len(labels) == 6


# unusable descriptions

@pytest.mark.parametrize("process", ["noprocess", "ll"])
def test_unknown_process_is_an_error(process):
    # ll is a section of the SKY130 library that the kit file does not use
    with pytest.raises(WealError, match=f"kit sky130 has no process '{process}'"):
        predict.slice_targets("sky130", kits.Corner("x", process, 1.8, 27.0, "typ", "typ", 3.3))
    with pytest.raises(WealError, match=f"kit sky130 has no process '{process}'"):
        kits.from_environment(KIT, signoff_environment(SIGNOFF_PROCESS=process))


@pytest.mark.parametrize("changes, reason", [
    ({"SIGNOFF_VDDH": ""}, "SIGNOFF_VDDH is not set"),
    ({"SIGNOFF_RES": ""}, "SIGNOFF_RES is not set"),
    ({"SIGNOFF_VDD": "1.62V"}, "vdd '1.62V' is not a number"),
    ({"SIGNOFF_TEMP": "nan"}, "temp 'nan' is not a number"),
    ({"SIGNOFF_VDD": "-1.62"}, "must both be positive"),
    ({"SIGNOFF_CAP": "typ"}, "both must be typ, or each low or high"),
    ({"SIGNOFF_CAP": "nominal"}, "both must be typ, or each low or high"),
])
def test_garbled_description_is_an_error(changes, reason):
    with pytest.raises(WealError, match=reason):
        kits.from_environment(KIT, signoff_environment(**changes))


def test_design_without_the_sized_devices_fails(tmp_path):
    text = predict.design_path("sky130").read_text().replace('name = "cm"', 'name = "ckick"')
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(WealError, match="no mirror reference unit mr or kick capacitor cm"):
        predict.slice_targets("sky130", conditions(), path=path, build_root=tmp_path)


# the HFD

@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_hfd_model_on_the_committed_table_reproduces_the_committed_prediction(name):
    # the path taken at a corner outside the lock, run on the committed table at a locked one
    from weal import equations, hfd, vcsel

    corner = kits.corner(KIT, name)
    tables = equations.Tables(characterize.load("sky130"))
    mim = next(device for device in POINT["hfd"]["devices"] if device.is_cap)
    dv_g = COMMITTED["gate_swing_v"][name]
    entry = hfd.corner_model(tables, corner, mim.w, dv_g, POINT["hfd"]["model"], vcsel.load())
    committed = POINT["hfd"]["prediction"][name]
    assert entry["c_out"] == pytest.approx(committed["c_out_ff"], abs=1e-3)
    # dV_G is committed to four digits
    assert entry["error"] * 100 == pytest.approx(committed["step_error_pct"], abs=5e-3)


def test_hfd_prediction_outside_the_lock(tmp_path):
    # ff, 125 C, VDDL 1.62 V, VDDH 3.0 V, cap high: the MIM and the thick devices are ff_hot's, but
    # the mirrors' outputs sit 0.6 V nearer their knee at the lower VDDH, so their g_ds takes more of
    # the injected current and the cutoff rises; the step error follows the lower VDDL down
    from weal import cutoff, equations, vcsel

    crossing = conditions()
    found = predict.hfd_prediction("sky130", crossing, "cutoff_ghz", build_root=tmp_path)
    tables = equations.Tables(characterize.load("sky130"))
    values = cutoff.design_inputs(POINT, equations.load_targets()["budget"])
    on_ff_hot, _ = cutoff.predict(tables, replace(kits.corner(KIT, "ff_hot"), vdd=1.62, vddh=3.0), KIT["geometry"],
                                  values, vcsel.load())
    assert found == pytest.approx(on_ff_hot, rel=1e-3)
    assert found > POINT["hfd"]["prediction"]["ff_hot"]["cutoff_ghz"] * 1.05
    values = predict.hfd_at(KIT, POINT, crossing, tmp_path)
    assert values["step_error_pct"] < POINT["hfd"]["prediction"]["ff_hot"]["step_error_pct"]
    with pytest.raises(predict.NoPrediction):
        predict.hfd_prediction("sky130", crossing, "park_v", build_root=tmp_path)
