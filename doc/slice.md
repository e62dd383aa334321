# LFD modulation slice (SKY130)

`ldd_lfd_slice` is one of the seven modulation slices of the low-frequency driver. When its
data input is high it sources 8 I_r from VDDH into out, and when it is low it sources nothing.
Seven of them give the driver its modulation current I_mod = 56 I_r.

## Circuit

| Port | Direction | Function |
|---|---|---|
| d, db | input, VDDL | data and its complement (D_CMOS of the driver) |
| en | input, VDDL | enable; low turns the tail off and holds the kick NAND's output high |
| nb | input | reference leg input; the driver feeds it I_r / 4 (44.6 uA) |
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
VDDL, so mod bits need no level shifter.

The kick driver is a NAND of d and en on VDDL driving g through the MIM capacitor `cm`
(`cap_mim_m3_1`, top plate on g). On a falling data edge its output rises and lifts g past the
turn-off point of the mirror; on a rising edge it pulls g back to the on level at once, instead
of waiting for I_r to discharge it. A disabled slice holds the NAND output high, so it gets no kick.

## Sizing

`weal size --kit sky130` writes designs/sky130.toml from the equations in weal/equations.py, the
budgets in weal/targets.toml, the unit-device table weal/data/sky130_units.csv (from
`weal characterize`), the kit file and the VCSEL model. `weal explain --kit sky130` prints every
step. The chain is:

1. I_mod = 8 mA (the imod row) times 1.25, and I_r = I_mod / 56 = 178.6 uA.
2. The anode reaches V_A,max = 2.217 V at 14 mA, so with VDDH at 3.0 V the output units keep
   V_DS,min = 0.783 V. The unit width is set so that V_ov at the slow corners stays 0.25 V under
   that (W = 44.95 um in five fingers).
3. The mirror length is the shortest candidate whose output-to-reference ratio stays within 7 %
   over the output's V_SD span at every corner. L = 1 um gives 6.4 %; 0.5 um gives up to 28 %.
4. C_G is the gate capacitance of the nine units averaged between the off and on levels, plus
   20 fF of wiring. C_m is set so that the kick at VDDL 1.62 V and the lowest MIM density covers
   V_ov plus the 0.1 V off margin plus the Miller step from out (dV_out C_gd / (C_G + C_m)). The
   drift allowance (MR's subthreshold current over 32 off digits) needs less than the off margin
   here, so the margin sets it. The result is C_m = 547 fF, a 17.5 um square.
5. At the fast corners the kick peaks 0.33 V under VDDH, so the drain junction never clamps g.
6. The steering stack closes with 0.14 V to spare at VDDL 1.62 V (fs_cold): the tail runs at
   0.2 V overdrive and the steering units at the table's highest density.
7. The kick NAND is sized for R_on C_kick = 0.05 UI (20 ps).

The kick time constant is the budget that matters most for pattern dependence. With 0.1 UI, the
charge that `ms1` takes from g while the kick is still under way left the on level after the
toggling preamble about 20 mV low, and it took about 4 UI to recover. On the schematic slice bench
that read 6.3 % first-bit error at ff_hot and 5.7 % at ss_hot. At 0.05 UI the same figure stays
under 3.5 % at every corner.
