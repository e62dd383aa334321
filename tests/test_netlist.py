import re

from weal import ROOT, bench, design, netlist


def test_committed_netlist_is_the_rendered_one():
    rendered = netlist.render_slice(ROOT / "designs" / "sky130.toml")
    assert rendered == (ROOT / "netlists" / "ldd_lfd_slice.spice").read_text()


def test_committed_bench_is_the_rendered_one():
    rendered = netlist.render_slice_bench("sky130", ROOT / "designs" / "sky130.toml")
    assert rendered == (ROOT / "benches" / "sky130" / "slice.spice").read_text()


def test_every_instance_is_repeated_never_multiplied():
    text = (ROOT / "netlists" / "ldd_lfd_slice.spice").read_text()
    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert not any(re.search(r"\bm\s*=", line) for line in instances)
    point = design.load(ROOT / "designs" / "sky130.toml")
    expected = [name for device in point["devices"] for name in device.instances()]
    assert [line.split()[0] for line in instances] == expected
    assert sum(line.startswith("xmo") for line in instances) == point["slice"]["mirror_ratio"]


def test_ports_and_probe_net():
    text = (ROOT / "netlists" / "ldd_lfd_slice.spice").read_text()
    assert ".subckt ldd_lfd_slice d db en nb out vddl vddh vss" in text
    assert re.search(r"^xmr g g vddh vddh ", text, re.M)
    assert re.search(r"^xcm g kb sky130_fd_pr__cap_mim_m3_1 ", text, re.M)


def test_pattern_sections_line_up():
    bits = bench.slice_bits()
    assert len(bits) == 128
    for name, first, count in bench.SLICE_SECTIONS:
        chunk = bits[first:first + count]
        if name in ("ones", "ones_after_zeros"):
            assert chunk == [1] * 32
        if name == "zeros":
            assert chunk == [0] * 32
        if name in ("preamble", "toggle"):
            assert chunk == [1, 0] * 8
    # the ones after the zeros follow them directly
    assert bench.section("ones_after_zeros")[0] == bench.section("zeros")[0] + 32


def test_pwl_edges_start_at_bit_boundaries():
    points = bench.pwl_points([1, 0, 0, 1], 0.4, 0.04)
    assert points == [(0.0, 1), (0.4, 1), (0.44, 0), (1.2000000000000002, 0), (1.2400000000000002, 1), (1.6, 1)]
