# stress_thin at VDDL 1.98 V, attempt 2 (a wider enable PMOS in the HFD's NOR)

Each HFD unit drives its output pull-down from a NOR of d and enb. Its pull-up is a stack of two
PMOS, the data device (gate d) next to ng and the enable device (gate enb) at the rail, each sized
2 R_on,p C_ng / tau_pre. When d rises the data PMOS turns off, and its gate-drain and gate-source
capacitances lift ng and the stack's middle node y over VDDL before the small NOR NMOS pulls ng
down. ng is the gate of the output pull-down, whose source n sits a few mV under ground, so V_GS of
that device is the largest voltage in the driver once attempt 1 has lowered y0.

## Target

Base commit fbaa73d (attempt 1). Its measurement names xm70 of the extracted top cell at all three
corners. It is the output pull-down of the four P1 bit 2 units (schematic xmno of xhfd.xp12u1 to
u4, merged into one device by weal.merge).

| Corner | stress_thin % | Worst device, pair | Volts | Time |
|---|---|---|---|---|
| ff_cold | 109.57 | xdrv.xm70, V_GS | 2.137 | 47.45 ns |
| ff_hot | 108.37 | xdrv.xm70, V_GS | 2.113 | 47.50 ns |
| sf_hot | 108.95 | xdrv.xm70, V_GS | 2.124 | 47.52 ns |

We tried the levers with ngspice on a copy of the ff_cold run deck of attempt 1 (fbaa73d), cut at
49 ns, and read the peak of ng of P1 bit 2:

| Case | ng peak |
|---|---|
| as extracted | 2.123 V |
| the d to ng wiring capacitors removed | 2.092 V |
| NOR data NMOS twice as wide | 2.112 V |
| NOR data NMOS four times as wide | 2.105 V |
| NOR data PMOS half as wide | 2.083 V |
| enable PMOS twice as wide, data PMOS at two thirds (same series resistance) | 2.081 V |
| enable PMOS three times as wide, data PMOS at 0.6 | 2.076 V |

A faster pull-down barely helps, because the bump is charge that the data PMOS puts on ng. A
narrower data PMOS puts less there, and a wider enable PMOS lets it narrow without slowing ng's
rise, since the enable device is static. The wiring is the other lever (attempt 3).

## Change

Commit 0285287. The enable PMOS is drawn at nor_enable_scale (2) times the usual width, and the
data PMOS takes what is left of the pair's resistance, W_d = R_on,p C_ng / (tau_pre (1 - 1 / 2k)).

| File | Change |
|---|---|
| weal/hfd.py | new step hfd_w_nor_pe for the enable PMOS, hfd_w_nor_p from the rest of the resistance, enb's load from the enable width |
| weal/size.py | mpd sized by hfd_w_nor_pe |
| weal/targets.toml | nor_enable_scale = 2.0 under [hfd] |
| designs/sky130.toml, netlists/ldd_hfd.spice, netlists/ldd_sky130.spice, lef/ldd_hfd.lef, lef/ldd_sky130.lef | rebuilt |

Per unit the data PMOS went from 23.79 to 15.86 um and the enable PMOS from 23.79 to 47.55 um.
Because the sizing follows its loads, C_d fell from 4222 to 4147 fF and the input buffer's last
stage i4 narrowed (PMOS 2386 to 2344 um), the decode inverter grew (8.95 to 12.1 um PMOS) and the S
group's data buffer shrank. ldd_hfd grew from 110.42 to 113.55 um in height, and the top cell's
placement from 91,168 to 92,551 um2.

## Commands

```
cd /work/wt-stress && export PATH=/work/wt-stress/build/venv/bin:$PATH
taskset -c 0-2 python -m weal size --kit sky130
taskset -c 0-2 python -m weal netlist --kit sky130
taskset -c 0-2 make all
cp build/lef/ldd_sky130.lef build/lef/ldd_hfd.lef lef/
git commit
signoff sim signoff/ldd_sky130.toml tran --corner ff_cold,ff_hot,sf_hot,tt -j 3 --out build/signoff/stress_a2
git apply --check tests/faults/NAME.patch    # each of the four
git revert HEAD
```

pytest was not run on this commit.

## Results

`signoff sim signoff/ldd_sky130.toml tran`, extracted, on fbaa73d (before) and 0285287 (after).
In this extraction the devices are numbered anew, and xm193 is xbuf.xj1n, the device that set the
figure before attempt 1.

| Corner | stress_thin % before | after | Worst device after, pair | Volts | Time |
|---|---|---|---|---|---|
| ff_cold | 109.57 | 108.26 | xdrv.xm193 (xj1n), V_GD | 2.111 | 64.42 ns |
| ff_hot | 108.37 | 108.01 | xdrv.xm193 (xj1n), V_GD | 2.106 | 49.62 ns |
| sf_hot | 108.95 | 108.12 | xdrv.xm193 (xj1n), V_GD | 2.108 | 68.83 ns |
| tt | 100.06 | 100.08 | xdrv.xm193 (xj1n), V_GD | 1.952 | 54.42 ns |

V_GS of the P1 bit 2 output pull-down fell from 2.137, 2.113 and 2.124 V to 2.083, 2.066 and
2.074 V (ff_cold, ff_hot, sf_hot), so ng is no longer the worst node. The figure is set by y0
again, at the level that attempt 1 left it.

| Row at tt | Before | After | Limit |
|---|---|---|---|
| imod | 9.948 mA | 9.948 mA | at least 8 |
| eye | 79.31 % | 79.35 % | at least 60 |
| droop | 10.64 % | 10.62 % | at most 10 |
| rise | 0.0782 UI | 0.0800 UI | at most 0.3 |
| fall | 0.0828 UI | 0.0814 UI | at most 0.3 |

The narrower buffer made d's edge slower at every corner. buffer_edge, which already misses, went
from 0.1562 to 0.1573 UI at tt and from 0.1182 to 0.1196 UI at ff_cold. droop at ff_cold, also
missed, went from 10.65 to 10.68 %. Eye, buffer_skew and rise at the other corners improved.

## Verdict

Better on stress_thin at all three corners (by 0.36 to 1.31 points), but worse on buffer_edge at
every corner and on droop at ff_cold, both rows that already miss, and with a larger HFD. It is
reverted (20ff04b). The NOR change itself is the strongest lever on ng that we found. It could
come back together with a d wiring estimate that covers the taller HFD, so that the input buffer
is not narrowed.
