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

The whole driver, `ldd_sky130`, is one cell: the input buffer `ldd_inbuf`, which turns din into
D_CMOS and its complement on VDDL, the HFD and the LFD array on one output node, laid out whole by
`weal layout`. Every locked row is measured on the extracted top cell at every corner of the
configuration: the tran bench (the plan's pattern at 2.5 Gb/s, full mod code, bias code 4 and
WEAL's default HFD codes) holds the transient rows, the dc bench the bias and modulation currents
with their mismatch and every code step, and the ac bench the cutoff against WEAL's output node
model. The design notes are in "SKY130 driver (ldd_sky130)".

Planted faults are [[fault]] entries of signoff/ldd_sky130.toml, each a patch in tests/faults that
signoff applies to a copy of the project before it builds the patched cells again, each on the
locked row it names: lsb_quarter (the unit of p1[0] with a quarter of its MIM) on droop and, as
lsb_quarter_low, on low_droop; hfd_unit_quarter (every HFD unit so) on predict_cutoff; shorted_cm
(the slices' Cm shorted) on eye, ibias and predict_gate; and mirror_1to4 (every LFD mirror at a
ratio of 4) on imod and ibias. The entries that a run shows missing stand in signoff/pending with
their numbers.

The SG13G2 driver is not built yet. Every such part, and every row that is not met, stands in
signoff/pending with its reason.

## Commands

```
make        # unit-device tables, design point, netlists, benches, and the layouts and extractions of the four cells, under build/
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
| `signoff` | the project's sign-off, which the project needs: DRC, LVS, extraction, the specification rows over corners and mismatch, and the planted faults. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on the pending list |
| ngspice 45 | unit-device tables and every bench |
| Magic 8.3 with the sky130A tech files | the layout, run in batch by `weal layout` |
| Netgen | LVS, called by signoff |
| KLayout Python (`$PYTHON_EXE`, /opt/eda/bin/python3) | our guard ring check |
| SKY130 in `$PDK_ROOT` (sky130A) | models, Magic device generators and decks |
| Python 3.11 or later with Jinja2, NumPy and pytest | WEAL and its tests, installed from PyPI into build/venv by `make` |

Optuna is named in the plan for `weal refine`, which is not built yet, so it is not installed.

## Run time (R8)

Measured by `bash .ci/run` on a clean clone of 71be176 with an empty HOME, held to 2 of the
machine's 8 cores with `taskset -c 0,1`, while a second clean clone ran the same CI on the other six
cores (2,469 s there). The bench times are those of the runs in signoff's build folder, from each
run's deck to its last output, two runs at a time.

| Step | Time on 2 cores |
|---|---|
| pytest | 551 s |
| signoff DRC of the four cells (LVS, extraction check and LEF alongside) | 191 s |
| tran, extracted ldd_sky130, 242 bits, per corner (nine corners) | 80 to 222 s |
| tran_low per corner (seven corners) | 92 to 120 s |
| codes per corner (three corners) | 64 to 69 s |
| dc per corner (nine corners, 33 operating points) | 5 to 58 s |
| dc per mismatch sample (40 at tt, two operating points) | 2 to 6 s, 163 s for all 40 |
| ac per corner | 2 to 4 s |
| slice transient per corner (nine corners) | 28 to 40 s |
| signoff spec check, 47 items | 1,429 s |
| signoff faults check, eight entries (each builds its patched cells, then 6 to 9 runs) | 2,629 s |
| whole `bash .ci/run` (`make test` 4,840 s) | 80.7 min |

The run is over the 45 minutes that R8 allows, and it stands in signoff/pending
(plan:budget_driver). The faults cost the most. Each entry builds its patched cells again and
simulates its row at every corner that the row names, and five of the eight sit on transient rows,
so they add 43 extracted transients to the spec check's 19. An entry cannot name fewer corners than
its row, and the locked rows hold every corner of the configuration, the two crossings included.
We cut the cost at its source where no row or fault is lost:

- A mismatch sample of the dc bench runs only the two operating points that ibias and imod read,
  2 to 6 s against up to a minute for the whole sweep. By the corner runs' times that saves some
  15 to 20 minutes of one core over the 40 samples (an estimate, not a run of both).
- The extracted netlists keep the parallel fingers merged (weal/merge.py) and capacitance only.
- A larger internal time step was tried and not adopted. At 20 ps in place of 10 ps, tran at tt on
  d677bcb took 6,209 time points in place of 10,249, but rise moved from 0.077 to 0.083 UI and droop
  from 7.26 to 7.10 %.

A transient of the whole driver takes about 3.1 Newton iterations a time point, and two thirds of
its time is the devices' model evaluation (ngspice's rusage of tran at tt on d677bcb, 132 s). The pattern is the one
the issue names, so the remaining levers are fewer corners for the faults or a shorter pattern,
both of which would drop part of a row or a fault.
