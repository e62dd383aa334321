# WEAL and the AC-coupled VCSEL driver

WEAL sizes a laser diode driver for common-cathode VCSELs from its design equations, writes
its SPICE netlists from Jinja2 templates and its layout as Magic Tcl, and checks the result
in batch ngspice. The driver follows the AC-coupled architecture of "A 15Gb/s AC-coupled VCSEL
Driver with Waveform Shaping in 65nm CMOS" (Sections II and III): a low-frequency driver (LFD)
of thick-oxide PMOS mirror slices sources the bias and the low-frequency part of the modulation
from VDDH, and a high-frequency driver (HFD) of thin-oxide inverters on VDDL drives the output
through coupling capacitors.

The first block built is the LFD modulation slice for SKY130, `ldd_lfd_slice`. A 1:8 mirror of
`pfet_g5v0d10v5` units (one reference, eight outputs, a dummy at each end of a common-centroid row)
shares the gate G. A thick NMOS steering pair driven by the data and its complement either sinks
the slice's reference current I_r from G or dumps it to VDDH. The tail is mirrored from the slice's
own reference leg, which repeats the steering device and the enable switch so that tail and
reference see the same V_DS. A NAND of data and enable on VDDL kicks G through a MIM capacitor Cm
on every edge, so G jumps to its new level at once, and a disabled slice gets neither tail current
nor kick. Every size comes from WEAL's equations on its own unit-device tables; `weal explain --kit
sky130` prints each one with the relation and inputs that set it. The design notes are in
"LFD modulation slice (SKY130)" and the project's table of the design review in "Design review
findings and what covers them", both under doc/.

The HFD for SKY130, `ldd_hfd`, drives out through 21 identical units of the subcell
`ldd_hfd_unit` (coupling MIM C_u, a gated NAND/NOR predriver, a tri-state output inverter and a
keeper that parks a disabled unit's node near VDDL/2), in three 3-bit groups P1, P2 and S, the last
behind a four-tap delay line. P1 at code 7 matches the seven slices. C_u comes from the flat-step
equation on the output node (the slices' drain capacitance, the disabled units, the pad, the kicks'
charge and the predriver's delay) and is centred between the corners' predicted step errors. Each
group is a row of seven units in the order 2 1 2 0 2 1 2, so every bit shares its group's centroid,
and the units of one bit are joined at every net so that weal.merge folds the extracted fingers into
one device per unit device and bit. The driver's transients (tran, tran_low and codes) run the top
cell ldd_sky130 into the VCSEL model: tran holds the specification's transient rows and the input
buffer's edge and skew, tran_low the droop and stress at the lowest codes, and codes every P2 and S
bit and delay tap. The design notes are in "HFD (SKY130)".

The LFD array for SKY130, `ldd_lfd`, holds the seven slices, the bias path and the distribution
of the reference current in one cell. The bias path is the slices' 1:8 mirror without switching,
fed by a 3-bit NMOS current DAC of 125 uA units, so code 4 gives 4 mA. The 50 uA on iref is
mirrored into the DAC units and, through a PMOS mirror on VDDH, into each slice's reference leg.
The mirror units of the bias path and of the seven slices sit in one common-centroid array in one
N-well inside the guard rings. The dc bench runs the whole driver ldd_sky130 and holds ibias, its
mismatch and the modulation mismatch, and rows on every bias and mod step. The design notes are in
"LFD array (SKY130)", and the rules of our guard ring check in "Guard ring check".

Planted faults are [[fault]] entries of signoff/ldd_sky130.toml, each a patch in tests/faults that
signoff applies to a copy of the project before it builds the patched cell again: lsb_quarter
(the unit of p1[0] with a quarter of its MIM, on front_droop and on low_droop), hfd_unit_quarter
(every HFD unit so, on front_cutoff), shorted_cm (the slice's Cm shorted, on front_eye and
slice_gate) and mirror_1to4 (every LFD mirror at a ratio of 4, on ibias and dc_imod).
lsb_quarter misses front_droop, as the design review foresaw (R2), and stands in signoff/pending
with its figures.

The top cell ldd_sky130 and the SG13G2 driver are not built yet. Every such part and every locked
row that can't be measured yet stands in signoff/pending with its reason.

## Commands

```
make        # unit-device tables, design point, netlists, benches, the slice, HFD and LFD layouts, under build/
make test   # the above, then pytest, our own layout checks and both signoff runs
```

With no virtual environment active, `make` first makes its own in build/venv from the first
python3 on PATH and installs WEAL there with `pip install -e '.[test]'`, so a fresh machine needs
only the EDA tools, the kit and Python 3.11 or later with its venv module. With an environment
active, `make` uses that one as it is. Either way its bin folder goes first on PATH, because
signoff starts the slice bench's post script as python3. `bash .ci/run` checks the machine, runs
`make test` in build/venv and prints signoff/pending.

The WEAL commands are `weal characterize | size | explain | netlist | layout | predict --kit
sky130` (`python -m weal` works too, in build/venv/bin). `weal predict` takes a locked corner
(`--corner ss_hot`) or any other by its conditions (`--process ff --temp 125 --vdd 1.62 --vddh 3.0
--res low --cap high`). A corner that the lock does not name is characterised on demand into
build/characterize/sky130/corners/, one folder for each set of conditions, and the bench's post
script does the same with the conditions that signoff gives it.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows over corners. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on the pending list |
| ngspice 45 | unit-device tables and every bench |
| Magic 8.3 with the sky130A tech files | the layout, run in batch by `weal layout` |
| Netgen | LVS, called by signoff |
| KLayout Python (`$PYTHON_EXE`, /opt/eda/bin/python3) | our guard ring check |
| SKY130 in `$PDK_ROOT` (sky130A) | models, Magic device generators and decks |
| Python 3.11 or later with Jinja2, NumPy and pytest | WEAL and its tests, installed from PyPI into build/venv by `make` |

Optuna is named in the plan for `weal refine`, which is not built yet, so it is not installed.

## Run time (R8)

Measured by `bash .ci/run` on a clean clone of 0b1fdd8 with an empty HOME, held to 2 of the
machine's 8 cores with `taskset -c 0,1`, with the stock ngspice 45 build. The bench times are
those of signoff's spec check in that run, from the deck's writing to the last output, two runs at
a time.

| Step | Time |
|---|---|
| venv, unit-device tables, design point, netlists | 26 s |
| slice, HFD and LFD layouts (`weal layout`) | 32 s (HFD writer 26 s, LFD writer 6 s) |
| extraction and finger merge of the three cells | 23 s |
| pytest | 169 s |
| signoff DRC, LVS, extraction and LEF of the three cells | 81 s |
| front transient per corner (HFD and seven slices, 239 bits, 95.6 ns) | 21 to 24 s |
| tran_low transient per corner | 20 to 24 s |
| codes transient per corner (three corners) | 19 to 22 s |
| front_ac per corner | 1 to 3 s |
| slice transient per corner (nine corners) | 13 to 17 s |
| dc per corner (nine corners: 32 operating points and two AC points on ldd_lfd) | 2 to 26 s |
| dc per mismatch sample (40 samples at tt) | 2 to 4 s, 70 s for all 40 |
| signoff spec check, 53 items | 378 s |
| signoff faults check, seven entries (each mirror_1to4 entry about 50 s) | 412 s |
| whole `bash .ci/run` | 17.4 min (`make test` 1044 s) |

This machine runs the same benches about twice as fast as the one that measured 34.0 minutes for
the whole CI on 7aa9632 (front 42 to 53 s a corner there, 21 to 24 s here), so CI times compare
only within one machine. Scaled by that factor, the LFD's dc runs and its two fault entries would
add about 7 minutes on the slower machine, about 41 minutes in all (an estimate, not a run).

Each fault entry builds its patched cell again and re-simulates its row at every corner that the
row names, so the faults cost more than the spec check itself, as R8 foresaw. An entry sits on
the cheapest bench that its fault breaks: hfd_unit_quarter is on front_cutoff, because the ac
runs take seconds, and mirror_1to4 is on the dc bench. Merging the extracted fingers
(weal/merge.py, signed off through signoff's `extracted` key) keeps every transient near half a
minute, where the slice alone took 8.5 minutes a corner with Magic's flat extraction (on the
slower machine). The model load was 0.2 to 0.3 s a run there, from the expanded section that
signoff writes. The 60-minute CI budget on 2 cores leaves about 40 minutes here for the top
level and SG13G2.
