# The slice bench of signoff/ldd_sky130.toml on a slice whose output unit xmo1 has its gate on
# vddl, run on the schematic by tests/test_measure.py
include = "signoff/ldd_sky130.limits.toml"

[library]
cells = ["ldd_lfd_slice"]
layout = ""
schematic = "tests/cases/leak/{cell}.spice"

[[bench]]
name = "slice"
deck = "benches/sky130/slice.spice"
cell = "ldd_lfd_slice"
post = "python3 -m weal.measure slice --kit sky130"
as_printed = ["ioff_ua"]

[[spec]]
name = "slice_ioff"
figure = "slice.ioff_ua"
max = 5
unit = "uA"
cell = "ldd_lfd_slice"
about = "settled off current at the last of 32 zeros"
