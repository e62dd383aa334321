# LFD modulation slice (SKY130)

`ldd_lfd_slice` is one of the seven modulation slices of the low-frequency driver. When its
data input is high it sources 8 I_r from VDDH into out, and when it is low it sources nothing.
Seven of them give the driver its modulation current I_mod = 56 I_r.

## Circuit

| Port | Direction | Function |
|---|---|---|
| d, db | input, VDDL | data and its complement (D_CMOS of the driver) |
| en | input, VDDL | enable; low turns the tail off and holds the kick NAND's output high |
| nb | input | reference leg; the driver feeds it I_r / 4 (44.6 uA) |
| out | output | to the VCSEL anode |
| vddl, vddh, vss | supply | |

The net g (the mirror gate) is labelled in the layout so that benches can probe it.

The mirror is one reference unit and eight output units of `pfet_g5v0d10v5`, all with their
gates on g, in one row with a dummy at each end. The steering pair `ms1`/`ms2` (thick NMOS) sits
on the common source cs. With d high, `ms1` sinks the tail current from g, and the diode-connected
reference unit settles g where it carries I_r. With d low, `ms2` takes the tail current from VDDH
and g floats.

The tail `mt` is four units of the tail reference `mtr`, which carries the current fed into nb.
Between nb and `mtr` the reference leg repeats the steering device (`msr`, gate on VDDL) and the
enable switch (`menr`, gate on VDDL), so `mtr` sees the same V_DS as `mt` under an on steering
device. The enable switch `men` at the ground end of the tail is a thin `nfet_01v8` driven from
VDDL, so the mod bits need no level shifter.

The kick driver is a NAND of d and en on VDDL driving g through the MIM capacitor `cm`
(`cap_mim_m3_1`, top plate on g). On a falling data edge its output rises and lifts g past the
turn-off point of the mirror. On a rising edge it pulls g back to the on level at once, instead
of waiting for I_r to discharge it. A disabled slice holds the NAND output high, so it gets no kick.

## Sizing

`weal size --kit sky130` writes designs/sky130.toml from the equations in weal/equations.py, the
budgets in weal/targets.toml, the unit-device table weal/data/sky130_units.csv (from
`weal characterize`), the kit file and the VCSEL model. `weal explain --kit sky130` prints every
step with its inputs, the per-corner gate figures and the device table. The chain is:

1. I_mod = 8 mA (the imod row) times 1.25, and I_r = I_mod / 56 = 178.6 uA.
2. The anode reaches V_A,max = 2.217 V at 14 mA, so with VDDH at 3.0 V the output units keep
   V_DS,min = 0.783 V. The unit width is set so that V_ov at the slow corners stays 0.25 V under
   that, which gives 44.95 um in five fingers.
3. The mirror length is the shortest candidate whose output-to-reference ratio stays within 7 %
   over the output's V_SD span at every corner. L = 1 um gives 6.4 %, while 0.5 um gives up to 28 %.
4. C_G is the gate capacitance of the nine units averaged between the off and on levels, plus
   160 fF of wiring taken from the extracted layout (78 fF to vddh, 38 fF to out, 31 fF to kb).
   C_m is set so that the kick at VDDL 1.62 V and the lowest MIM density covers V_ov, the plan's
   0.1 V off margin and the Miller step from out (dV_out C_gd / (C_G + C_m)). The drift allowance
   (the reference unit's subthreshold current over 32 off digits, for a 2 % first-bit error) needs
   less than the off margin, so the margin sets it. C_m comes out at 637 fF, an 18.9 um square.
5. At the fast corners the kick peaks 0.34 V under VDDH, so the drain junction never clamps g.
6. The steering stack closes with 0.14 V to spare at VDDL 1.62 V (fs_cold). The tail runs at
   0.2 V overdrive and the steering units at the table's highest current density.
7. The kick NAND is sized for R_on C_kick = 0.035 UI (14 ps) at its weakest corner.

The kick time constant is the budget that matters most for pattern dependence. While the kick is
under way, `ms1` already sinks I_r from g and the reference unit does not yet conduct, so every
on edge takes a little charge off g that the off edge does not quite return. After a toggling
preamble the on level then sits a few millivolts away from its settled value and takes about
4 UI to recover. The budget was tightened twice on the evidence of the slice bench:

| kick_tau_ui | Run | Worst first_bit_pct |
|---|---|---|
| 0.1 | `signoff sim signoff/ldd_sky130.toml slice --schematic`, bench without the HFD stand-in | 6.3 % (ff_hot) |
| 0.05 | `signoff run signoff/ldd_sky130.toml`, flat extraction, with the stand-in and replica subtraction | 5.2 % (ss_hot) |
| 0.035 | the same run | 4.5 % (ss_hot) |

The price is a large NAND (90.7 um NMOS and 155 um PMOS per input), about 200 fF of load per
slice on D_CMOS, so the driver's data buffer must be sized for about 1.4 pF from the kicks alone.

## Slice bench

benches/sky130/slice.spice (rendered by `weal netlist` from weal/templates/slice_bench.spice.j2)
drives seven enabled slices and one disabled slice from the same data into the VCSEL model, with
the 4 mA bias from an ideal source. The pattern at 2.5 Gb/s is a 16-bit toggling preamble, 32 ones,
32 zeros, 32 more ones and 16 toggling bits, so the first ones after a long off run are measured
too. The probed slice has ammeters on out and vddh. A second part of the deck solves the operating
point with data high at VDDL 1.62 V and 1.8 V for the tail current.

The HFD is not built yet, so the bench stands in for it with an ideal VDDL step through WEAL's
C_c. Without it, out settled with a time constant of about 210 ps after each edge (the extracted
ss_hot run of `signoff run signoff/ldd_sky130.toml` before the stand-in existed, kick budget
0.05 UI), and the first bit centres read the slewing current of the drain capacitance. The stand-in is sized for a flat step, and it must also
carry the charge that the gate kicks of the seven slices push onto out through C_gd and the g-out
wiring. That term is about half of the stand-in's C_c (1.70 pF in all), and the driver's own
coupling capacitance must include it too.

The post script `python3 -m weal.measure slice` finds the sampling phase on the toggle section
and takes every bit centre at that phase. It takes the probed slice's current less that of the
disabled slice. Both are the same cell on the same out and vddh, so the difference removes the
displacement current of the drain capacitance and leaves the probed slice's channel current.
The off current is the exception. It is read on the probed slice's own port at the last of the
32 zeros, where out has been flat for 31 UI and no displacement current is left. In the
difference, a leak that every copy of the cell carries would cancel. With the gate of one output
unit on vddl, one run at tt on the schematic reads 249 uA at the port and 0.00007 uA in the
difference (`signoff sim tests/cases/leak/ldd_sky130_leak.toml slice --corner tt --schematic`,
the case that tests/test_measure.py runs).

The predictions come from `weal predict` at the conditions that signoff gives the post script
(process, temperature, VDDL, VDDH, res and cap), not from the corner's name, because a row's `at`
changes the supplies under the same name. At the conditions of a locked corner they are the
committed ones. At any other, the unit devices are characterised once into
build/characterize/sky130/corners/ and the gate equations are evaluated there for the committed
sizes.

| Figure | Definition | Row |
|---|---|---|
| ion_ma | lower of the two settled on levels (last bit of each ones run) | at least 1.2 mA: seven slices give 8 mA with 5 % for mismatch |
| ion_err_pct | larger deviation of those levels from 8 I_r | at most 10 %: the bias path shares the mirror, and its row allows 15 % |
| ioff_ua | the probed slice's own port current at the last of the 32 zeros, with no replica taken off | at most 5 uA: seven off slices add under 1 % of the 4 mA bias |
| first_bit_pct | largest difference between a bit centre and the last bit centre of its 32-digit run, over both ones runs and the zeros, against the modulation | at most 5 %: half the droop row |
| gate_err_pct | mean of the off and on steps of g around the zeros, against WEAL's dV_G at the run's conditions | at most 25 %, as predict_gate |
| tail_shift_pct | tail current (vddh current less out current, data high) at VDDL 1.62 V against 1.8 V | at most 3 % |
| disabled_margin_mv | least distance of the disabled slice's gate past VDDH - V_th | at least 100 mV: the plan's off margin |
| stress_thick_pct | largest terminal-pair voltage of the thick devices and the MIM against the kit rating | at most 100 % |

The bench also prints the thin-oxide stress, the gate drift over the zeros, the gate peak against
VDDH and the disabled slice's gate excursion.

## Extraction

signoff extracts the layout with Magic, C only, which gives one device per finger (137 devices
a slice). `make` runs `signoff extract` and merges the parallel fingers with weal/merge.py into
one device each, written as the schematic writes them (total w and nf, summed junction
geometry). The signoff configuration hands the merged netlist to signoff through its
`extracted` key, so signoff matches it against the schematic and Magic's capacitance before
any bench uses it. The merged bench runs about 17 times faster (see the README). The kit's corner
expressions see the total width instead of the finger width, which moved the settled on current
by 0.4 % at the slow corners against the flat extraction and not at all at tt (`signoff run
signoff/ldd_sky130.toml` at 709eca1, flat, against db79f6f, merged, same design point).

## Results

The figures below are from `bash .ci/run` on a clean clone of commit b55a424 (2 cores, stock
ngspice 45, empty HOME), read from each corner's post.log. Every row is met at the seven locked
corners after extraction. The last two corners are crossings that the lock does not name (see
below).

| Corner | ion_ma | ion_err_pct | ioff_ua | first_bit_pct | gate_swing_v | gate_err_pct | tail_shift_pct | disabled_margin_mv | stress_thick_pct | stress_thin_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.399 | 2.09 | 0.004 | 2.93 | 0.839 | 6.33 | 0.15 | 453 | 60.0 | 99.7 |
| ss_cold | 1.353 | 5.30 | 0.002 | 3.29 | 0.710 | 7.04 | 0.12 | 360 | 54.5 | 92.0 |
| ss_hot | 1.365 | 4.47 | 1.956 | 4.05 | 0.673 | 1.69 | 0.28 | 368 | 54.5 | 90.5 |
| ff_cold | 1.425 | 0.27 | 0.000 | 1.87 | 1.014 | 9.70 | 0.11 | 358 | 65.5 | 108.0 |
| ff_hot | 1.456 | 1.94 | 0.015 | 2.42 | 0.967 | 4.80 | 0.05 | 322 | 65.5 | 107.5 |
| fs_cold | 1.452 | 1.62 | 0.001 | 1.54 | 0.759 | 6.66 | 0.43 | 365 | 65.5 | 91.6 |
| sf_hot | 1.356 | 5.07 | 0.041 | 1.30 | 0.907 | 4.60 | 0.19 | 322 | 54.5 | 108.0 |
| ff_hot_lowsupply | 1.365 | 4.46 | 0.343 | 5.40 | 0.775 | 2.73 | 0.02 | 330 | 54.5 | 89.3 |
| ss_hot_highcap | 1.365 | 4.46 | 0.363 | 5.13 | 0.781 | 2.78 | 0.28 | 370 | 54.5 | 90.5 |
| row | at least 1.2 | at most 10 | at most 5 | at most 5 | | at most 25 | at most 3 | at least 100 | at most 100 | no row |

Only ioff_ua differs from the run on db79f6f, where it was the replica difference. The largest
change is at sf_hot (0.008 uA then, 0.041 uA now), because the disabled slice leaks too.

The worst first bit is the first one after the 32 zeros at ss_hot, 55 uA over the settled level:
the gate drifts down by 4 to 9 mV over the zeros, so the on kick lands slightly low. This is far
from the 60 mV drift that the second reading of the plan feared (case C1), because the off level
here sits well past the threshold.

The two crossings were run outside CI on 8dda0a8 and missed slice_first_bit there, so they are
corners of the configuration now. ff_hot_lowsupply is ff_hot at VDDL 1.62 V and VDDH 3.0 V, and
ss_hot_highcap is ss_hot with the res and cap corner of the fast corners (res low, cap high). In
both the worst bit is the first of the 32 ones after the preamble (74 uA and 70 uA over the
settled level). The row slice_first_bit_crossing holds them and is pending while the slice is
re-sized for the HFD match, and slice_first_bit keeps the seven locked corners.

The thin-oxide stress of the kick NAND reaches 108 % at the three corners with VDDL 1.98 V. The
worst pair is V_BD of the pull-down `mna` at the rising data edge, where d couples through the
NAND's gate-drain capacitance and lifts kb about 0.12 V over VDDL. The slice holds no thin-stress
row of its own; the driver's stress_thin row carries it in signoff/pending with the analysis of
R4, and no attempt on it has been made yet.

The drain capacitance of one slice is about 0.29 pF (0.17 pF of devices and 0.12 pF of wiring),
so the seven slices alone put about 2 pF on out, which is the whole C_out that the plan's rough
numbers allowed for. The HFD's C_c grows with it, and must also carry the charge of the gate kicks
(about half of the stand-in's C_c). Both go into the output node equation when the HFD is sized.
