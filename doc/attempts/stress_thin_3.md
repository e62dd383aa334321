# stress_thin at VDDL 1.98 V, attempt 3 (d kept away from ng in the HFD unit)

The HFD unit is drawn as one cell with met3 lanes that run its whole height, from the NMOS rows
through the channel to the PMOS rows. d's lane stood right beside a lane of ng, the gate of the
output pull-down, over about 30 um. On every rising edge of d that wiring adds to the charge that
the NOR's data PMOS puts on ng over VDDL (attempt 2).

## Target

Base commit 20ff04b, which reverts attempt 2, so the tree is that of attempt 1 (fbaa73d). Its
measurement names xm70, the output pull-down of the four P1 bit 2 units (schematic xmno of
xhfd.xp12u1 to u4, merged), at all three corners.

| Corner | stress_thin % | Worst device, pair | Volts | Time |
|---|---|---|---|---|
| ff_cold | 109.57 | xdrv.xm70, V_GS | 2.137 | 47.45 ns |
| ff_hot | 108.37 | xdrv.xm70, V_GS | 2.113 | 47.50 ns |
| sf_hot | 108.95 | xdrv.xm70, V_GS | 2.124 | 47.52 ns |

The extraction of fbaa73d holds 5.79 fF between d and ng for each unit. With all of it removed, ng
of P1 bit 2 peaked 31 mV lower at ff_cold (2.092 against 2.123 V, the ngspice runs of attempt 2),
so this attempt can win at most about 1.6 points there.

## Change

Commit cbdae8c. The unit's lane router now keeps two lane positions between d and the gate of the
output pull-down (found as the widest NMOS on the driver node), with the `apart` pairs of attempt
1. The unit's first lanes from the left now read ng, vss, enb, d, so in the NMOS half two lanes
stand between them. In the PMOS half the two positions are empty.

| File | Change |
|---|---|
| weal/layout/hfd.py | `Unit` passes `apart` = (d, ng) to `assign_lanes` |
| lef/ldd_hfd.lef, lef/ldd_sky130.lef | rebuilt |

The unit keeps its width (14.66 um) and ldd_hfd its size (327.27 by 110.42 um). The extracted
coupling fell from 5.79 to 3.86 fF a unit. No device size changed.

## Commands

```
cd /work/wt-stress && export PATH=/work/wt-stress/build/venv/bin:$PATH
taskset -c 0-2 make all
cp build/lef/ldd_sky130.lef build/lef/ldd_hfd.lef lef/
git commit
signoff sim signoff/ldd_sky130.toml tran --corner ff_cold,ff_hot,sf_hot,tt -j 3 --out build/signoff/stress_a3
python -m pytest -q tests/test_router.py tests/test_layout_hfd.py tests/test_layout_top.py
git apply --check tests/faults/NAME.patch    # each of the four
taskset -c 0-2 signoff run signoff/ldd_sky130.toml --only drc,lvs,lef,rebuilt -j 2 --out build/signoff/stress_checks
```

## Results

`signoff sim signoff/ldd_sky130.toml tran`, extracted, on fbaa73d (before) and cbdae8c (after).

| Corner | stress_thin % before | after | Worst device after, pair | Volts | Time |
|---|---|---|---|---|---|
| ff_cold | 109.57 | 108.96 | xdrv.xm70, V_GS | 2.125 | 90.65 ns |
| ff_hot | 108.37 | 108.01 | xdrv.xm237 (xj1n), V_GD | 2.106 | 52.02 ns |
| sf_hot | 108.95 | 108.46 | xdrv.xm70, V_GS | 2.115 | 47.52 ns |
| tt | 100.06 | 100.07 | xdrv.xm237 (xj1n), V_GD | 1.951 | 68.82 ns |

V_GS of the P1 bit 2 output pull-down fell by 8 to 12 mV (2.125, 2.105 and 2.115 V at ff_cold,
ff_hot and sf_hot). At ff_hot y0 of the input buffer now sets the figure, at the 2.106 V that
attempt 1 left it.

| Row at tt | Before | After | Limit |
|---|---|---|---|
| imod | 9.948 mA | 9.948 mA | at least 8 |
| eye | 79.31 % | 79.28 % | at least 60 |
| droop | 10.64 % | 10.62 % | at most 10 |
| rise | 0.0782 UI | 0.0783 UI | at most 0.3 |
| fall | 0.0828 UI | 0.0828 UI | at most 0.3 |

At the other corners droop improved at ff_cold (10.65 to 10.64 %), where it misses, and rose at
ff_hot (9.48 to 9.56 %) and sf_hot (9.77 to 9.78 %), where it is met. Eye lost 0.02 to 0.08
points, buffer_edge improved by up to 0.0001 UI at every corner, and buffer_skew moved by at most
0.00011 UI (0.04 ps) the wrong way. stress_thin at tt moved in the fourth digit with y0 unchanged
at 1.951 V.

DRC, LVS, the LEF check and the rebuilt views pass for all four cells on cbdae8c, with
ldd_sky130.area_um2 = 91,245. The pytest run gave the same two failures in
tests/test_layout_top.py as on 097f517, and every fault patch still applies.

## Verdict

Better at all three corners (by 0.36 to 0.61 points). No device changed, no met row was lost, and
no missed row got worse by more than 0.00011 UI or 0.01 points, so the change is kept. With
attempts 1 and 3 the design reads 108.96, 108.01 and 108.46 % at ff_cold, ff_hot and sf_hot,
against the floor of 101.5 % that VDDL sets. What is left is charge from the NOR's data PMOS on ng
(attempt 2) and from j0's own capacitance on y0, so the row stays open at these corners as R4
expects.
