# LFD array (SKY130)

`ldd_lfd` is the whole low-frequency driver: the seven modulation slices, the bias path and the
distribution of the reference current. It carries all of the driver's DC current, because the
HFD reaches out only through its coupling capacitors. The bias, its mismatch and the modulation
mismatch are therefore set by this cell, and the dc bench measures them on the top cell
ldd_sky130, which adds the input buffer and the HFD.

## Circuit

| Port | Direction | Function |
|---|---|---|
| d, db | input, VDDL | data and its complement (D_CMOS of the driver) |
| mod_0, mod_1, mod_2 | input, VDDL | modulation code, enabling one, two and four slices |
| bias_0, bias_1, bias_2 | input, VDDL | bias code, 1 mA per step; code 4 gives 4 mA |
| iref | input | 50 uA reference current into the block |
| out | output | to the VCSEL anode |
| vddl, vddh, vss | supply | |

The net g1 (the mirror gate of slice 1, enabled by mod_0) is a port, so the top cell can label it
for the gate swing figure. Every inner net of the block is labelled too, without a port, because
the slices that share a mod bit can't be told apart by their wiring. Without the labels the
extraction would name their nets by position, and the driver's transients could not probe them.

Each slice is the circuit of the slice cell (LFD modulation slice (SKY130), Circuit), with its
mirror units moved into the common array and its enable taken from its mod bit. Slice 1 is
enabled by mod_0, slices 2 and 3 by mod_1 and slices 4 to 7 by mod_2.

The bias path is the same 1:8 mirror without switching. Its reference (`bmr`, three units) is
fed by a 3-bit NMOS current DAC of 125 uA units: bit b has 2^b units, each a thick NMOS `dt`
under a cascode `dc` whose gate is on VDDL, and a thin switch `dw` at the ground end driven by
bias_b. The units mirror the iref leg, so at code 4 the reference carries 500 uA and the output
(`bmo`, 24 units) 4 mA.

The reference current comes in on iref into a leg of the same three devices as a DAC unit (the
unit `rt` diode-connected through its replica cascode `rc` and replica switch `rw`), so every
DAC unit sees the V_DS of the leg at any code. The slices' reference legs need their 44.6 uA
sourced into nb, so a second copy of the leg (`ft`, `fc`, `fw`) sinks 50 uA from a thick PMOS
diode `fp` on VDDH, and seven outputs `fo1` to `fo7` of 0.893 times its width feed the slices.

## Sizing

`weal size --kit sky130` sizes the bias path after the slices and the HFD (weal/lfd.py), from the
same unit-device table and budgets, and `weal explain --kit sky130` prints each step and the
device table of ldd_lfd. The chain is:

1. The DAC step is I_bias / code = 1 mA, so a DAC unit carries 1 mA / 8 = 125 uA.
2. The bias mirror uses the slice's own unit (44.95 um, L = 1 um), so the two share the array.
   The slow corners allow 3.97 uA/um in a unit at the slice's headroom (V_ov 0.25 V under
   V_DS,min = 0.783 V), so the 500 uA reference at code 4 needs three units, 3.71 uA/um each.
3. The bias mirror's ratio error over the output's V_SD span, with data low and high, is at most
   6.3 % (ss_cold, V_SD 0.79 V), within the 7 % budget of the slices.
4. At the top code, 7 mA with full modulation, the reference units' V_ov exceeds V_DS by 0.08 V
   at the slow corners, so the bias mirror leaves saturation there. No row is set at code 7, and
   the bias steps are measured with data low, where V_DS is 0.5 V larger.
5. The DAC unit, its cascode and its switch take the slice's tail, steering and enable densities
   at 125 uA: 61.3 um (L = 1 um), 7.85 um (L = 0.5 um) and 9.1 um. Their stack keeps 0.14 V over
   V_dsat and the switch's drop at VDDL 1.62 V, as the slice's steering stack does.
6. The iref leg and its copy take 50 uA at the same densities (24.5, 3.15 and 3.65 um).
7. The PMOS feed of the slices' legs runs at the slice mirror's density. Its outputs sit at
   VDDH - V_nb, up to 2.74 V against the diode's 1.1 V, so L is the shortest candidate that keeps
   the ratio within 7 %: 1.5 um gives 4.8 % (1 um gave 9.4 % at ff_hot).

## Benches

The dc bench (benches/sky130/dc.spice, from weal/templates/dc_bench.spice.j2) drives the VCSEL
model from the whole driver ldd_sky130 with 50 uA into iref from VDDH. An ideal source on VDDL
levels holds din low and then high at every bias code with mod 7 and at every mod code with bias
4, one operating point each, and the HFD codes stay at WEAL's defaults (p1 7, p2 0, s 0, sdly 0).
`python3 -m weal.measure dc --kit sky130` (weal/dc.py) prints:

| Figure | Meaning | Row |
|---|---|---|
| ibias_ma | current into the VCSEL with data low, bias 4, mod 7 | ibias (3.4 to 4.6 mA), and ibias_mc over 40 mismatch samples at tt |
| imod_ma | data high less data low, bias 4, mod 7 | dc_imod (at least 8 mA), and imod_mc over 40 samples at tt |
| bias_step_min_ma, bias_step_max_ma | least and greatest step between neighbouring bias codes, data low | bias_step_min (at least 0.75 mA), bias_step_max (at most 1.25 mA) |
| mod_step_min_ratio, mod_step_max_ratio | least and greatest step between neighbouring mod codes, data high, over imod / 7 | mod_step_min (at least 0.75), mod_step_max (at most 1.25) |

Neighbouring codes differ by one step when the bits weigh 1, 2 and 4, so a dead bit gives a step
of 0 or 2 and two swapped bits a step of -1 somewhere, and either breaks a step row (review case
C2, the LFD's part). The codes of each point are read back from the pin voltages, and the data
from din and the input buffer's outputs d and db inside the driver, so a point that is missing or
written twice, or a buffer that does not pass the data, fails the post script instead of shifting
the codes.

The bench used to read the capacitance that ldd_lfd alone puts on out (C_out, the rows
lfd_cout_on and lfd_cout_off), for the HFD's sizing. On the whole driver that figure would hold the
HFD too, so it is dropped. The HFD is now sized against the measured C_out of ldd_lfd (Results
below), and the cutoff row of the driver's ac bench (predict_cutoff) holds the whole output node.

The slice bench stays on the slice cell ldd_lfd_slice, which keeps its own layout as the
characterised unit of one slice, because ldd_lfd draws the same devices flat with the mirror units
in the common array.

## Layout

The writer (weal/layout/lfd.py) draws ldd_lfd flat, from the same device list as the netlist
(`netlist.lfd_devices`), with the kit's own device generators. The cell is 266.35 by 110.21 um,
29,355 um2, against 33,796 um2 for seven copies of the first slice layout (4,828 um2 each).

Every mirror unit (the seven slices' 9 units, the bias path's 27 and the dummies) sits in one
array in one N-well: three rows of 32 units, made of ten blocks of three by three units side by
side, each with its reference unit in the centre, so every mirror's reference is on the centroid
of its own outputs. The bias path has three blocks, at places 1, 5 and 8 of 10 (1 and 8 are
symmetric about the array's centre, 5 is half a block off it). Every row ends in a dummy on both
sides. For a ratio under 8 the blocks keep their shape and take filler dummies at their corners;
one function (`array_dummies` in weal/layout/placer.py) gives the count to both `weal size` and
the writer, so the schematic and the layout always agree. The array's N-tap ring is on vddh, tied
on its bottom side and at every row on its left side.

Under the array, one tile per slice holds its NMOS rows, its kick NAND's PMOS in their own VDDL
well and its MIM, right under the slice's block. Three more tiles hold the iref legs with the feed
PMOS (in their own N-well and N-tap ring on vddh) and the DAC. A channel of met2 tracks between
the tiles and the array takes each gate up to its block. One P-tap ring on vss encloses the whole
cell and is tied on both sides. The ports are on met4 at the cell edge, and g1 is labelled on its
track in the gate channel. Each inner net is labelled on met3, over the bottom 0.4 um of its
leftmost lane, and the writer stops with an error if a net has no lane to carry its label.

d and db run from the left edge along met4 tracks over the tiles, and each slice's lane of the net
takes them down or up to its gates: on d the kick NAND's two data devices and the steering device
that sinks I_r, on db the one that dumps it. The writer widens each of the two tracks until the
Elmore delay from the port to the farthest gate is within 0.01 UI (4 ps, the top cell's
trunk_rc_ui), and stops with an error if the drawn track falls short. The delay counts the track,
the via3 column where each lane crosses it, the lane's met3 and the via2 and via1 down to each
gate bar, with the kit LEF's sheet and via resistances and wiring capacitance, and the largest gate
capacitance of the unit-device table over the corners. The gate bars and the poly are left out.

| Net | Track | Gates | Wiring | Farthest gate | Elmore delay |
|---|---|---|---|---|---|
| d | 4.9 um | 2,051 fF | 43 fF | kick NAND PMOS of slice 7 | 3.98 ps (0.0099 UI) |
| db | 0.4 um | 99 fF | 19 fF | dump device of slice 7 | 1.90 ps (0.0048 UI) |

At 0.4 um d's track was 26.5 ohm end to end and its delay, on the same model, 30.4 ps. Of today's
3.98 ps about 1.1 ps
is the single via2 and via1 over the PMOS's gate bar (7.9 ohm into 145 fF), which a wider track
does not touch. d's port is as high as its track, so the top cell's via3 block under it grows
with it. The figures are from the placement file (build/layout/ldd_lfd.place.json, data_rc) of
the build on 8024b59.

The out and vddh wiring is sized for 17 mA (bias code 7 and full modulation): a met3 band of
4.07 um per row for each, sixteen met4 straps of 3.0 um each with via3 arrays at every crossing,
a met4 band of 5.41 um along the top edge for out and of 3.71 um under the array for vddh.

`make checks` runs our guard ring check (Guard ring check), which finds the array's N-ring on
vddh round its 480 PMOS gates, the feed's N-ring on vddh round 16 and the P-ring on vss round all
728 thick gates, and the centroid check, which judges each of the eight mirrors on its own with
the unit positions that the writer drew. The array's N-tap has a strip between neighbouring rows,
so it has three holes, and the check judges each as a ring of 160 gates. It prints the bounding
box of the whole tap for each of the three, so the PASS line names the same box three times.

## Faults

mirror_1to4 (tests/faults/mirror_1to4.patch) builds every LFD mirror 1:4 through the equations,
while the slices' I_r and the bias DAC stay sized for 1:8, so the netlist and the layout both
carry four output units a reference unit (the array's blocks take filler dummies). It has two
entries, on the locked ibias (dc bench) and imod (tran bench) of the whole driver, whose build also
lays out ldd_hfd again, because WEAL resizes the HFD for the slices' changed output capacitance.
It was first entered on ibias and dc_imod. It was run on the schematic first (`signoff sim
signoff/ldd_sky130.toml dc --schematic` on a patched copy of 0653eac): ibias read 2.07, 2.03 and
2.11 mA and imod 5.17, 4.94 and 5.51 mA at tt, ss_cold and ff_hot, half the design values, so
both rows break. The patched copy laid out, extracted and merged read the same 2.07 and 5.17 mA
at tt, because the extraction adds only capacitance.

## Results

Figures of the extracted ldd_lfd on the dc bench, from `signoff run signoff/ldd_sky130.toml` in
`bash .ci/run` on a clean clone of 0b1fdd8. Currents in mA, capacitance in pF, the mod steps as a
ratio to imod / 7.

| Corner | ibias | imod | bias step, least to greatest | mod step, least to greatest | C_out on / off |
|---|---|---|---|---|---|
| tt | 4.102 | 9.938 | 0.962 to 1.056 | 0.957 to 1.038 | 2.73 / 2.60 |
| ss_cold | 4.022 | 9.431 | 0.939 to 1.032 | 0.947 to 1.046 | 2.84 / 2.68 |
| ss_hot | 4.089 | 9.561 | 0.929 to 1.059 | 0.934 to 1.056 | 2.77 / 2.63 |
| ff_cold | 4.240 | 10.323 | 1.007 to 1.092 | 0.966 to 1.031 | 2.72 / 2.58 |
| ff_hot | 4.180 | 10.633 | 0.979 to 1.081 | 0.962 to 1.035 | 2.62 / 2.52 |
| fs_cold | 4.283 | 10.507 | 1.012 to 1.099 | 0.966 to 1.031 | 2.68 / 2.53 |
| sf_hot | 4.029 | 9.577 | 0.921 to 1.046 | 0.933 to 1.056 | 2.82 / 2.68 |

Every locked row and every own row of the dc bench is met, except the two stretch rows on C_out that
the bench held then (below). ibias stays between 4.02 mA (ss_cold) and 4.28 mA (fs_cold) against 3.4
to 4.6 mA, and sits 2.6 % over the design's 4 mA at tt, inside the 6.3 % of mirror error that WEAL
allows at the worst corner. The bias steps lie between 0.921 mA (sf_hot) and 1.099 mA (fs_cold), and
the mod steps between 0.933 and 1.056 of imod / 7 (both at sf_hot), against 0.75 to 1.25.

Over 40 mismatch samples at tt, ibias has a mean of 4.097 mA and a sigma of 0.061 mA (3.934 to 4.231
mA), and imod a mean of 9.906 mA and a sigma of 0.187 mA (9.541 to 10.286 mA). Three sigma lies well
inside both rows.

The two crossings of the configuration were run once outside CI with `signoff sim
signoff/ldd_sky130.toml dc --corner NAME` on the same build, each with its 40 mismatch samples:

| Crossing | ibias | imod | bias step | mod step | ibias over mismatch | imod over mismatch |
|---|---|---|---|---|---|---|
| ff_hot_lowsupply | 4.028 | 9.642 | 0.918 to 1.047 | 0.932 to 1.058 | 3.898 to 4.122 | 9.354 to 9.895 |
| ss_hot_highcap | 4.089 | 9.561 | 0.929 to 1.059 | 0.934 to 1.056 | 3.963 to 4.172 | 9.296 to 9.800 |

Both are met. The slow and cold crossing is the locked corner ss_cold.

The capacitance that ldd_lfd puts on out is 2.52 to 2.84 pF, against 0.29 pF for one slice cell (LFD
modulation slice (SKY130), Results), so by that figure seven slices account for about 2.03 pF of it.
By the same estimate, not a separate extraction, most of the rest is the bias path, whose 24 output
units are three slices' worth of drain junctions (about 0.5 pF at the slice's 0.17 pF of devices for
eight units), and the wide out wiring for 17 mA. The HFD's C_u was sized for the seven slices' 2.04
pF, which was also the limit of the stretch rows lfd_cout_on and lfd_cout_off, so both rows missed
at every corner. The HFD concluded that the slices stay at full width (HFD (SKY130), Matching over
corners, lever 2 not adopted), so the array keeps them, and the HFD is sized against this measured
C_out in the top cell. With tau = R_L C_out, the droop of the whole driver is measured there
(SKY130 driver (ldd_sky130), Transient results).

The cell's bounding box is 29,449 um2 (signoff's figure), 13 % under the 33,796 um2 of seven slice
layouts, which our lfd_area row holds. The locked area row (stretch, 40,000 um2) is for the whole
driver. ldd_hfd alone takes 35,823 um2 (its LEF size, 333.52 by 107.41 um), so the two blocks take
about 65,300 um2 before the input buffer, and the area row is out of reach with the blocks as they
are.
