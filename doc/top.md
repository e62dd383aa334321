# SKY130 driver (ldd_sky130)

`ldd_sky130` is the whole SKY130 driver in one cell: the input buffer `ldd_inbuf`, the HFD
`ldd_hfd` and the LFD array `ldd_lfd`, all on one output node. The buffer turns din into D_CMOS
(d) and its complement (db) on VDDL, and every load that switches with the data hangs on those
two nets: the kick NANDs and steering pairs of the seven slices, the predrivers of the fourteen
P1 and P2 units, and the delay line of the S group.

## Circuit

| Port | Direction | Function |
|---|---|---|
| din | input, VDDL | NRZ data, CMOS levels |
| mod_0 to mod_2 | input, VDDL | LFD modulation code; slices enabled in groups of 1, 2 and 4 |
| bias_0 to bias_2 | input, VDDL | bias code, 1 mA a step; code 4 gives 4 mA |
| p1_0 to p1_2, p2_0 to p2_2 | input, VDDL | primary HFD groups |
| s_0 to s_2 | input, VDDL | secondary HFD group, behind the delay tap |
| sdly_0, sdly_1 | input, VDDL | delay tap of the S group |
| iref | input | 50 uA into the block |
| out | output | VCSEL anode |
| vddl, vddh, vss | supply | |

| Instance | Cell | Nets |
|---|---|---|
| xbuf | ldd_inbuf | din to d and db |
| xhfd | ldd_hfd | d, db, the HFD codes, out |
| xlfd | ldd_lfd | d, db, mod, bias, iref, out, and g1 |

g1, the gate of slice 1, is a port of ldd_lfd and a labelled net of the top cell, so the benches
probe the Cm gate swing there on the extracted driver, with or without a planted fault.

The buffer is a tapered chain of thin inverters: din, i1, i2, i3 and i4 give d, and i1's output
feeds a second chain j2 and j3 that gives db. A cross-coupled pair (k1 from d to db, k2 from db to
d) holds each net at its old level until the other moves. The widest stages are split into
devices of at most 20 fingers, repeated in the netlist, so the layout draws each as one generated
device.

## Sizing

`weal size` sizes the buffer after the HFD and the LFD, because its load is their inputs.
`weal explain --kit sky130` prints every step and a table of the predicted edge per corner.

1. C_d is the data gates on d: the seven kick NANDs' data devices (1.86 pF), the seven steering
   devices that sink I_r (94 fF, taken with the thick PMOS's gate capacitance per area, since the
   unit-device table holds none for the thick NMOS), the NAND and NOR data gates of the fourteen
   P1 and P2 units (0.6 pF), and 870 fF of wiring (416 fF in the extracted ldd_hfd, 302 fF in the
   extracted ldd_lfd, and the top cell's trunk). C_db is the seven dump devices, the delay line's
   first stage and 210 fF of wiring.
2. The last stage i4 gives d a 10 to 90 % edge of at most 0.15 UI at the weakest corner:
   W = ln 9 R_sw (C_d + C_self) / t_edge, with C_self 0.7 of the stage's input capacitance and R_sw
   2.3 times the table's R_on. R_on is taken at small V_DS, and an edge sweeps the whole swing;
   the factor 2.3 is the ratio of d's edge in ngspice on the schematic at tt to the prediction
   with R_on alone.
3. i1 is one delay-line stage, so din loads its source as one logic gate does. i2 and i3 taper
   equally from i1 to i4.
4. j3 gives db the same edge on C_db. j2's PMOS is chosen so that db falls when d rises, and its
   NMOS so that db rises when d falls, each with the least worst difference over the corners on a
   single-pole model with a share of the input edge added to each stage's delay.
5. The cross-coupled pair is 0.3 of j3. On the schematic at tt, without it db fell 43 ps (0.11 UI)
   before d rose, where the model had the two chains within 5 ps; with it the crossings came within
   10 to 19 ps at tt and ss_hot. At 0.6 the falling edge parted again.

The edge target is the one the HFD was matched with: the front-end benches drove d and db from
ideal sources with a 40 ps ramp (0.08 UI from 10 to 90 %). An edge of 0.1 UI at the weakest corner
asked for a last stage of 4.7 mm, whose own drain capacitance was most of its load, so the target
is 0.15 UI there, 0.11 UI at tt. The HFD and the LFD take their data from the same node, so they
switch at the same instant as long as d reaches every load with the same edge. The tran bench holds
d's edge to 0.15 UI (row buffer_edge) and the crossings of d and db to 0.05 UI (row buffer_skew) at
every corner.

The HFD is sized again for the top cell. Its flat-step equation now takes the capacitance that the
extracted ldd_lfd puts on out, 2.73 pF at tt with data high (the dc bench at WEAL's predicted
cutoff, signoff run on 0b1fdd8), in place of seven slice cells' 2.04 pF. C_u grows from 236 to 276
fF (a side of 11.6 um), and the predicted step error spans -18.5 % (ss_hot) to +18.6 % (ff_cold).
