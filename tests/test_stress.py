import numpy as np
import pytest

from weal import measure, stress
from weal.errors import WealError

RATINGS = measure.load_kit("sky130")["ratings"]
TIME = np.linspace(0, 40e-9, 401)

THICK_N = "sky130_fd_pr__nfet_g5v0d10v5"
THIN_N = "sky130_fd_pr__nfet_01v8"
THIN_P = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def constant(volts):
    return np.full_like(TIME, volts)


def table(**nets):
    columns = {"time": TIME}
    for net, wave in nets.items():
        columns[f"v(xdut.{net})"] = wave
    return columns


def worst(devices, columns):
    return stress.worst_stress(devices, RATINGS, {}, "xdut", columns)


# A pull-down whose drain dips to 0 V at 30 ns while its gate sits at 5 V and
# its source at 1 V: V_GD = 5 V is the worst pair, above V_GS (4 V) and V_DS (1 V).
def pulldown_table():
    drain = constant(1.0)
    drain[300] = 0.0
    return dict(d=drain, g=constant(5.0), s=constant(1.0))


def test_gate_to_drain_beats_drain_to_source():
    devices = [stress.Device("xpd", THICK_N, ("d", "g", "s", "s"))]
    result = worst(devices, table(**pulldown_table()))
    thick = result["thick"]
    assert thick.pair == "V_GD"
    assert thick.volts == pytest.approx(5.0)
    assert thick.time == pytest.approx(30e-9)
    assert thick.pct == pytest.approx(5.0 / 5.5 * 100, rel=1e-9)
    assert "xpd V_GD 5 V at 30 ns" in thick.describe()


def test_source_and_drain_alike():
    # the same device with drain and source swapped in the netlist
    devices = [stress.Device("xpd", THICK_N, ("s", "g", "d", "s"))]
    result = worst(devices, table(**pulldown_table()))
    assert result["thick"].pair == "V_GS"
    assert result["thick"].pct == pytest.approx(5.0 / 5.5 * 100, rel=1e-9)


def test_bulk_pairs_use_vbs():
    # source and drain at 0, bulk at -2 V: V_BS and V_BD are 2 V on a 1.95 V thin rating
    devices = [stress.Device("xb", THIN_N, ("d", "g", "s", "b"))]
    result = worst(devices, table(d=constant(0.0), g=constant(0.5), s=constant(0.0), b=constant(-2.0)))
    assert result["thin"].pair == "V_BS"
    assert result["thin"].volts == pytest.approx(-2.0)
    assert result["thin"].pct == pytest.approx(2.0 / 1.95 * 100, rel=1e-9)


def test_bulk_to_drain_on_thick_device():
    # drain 5 V, gate 2 V, source and bulk 0 V: V_BD (5 V of 5.5) beats V_GD (3 V) and V_DS (5 V of 11)
    devices = [stress.Device("xt", THICK_N, ("d", "g", "s", "s"))]
    result = worst(devices, table(d=constant(5.0), g=constant(2.0), s=constant(0.0)))
    assert result["thick"].pair == "V_BD"
    assert result["thick"].pct == pytest.approx(5.0 / 5.5 * 100, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_devices_either_order(order):
    # thin: xa V_DS 1.5 V (76.9 %), xb V_GS 1.8 V (92.3 %)
    # thick: xpd V_GD 5 V (90.9 %), xcm 4 V across (80 %)
    devices = [
        stress.Device("xa", THIN_N, ("a", "vss", "vss", "vss")),
        stress.Device("xb", THIN_P, ("vss", "bg", "vss", "vss")),
        stress.Device("xpd", THICK_N, ("d", "g", "s", "s")),
        stress.Device("xcm", MIM, ("g", "s2")),
    ][::order]
    columns = table(a=constant(1.5), bg=constant(-1.8), s2=constant(1.0), vss=constant(0.0), **pulldown_table())
    result = worst(devices, columns)
    assert (result["thin"].device, result["thin"].pair) == ("xb", "V_GS")
    assert result["thin"].pct == pytest.approx(1.8 / 1.95 * 100, rel=1e-9)
    assert (result["thick"].device, result["thick"].pair) == ("xpd", "V_GD")
    assert result["thick"].pct == pytest.approx(5.0 / 5.5 * 100, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_mim_can_be_the_thick_worst(order):
    devices = [
        stress.Device("xpd", THICK_N, ("d", "g", "s", "s")),
        stress.Device("xcm", MIM, ("g", "s2")),
    ][::order]
    columns = table(s2=constant(0.2), **pulldown_table())
    result = worst(devices, columns)
    assert (result["thick"].device, result["thick"].pair) == ("xcm", "V_CAP")
    assert result["thick"].pct == pytest.approx(4.8 / 5.0 * 100, rel=1e-9)
    assert isinstance(result["thin"], WealError)


def test_missing_net_fails_its_oxide_only():
    devices = [
        stress.Device("x0", THIN_N, ("a_120_n40#", "g", "vss", "vss")),
        stress.Device("xpd", THICK_N, ("d", "g", "s", "s")),
    ]
    columns = table(vss=constant(0.0), **pulldown_table())
    result = worst(devices, columns)
    assert isinstance(result["thin"], WealError)
    assert "a_120_n40#" in str(result["thin"])
    assert result["thick"].device == "xpd"


def test_ports_and_ground_map_to_bench_nodes():
    vectors = stress.net_vectors(["d", "vss", "out"], ["d", "0", "out_dut"], "xdut")
    assert vectors == {"d": "v(d)", "vss": None, "out": "v(out_dut)"}
    assert stress.vector_of("g", vectors, "xdut") == "v(xdut.g)"
    assert stress.vector_of("gnd", vectors, "xdut") is None
    with pytest.raises(WealError):
        stress.net_vectors(["d", "vss"], ["d"], "xdut")


EXTRACTED = """\
* NGSPICE file created from ldd_lfd_slice.ext - technology: sky130A

.subckt other a b
X0 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt ldd_lfd_slice d en out
+ vss
X0 out a_120_n40# vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.2 pd=4.8
+ as=1.2 ps=4.8 w=4 l=0.5
X1 a_120_n40# en vss vss SKY130_FD_PR__NFET_01V8 w=1 l=0.15 $ enable
X2 a_120_n40# d sky130_fd_pr__cap_mim_m3_1 l=17 w=17
C0 out vss 12.3f
C1 a_120_n40# VSUBS 0.4f
R0 out out__1 3.2
.ends
"""


def test_extracted_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    ports, devices = stress.read_subckt(path, "ldd_lfd_slice", RATINGS)
    assert ports == ["d", "en", "out", "vss"]
    assert [(device.name, device.model, device.nodes) for device in devices] == [
        ("x0", THICK_N, ("out", "a_120_n40#", "vss", "vss")),
        ("x1", THIN_N, ("a_120_n40#", "en", "vss", "vss")),
        ("x2", MIM, ("a_120_n40#", "d")),
    ]


def test_instance_line(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("title\nxdut d db vddl nb_dut\n+ out_dut vddl vddh_dut 0 ldd_lfd_slice\nx2 d db vddl nb2 out vddl vddh 0 ldd_lfd_slice\n")
    assert stress.read_instance(path, "xdut", "ldd_lfd_slice") == ["d", "db", "vddl", "nb_dut", "out_dut", "vddl", "vddh_dut", "0"]


def test_unrated_device_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ldd_lfd_slice a b\nX0 a b sky130_fd_pr__res_xhigh_po_0p35 l=3\n.ends\n")
    with pytest.raises(WealError, match="no rating"):
        stress.read_subckt(path, "ldd_lfd_slice", RATINGS)


def test_wrong_terminal_count_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ldd_lfd_slice a b\nX0 a b a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(WealError, match="3 terminals"):
        stress.read_subckt(path, "ldd_lfd_slice", RATINGS)


@pytest.mark.parametrize("text, reason", [
    (".subckt other a\n.ends\n", "no subckt"),
    (".subckt ldd_lfd_slice a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=1\n", "no .ends"),
    (".subckt ldd_lfd_slice a b\nC0 a b 1f\n.ends\n", "no rated devices"),
])
def test_unusable_subckt_fails(tmp_path, text, reason):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(WealError, match=reason):
        stress.read_subckt(path, "ldd_lfd_slice", RATINGS)


def test_missing_files_fail(tmp_path):
    with pytest.raises(WealError, match="can't read"):
        stress.read_subckt(tmp_path / "cells.spice", "ldd_lfd_slice", RATINGS)
    with pytest.raises(WealError, match="can't read"):
        stress.read_instance(tmp_path / "run.sp", "xdut", "ldd_lfd_slice")


def test_kit_ratings():
    assert RATINGS[THIN_N].oxide == "thin"
    assert RATINGS[THICK_N].limits == {"vds": 11.0, "vgs": 5.5, "vbs": 5.5}
    assert RATINGS[MIM].limits == {"vcap": 5.0}
    assert RATINGS[MIM].oxide == "thick"
    with pytest.raises(WealError, match="oxide"):
        stress.ratings_from_kit({"rating": [{"devices": ["m"], "oxide": "medium", "vds": 1, "vgs": 1, "vbs": 1}]}, "kit")
    with pytest.raises(WealError, match="vbs"):
        stress.ratings_from_kit({"rating": [{"devices": ["m"], "oxide": "thin", "vds": 1, "vgs": 1}]}, "kit")


NESTED = """\
.subckt leaf n g vss
X0 n g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 n inner vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt unit n g vss
xl n g vss leaf
X2 n g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
.subckt top a b vss
xu1 a mid vss unit
xu2 b mid vss unit
X3 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
R0 a b 10
.ends
.subckt unused a
X9 a a sky130_fd_pr__res_xhigh_po_0p35 l=3
.ends
"""


def test_flatten_names_devices_and_inner_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NESTED)
    cells = stress.read_cells(path, RATINGS)
    assert cells["top"].ports == ["a", "b", "vss"]
    found = [(device.name, device.nodes) for device in stress.flatten(cells, "top", path)]
    assert found == [
        ("x3", ("a", "b")),
        ("xu1.x2", ("a", "mid", "vss", "vss")),
        ("xu1.xl.x0", ("a", "mid", "vss", "vss")),
        ("xu1.xl.x1", ("a", "xu1.xl.inner", "vss", "vss")),
        ("xu2.x2", ("b", "mid", "vss", "vss")),
        ("xu2.xl.x0", ("b", "mid", "vss", "vss")),
        ("xu2.xl.x1", ("b", "xu2.xl.inner", "vss", "vss")),
    ]
    assert stress.vector_of("xu1.xl.inner", {}, "xhfd") == "v(xhfd.xu1.xl.inner)"
    with pytest.raises(WealError, match="no rating in the kit and no subckt"):
        stress.flatten(cells, "unused", path)
    with pytest.raises(WealError, match="has no subckt other"):
        stress.flatten(cells, "other", path)


def test_worst_over_instances_names_the_instance():
    devices = [stress.Device("xa", THIN_N, ("a", "vss", "vss", "vss"))]
    columns = {"time": TIME, "v(x1.a)": constant(1.5), "v(x2.a)": constant(1.7)}
    probes = [("x1", devices, {"vss": None}), ("x2", devices, {"vss": None})]
    result = stress.worst_stress_of(probes, RATINGS, columns)
    assert result["thin"].device == "x2.xa"
    assert result["thin"].pct == pytest.approx(1.7 / 1.95 * 100, rel=1e-9)
    assert str(result["thick"]) == "no thick-oxide device in x1 or x2"
