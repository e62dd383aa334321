import re
import subprocess

import pytest

from weal import ROOT, merge
from weal.errors import WealError

FLAT = (ROOT / "tests" / "cases" / "merge" / "flat.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            found[(*words[1:6], values["l"])] = values
    return found


def test_parallel_fingers_merge_with_summed_geometry():
    merged = devices(merge.merge(FLAT, "cellx"))
    # X1 is X0 with drain and source swapped, so its ad/as and pd/ps swap too
    output = merged[("out", "g", "vddh", "vddh", "sky130_fd_pr__pfet_g5v0d10v5", "1")]
    assert float(output["w"]) == 18 and output["nf"] == "2" and output["l"] == "1"
    assert float(output["ad"]) == pytest.approx(2.6) and float(output["as"]) == pytest.approx(5.2)
    assert float(output["pd"]) == pytest.approx(18.56) and float(output["ps"]) == pytest.approx(37.12)


def test_other_lengths_gates_and_elements_stay_apart():
    text = merge.merge(FLAT, "cellx")
    merged = devices(text)
    assert len(merged) == 4
    assert any(values["l"] == "2" for values in merged.values())
    assert ("g", "g", "vddh", "vddh", "sky130_fd_pr__pfet_g5v0d10v5", "1") in merged
    # other elements pass through, lower-cased as ngspice reads them
    assert "x5 g vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in text
    assert "c0 g vddh 7.8e-14" in text
    assert re.search(r"^\.subckt cellx d g out vddh vss$", text, re.M)


@pytest.mark.parametrize("text, reason", [
    (FLAT.replace("w=2.8 l=0.5", "w=2.8 l=half"), "not a number"),
    (FLAT.replace("w=2.8 l=0.5", "w=2.8"), "no l="),
    (FLAT.replace("l=0.5", "l=0.5 m=2"), "multiplier"),
    (FLAT.replace(".ends", ""), "no .ends"),
    (FLAT.replace("w=2.8 l=0.5", "w=2.8 l=0.5 nf=1.5"), "not a finger count"),
    (FLAT.replace("cellx", "celly"), "0 subckts named cellx"),
    ("+ w=1\n", "nothing to continue"),
])
def test_garbled_netlists_fail(text, reason):
    with pytest.raises(WealError, match=reason):
        merge.merge(text, "cellx")


@pytest.mark.parametrize("written, value", [("5.77528k", 5775.28), ("811.00818", 811.00818), ("2.5u", 2.5e-6),
                                            ("1.5meg", 1.5e6), ("3e-2", 0.03), ("4M", 4e-3)])
def test_scaled_numbers_merge(written, value):
    # Magic writes a dummy's share of the ring's junction with a suffix
    # X1 is X0 flipped, so its ps adds to the merged pd
    merged = devices(merge.merge(FLAT.replace("ps=9.28", f"ps={written}", 1), "cellx"))
    output = merged[("out", "g", "vddh", "vddh", "sky130_fd_pr__pfet_g5v0d10v5", "1")]
    assert float(output["pd"]) == pytest.approx(9.28 + value, rel=1e-6)


@pytest.mark.parametrize("written", ["5.7x", "k", "1.2.3", "5kk"])
def test_unknown_suffixes_fail(written):
    with pytest.raises(WealError, match="not a number"):
        merge.merge(FLAT.replace("l=0.5", f"l={written}", 1), "cellx")


def test_merged_device_draws_the_current_of_its_fingers(tmp_path):
    # second simulation: the flat and the merged mirror output carry the same current
    body = """* {name}
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
{cell}
vout out 0 2.0
vg g 0 1.8
vh vddh 0 3.3
vd d 0 0
vs vss 0 0
x1 d g out vddh vss cellx
.control
op
print i(vout)
.endc
.end
"""
    import os

    from weal import kit as kits

    (tmp_path / ".spiceinit").write_text("\n".join(kits.load("sky130")["models"]["init"]) + "\n")
    currents = []
    for name, cell in (("flat", FLAT), ("merged", merge.merge(FLAT, "cellx"))):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(body.format(name=name, pdk=os.environ["PDK_ROOT"], cell=cell))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
        match = re.search(r"i\(vout\) = (\S+)", result.stdout)
        assert match, result.stdout + result.stderr
        currents.append(float(match[1]))
    assert currents[1] == pytest.approx(currents[0], rel=1e-6)
    assert abs(currents[0]) > 1e-5
