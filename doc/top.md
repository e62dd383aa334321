# SKY130 driver (ldd_sky130)

`ldd_sky130` is the whole SKY130 driver in one cell: the input buffer `ldd_inbuf`, the HFD
`ldd_hfd` and the LFD array `ldd_lfd`, all on one output node. The buffer turns din into D_CMOS
(d) and its complement (db) on VDDL, and every load that switches with the data hangs on those
two nets: the kick NANDs and steering pairs of the seven slices, the predrivers of the fourteen
P1 and P2 units, and the delay line of the S group.

## Circuit

The transient figures hold on running data and after din has been held high. After din has been
low for longer than a 32-digit run, the first data can miss the droop and eye rows until the slice
gates settle, so din is held high while the link idles. C_m is sized for the gate's drift over at
most 32 off digits ("LFD modulation slice (SKY130)", Sizing), and a longer idle leaves the gates
beyond what the first kick makes up.

| Port | Direction | Function |
|---|---|---|
| din | input, VDDL | NRZ data on VDDL levels, driven at least as strongly as by sky130_fd_sc_hd__buf_16; a sky130_fd_sc_hd__buf_4 cannot toggle it at 2.5 Gb/s |
| mod_0 to mod_2 | input, VDDL | LFD modulation code; slices enabled in groups of 1, 2 and 4 |
| bias_0 to bias_2 | input, VDDL | bias code, 1 mA a step; code 4 gives 4 mA |
| p1_0 to p1_2, p2_0 to p2_2 | input, VDDL | primary HFD groups |
| s_0 to s_2 | input, VDDL | secondary HFD group, behind the delay tap |
| sdly_0, sdly_1 | input, VDDL | delay tap of the S group |
| iref | input | 50 uA into the block |
| out | output | VCSEL anode |
| vddl, vddh, vss | supply | VDDL comes up before or together with VDDH; with VDDH first, a thin switch of the bias DAC sees more than its rating |

| Instance | Cell | Nets |
|---|---|---|
| xbuf | ldd_inbuf | din to d and db |
| xhfd | ldd_hfd | d, db, the HFD codes, out |
| xlfd | ldd_lfd | d, db, mod, bias, iref, out, and g1 |

g1, the gate of slice 1, is a port of ldd_lfd and a labelled net of the top cell, so the benches
probe the Cm gate swing there on the extracted driver, with or without a planted fault.

The buffer has two chains of thin inverters from din. d's chain opens with a pass gate t0 (both
devices always on) and has four tapered inverters i1 to i4. db's chain opens with an inverter j0
and has four inverters j1 to j4. j4 is i4 scaled by C_db / C_d, so it sees i4's load per width, and
j0 to j3 are larger than that scale, because each inner node also carries a fixed share of wiring
that would otherwise hold the small db stages back. The widest stages are split into devices of at
most 20 fingers, repeated in the netlist, so the layout draws each as one generated device.

## Sizing

`weal size` sizes the buffer after the HFD and the LFD, because its load is their inputs.
`weal explain --kit sky130` prints every step and a table of the predicted edge per corner.

1. C_d is the data gates on d: the seven kick NANDs' data devices (1.86 pF), the seven steering
   devices that sink I_r (94 fF, taken with the thick PMOS's gate capacitance per area, since the
   unit-device table holds none for the thick NMOS), the NAND and NOR data gates of the fourteen
   P1 and P2 units (0.69 pF), and 1,580 fF of wiring, which is what the extracted top cell puts on d
   (coupling to the supplies and other nets included, `make` on d42a8a1). C_d is 4.22 pF in all.
   C_db is the seven dump devices, the delay line's first stage and 240 fF of wiring, 339 fF in all.
2. The last stage i4 gives d a 10 to 90 % edge of at most 0.15 UI at the weakest corner:
   W = ln 9 R_sw (C_d + C_self) / t_edge, with C_self 0.7 of the stage's input capacitance and R_sw
   2.3 times the table's R_on. R_on is taken at small V_DS, and an edge sweeps the whole swing;
   the factor 2.3 is the ratio of d's edge in ngspice on the schematic at tt to the prediction
   with R_on alone.
3. Every stage takes i4's ratio of PMOS to NMOS width (3.4, which is R_p / R_n), so each stage rises
   as fast as it falls. The senses of the two chains alternate in opposite order, and stages that
   were faster one way than the other would part the chains.
4. i1 is the delay line's stage, grown until a copy scaled by C_db / C_d would still be half the
   narrowest finger, and i2 and i3 taper equally from i1 to i4. t0 has i1's widths.
5. Each inner node is loaded by the next stage's gates and by 13 fF + 0.146 fF per um of that
   stage's width (W_n + W_p) of wiring. The two figures are fitted to the extracted top cell
   (`make` on 097f517), where x0, n1, n2 and n3 carried 25.6, 32.9, 105 and 464 fF and y0, m1, m2
   and m3 carried 14.5, 15.5, 23.9 and 59.6 fF.
6. db's chain is then chosen for the least skew. j1 is g times the scaled i1, j2 and j3 taper
   equally from j1 to j4, and j0 is k times the scaled t0. WEAL tries g from 1 to 13 in steps of 0.5
   and k from 1 to 12 in steps of 0.25 and keeps the pair with the least worst skew over the corners
   and both data edges (g = 9, k = 2.25, so j1 is 4.52/15.4 um and j0 1.13/3.85 um).
7. WEAL prints per corner d's predicted edge, the skew of the two chains on a single-pole model with
   a share of each input's edge added to a stage's delay, and the delay from din to d. The predicted
   skew is at most 0.012 UI (ss_cold and ss_hot), and sizing stops with an error above 0.05 UI.

The first sizing of this kind scaled every db stage by C_db / C_d and took j0 at three times the
scaled t0. Its inner nodes were mostly wiring (y0 had 14.5 fF against j1's 1.6 fF of gates), and
extracted at tt db crossed mid-VDDL 182 ps (0.45 UI) after d. The same model with the wiring added
predicts 0.33 UI for that sizing, so the model still reads about a quarter low on a chain that
wiring dominates. The grown chain reads 0.028 UI extracted at tt (Transient results).

A first buffer took db from the second stage of d's chain through two stages of its own, with the
second stage's width chosen on the model so that both chains took as long. At tt on the schematic
db fell 43 ps before d rose, and at ss_cold the slow first stages could not follow the toggling
preamble, so d's delay changed from edge to edge by up to 0.33 UI. The matched chains have the same
delay on every edge of the pattern (within 1 ps at tt, 6 ps at ss_cold, in ngspice on the schematic
with the design's C_d and C_db as loads).

The edge target is looser than the row that holds it. The front-end benches drove d and db from
ideal sources with a 40 ps ramp (0.08 UI from 10 to 90 %), and the row buffer_edge asks for at most
0.1 UI at every corner. An edge of 0.1 UI at the weakest corner asked for a last stage of 4.7 mm,
whose own drain capacitance was most of its load, so WEAL sizes i4 for 0.15 UI there (0.11 UI at
tt), and buffer_edge stays open in signoff/pending with its figures. The HFD and the LFD take
their data from the same node, so they switch at the same instant as long as d reaches every load
with the same edge. db turns only the steering pairs' dump devices and the S group's delay line.
WEAL's skew target is the row's own 0.05 UI (buffer_skew).

The HFD is sized again for the top cell. Its flat-step equation now takes the capacitance that the
extracted ldd_lfd puts on out, 2.73 pF at tt with data high (the dc bench at WEAL's predicted
cutoff, signoff run on 0b1fdd8), in place of seven slice cells' 2.04 pF. C_u grows from 236 to 276
fF (a side of 11.6 um), and the predicted step error spans -18.5 % (ss_hot) to +18.6 % (ff_cold).

## Layout

The writer (weal/layout/top.py, `weal layout --kit sky130 --cell ldd_sky130`) places the built
ldd_lfd and ldd_hfd as subcells, reading their boxes and port labels from build/mag, so a resized
block moves everything else with it. ldd_lfd stands at the left and ldd_hfd beside it, 5 um
apart, with their bottoms level. Both have out on their top edge, so a met5 band runs along the
whole top and is the pad side of the cell. It lies on ldd_hfd's own met5 band and reaches
ldd_lfd's met4 out band through a via4 array. The input buffer `ldd_inbuf` is drawn as its own
cell, a bank of thin inverters with PMOS over NMOS in the manner of the HFD's logic, and sits under
ldd_lfd. The drivers of db are at its left end and those of d at its right end, next to ldd_hfd's
d port, which takes most of d's load.

ldd_lfd's ports are met4 track ends at its left edge. A channel of met3 risers on its left picks
them up with short met4 stubs and takes them down. The risers of mod, bias and iref run on to the
bottom edge, and those of d, db, vddl and vss stop at four met4 strips that run under both blocks,
over the buffer (from the top: d, db, vddl, vss). ldd_hfd's port risers run straight down in the
same way, so its code inputs end at the bottom edge and d, db, vddl and vss at the strips. The
buffer's lanes of those four nets cut up to the strips on via3.

| Port | Layer | Where |
|---|---|---|
| din, mod_*, bias_*, iref, p1_*, p2_*, s_*, sdly_* | met3 | bottom edge |
| vddl, vss | met4 | left edge, the ends of the strips |
| vddh | met4 | left edge, level with ldd_lfd's vddh band |
| out | met5 | top edge, over ldd_lfd's out band |

g1 is a port of ldd_lfd (its met2 gate-channel track) and is labelled in the top cell without a
port, on a piece of top-cell met2 exactly over that track, so that the benches and a planted
fault can probe v(xdrv.g1). signoff reads the labels of the top cell only, so every label of
ldd_lfd or ldd_hfd that is no port is copied into the top cell in the same way, named as the flat
extraction names the net (kb2 of ldd_lfd becomes xlfd_kb2). ldd_lfd labels all its inner nets,
which is what gives the 48 inner nets of slices 2 to 7 their schematic names. The other nets of
the blocks and of the buffer are named by signoff's match with the schematic, where each is the
only net of its kind.

### Wire sizing

out and vddh carry the driver's largest DC current, 17 mA (bias code 7 with full modulation). The
widths and via counts come from the kit's average DC current densities (SKY130 technology LEF for
sky130_fd_sc_hd, nominal corner, DCCURRENTDENSITY AVERAGE of each layer), which hold at Tj = 90 C.
They are in weal/kits/sky130.toml, and the writer stops with an error where a drawn width or via
count falls short.

| Layer | Iavg max at 90 C |
|---|---|
| met1, met2 | 2.8 mA/um |
| met3, met4 | 6.8 mA/um |
| met5 | 10.17 mA/um |
| mcon | 0.36 mA a cut |
| via | 0.29 mA a cut |
| via2, via3 | 0.48 mA a cut |
| via4 | 2.49 mA a cut |

The hot corners run at 125 C, above the table's 90 C, and the LEF gives no figure there. We draw
every wire of out, vddh and the buffer's supplies for twice its current (hot_margin in
weal/targets.toml), so out and vddh are sized for 34 mA. The margin is our own choice, not a kit
rule. Cuts are counted as Magic's squares-grid cuts a drawn via (sky130A Magic technology file,
cifoutput), one fewer on each side where the grid may fall badly.

| Wire | Drawn | Needed |
|---|---|---|
| vddh, ldd_lfd's band and the stub to the edge (met4) | 5.00 um | 5.00 um |
| out, ldd_lfd's band up to met5 (via4) | 322 cuts | 14 |
| out port (met5) | 259 um | 3.35 um |
| vddl and vss strips (met4), each | 4.74 um | 4.74 um |
| vddl strip down to the buffer's lanes (via3) | 240 cuts | 68 |
| vss strip down to the buffer's lanes (via3) | 210 cuts | 68 |

The vddh band inside ldd_lfd was 3.71 um high, which carries 25 mA, so the LFD writer now lifts its
mirror array until the band meets the same rule (5 um). The buffer's supply current is the
charge of each of its stage nodes once every two UI at VDDL's maximum (1.98 V, 1.25 GHz): 7.82 pF
of nodes (d 4.22 pF and db 0.34 pF from the design, the inner nodes from the next stages' gate
capacitance in the unit-device table) give 19.4 mA (placement file of `make` on d677bcb).

Each device of the buffer takes its share of its output node's charge, by width among the devices
that drive the node from the same supply (the four i4 NMOS a quarter of d's discharge each, the
three i3 PMOS a third of n3's charge each). A device reaches its supply through the met2 bar over
its sources, the via2s under each of its supply lanes and the lanes themselves (0.4 um of met3 each, cut up to the strip on via3).
In the buffer the source bar runs the whole finger instead of the usual 1.5 um, so a lane of a
large stage lands on 9 or 10 via2 cuts rather than 2. Where such a bar is over 3 um high it is
wide metal, so it keeps 0.28 um from the drain bar (met2.3b). A short finger's bar stays under
3 um and keeps the plain 0.14 um. A lane carries 2.72 mA (its met3), and
the writer gives each device as many lanes as its current needs, in windows of their own across
its column.

| Device | Current with the margin | Supply lanes |
|---|---|---|
| i3_1n | 11.56 mA | 5 |
| i3_1p to i3_3p | 3.86 mA each | 2 each |
| i4_1n to i4_4n | 5.23 mA each | 2 each |
| i4_1p to i4_12p | 1.74 mA each | 1 each |
| every other device | at most 2.40 mA | 1 |

That makes 45 supply lanes, the busiest with 2.61 mA against 2.72 mA. The writer stops
with an error where a lane's met3, its via3s or its via2s, or a device's source bar or the via1s
under it, falls short, and the placement file (build/layout/ldd_sky130.place.json) lists every
lane and every device with its current and what it was checked against. The pass gate t0 takes
its current from din rather than a supply, and is checked the same way.

### Data trunks

The d and db strips are sized for their wiring delay: the Elmore delay from the centre of the
buffer's lanes of the net to each block's port must stay within 0.01 UI (4 ps), a fifth of
0.05 UI. The sheet resistances and capacitances are those of the same LEF (RESISTANCE RPERSQ,
CAPACITANCE CPERSQDIST and EDGECAPACITANCE): met3 and met4 0.047 ohm/sq, via3 3.41 ohm a cut.
Towards ldd_lfd the path is the strip, a 4 um riser, the via3 block under ldd_lfd's track end (as
high as the track, 4.9 um for d) and the stub, into ldd_lfd's gates on d (2.05 pF, the kick NANDs
and steering devices). Towards ldd_hfd it is the strip and the 0.4 um riser under ldd_hfd's port,
into the rest of the design's C_d (2.17 pF, which also holds the whole wiring estimate).

| Net | Strip | To ldd_lfd | To ldd_hfd |
|---|---|---|---|
| d | 5.75 um | 3.91 ps | 3.02 ps |
| db | 2.0 um | 0.81 ps | 2.57 ps |

The figures are those of the placement file of `make` on d677bcb. Most of d's 3.91 ps is the
strip's resistance from the centre of the buffer's lanes to the channel into ldd_lfd's 2.05 pF.
These figures stop at each block's port. Inside
each block the same budget of 0.01 UI holds again from the port to the farthest gate, which puts
at most 0.02 UI between the buffer and any load on d or db. Every bench extracts capacitance
only, so no bench sees this wiring's resistance.

| Net | Inside ldd_lfd | Inside ldd_hfd |
|---|---|---|
| d | 4.9 um met4 track, 3.98 ps (was 0.4 um, 30.4 ps) | 2.4 um met4 riser and bus, 3.80 ps (was a 0.4 um met2 track, 37.2 ps) |
| db | 0.4 um met4 track, 1.90 ps | one lane to the delay line, 0.05 ps |

The blocks' own sections (Layout in "LFD array (SKY130)" and in "HFD (SKY130)") say how the runs are
drawn and what the figures count. The wider runs add capacitance to d. In the extraction of `make`
on 8024b59 the capacitors on d, to ground and to other nets, add up to 485 fF in ldd_hfd and
370 fF in ldd_lfd, against the 416 and 302 fF that the buffer's wiring estimate (d_wire_ff,
870 fF) was taken from, while the narrower d strip (6.0 um, 10.25 um before) gives some 7 fF back.
The estimate has not been changed, so the buffer is sized for about 130 fF (4 % of C_d) less than
d now carries.

### Area and checks

`signoff run signoff/ldd_sky130.toml` on d677bcb passed DRC, LVS, the extraction check, the LEF
check and the rebuilt views for all four cells (ldd_lfd_slice, ldd_hfd, ldd_lfd and ldd_sky130),
and gave ldd_sky130.area_um2 = 91,245 um2. The stretch row allows 40,000 um2, which the two blocks
alone (ldd_hfd 36,137 um2, ldd_lfd 29,793 um2) already exceed, so the row is missed. The buffer's
row under the blocks takes about 23,000 um2 of it, most of it empty under ldd_hfd, and was left as
it is. `make checks` passes on the same build (guard rings of ldd_lfd_slice and ldd_lfd,
centroids of all three placements).

## Benches

Both benches drive the VCSEL model from the whole driver, with 50 uA into iref from VDDH and the
HFD codes at WEAL's defaults (p1 7, p2 0, s 0, sdly 0).

| Bench | What it runs | Figures | Rows |
|---|---|---|---|
| dc | din held low, then high, by an ideal source on VDDL levels, at every bias code with mod 7 and every mod code with bias 4 | ibias_ma, imod_ma and the steps between codes (LFD array (SKY130), Benches) | ibias, ibias_mc, imod_mc, dc_imod, bias_step_min, bias_step_max, mod_step_min, mod_step_max |
| ac | din high, mod 7, bias 4, 1 A AC injected at out through the 0 V source vinj, 1 MHz to 100 GHz at 40 points a decade | cutoff_ghz, the junction current's -3 dB point, and cutoff_err_pct against WEAL's predicted cutoff at the run's corner | predict_cutoff (at most 25 %) |

The ac post script (`python3 -m weal.measure ac --kit sky130`, weal/ac.py) reads the cutoff where
the magnitude of the junction current over the injected current first falls 3 dB under its value
at 1 MHz, interpolated on log frequency. The prediction comes from weal.predict at any corner,
locked or not, from the output node model below.

The dc bench holds every node with 1 nS to ground (`option rshunt=1e9`), as it did on ldd_lfd
alone, because a slice that is off leaves its mirror gate held by leakage only. An earlier build of the
top cell converged without them, and at ff_cold they moved no figure by more than 0.03 % there,
but the whole driver's operating point at ff_cold did not converge without them on the build
before 097f517, which put them back.

The transients drive the VCSEL model from the whole driver on the plan's pattern at 2.5 Gb/s: a
toggling preamble, 32 ones, 32 zeros, 32 ones and one PRBS7 period, 242 bits in all, with full mod
code, bias code 4 and WEAL's default HFD codes. The VCSEL current is the junction diode's current.
Every bench drives din from an ideal source, and the transients start from an operating point with
din high, so no bench sees din's own load on its driver or a long idle with din low (Circuit).
Their post script (`python3 -m weal.measure tran --kit sky130`, weal/front.py) takes every bit
centre at the sampling phase that opens the PRBS7 eye widest (R7).

| Bench | What it runs | Rows |
|---|---|---|
| tran | the pattern at the default codes | imod, eye, droop, rise, fall, stress_thin, stress_thick, predict_imod, predict_gate, energy (stretch), buffer_edge, buffer_skew, stress_thin_vddl_max |
| tran_low | the pattern at mod 1 and p1 1, where twenty HFD units and six slices are disabled (R1) | low_droop, low_droop_ff_cold, low_stress_thin, low_stress_thin_vddl_max, low_stress_thick |
| codes | isolated pulses while the P2 and S codes and the delay tap are switched | code_p2_b0 to code_s_b2, code_tap1 to code_tap3, code_tap_step |

### Output node model

With the data high all seven slices and the bias mirror are on, and out is far from a single pole.
Each on mirror's gate couples to out through its output units' C_gd and sits on the diode-connected
reference, so the gate follows out by v_G / v_out = s C_c / (g_m + s C_G), and the outputs turn that
back into current on out. A mirror puts this admittance on out:

    Y = s C_c + (g_m,out - s C_c) s C_c / (g_m + s C_G)

Far below the gate's pole g_m / (2 pi C_G) this is C_c (1 + g_m,out / g_m), about N + 1 times the
coupling. Far above it, out sees C_c in series with the rest of C_G and a conductance
(g_m,out + g_m C_c / C_G) C_c / C_G, because the gate still follows out by C_c / C_G. WEAL
(weal/cutoff.py) adds the mirrors, the outputs' g_ds and the fixed capacitance of out, drives the
VCSEL model (R_s, L_bond, C_j, the pad and the junction's r_d = n V_T / I) from that node, and
finds the first frequency where the junction current falls 3 dB under its value at 1 MHz, as the
bench does. Every term comes from the design point, the corner's unit-device table and the wiring
budget of weal/targets.toml:

| Term | Slice mirror (seven) | Bias mirror | Source |
|---|---|---|---|
| g_m of the reference | 2 I_r / V_ov | 2 I_ref / V_ov, I_ref 500 uA in three units | V_ov = V_SG(j) - V_th from the table at the unit's current density |
| g_m,out | 8 ratio(V_SD) g_m | 8 ratio(V_SD) g_m | the outputs carry ratio(V_SD) of the reference's current at the same V_ov |
| C_c | 8 W C_gd + 38 fF | 24 W C_gd + 3 x 38 fF | C_gd at the on V_SG; 38 fF of G's wiring runs along out (gate_out_wire_ff) |
| C_G | 9 W L C_gg + 160 fF + C_m | 27 W L C_gg + 3 x 160 fF | C_gg at the on V_SG; gate_wire_ff a block; C_m goes to kb, which the kick NAND holds low |
| g_ds | 8 I_r d ratio / d V_SD | 8 I_ref d ratio / d V_SD | the table's mirror ratio, slope of the parabola through the three V_SD columns nearest V_SD = VDDH - V_A(I_bias + I_mod) |
| drains | 56 x [W (C_dd - C_gd) + junction] | 24 x the same | C_dd at the on V_SG less its C_gd, which C_c holds; junctions as in c_d_slice |

The rest of out is the HFD, 7 C_u for the enabled P1 units, whose output stages hold their nodes,
and 14 C_u C_node / (C_u + C_node) for the disabled ones, as in the flat-step equation, and the
wiring: 82 fF a block of the mirror array (out_wire_ff less the 38 fF along G, from the first
extracted slice) for ten blocks, the bias path's three among them, and the HFD's 55 fF. The pad is
the VCSEL model's own 100 fF, so pad_ff is not added again. The model stands for the laid-out
driver, with drain junctions and wiring, since the row is held on the extracted cell.

At tt the slice's gate has g_m = 0.836 mS and C_G = 1.79 pF (0.73 pF of it C_m), a pole at
74 MHz, and the bias mirror's 2.41 mS and 3.19 pF put its pole at 121 MHz. Out then sees 15.1 pF
at 1 MHz and 6.3 pF at 500 MHz, of which 4.91 pF is fixed (HFD units 3.09, drains 0.95, wiring
0.88), and 1.34 mS of g_ds. `weal explain --kit sky130` prints these terms at every corner.

Three things are left out. Below about 10 MHz the keepers hold the disabled units' nodes, so out
sees their whole C_u, which changes the junction current at 1 MHz by under 0.01 dB. The
reference's and the steering device's drain junctions on G, about 10 fF by estimate, are under
1 % of C_G. The table holds no drain capacitance of the thin devices, so C_node is the sizing's tt
figure (101 fF of junctions, MIM bottom plate and wiring) at every corner, and the intrinsic
capacitance of the off output devices is missing from it. That is the largest error (Results).

### Results

`signoff sim signoff/ldd_sky130.toml BENCH --corner NAME` on main at e22edeb with these benches,
extracted unless the column says schematic. Currents in mA, mod steps as a ratio to imod / 7.

| Corner | ibias | imod | bias step, least to greatest | mod step, least to greatest |
|---|---|---|---|---|
| tt | 4.102 | 9.939 | 0.962 to 1.057 | 0.957 to 1.038 |
| ss_cold | 4.022 | 9.432 | 0.939 to 1.032 | 0.947 to 1.046 |
| ss_hot | 4.088 | 9.562 | 0.930 to 1.059 | 0.934 to 1.056 |
| ff_cold | 4.240 | 10.323 | 1.007 to 1.093 | 0.966 to 1.031 |
| ff_hot | 4.180 | 10.633 | 0.979 to 1.082 | 0.962 to 1.035 |
| fs_cold | 4.282 | 10.508 | 1.012 to 1.099 | 0.966 to 1.031 |
| sf_hot | 4.028 | 9.577 | 0.921 to 1.046 | 0.933 to 1.057 |

Every dc row is met. Over 40 mismatch samples ibias reads 3.966 to 4.253 mA at tt and 4.061 to
4.445 mA at ff_cold, and imod 9.501 to 10.306 mA and 9.739 to 10.816 mA. On the schematic, tt and
ff_cold read within 0.2 % of the extracted ibias and imod. The figures match those of ldd_lfd
alone (LFD array (SKY130), Results) to within 0.2 %, as they should, since the HFD carries no DC
current.

| Corner | f_c GHz | WEAL GHz | error % | single pole GHz | error % | f_c schematic GHz |
|---|---|---|---|---|---|---|
| tt | 0.331 | 0.337 | 1.6 under | 0.496 | 33.2 under | 0.646 |
| ss_cold | 0.332 | 0.337 | 1.3 under | 0.528 | 37.1 under | 0.674 |
| ss_hot | 0.376 | 0.417 | 9.7 under | 0.509 | 26.0 under | 0.676 |
| ff_cold | 0.276 | 0.266 | 4.0 over | 0.481 | 42.5 under | 0.546 |
| ff_hot | 0.312 | 0.335 | 7.0 under | 0.463 | 32.6 under | 0.540 |
| fs_cold | 0.289 | 0.279 | 3.8 over | 0.504 | 42.6 under | 0.591 |
| sf_hot | 0.355 | 0.396 | 10.3 under | 0.485 | 26.8 under | 0.624 |
| ff_hot_lowsupply | 0.341 | 0.383 | 10.9 under | 0.463 | 26.4 under | 0.583 |
| ss_hot_highcap | 0.346 | 0.388 | 10.9 under | 0.463 | 25.2 under | 0.592 |

The figures are `signoff sim signoff/ldd_sky130.toml ac --corner NAME` on the extracted driver,
run once against the output node model's prediction (WEAL GHz) and once on d42a8a1 against the
single pole 1 / (2 pi R_L C_out) of the step model. The cells are the same in both runs, and so is
f_c. predict_cutoff is met at all nine corners, the worst at 10.9 % (ss_hot_highcap), where the
single pole missed at every one (25.2 to 42.6 %). The two crossings are characterised on demand
(`weal predict --kit sky130 --process ff --temp 125 --vdd 1.62 --vddh 3.0 --res low --cap high`
prints 0.3825 GHz). ff_hot_lowsupply is ff_hot at VDDH 3.0 V, where the outputs sit nearer their
knee, so their g_ds takes more of the injected current and the cutoff is higher. ss_hot_highcap is
ss_hot with the larger MIM of the cap high corner, and its cutoff is lower.

We checked the model against the driver's own admittance: the ac deck at tt and ss_hot, extracted,
with a 0 V source in series with the VCSEL, gives Y = (i_inj - i_load) / v(out).

| Corner, frequency | G extracted mS | G model mS | C extracted pF | C model pF | gain extracted dB | gain model dB |
|---|---|---|---|---|---|---|
| tt, 1 MHz | 1.34 | 1.34 | 16.86 | 15.09 | 0 | 0 |
| tt, 100 MHz | 4.07 | 4.10 | 9.89 | 9.87 | -1.42 | -1.43 |
| tt, 300 MHz | 5.87 | 5.92 | 6.87 | 6.74 | -2.81 | -2.80 |
| tt, 500 MHz | 6.27 | 6.21 | 6.42 | 6.27 | -4.08 | -3.98 |
| ss_hot, 100 MHz | 4.56 | 4.66 | 9.19 | 8.73 | -1.28 | -1.25 |
| ss_hot, 500 MHz | 6.19 | 6.02 | 6.38 | 5.94 | -3.83 | -3.51 |

The gap at 1 MHz is the keepers (above). At the hot corners the model has about 0.45 pF too little
at 300 MHz and up, and that is why it predicts 7 to 11 % high there. The disabled units' nodes
read v(n) / v(out) = 0.64 at tt and 0.54 at ss_hot at 500 MHz, so C_node is 0.57 C_u (165 fF) at
tt and 0.86 C_u (220 fF) at ss_hot, against the model's 101 fF. In an operating point of the
schematic a disabled node parks at 0.76 V at tt and 1.26 V at ss_hot, and the node's capacitance
there, on the schematic without junctions or wiring, grows from 63 to 112 fF a unit, which is the
off output devices' own. The outputs' g_ds is 4 to 5 % over the extracted DC conductance at the
corners with VDDH 3.0 V and 15 to 19 % under it at those with 3.6 V, where V_SD (1.39 V) sits at the
end of the three columns that the parabola takes (0.8, 1.0 and 1.4 V).

On the schematic the bench reads 52 to 112 % over the model, because the schematic's devices have
no drain areas and it has no wiring: at tt its driver holds 3.92 pF at 500 MHz against 6.42
pF extracted. With the wiring budget and the drain junctions set to zero (C_node keeping its
junctions), the model gives 0.471 to 0.696 GHz, and the schematic reads 3 % under to 16 % over it
(0.540 to 0.676 GHz).

A second check is the model itself in ngspice (tests/test_cutoff.py): its terms at tt written as a
network (1 / g_m and C_G - C_c from each gate to ground, C_c to out, a VCCS of g_m,out from out,
g_ds, the fixed capacitance and the VCSEL model with 14 mA through it), read by the bench's own
post script. The junction current's magnitude agrees with the Python formula to 1.3e-7, and the
bench's reading of the cutoff is 0.33666 GHz against the formula's 0.33671 GHz (0.41670 against
0.41685 GHz at ss_hot). The tests also hold a single pole by hand, both limits of the mirror's
admittance and the slice's terms at tt by hand.

A signoff sim of the ac bench takes about 5 s a corner on the schematic and 40 s extracted, and
the seven extracted corners took 42 s on three cores. One dc run takes 22 s at tt and 65 s at
ff_cold on one core (schematic). With the 40 mismatch samples, `signoff sim` on three cores took
397 s at tt on the schematic (with the shunts), 203 s at tt extracted, and at ff_cold 1,338 s on the schematic and
647 s extracted; the seven corners without samples took 69 s extracted.

### Transient results

`signoff sim signoff/ldd_sky130.toml tran` (and tran_low, codes) on 7f5b7d6, extracted, at the
nine corners of the configuration. Figures in %, edges and skew in UI (400 ps).

| Corner | eye | droop | stress_thin | buffer_edge | buffer_skew | energy pJ/bit |
|---|---|---|---|---|---|---|
| tt | 85.8 | 7.27 | 99.5 | 0.157 | 0.028 | 31.0 |
| ss_cold | 82.9 | 8.90 | 91.0 | 0.185 | 0.053 | 23.5 |
| ss_hot | 76.7 | 11.23 | 89.7 | 0.209 | 0.100 | 25.1 |
| ff_cold | 87.8 | 5.88 | 109.1 | 0.118 | 0.025 | 38.5 |
| ff_hot | 87.2 | 7.36 | 107.9 | 0.158 | 0.050 | 43.4 |
| fs_cold | 81.8 | 8.30 | 90.3 | 0.160 | 0.057 | 27.0 |
| sf_hot | 86.8 | 6.56 | 108.4 | 0.159 | 0.023 | 37.8 |
| ff_hot_lowsupply | 83.3 | 9.23 | 88.9 | 0.191 | 0.056 | 27.0 |
| ss_hot_highcap | 85.7 | 6.78 | 89.7 | 0.209 | 0.100 | 25.4 |

Over the nine corners imod reads 9.43 (ss_cold) to 10.62 mA, rise 0.050 to 0.136 UI and fall 0.055
to 0.137 UI (both slowest at ss_hot), stress_thick 55.0 to 66.5 % (fs_cold), predict_imod 0.55 to
6.2 % (ff_hot) and predict_gate 0.52 to 8.4 % (ff_cold). On the dc and ac benches (`signoff run`
on d677bcb) ibias reads 4.02 to 4.28 mA, over 40 mismatch samples at tt ibias 3.98 to 4.31 mA and
imod 9.47 to 10.70 mA, and predict_cutoff is 1.3 to 10.9 % (ss_hot_highcap). Every locked row but
droop and stress_thin is met at every corner of the configuration. droop misses at ss_hot and also
fails at the hot crossings with VDDL 1.62 V: typical transistors at VDDH 3.0 V and slow ones at
VDDH 3.6 V. The configuration's corners leave those crossings out and the corner study has not
been run, so the project has no figure of them. At ss_hot droop reads 11.23 %, where the first
one after 32 zeros is 1.07 mA under its last bit and the level creeps up over some 20 bits. The
HFD's step is the smallest against the LFD's there, and WEAL itself predicts 10.2 % droop at ss_hot (a -18.5 %
step error, against +18.6 % at ff_cold, where droop is 5.9 %). stress_thin misses at the three
corners with VDDL 1.98 V, where VDDL alone is 101.5 % of the 1.95 V rating (R4). The worst device
there, as at tt, is the output pull-down NMOS of the P1 units of bit 2, across gate and source:
its gate ng overshoots VDDL on d's rising edge, through the NOR's data PMOS and the wiring beside
d. The three recorded attempts (stress_thin at VDDL 1.98 V, attempts 1 to 3) aimed at that
device and at the buffer's j1 pull-down, whose gate y0 overshoots through din's wiring. Two of
them, lanes kept apart in the buffer and in the HFD unit, are kept in the design and took
stress_thin at tt from 99.96 % to 99.46 %. The row stress_thin_vddl_max carries the attempts as
out of reach, because the locked row cannot name them. It reads the same runs as stress_thin, so
nothing is simulated twice.

At the lowest codes (tran_low, seven locked corners) low_droop reads 6.1 % at tt to 9.9 % at
ss_cold, but 15.3 % at ss_hot and 11.9 % at ff_cold, because one HFD unit carries the whole step.
low_stress_thin is 89.7 to 99.3 % at the four corners with VDDL at 1.8 V or under, and 107.7 to
108.9 % at the other three. The codes bench meets every bit row (p2 and s bits 1.02 to 1.22 of
their unit, 2.01 to 2.07 and 3.71 to 3.97), and code_tap2 misses by 14 ps at ss_cold (460.8 ps
against 447 ps).

The buffer's skew is met at tt, ff_cold, ff_hot and sf_hot and missed at ss_cold, fs_cold,
ff_hot_lowsupply, ss_hot and ss_hot_highcap, where db still lags d by up to 40 ps. In the
extraction of d677bcb the inner nodes of db's chain carried 3 to 21 fF more than the fitted wiring
(18.6, 25.7, 35.8 and 70.4 fF on y0 to m3). With those figures in place of the fit, the model
reads db 0.038 UI behind d at ss_hot, where the bench read 0.115 UI on that build, so the model
also reads the slow corners' stages too fast. d's edge is 0.12 to 0.21 UI, against the buffer_edge row's
0.1 UI and WEAL's own 0.15 UI target at the weakest corner. With db no longer 0.45 UI behind d,
droop at tt fell from 10.9 % to 7.3 % and the eye rose from 79.1 % to 85.8 % against the first
sizing (tran at tt, extracted, on 097f517 and 7f5b7d6).
