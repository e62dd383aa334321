# Guard ring check

Every thick-oxide device of a SKY130 cell must sit inside tap rings that are closed from the tap up
to met1 and tied to their supply. `python -m weal.checks.guardring GDS CELL` proves this on the
flattened GDS with KLayout (run it with `$PYTHON_EXE`). It exits 0 on a pass, 1 on any fault and 2
when the GDS or the cell can't be read. The pass line names every ring with its net and the number
of thick gates inside it, for example on the slice:

```
guardring PASS ldd_lfd_slice: 79 thick-oxide gates (55 PMOS, 24 NMOS); N-ring at (2.010, 31.430; 93.015, 43.690) um on vddh round 55 gates; thin N-ring ... on vddl round 0 gates; P-ring ... on vss round 79 gates; every ring closed on tap, licon1, li1, mcon, met1
```

## Rings

Each hole in the merged tap is a ring. Its role comes from the implant and well over the whole loop:

| Role | Tap under | Net | Must enclose |
|---|---|---|---|
| N-ring | nsdm and hvi, inside nwell (Magic's mvnsd) | vddh | every thick PMOS gate |
| thin N-ring | nsdm without hvi, inside nwell (nsd) | any one label | nothing |
| P-ring | psdm, outside nwell (psd or mvpsd) | vss | every thick gate |

A thick gate is poly over diff under hvi, and it is a PMOS when it touches nwell. A tap loop that
fits no role (psdm in the well, nsdm outside it, mixed implant, hvi over part of an N-ring) is a
fault, and so are two rings of one role nested in each other, because the check can't tell which
of the two guards the gates. Taps without a hole (strips, device taps) are not rings.

## Closure

Each ring is judged on its own tap. li1 and met1 are cut down to the ring's tap and must still run
round its hole, so a loop drawn anywhere else does not count. Only the licon1 and mcon cuts that
lie on the ring's tap count. Each is grown by half the bridge, and the grown cuts must run round the
hole. The bridge is 0.45 um for licon1 and 0.40 um for mcon. That is just above the widest gap in
the rings Magic draws (the generator's cornerless device rings and our own strip rings), and below
the gap of one cut left out of a row.

## Nets

The ring's tap is traced through licon1, li1, mcon, met1 and the vias up to met5 (a via3 or via4 on
a MIM top plate reaches the plate, not the metal below). Every text on li1 or met1 to met5, on the
drawing, label (5) or pin (16) datatype, names the net it sits on. A ring must reach exactly its
own net name. A ring that reaches no label, another name, two names, or a label with an empty or
unprintable text fails.

## Known misses

These stay in `tests/test_guardring.py` as strict expected failures:

- A missing corner cut is bridged, because the generator's own rings have no corner cut.
- A cut missing where a tap strip joins the ring is bridged by the strip's first cut.
- Cuts on a bulge of the ring's own tap beside a gap count as ring cuts and bridge it.

Wells and substrate are not traced, so a ring tied to its supply only through the well fails.
