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
preamble the on level then sits a few millivolts low and takes about 4 UI to recover. With
0.1 UI the schematic slice bench read 6.3 % first-bit error at ff_hot, with 0.05 UI the extracted
slice read 5.2 % at ss_hot, and with 0.035 UI it reads 4.5 % there (see Results).

## Slice bench

benches/sky130/slice.spice (rendered by `weal netlist` from weal/templates/slice_bench.spice.j2)
drives seven enabled slices and one disabled slice from the same data into the VCSEL model, with
the 4 mA bias from an ideal source. The pattern at 2.5 Gb/s is a 16-bit toggling preamble, 32 ones,
32 zeros, 32 more ones and 16 toggling bits, so the first ones after a long off run are measured
too. The probed slice has ammeters on out and vddh. A second part of the deck solves the operating
point with data high at VDDL 1.62 V and 1.8 V for the tail current.

The HFD is not built yet, so the bench stands in for it with an ideal VDDL step through WEAL's
C_c. Without it, out settles with about 210 ps after each edge and the first bit centres read the
slewing current of the drain capacitance. The stand-in is sized for a flat step, and it must also
carry the charge that the gate kicks of the seven slices push onto out through C_gd and the g-out
wiring. That term is about half of the stand-in's C_c (1.70 pF in all), and the driver's own
coupling capacitance must include it too.

The post script `python3 -m weal.measure slice` finds the sampling phase on the toggle section
and takes every bit centre at that phase. It takes the probed slice's current less that of the
disabled slice. Both are the same cell on the same out and vddh, so the difference removes the
displacement current of the drain capacitance and leaves the probed slice's channel current.

| Figure | Definition | Row |
|---|---|---|
| ion_ma | lower of the two settled on levels (last bit of each ones run) | at least 1.2 mA: seven slices give 8 mA with 5 % for mismatch |
| ion_err_pct | larger deviation of those levels from 8 I_r | at most 10 %: the bias path shares the mirror, and its row allows 15 % |
| ioff_ua | settled off current (last of the 32 zeros) | at most 5 uA: seven off slices add under 1 % of the 4 mA bias |
| first_bit_pct | largest difference between a bit centre and the last bit centre of its 32-digit run, over both ones runs and the zeros, against the modulation | at most 5 %: half the droop row |
| gate_err_pct | mean of the off and on steps of g around the zeros, against WEAL's dV_G | at most 25 %, as predict_gate |
| tail_shift_pct | tail current (vddh current less out current, data high) at VDDL 1.62 V against 1.8 V | at most 3 % |
| disabled_margin_mv | least distance of the disabled slice's gate past VDDH - V_th | at least 100 mV: the plan's off margin |
| stress_thick_pct | largest terminal-pair voltage of the thick devices and the MIM against the kit rating | at most 100 % |

The bench also prints the thin-oxide stress, the gate drift over the zeros, the gate peak against
VDDH and the disabled slice's gate excursion.
