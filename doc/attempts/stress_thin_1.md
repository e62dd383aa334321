# stress_thin at VDDL 1.98 V, attempt 1 (din kept away from y0)

The row stress_thin holds the largest terminal-pair voltage of any thin-oxide device to 100 % of
1.95 V. At ff_cold, ff_hot and sf_hot VDDL is 1.98 V, which alone is 101.5 %, so the row can't be
met there ("Design review findings and what covers them", R4). These attempts bring the extracted
driver as close to that floor as the design allows, each aimed at the device that the measurement
names.

## Target

Base commit 097f517. The extracted driver at the three corners named one device everywhere, xm237
of the extracted top cell. It is the pull-down of stage j1 in the input buffer (schematic
xbuf.xj1n). Its gate is y0, the output of j0, and the extraction puts its drain on vss, so the
pair reads V_GD, which is simply y0 against ground.

| Corner | stress_thin % | Worst device, pair | Volts | Time |
|---|---|---|---|---|
| ff_cold | 109.82 | xdrv.xm237 (xj1n), V_GD | 2.141 | 47.22 ns |
| ff_hot | 109.58 | xdrv.xm237 (xj1n), V_GD | 2.137 | 58.42 ns |
| sf_hot | 110.12 | xdrv.xm237 (xj1n), V_GD | 2.147 | 32.02 ns |
| tt | 102.01 | xdrv.xm237 (xj1n), V_GD | 1.989 | 32.02 ns |

At each of these times din rises. j0 is driven straight from din, whose 40 ps edge is the sharpest
in the bench, and y0 is a node of a few fF (j1 is the smallest stage of the buffer). Before j0's
NMOS turns on, y0 is pushed about 0.16 V over VDDL. The extraction shows 2.89 fF between din and y0 besides
j0's own gate-drain capacitance.

We checked where the bump comes from with ngspice on a copy of the sf_hot run deck of the baseline
(097f517), cut at 36 ns. y0 peaked at 2.147 V as extracted, at 2.072 V with the din to y0
capacitor removed, and at 2.185 V with j0 shrunk to j1's widths (0.51 and 1.72 um). The wiring is
the lever, and a smaller j0 only holds y0 less firmly.

## Change

Commit fbaa73d. In the buffer bank, the two lanes of j0 (gate din, drain y0) used to stand side by
side on met3 over about 12 um. The lane router now takes pairs of nets that must keep two lane
positions between them, and the buffer asks this for din and every output it drives through an
inverter (only y0). j0's column now reads y0, vss, vddl, din, so the two supply lanes stand between
them.

| File | Change |
|---|---|
| weal/layout/router.py | `assign_lanes` takes `apart`, pairs of nets whose lanes keep two positions between them |
| weal/layout/hfd.py | `Logic.plan` passes `apart` on |
| weal/layout/top.py | the buffer keeps din apart from the outputs of the stages it drives |
| tests/test_router.py | a case that holds two positions between the pair, and one that can't |
| lef/ldd_sky130.lef | rebuilt |

The extracted din to y0 capacitance fell from 2.89 to 1.70 fF. The other blocks' layouts are
unchanged, since their routes pass no pairs.

## Commands

```
cd /work/main && git worktree add -b wt-stress /work/wt-stress HEAD
cd /work/wt-stress && taskset -c 0-2 make all
export PATH=/work/wt-stress/build/venv/bin:$PATH
signoff sim signoff/ldd_sky130.toml tran --corner ff_cold,ff_hot,sf_hot,tt -j 3 --out build/signoff/stress_base
# edit, then
taskset -c 0-2 make all
cp build/lef/ldd_sky130.lef lef/
git commit
signoff sim signoff/ldd_sky130.toml tran --corner ff_cold,ff_hot,sf_hot,tt -j 3 --out build/signoff/stress_a1
python -m pytest -q tests/test_router.py tests/test_layout_top.py tests/test_layout_hfd.py tests/test_layout_lfd.py
git apply --check tests/faults/NAME.patch    # each of the four
```

`taskset` keeps `make` on three cores, because `weal characterize` otherwise starts one ngspice a
core.

## Results

`signoff sim signoff/ldd_sky130.toml tran`, extracted, on 097f517 (before) and fbaa73d (after).

| Corner | stress_thin % before | after | Worst device after, pair | Volts | Time |
|---|---|---|---|---|---|
| ff_cold | 109.82 | 109.57 | xdrv.xm70, V_GS | 2.137 | 47.45 ns |
| ff_hot | 109.58 | 108.37 | xdrv.xm70, V_GS | 2.113 | 47.50 ns |
| sf_hot | 110.12 | 108.95 | xdrv.xm70, V_GS | 2.124 | 47.52 ns |
| tt | 102.01 | 100.06 | xdrv.xm237 (xj1n), V_GD | 1.951 | 32.02 ns |

y0 now peaks at 2.104, 2.106 and 2.108 V (ff_cold, ff_hot, sf_hot) against 2.141, 2.137 and 2.147 V
before. At the three corners the figure is now set by xm70, the output pull-down of the four P1
bit 2 units (schematic xmno of xhfd.xp12u1 to u4, merged), whose gate ng overshoots VDDL on d's
rising edge. That node did not move (2.138 V before at ff_cold).

| Row at tt | Before | After | Limit |
|---|---|---|---|
| imod | 9.948 mA | 9.948 mA | at least 8 |
| eye | 79.08 % | 79.31 % | at least 60 |
| droop | 10.89 % | 10.64 % | at most 10 |
| rise | 0.0782 UI | 0.0782 UI | at most 0.3 |
| fall | 0.0828 UI | 0.0828 UI | at most 0.3 |

At the three other corners eye and droop moved the right way (droop at ff_cold 10.84 to 10.65 %),
rise and fall moved by at most 0.0003 UI, and imod by under 0.001 mA. buffer_skew improved at
every corner (0.454 to 0.444 UI at tt), and buffer_edge was unchanged. The pytest run gave the same two failures in
tests/test_layout_top.py as on 097f517 (test_source_current_by_hand and
test_large_device_takes_lanes_of_its_own_apart), and every fault patch still applies.

## Verdict

Better at all three corners (by 0.25 to 1.21 points) and at tt. No met row was lost and no missed
row got worse, so the change is kept. tt still misses by 0.06 points, on the same y0 bump.
