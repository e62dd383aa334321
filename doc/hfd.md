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
   series with C_node, C_c,off = 0.86 pF.
4. C_rest = 7 C_d + C_pad + C_c,off + C_wire,out = 3.06 pF, with the slice's C_d of 292 fF.
5. The flat step needs C_c,on (VDDL - dV_out) = C_rest dV_out + Q_kick, so C_c,on = 1.91 pF.
6. The HFD switches one predriver stage after the kick, so its charge reaches out t_pre =
   (ln 2 + 1.1) tau_pre = 38.5 ps later and less of it is needed, by exp(-t_pre / tau_out) with
   tau_out = (dV_out / I_mod) C_out = 281 ps. Each unit also carries 15 fF between out and n
   besides its MIM (extracted). C_u = 1.91 pF x 0.872 / 7 - 15 fF = 223 fF, a 10.45 um square.
7. WEAL then evaluates the step error at every corner, with the MIM density, VDDL, swing, kick
   and predriver speed of that corner, and centres the side between the corners: 10.3 um, which
   leaves a predicted step error from -17.8 % (ss_hot) to +17.7 % (ff_cold).
8. The output pull-up is sized for R_on (C_u + C_node) = 14 ps at the weakest corner, the kick
   NAND's own budget, so the two edges track over corners. The pull-down gets tau_rise V_ov /
   dV_G = 7.6 ps, because the LFD stops as soon as its gate has risen by V_ov but starts only
   after the whole kick.
9. The NAND and the NOR are sized for 0.08 UI (32 ps) on their extracted gate loads. A faster
   predriver couples more of the data edge into the output gates through its own gate-drain
   capacitance: at 0.05 UI the bump on ng put 1.98 V across the output NMOS at tt (101.7 %).
10. The keeper devices are sized where they hold the parked node, at half VDDL: the PMOS is 2.63
   um wide against the NMOS's 0.42 um to park near VDDL/2. Their time constant with C_u + C_node
   is 12.1 ns at the strongest corner, about one 32-digit run, and the share of the swing that
   their recharge current puts on out over a run is 0.2 to 0.9 % (limit 1 %).
11. The delay taps come from half the ringing period of L_bond with C_j in series with C_out,
   t_d = 27 ps. A pair of delay-line stages, characterised with the 20 fF of wiring that each
   node carries in the layout, takes 76 to 149 ps, so the default tap is the first (sdly 0).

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
| Charge balance, pass-gate unit, C_u 270 fF | 66e395f | 3.5 | 6.8 | 10.5 | 10.5 | 4.6 | 3.5 | 3.9 |
| NAND/NOR unit, keeper at half VDDL, C_u 270 fF | f91c2e1 | 4.6 | 5.2 | 3.6 | 16.2 | 4.7 | 2.7 | 3.3 |
| Break before make, extracted gate loads, predriver delay and plate terms, C_u 249 fF | 4d194a7 | 1.6 | 1.8 | 7.5 | 9.1 | 2.1 | 1.6 | 2.9 |
| Slower predriver (0.08 UI), C_u 240 fF | f5 in the table note | 1.3 | 2.4 | 6.0 | 10.1 | 3.1 | 0.5 | 1.5 |
| Centred between the corners, C_u 219 fF | febf0ce | 3.0 | 2.3 | 7.9 | 7.0 | 3.5 | 2.5 | 4.5 |

Droop in % of imod, row at most 10. The fourth line ran the tree of 4d194a7 with pre_tau_ui at
0.08 and break before make removed, before it was committed with the centring as febf0ce.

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

## Benches

The front bench (benches/sky130/front.spice) drives ldd_hfd and seven extracted slices from the
same ideal data into the VCSEL model, with the 4 mA bias and the slices' reference currents from
bench sources. The pattern at 2.5 Gb/s is a 16-bit toggling preamble, 32 ones, 32 zeros, 32 ones
and one PRBS7 period that starts with a zero. The post script `python3 -m weal.measure front`
finds the sampling phase on the PRBS7 bits and computes the figures as the plan's Testbenches
section defines them, on the junction current.

| Bench | What it runs | Rows |
|---|---|---|
| front | default codes (mod 7, p1 7, p2 0, s 0, sdly 0) | front_imod, front_eye, front_droop, front_rise, front_fall, front_stress_thin, front_stress_thick |
| front_ac | data held high, 1 A AC injected at out | front_cutoff: the junction current's -3 dB point against WEAL's 1 / (2 pi R_L C_out) |
| tran_low | mod 1, p1 1, everything else off | low_droop, low_stress_thin, low_stress_thick |
| codes | codes switched between isolated pulses | code_p2_b0 to code_s_b2 (each bit's added charge against its group's mean per unit), code_tap1 to code_tap3 and code_tap_step |

The transients run with a largest internal step of 10 ps, a quarter of the 40 ps data edge. At tt
the front figures moved by at most 0.1 point of droop and 2 % of rise time against a 2 ps step
(`signoff sim` at f91c2e1's tree, 148 s against 440 s with seven corners at once).

## Results

RESULTS

## Faults

FAULTS
