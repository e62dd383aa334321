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
7. The kick NAND sees C_m at the high MIM corner (817 fF, which the spec allows with any process and
   supply) in series with each corner's own C_G, plus a tenth of C_m for the bottom plate, about
   516 fF. The pull-down
   (on kick) gets R_on C_kick = 0.035 UI times V_ov / dV_G, which is 9.8 ps at ss_hot and gives
   150.9 um per input. The pull-up (off kick) gets 0.035 UI (14 ps), but never more than the
   pull-down's time constant times dV_G / V_ov at the same corner. That bound decides at ss_cold
   (12.6 ps) and gives 201.0 um.

The kick time constant is the budget that matters most for pattern dependence. While the on kick
is under way, `ms1` already sinks I_r from g and the reference unit does not yet conduct. While
the off kick is under way, the reference unit still conducts and `ms1` no longer sinks. The two
edges return the same charge only if the reference stops and starts after the same delay. The
slice stops once the off kick has lifted g by V_ov, but starts only when the on kick has carried
g down the whole dV_G, which is why the two sides of the NAND get different time constants
(step 7). Any difference leaves g a few millivolts off its settled level after a toggling
preamble, and at the hot corners the reference unit's small g_m (C_G + C_m over g_m is about
2.3 ns at ss_hot_highcap) lets that offset last several bits. The budget was tightened twice on the
evidence of the slice bench, still with one time constant for both sides:

| kick_tau_ui | Run | Worst first_bit_pct |
|---|---|---|
| 0.1 | `signoff sim signoff/ldd_sky130.toml slice --schematic`, bench without the HFD stand-in | 6.3 % (ff_hot) |
| 0.05 | `signoff run signoff/ldd_sky130.toml`, flat extraction, with the stand-in and replica subtraction | 5.2 % (ss_hot) |
| 0.035 | the same run | 4.5 % (ss_hot) |

The price is a large NAND (150.9 um NMOS and 201.0 um PMOS per input), about 270 fF of gate per
slice on D_CMOS, so the driver's data buffer must be sized for about 1.9 pF from the kicks alone.
The slice cell is 115.4 um by 45.7 um (104.8 um wide with the NAND sized by one time constant).

## Slice bench

benches/sky130/slice.spice (rendered by `weal netlist` from weal/templates/slice_bench.spice.j2)
drives seven enabled slices and one disabled slice from the same data into the VCSEL model, with
the 4 mA bias from an ideal source. The pattern at 2.5 Gb/s is a 16-bit toggling preamble, 32 ones,
32 zeros, 32 more ones and 16 toggling bits, so the first ones after a long off run are measured
too. The probed slice has ammeters on out and vddh. Before the pattern the deck solves the
operating point with data high at VDDL 1.62 V and 1.8 V for the tail current.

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

The figures below are from `signoff sim signoff/ldd_sky130.toml slice --corner NAME --out
build/sim/final_NAME`, one corner at a time after `make all`, on commit ce249a7 (stock ngspice 45),
read from each corner's post.log. Every row is met at all nine corners after extraction. The last
two corners are crossings that the lock does not name (see below).

| Corner | ion_ma | ion_err_pct | ioff_ua | first_bit_pct | gate_swing_v | gate_err_pct | tail_shift_pct | disabled_margin_mv | stress_thick_pct | stress_thin_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.399 | 2.10 | 0.004 | 2.72 | 0.839 | 6.39 | 0.15 | 453 | 60.0 | 99.9 |
| ss_cold | 1.353 | 5.31 | 0.002 | 4.47 | 0.711 | 7.21 | 0.12 | 359 | 54.5 | 92.7 |
| ss_hot | 1.365 | 4.48 | 1.950 | 3.14 | 0.673 | 1.60 | 0.28 | 368 | 54.5 | 90.8 |
| ff_cold | 1.425 | 0.28 | 0.000 | 2.65 | 1.015 | 9.75 | 0.10 | 358 | 65.5 | 108.2 |
| ff_hot | 1.456 | 1.91 | 0.015 | 0.90 | 0.966 | 4.72 | 0.05 | 323 | 65.5 | 107.7 |
| fs_cold | 1.452 | 1.62 | 0.001 | 3.88 | 0.764 | 7.32 | 0.43 | 365 | 65.5 | 92.1 |
| sf_hot | 1.356 | 5.08 | 0.041 | 2.50 | 0.910 | 4.90 | 0.19 | 323 | 54.5 | 108.2 |
| ff_hot_lowsupply | 1.365 | 4.47 | 0.342 | 4.35 | 0.775 | 2.68 | 0.02 | 330 | 54.5 | 89.5 |
| ss_hot_highcap | 1.365 | 4.47 | 0.362 | 3.43 | 0.780 | 2.69 | 0.28 | 370 | 54.5 | 90.8 |
| row | at least 1.2 | at most 10 | at most 5 | at most 5 | | at most 25 | at most 3 | at least 100 | at most 100 | no row |

Only the kick NAND changed against the previous results (commit 4d194a7, the same command). Of the
other figures gate_err_pct moved most (6.66 % to 7.32 % at fs_cold), stress_thin_pct rose by up to
0.7 points, and the rest moved by under 1 % of their values.
The first bit splits into three runs, signed (positive when the bit reads high):

| Corner | ones after the preamble, before | after | ones after the zeros, before | after |
|---|---|---|---|---|
| tt | +1.81 | -2.24 (bit 2) | +2.93 | +2.72 |
| ss_cold | -2.75 (bit 2) | -4.47 (bit 2) | +3.29 | +3.54 |
| ss_hot | +3.99 | -1.84 (bit 3) | +4.05 | +3.14 |
| ff_cold | -1.61 (bit 2) | -2.65 (bit 2) | +1.87 | +1.82 |
| ff_hot | +2.42 | -0.71 (bit 2) | +1.65 | +0.90 |
| fs_cold | -1.54 (bit 2) | -3.16 (bit 2) | +1.41 | +3.88 |
| sf_hot | -0.67 (bit 3) | -2.02 (bit 2) | +1.30 | +2.50 |
| ff_hot_lowsupply | +5.40 | +2.59 | +5.15 | +4.35 |
| ss_hot_highcap | +5.13 | +1.93 | +4.35 | +3.43 |

The zeros stay within 0.35 % everywhere. The gate drifts down by 4 to 11 mV over the zeros, far
from the 60 mV that the second reading of the plan feared (case C1), because the off level sits
well past the threshold.

### The two crossings

ff_hot_lowsupply is ff_hot at VDDL 1.62 V and VDDH 3.0 V, and ss_hot_highcap is ss_hot with the
res and cap corner of the fast corners (res low, cap high). Both were run outside CI on 8dda0a8,
missed slice_first_bit and became corners of the configuration, held by the row
slice_first_bit_crossing. With the NAND sized by one time constant they read 5.40 % and 5.13 %,
in both cases on the first of the 32 ones after the preamble (74 uA and 70 uA over the settled
level).

The waveforms of that bit (slice_tran.txt of each run) show where it comes from. At ss_hot_highcap
the NAND's output kb crossed mid-rail 51 ps after d on the rising edge but 46 ps after d on the
falling edge (43 and 38 ps at ff_hot_lowsupply). VDDL at its minimum makes both kicks slow, and
the high MIM corner adds 28 % to the C_m the NAND was sized for. The on kick lags the off kick, so
every toggle of the preamble takes a little more charge off g than it returns, and g sits 3.2 mV
under its settled level after the preamble (2 mV at ff_hot_lowsupply). The slices also start late
after the stand-in has stepped out. While they do, the VCSEL draws the new current from out and the
seven kicks pull 0.6 pC off it through C_gd and the g-out wiring, so out dips to 1.92 V, 0.27 V
under its settled level, and at the first bit centre it is still 0.10 V (ss_hot_highcap) and
0.11 V (ff_hot_lowsupply) short. At VDDL 1.62 V the stand-in's step is 10 % short as well. The
slice reads the low out twice. Its gate follows out through C_g,out (115 fF of about 1.75 pF), which
puts it another 6.5 to 7.5 mV low, and the output units, at V_SD near 0.8 V with VDDH 3.0 V,
conduct about 20 uA more through their output conductance. Of the 70 uA at ss_hot_highcap roughly
35 uA come from g following out, 17 uA from the charge the toggles left missing and 19 uA from
the output conductance.

The mend is the NAND of step 7: the kick load at the high MIM corner with each corner's own gate, and
a pull-down faster than the pull-up by V_ov / dV_G. We tried the sizes below on copies of the
working tree (4d194a7 with the equation change in progress), each from a modified equation or
with the widths written into designs/sky130.toml, then `make` and the same `signoff sim` command
(the two crossings first, then the other corners). In the two rows with 150.9 / 180.9 and
128.0 / 181.1 the operating points at ff_cold failed (see below), and its first bit comes from
running the post script by hand on the transient.

| W_n / W_p per input (um) | Sized by | ff_hot_lowsupply | ss_hot_highcap | Worst locked corner |
|---|---|---|---|---|
| 90.7 / 155.0 | one time constant, C_m at the low MIM corner (4d194a7) | 5.40 | 5.13 | 4.05 ss_hot |
| 106.4 / 181.9 | one time constant, C_m at the high MIM corner | 5.21 | 4.71 | not run |
| 148.9 / 254.7 | the same at kick_tau_ui 0.025 | 5.30 | not run | not run |
| 159.6 / 181.9 | pull-down 1.5 times the above | 3.60 | 2.77 | not run |
| 150.9 / 180.9 | pull-down tau V_ov / dV_G, pull-up tau | 3.75 | 2.92 | 4.88 ss_cold |
| 128.0 / 181.1 | by hand, between the two | 4.49 | 3.60 | 4.10 ss_cold |
| 150.9 / 201.0 | step 7 (ce249a7) | 4.35 | 3.43 | 4.47 ss_cold |

Speeding up both sides alone does not help, because the sampling phase is found on the toggle
section and moves earlier with the off kick, where out has settled less. A pull-down that is much
faster than the pull-up leaves g high after the preamble at the cold corners, where the thin NMOS
is 1.65 times stronger than at 125 C while the thin PMOS barely changes. That is the 4.88 % at
ss_cold (the second bit, reading low), and it is why the pull-up may never be slower than the
pull-down allows. The slice now keeps 0.5 and 0.65 points from the limit at ss_cold and
ff_hot_lowsupply. The spread between the cold and the hot corners comes from the thin devices and can only be
centred by the two widths. What is left at the crossings is the late out after each rising edge,
which the driver's HFD match must settle.

The larger NAND made the tail's operating points at ff_cold fail to converge (gmin stepping,
source stepping and the transient operating point all failed). Whether they converged depended on
the pull-down's width and finger count in no orderly way: one slice at VDDL 1.8 V converged with
120 um in 13 fingers or 150.88 um in 30, not with 150.88 um in 16 or 19. The bench therefore
solves them first, on the fresh circuit, by source stepping with gmin 1e-10 S, and runs the
pattern after a reset with ngspice's defaults. The transient is unchanged by that, byte
for byte at ff_cold, ss_cold and fs_cold.

The thin-oxide stress of the kick NAND reaches 108 % at the three corners with VDDL 1.98 V. The
worst pair is V_BD of the pull-down `mna` at the rising data edge, where d couples through the
NAND's gate-drain capacitance and lifts kb about 0.12 V over VDDL. The slice holds no thin-stress
row of its own; the driver's stress_thin row carries it in signoff/pending with the analysis of
R4, and no attempt on it has been made yet.

The drain capacitance of one slice is about 0.29 pF (0.17 pF of devices and 0.12 pF of wiring),
so the seven slices alone put about 2 pF on out, which is the whole C_out that the plan's rough
numbers allowed for. The HFD's C_c grows with it, and must also carry the charge of the gate kicks
(about half of the stand-in's C_c). Both go into the output node equation when the HFD is sized.
