# HFD (SKY130)

`ldd_hfd` is the high-frequency half of the driver. It drives out through coupling capacitors from
VDDL, so that the edge of the VCSEL current is carried by charge from the low supply while the
LFD slices take over the settled current. P1 at code 7 matches the seven LFD slices, so equal mod
and p1 codes give a flat step. P2 adds primary emphasis at the same edge, and S adds emphasis
after one of four delay taps.

## Circuit

| Port | Direction | Function |
|---|---|---|
| d, db | input, VDDL | D_CMOS and its complement |
| p1_0 to p1_2, p2_0 to p2_2, s_0 to s_2 | input, VDDL | group codes; bit b enables 2^b units |
| sdly_0, sdly_1 | input, VDDL | delay tap of the S group |
| out | output | to the VCSEL anode, through the units' MIM capacitors |
| vddl, vss | supply | |

Every weight is built of one unit, `ldd_hfd_unit`, repeated 1, 2 and 4 times, 21 units in all.
The units of one bit are joined at every net, so their extracted devices merge into one each and
the front bench stays fast.

| Device | Role |
|---|---|
| mpa, mpb, mna, mnb | NAND of d and en: the output pull-up's gate pg |
| mpc, mpd, mnc, mnd | NOR of d and enb: the output pull-down's gate ng |
| mpo, mno | tri-state output inverter on the driver node n |
| mpk, mnk | keeper, one long device a side, on only while the unit is disabled |
| cu | C_u, `cap_mim_m3_1`, bottom plate on n, top plate on out |

The enable devices of the NAND and the NOR sit at the rails, so their channels stay quiet while
the data switches and the enable nets see little of the data edge. A first version gated the
output gates with pass gates from db; their channels followed the data, and enb bounced by
0.74 V and overstressed the decode inverters (130 % of 1.95 V at tt, `signoff sim
signoff/ldd_sky130.toml front` at 66e395f).

A disabled unit's node n follows out through C_u. The keeper parks it between two long
(8 um) devices so that it swings about its park level, near VDDL/2, instead of past a rail (R1).
A stack of two keeper devices a side was tried. The middle node of an off stack floats, and it
rose to 2.3 V and put 2.3 V across the stack at tt (119 %, `signoff sim ... front` at febf0ce), so
the keeper has one device a side.

The S group takes its data from a delay line of seven inverters driven from db. Taps after 1, 3,
5 and 7 stages give d delayed by 0 to 3 pairs. Two levels of pass gates choose the tap, and a
two-inverter buffer drives the S units' data line ds. One inverter per bit makes enb from its
code port.

## Sizing

`weal size --kit sky130` writes the HFD into designs/sky130.toml (section `[hfd]`) from
weal/hfd.py, after the slice. `weal explain --kit sky130` prints each step with its inputs and a
table of the HFD's predictions per corner. The chain is:

1. dV_out is the VCSEL swing between the bias and bias plus modulation, 0.565 V at tt.
2. Q_kick is the charge that the seven gate kicks pull off out through C_gd and the g-out wiring
   of the output units, 7 x 115 fF x dV_G = 0.63 pC at tt.
3. C_node is the capacitance of a unit's driver node: the drain junctions of its output and
   keeper devices, a tenth of C_u for the MIM's bottom plate, and 33 fF of wiring taken from the
   extracted layout. The fourteen units that are off at the default codes load out with C_u in
   series with C_node.
4. C_rest = 7 C_d + C_pad + C_c,off + C_wire,out, with the slice's C_d of 292 fF.
5. The flat step needs C_c,on (VDDL - dV_out) = C_rest dV_out + Q_kick at nominal VDDL.
6. The HFD switches one predriver stage after the kick, so its charge reaches out t_pre =
   (ln 2 + 1.1) tau_pre later (the stage's own delay and half the 10 to 90 % edge it hands on) and
   less of it is needed, by exp(-t_pre / tau_out) with tau_out = (dV_out / I_mod) C_out. Each unit
   also carries 15 fF between out and n besides its MIM (extracted). This gives a 10.45 um square.
7. WEAL then evaluates the step error at every corner, with the MIM density, VDDL, swing, kick
   and predriver speed of that corner, and centres the side between the corners: 10.35 um (C_u
   236 fF at tt), which leaves a predicted step error from -17.5 % (ss_hot) to +18.0 % (ff_cold).
8. The output inverter copies the kick NAND's two time constants at the weakest corner, so the two
   paths switch alike over corners: the pull-up (rising edge, with the on kick) R_on (C_u + C_node)
   = 9.8 ps, the NAND's pull-down, and the pull-down (falling edge, with the off kick) 12.6 ps, the
   NAND's pull-up. The slices start only when the on kick has carried G down the whole dV_G but stop
   once the off kick has lifted it by V_ov, so the NAND's pull-down is the faster (LFD modulation
   slice (SKY130), The two crossings).
9. The NAND and the NOR are sized for 0.08 UI (32 ps) on their extracted gate loads. A faster
   predriver couples more of the data edge into the output gates through its own gate-drain
   capacitance: at 0.05 UI the bump on ng put 1.98 V across the output NMOS at tt (101.7 %).
10. The keeper devices are sized where they hold the parked node, at half VDDL: the PMOS is 2.63
   um wide against the NMOS's 0.42 um to park near VDDL/2 (0.58 to 1.22 V over the corners). Their
   time constant with C_u + C_node is about one 32-digit run at the strongest corner, and the share
   of the swing that their recharge current puts on out over a run is 0.2 to 0.9 % (limit 1 %).
11. The delay taps come from half the ringing period of L_bond with C_j in series with C_out,
   t_d = 27 ps. A pair of delay-line stages, characterised with the 20 fF of wiring that each
   node carries in the layout, takes 76 to 149 ps, so the default tap is the first (sdly 0).
   Wider stages can't bring a pair down to t_d, because their own gate and drain load grows with
   them. The same characterisation deck, run outside the flow with the stage scaled, gave at tt
   169, 103, 71, 55 and 48 ps for 0.5, 1, 2, 4 and 8 times 2.52/5.04 um (ss_cold 251 to 67 ps,
   ff_cold 128 to 34 ps). The taps therefore step by 82 to 182 ps, three to seven times t_d. The
   delay of the first tap against the P groups was not measured.

## Matching over corners

The review's stand-in study (an ideal VDDL step through a capacitor tuned flat at tt) needed
2.7 pF where the charge balance asked for 1.7 pF, and left 20 % droop at ff_cold. That stand-in
switched at the data edge, about 50 ps before the gate kicks. out jumped to 2.57 V, the kicks then
pulled it back through C_gd, and the slices' drain capacitance was charged over 0.92 V instead of
the 0.55 V swing (exploratory ngspice runs on copies of the slice bench's run folders at 8dda0a8).
Delayed by 50 ps, the same stand-in was flat at tt with 2.0 pF. A real HFD, driven from D_CMOS and
switching with the kicks, needs what the charge balance gives, so the extra charge of the study
is removed by switching the two paths together (the plan's first lever).

What is left is the spread over corners. The HFD's charge follows VDDL and the MIM density (0.80
at ss, 1.23 at ff against tt), and the VCSEL's swing is 6 % larger hot than cold, while the LFD's
current follows iref. Each design below was laid out, extracted and run with `signoff sim
signoff/ldd_sky130.toml front --corner NAME` at every corner, at the commit named.

| Attempt | Commit | tt | ss_cold | ss_hot | ff_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|---|---|
| 1. Charge balance, pass-gate unit, C_u 270 fF | 66e395f | 3.5 | 6.8 | 10.5 | 10.5 | 4.6 | 3.5 | 3.9 |
| 2. NAND/NOR unit, keeper at half VDDL | f91c2e1 | 4.6 | 5.2 | 3.6 | 16.2 | 4.7 | 2.7 | 3.3 |
| 3. Extracted gate loads, predriver delay and plate terms, break before make | 4d194a7 | 1.6 | 1.8 | 7.5 | 9.1 | 2.1 | 1.6 | 2.9 |
| 4. Predriver at 0.08 UI, no break before make | see below | 1.3 | 2.4 | 6.0 | 10.1 | 3.1 | 0.5 | 1.5 |
| 5. C_u centred between the corners, one-device keeper, delay line against its wiring | fa2e98c | 2.9 | 2.1 | 8.1 | 6.1 | 2.8 | 2.8 | 4.1 |
| 6. The slice's faster on kick (crossing mend) | dc43f77 | 2.7 | 3.9 | 7.8 | 12.1 | 2.6 | 2.6 | 3.9 |
| 7. HFD rise at kick_tau V_ov / dV_G, fall at kick_tau | c8bedf8 | 3.6 | 4.5 | 6.1 | 6.1 | 3.4 | 3.9 | 4.7 |
| 8. HFD edges copy the kick NAND's own time constants | e90a7ea | 2.6 | 4.2 | 6.3 | 4.9 | 2.3 | 3.1 | 3.4 |

Droop in % of imod, row at most 10. Attempt 4 ran the tree of 4d194a7 with pre_tau_ui at 0.08
and break before make removed, before it was committed together with the centring as febf0ce.
Attempt 7 met the droop row everywhere but moved the lowest-code bench's phase early at four
corners (low_droop up to 27 %) and put 101.7 % across a thin device at tt, so attempt 8 replaced
it. Attempt 8 is the design.

The fast cold corner is the hard one, for a reason of the figure's definition as much as of the
design. Where the HFD gives slightly too much charge, every first bit overshoots a little, the
PRBS7 eye is flat at about 99 % over most of the UI, and the largest opening falls early in the
bit (phase 0.32 to 0.34), where the first bit of a run is still 9 to 16 % off. Under-compensated,
the eye keeps opening through the bit and the phase falls late (0.98), where the same corner reads
3 to 5 %. So the design is centred rather than flat at tt.

Two more levers were tried outside the flow and not adopted:
- Lever 2, the slices at half width (WEAL's sizing with the headroom margin at 0.01 V and the
  mirror error at 10 %, schematic slices with the same wiring estimates): ss_hot fell from 8.8 to
  5.3 %, but ff_cold over-compensated and read 19.1 % at phase 0.40, and the mirror error of
  9.4 % would leave slice_ion_error (at most 10 %) without margin.
- Lever 3, an ideal HFD level of 1.45 V at every corner with C_u scaled for it: ss_cold rose to
  17.5 %, because the gate kicks' charge, which the HFD must cancel, follows VDDL.

WEAL's prediction against the bench is in Results.

## Layout

The writer (weal/layout/hfd.py) draws `ldd_hfd_unit` once as a Magic cell and places it 21 times.
Each group is a row of seven units in the order 2 1 2 0 2 1 2, so every bit has the group's
centroid; `make checks` proves it on the placement file. In a unit the MIM sits on top, the PMOS
in an N-well below it, then a band of met2 tracks that join the units of a bit, then the NMOS,
with tap strips at both edges of each half. out is a met5 band over all the top plates and leaves
at the top edge. The decode, delay line, multiplexer and buffer form a bank along the bottom edge,
where every other port is labelled. DRC, LVS and the LEF check pass in `signoff run`, and the LEF
is committed and rebuilt.

d reaches the fourteen P1 and P2 units from its port at the bottom edge, up the P1 corridor and
along a met2 track in the units' band. Both are 0.4 um, and the track alone is 66 ohm, so the writer
doubles them on met4: a riser over the corridor, cut down to its met3 lane on a via3 column just
above the port, and a bus over the band, cut down to each unit's two lanes of d on a via3 column.
The writer widens the riser and the bus together until the Elmore delay from the port to the
farthest gate is within 0.01 UI (4 ps, the top cell's trunk_rc_ui), and stops with an error if
the drawn width falls short. The figure counts the met4 path, the via3 columns, the unit lanes'
met3 and the via2 and via1 down to each gate bar. The corridor's met3 and the met2 track lie in
parallel with the met4, so they add their capacitance but not their conductance, which can only
overstate the delay. Sheet and via resistances and wiring capacitance are the kit LEF's, and each
gate is the largest capacitance of the unit-device table over the corners. db has one lane, from
the bottom edge to the first stage of the delay line.

| Net | Run | Gates | Wiring | Farthest gate | Elmore delay |
|---|---|---|---|---|---|
| d | 2.4 um of met4 | 727 fF | 140 fF | NAND data PMOS of the last P2 unit | 3.80 ps (0.0095 UI) |
| db | one 0.4 um met3 lane | 6 fF | 2 fF | delay line's first PMOS | 0.05 ps |

On the 0.4 um met2 track and the corridor alone, d's delay was 37.2 ps on the same model (worked
out once from the writer's geometry). The figures are from the placement file
(build/layout/ldd_hfd.place.json, data_rc) of the build on 8024b59.

## Benches

The HFD was first held by a front bench, which drove ldd_hfd and seven extracted slices from ideal
data, with the bias and the slices' reference currents from bench sources. With the top cell in
place, the driver's transients run ldd_sky130 (instance xdrv) through its own input buffer, from
50 uA on iref, and the front bench is gone. The pattern at 2.5 Gb/s is a 16-bit toggling preamble,
32 ones, 32 zeros, 32 ones and one PRBS7 period that starts with a zero.

| Bench | What it runs | Rows |
|---|---|---|
| tran | ldd_sky130 at mod 7, bias 4 and the default HFD codes (p1 7, p2 0, s 0, sdly 0) | the locked transient rows, buffer_edge, buffer_skew |
| tran_low | ldd_sky130 at mod 1, bias 4 and p1 1, everything else off | low_droop, low_stress_thin, low_stress_thick |
| codes | ldd_sky130 at mod 7 and bias 4, the HFD codes switched between isolated pulses | code_p2_b0 to code_s_b2 (each bit's added charge against its group's mean per unit), code_tap1 to code_tap3 and code_tap_step |

The front bench's rows are covered by the locked rows of tran, which hold the same limits on the
whole driver:

| Removed row | Covered by |
|---|---|
| front_imod | imod |
| front_eye | eye |
| front_droop | droop |
| front_rise | rise |
| front_fall | fall |
| front_stress_thin | stress_thin, at tt, ss_cold, ss_hot and fs_cold |
| front_stress_thin_vddl_max | stress_thin, at ff_cold, ff_hot and sf_hot |
| front_stress_thick | stress_thick |

The front end's own AC bench (front_ac, row front_cutoff) is gone: the cutoff of the junction
current is held by the locked row predict_cutoff on the driver's ac bench, which runs the top cell
ldd_sky130 with the same AC current injected at out. The f_c columns under Results come from
front_ac.

The transients run with a largest internal step of 10 ps, a quarter of the 40 ps data edge. At tt
the front figures moved by at most 0.1 point of droop and 2 % of rise time against a 2 ps step
(`signoff sim` at f91c2e1's tree, 148 s against 440 s with seven corners at once).

### Measurement of the driver's transients

The post script `python3 -m weal.measure tran` (and `tran_low`) reads the file tran.txt that the
deck writes. It holds the junction current, the supplies' currents and voltages, the ammeter vload
in series with the VCSEL model and the voltage at its input, and the voltage of every net that a
device of xdrv touches, inner nets flattened as ngspice names them (v(xdrv.xbuf.n1),
v(xdrv.xhfd.n_p10), v(xdrv.xlfd.kb1)). The figures are those of the plan's Testbenches section,
with these choices:

- The input buffer delays d by up to about a UI (0.46 to 0.85 UI on the schematic, 0.58 to 1.26 UI
  with the first buffer), so the sampling phase is searched over the one UI that starts where d
  first crosses mid-VDDL after a data edge, and may exceed 1 UI. Searched over the two UI after the
  data edge instead, with the first buffer, the widest opening lay just after the next edge, where
  the gate kicks pull out before the HFD moves, and imod read 12.6 mA there against 9.9 mA a UI
  earlier (tt, schematic). The decks hold the last bit three UI longer so
  that every bit centre lies inside the run.
- The gate swing of slice 1 (v(xdrv.g1)) is read half a UI after d switches, because the gate
  follows d at once and the junction current's phase can fall past its next step.
- energy_pj is the supplies' mean power (-V i of vvddl and vvddh, iref included, as it is fed from
  vddh) less the mean of v(load) i(vload), over the PRBS7 period of the stimulus, times the UI.
- imod_err_pct holds imod against the design's I_mod ([slice] i_mod_ma) times mod / 7 at every
  corner, because WEAL sizes the slices for I_mod at each corner and predicts no other value.
- buffer_edge_ui is the slowest 10 to 90 % time of v(xdrv.d) at any data edge, and buffer_skew_ui
  the largest time between the mid-VDDL crossings of d and db. The crossings are matched to the
  data edges in order, and a count that differs (a runt, a stuck output) fails both.

### First runs of the driver

These are `signoff sim signoff/ldd_sky130.toml tran --schematic` on the tree of 90fa9d7, with the
matched-chain input buffer, three corners at a time. The run time is ngspice's, from its start to
the end of wrdata.

| Corner | imod mA | eye % | droop % | rise UI | fall UI | thin % | thick % | energy pJ | imod err % | gate err % | buffer edge UI | buffer skew UI | phase UI | run s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.91 | 92.6 | 12.3 | 0.034 | 0.036 | 101.8 | 60.5 | 23.3 | 0.9 | 14.8 | 0.127 | 0.033 | 1.38 | 52 |
| ss_cold | 9.39 | 89.8 | 23.0 | 0.043 | 0.046 | 98.6 | 56.2 | 17.6 | 6.1 | 15.9 | 0.142 | 0.014 | 1.40 | 53 |
| ss_hot | 9.54 | 92.1 | 7.7 | 0.052 | 0.055 | 92.6 | 55.1 | 19.0 | 4.6 | 9.3 | 0.165 | 0.041 | 1.62 | 47 |
| ff_cold | 10.27 | 92.2 | 15.1 | 0.024 | 0.028 | 110.2 | 65.8 | 29.1 | 2.7 | 17.9 | 0.103 | 0.007 | 1.26 | 59 |
| ff_hot | 10.58 | 94.0 | 20.1 | 0.036 | 0.042 | 108.6 | 65.7 | 33.1 | 5.8 | 12.8 | 0.134 | 0.047 | 0.88 | 49 |
| fs_cold | 10.47 | 90.4 | 18.6 | 0.039 | 0.041 | 99.1 | 66.4 | 21.1 | 4.7 | 15.5 | 0.125 | 0.030 | 1.26 | 53 |
| sf_hot | 9.54 | 93.2 | 20.0 | 0.035 | 0.038 | 109.5 | 55.0 | 27.9 | 4.6 | 13.1 | 0.136 | 0.034 | 0.92 | 57 |
| ff_hot_lowsupply | 9.61 | 93.3 | 7.9 | 0.046 | 0.050 | 90.4 | 54.8 | 20.6 | 3.9 | 10.0 | 0.157 | 0.048 | 1.56 | 53 |
| ss_hot_highcap | 9.54 | 93.8 | 21.4 | 0.049 | 0.052 | 92.6 | 55.1 | 19.2 | 4.6 | 10.3 | 0.164 | 0.041 | 1.26 | 49 |

Each run writes 153 vectors at about 10,500 time points, 25.6 to 26.3 MB. The input buffer delays d
by 0.46 (ff_cold) to 0.85 UI (ss_hot), which sets the phases over 1 UI. The droop is the first bit
of a run off its last, the thin-oxide stress at tt is V_DS of the delay line's last NMOS (xdl7n,
1.986 V), and at tt the supplies deliver 58 mW more than the VCSEL model takes. The lowest codes (tran_low) read 11.2 to 67.6 % of
droop. The codes bench reads every bit within its window on the schematic, but tap 1 (34 ps) and
tap 3 (99 ps) are short at ff_cold.

Both decks run on the extracted cell since ldd_lfd labels every inner net (LFD array (SKY130),
Layout) and the top cell copies those labels. At tt, tran took 66 s (36 s of it in ngspice, 10,249
time points, 25.8 MB) and read imod 9.95 mA, eye 79.1 %, droop 10.9 %, rise 0.078 UI, fall 0.083 UI,
thin-oxide stress 102.0 %, thick-oxide stress 60.4 %, energy 30.8 pJ, imod error 0.5 %, gate error
4.6 %, buffer edge 0.156 UI and skew 0.454 UI. tran_low took 77 s (45 s in ngspice, next to a
signoff run) and read imod 1.49 mA, eye 82.5 %, droop 10.4 %, rise 0.076 UI, fall 0.081 UI,
thin-oxide stress 102.0 %, thick-oxide stress 60.4 %, energy 18.5 pJ, imod error 4.5 %, gate error
9.3 %, buffer edge 0.142 UI and skew 0.462 UI. In both the thin-oxide figure is V_GD of the buffer's
xj1n (gate on y0, drain on m1), 1.99 V against the rated 1.95 V, and the thick-oxide one is V_GD of
slice 7's xs7ms2, -3.32 V. The codes bench runs extracted (signoff/pending has its misses).

## Results

All runs are `signoff sim signoff/ldd_sky130.toml BENCH --corner NAME` on the extracted cells at
e90a7ea. The spec check of `bash .ci/run` on a clean clone of 0f44a15, whose cells are the same,
gave the same worst values of every front, low and code row. WEAL's predicted droop is its step error at the edge decayed to the bit centre,
exp(-0.5 UI / tau_out), and the cutoff prediction was then 1 / (2 pi R_L C_out). WEAL now predicts
the cutoff from the whole output node of the driver (SKY130 driver (ldd_sky130), Output node model).

| Corner | imod mA | eye % | droop % | WEAL droop % | rise UI | fall UI | thin % | thick % | f_c GHz | f_c error % | phase UI |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.78 | 95.6 | 2.6 | 0.5 | 0.074 | 0.078 | 100.9 | 60.0 | 0.533 | 14.9 | 0.98 |
| ss_cold | 9.45 | 95.6 | 4.2 | 6.1 | 0.093 | 0.102 | 91.1 | 54.5 | 0.550 | 17.7 | 0.98 |
| ss_hot | 9.53 | 87.1 | 6.3 | 8.2 | 0.122 | 0.128 | 91.6 | 54.5 | 0.554 | 13.9 | 0.98 |
| ff_cold | 9.94 | 98.0 | 4.9 | 8.7 | 0.049 | 0.051 | 110.1 | 65.5 | 0.489 | 19.3 | 0.34 |
| ff_hot | 10.16 | 95.9 | 2.3 | 6.2 | 0.076 | 0.079 | 110.0 | 65.5 | 0.481 | 17.5 | 0.98 |
| fs_cold | 10.14 | 95.0 | 3.1 | 4.0 | 0.081 | 0.089 | 91.4 | 65.5 | 0.512 | 19.5 | 0.98 |
| sf_hot | 9.48 | 93.2 | 3.4 | 2.8 | 0.078 | 0.079 | 110.3 | 54.5 | 0.522 | 14.8 | 0.98 |
| row | at least 8 | at least 60 | at most 10 | | at most 0.3 | at most 0.3 | at most 100 | at most 100 | | at most 25 | |

Every front row is met at every corner but front_stress_thin: 100.9 % at tt, and 110.0 to
110.3 % at the three corners with VDDL 1.98 V (R4). The worst device is the output pull-down of a
unit, across V_GD: a rising data edge lifts the NOR's output ng about 0.15 V over VDDL through
the NOR's own gate-drain capacitance before the NOR pulls it down, while n sits a few mV under
ground. A faster predriver makes the bump larger (101.7 % at 0.05 UI), and a slower one is no
better: with pre_tau_ui at 0.13 and the sizes that WEAL gives for it (C_u 201 fF), a copy of
0f44a15 read 101.6 % at tt and 110.8 to 111.4 % at ff_cold, ff_hot and sf_hot (`signoff sim ...
front` at six corners, outside the flow, fs_cold not run). Its droop was 1.0 to 9.2 %, the worst
at ss_cold, so 0.08 UI stays. Moving the NOR's data PMOS to the rail, so that its gate-drain
capacitance couples into the stack's middle node instead of ng, made it worse: 107.8 % at tt
(V_DS of a stacked PMOS, whose middle node now swings past the rails) on a copy of 7d30c97, and
117.9 and 119.9 % at ff_cold and ff_hot (sf_hot not run). These two count as attempts on the
three high-VDDL corners of R4; a third is not made.

WEAL's droop prediction follows the bench in order of size at the slow and skewed corners
(6.1 against 4.2 % at ss_cold, 8.2 against 6.3 % at ss_hot, 2.8 against 3.4 % at sf_hot), and
overstates the fast corners, where the slices' own kick feedthrough and the faster HFD edges
cancel more than its charge balance holds. Its sign (over at ff, under at ss) matches the bench's
first bits at late phases. The cutoff is 14 to 20 % under the prediction, because the junction
sits behind L_bond, R_s and C_j, which the single pole leaves out.

The crossings (`--corner ff_hot_lowsupply` and `ss_hot_highcap`, run once outside CI): droop 4.2
and 2.2 %, eye 90.6 and 95.0 %, thin stress 91.1 and 91.6 %, cutoff error 13.7 and 14.2 %,
lowest-code droop 2.6 and 2.0 %.

The lowest codes (tran_low, mod 1 and p1 1):

| Corner | imod mA | droop % | thin % | thick % | phase UI |
|---|---|---|---|---|---|
| tt | 1.446 | 3.7 | 100.8 | 60.0 | 0.96 |
| ss_cold | 1.407 | 8.8 | 91.0 | 54.5 | 0.64 |
| ss_hot | 1.431 | 6.4 | 91.7 | 54.5 | 0.98 |
| ff_cold | 1.458 | 12.1 | 109.7 | 65.5 | 0.96 |
| ff_hot | 1.495 | 4.0 | 109.8 | 65.5 | 0.92 |
| fs_cold | 1.488 | 5.6 | 91.2 | 65.5 | 0.82 |
| sf_hot | 1.422 | 2.3 | 110.0 | 54.5 | 0.98 |

ff_cold misses low_droop: at mod 1 the kicks' charge, which follows VDDL and the MIM density as
the HFD's does, is a seventh of the default codes', so the HFD's 23 % excess there reaches out
almost whole. The disabled units' nodes stay between 0.26 and 1.03 V (tt), inside the rails, so
the stress at the lowest codes is the same device and bump as above (R1).

The codes bench (`signoff sim ... codes` at the three corners its rows name):

| Corner | p2 b0 | p2 b1 | p2 b2 | s b0 | s b1 | s b2 | tap 1 ps | tap 2 ps | tap 3 ps | least step ps |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.05 | 2.04 | 3.91 | 1.24 | 2.04 | 3.72 | 143 | 302 | 419 | 117 |
| ss_cold | 1.15 | 2.08 | 3.77 | 1.31 | 2.05 | 3.64 | 221 | 460 | 642 | 182 |
| ff_cold | 1.04 | 2.03 | 3.94 | 1.22 | 2.02 | 3.76 | 103 | 219 | 301 | 82 |

The S bits are not binary in charge: four S units lift out far enough to compress the slices'
current during the pulse, so bit 2 reads 3.6 to 3.8 and bit 0 1.2 to 1.3. code_s_b0 misses its
window of 0.75 to 1.25 at ss_cold (1.31). The tap windows come from the delay-line pairs of the
unit-device table, which leave out the multiplexer, and code_tap2 misses at ss_cold (460 ps
against at most 447). Both windows had been widened after these runs (c8bedf8 and bdb5ef7); they
are restored, and both misses stand in signoff/pending.

The HFD is 333.5 x 107.4 um (35,800 um2, from its LEF) and the slice 115.4 x 45.7 um (5,270 um2)
after the crossing mend, so seven slices and the HFD already take about 73,000 um2 against the
40,000 um2 of the area row (stretch).

## Faults

Each fault is a patch in tests/faults that says in its first lines that it is a deliberate test
bug. signoff applies it to a copy of the project, which runs `weal size`, `weal netlist`, `weal
layout`, the extraction and the finger merge again before the entry's rows are simulated at every
corner that they name.

The entries now sit on the locked rows of the whole driver and run on the extracted ldd_sky130
at every corner of the configuration (`signoff run signoff/ldd_sky130.toml` on d677bcb, the
mirror_1to4 entries on the tree of e1bbc58).

| Entry | Patch | Row | Extracted, every corner of the row | Outcome |
|---|---|---|---|---|
| lsb_quarter | the unit of p1[0] gets a MIM of half the side, a quarter of C_u | droop | droop 7.0 to 12.8 %, four of nine corners over 10 % (71be176) | no catch: droop already misses at ss_hot without the fault (signoff/pending) |
| lsb_quarter_low | the same patch | low_droop | droop 37.7 to 47.8 % at the row's six corners (71be176) | no catch: low_droop already misses at ss_hot without the fault (signoff/pending) |
| hfd_unit_quarter | every unit's MIM at half the side | predict_cutoff | 45.0 to 65.1 % (ff_cold) | caught |
| shorted_cm_eye | the slice's Cm replaced by a short from G to the NAND's output kb | eye | 47.3 (ss_hot) to 91.4 %, six corners under 60 | caught (71ac073 and later) |
| shorted_cm_ibias | the same patch | ibias | 4.75 to 34.6 mA | caught |
| shorted_cm_gate | the same patch | predict_gate | 101 to 132 % (ss_cold) at all nine corners | caught (71ac073 and later) |
| mirror_1to4_imod | every LFD mirror at a ratio of 4, in the netlist and the layout | imod | 4.94 (ss_cold) to 5.50 mA at all nine corners | caught |
| mirror_1to4_ibias | the same patch | ibias | 2.03 (ss_cold) to 2.16 mA at all nine corners | caught |

Under shorted_cm the faulted imod is 18.8 mA at ss_cold, and the VCSEL current never passes 20 %
of it on the rise into the first run of ones before the next data edge. On d677bcb the post
script then had no rise_ui and exited with an error, which voided every figure of that run, so
the eye and predict_gate entries counted as missed although their rows failed at the other
corners. Such an edge now reads the whole run to the next data edge (at least a UI), which fails
the rise or fall row and leaves the run's other figures standing. The figures of the two entries
above are from `signoff run signoff/ldd_sky130.toml --only faults` on 9a6a2fc, stopped before its
clean comparison, and the mirror_1to4 entries from the same kind of run on the tree of e1bbc58.
mirror_1to4 changes the slices' output capacitance, so WEAL sizes the HFD again under the patch
and its build lays out ldd_hfd too. Without that, the first run of these entries stopped on LVS
(the HFD's devices of the patched schematic against the clean layout), which is no catch.

### Earlier runs on the front end

| Entry | Patch | Row | Schematic (tt, ss_hot, ff_cold) | Extracted, every corner of the row | Outcome |
|---|---|---|---|---|---|
| lsb_quarter | the unit of p1[0] gets a MIM of half the side, a quarter of C_u | front_droop | droop 5.4, 2.5, 9.1 % | droop 2.4 (ff_cold) to 8.8 % (ss_hot) | missed, as R2 foresaw (signoff/pending) |
| lsb_quarter_low | the same patch | low_droop | not run | droop 23.5 (fs_cold) to 34.0 % (ss_hot) at the row's six corners, 19.7 % at ff_cold | caught |
| hfd_unit_quarter | every unit's MIM at half the side | front_cutoff | fall 0.22, 0.23, 0.21 UI; rise 0.25, 0.22, 0.25 UI; droop 3.8, 3.4, 4.5 % | cutoff 0.84 to 0.93 GHz, 36 (ss_cold) to 45 % (ff_hot) over the prediction; on 7424bbf, entered on front_fall, fall 0.40 (ss_cold) to 0.58 UI (sf_hot), rise 0.40 to 0.53 UI, droop 12.3 to 17.7 % | caught |
| shorted_cm_eye | the slice's Cm replaced by a short from G to the NAND's output kb, in the netlist and the layout | front_eye | eye 80.2, 73.1, 83.3 %; imod 14.6, 11.3, 14.5 mA | eye 52.4 (ss_hot) to 94.8 % (fs_cold), three under 60 | caught |
| shorted_cm_gate | the same patch | slice_gate | gate error 124, 140 %, op failed at ff_cold | gate error 108.6 to 139.6 % at all nine slice corners | caught |

The schematic runs are `signoff sim` of the patched copy's netlists without parasitics at tt,
ss_hot and ff_cold. The extracted figures are from the faults check of `bash .ci/run` on a clean
clone of 7aa9632 (15 minutes on 2 cores). lsb_quarter, shorted_cm_eye and shorted_cm_gate read
the same in `signoff run signoff/ldd_sky130.toml --only faults` on 7424bbf, where hfd_unit_quarter
was entered on front_fall. The ff_cold figure of lsb_quarter_low is from `signoff sim ...
tran_low` of the patched copy on 0f44a15. The clean schematic front end reads droop 31.4, 10.7 and 34.2 %
at the same corners: without the wiring's capacitance on out, C_u over-compensates, so the
schematic is no guide to which droop entry catches. On the schematic hfd_unit_quarter broke no
row. Extracted, it breaks front_fall, front_rise, front_droop and front_cutoff at every corner,
and its entry sits on front_cutoff, because an ac run of the front end takes seconds where its
transient takes over a minute. shorted_cm keeps the eye open on the schematic (R3), but after
extraction the slices' gates follow the NAND's full swing and the eye closes at the slow and
skewed corners.

lsb_quarter stays on front_droop as the plan names it, and misses there. The lowest codes
(tran_low, mod 1 and p1 1) run that very unit alone, so the same patch has a second entry,
lsb_quarter_low, on low_droop, where the HFD's step falls to a quarter. At the six corners that
the row holds droop reads 23.5 to 34.0 % against at most 8.8 % clean (19.7 % at ff_cold).
