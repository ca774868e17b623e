# Routing channels

Every row of an Aegra array has a metal-2 channel above it. Each terminal rises on a metal-1 stub to its net's track, and a track spans only the stubs of its net. A pin's track, and in an array of several rows a track that a spine joins, runs on to the cell's left edge. Nets whose spans stay 0.2 um apart share a track height. The heights are given out by left edge, as in left-edge channel routing: the spans are taken in order of their left ends and each goes to the lowest height that is free there, so a channel is as tall as the largest number of spans over any one point. The order of the call's nets only breaks ties.

The reference's divider is the cell that needs this most. It is 99 segments of `res_xhigh_po_0p69` at 60 um, interleaved, with 97 links between series segments. With one full-width track per net the links alone made 97 tracks, and neighbouring tracks alternated between `R1` and `R2` nets (design review, case 17). Packed, its 102 nets fit in six heights: the three pins that run the whole row (`R1_b`, `R2_b`, `b`) and three for the short pins and the links.

## Divider before and after

The cell is `aegra::resarray -dev res_xhigh_po_0p69 -l 60 -units {R1 59 R2 40} -interdigitate -dummies 2`, the `divider` cell of `designs/prims/prims.tcl`. Its wiring capacitance is Magic's extraction in `signoff run signoff/prims.toml` (parasitics `c`), summed by

```
tclsh designs/prims/wiring.tcl build/signoff/prims/netlists/divider.spice b
```

which adds every capacitor of the extracted netlist and splits the sum into capacitance to the body `b` (the substrate here) and capacitance between two other nets.

| Channel | Size (um) | Track heights | Wiring C (pF) | To the body (pF) | Between nets (pF) |
|---|---|---|---|---|---|
| one full-width track per net (commit `92666b4`) | 135.45 x 116.36 | 102 | 2.83 | 0.49 | 2.34 |
| packed | 135.45 x 68.36 | 6 | 0.64 | 0.29 | 0.35 |

Both rows come from the same commands on a scratch build of each package version. The packed row is also the `divider` cell of `make prims`. The resistor bodies' own capacitance to the substrate is not in these sums, because the kit's `res_xhigh_po` model carries it and Magic leaves it out.

The `resarray` bench reads the divider's ratio at 1 uA. Its error is 0.10% to 0.12% over tt, ss and ff, against 0.5% for the `res_ratio` row. The error is larger than for the short arrays because 1 uA puts about 11 V across the 59 segments of `R1`.

## Tests

`tests/route.test` holds the channel plan without Magic: shared and separate heights, a gap of exactly 0.2 um and one just under, ties in both orders, and the six heights of the divider. `tests/resarray.test` builds the divider and holds its size. `tests/wiring.test` holds the sum on a small netlist whose totals are worked out in the test, and fails on a missing netlist, a garbled or short capacitor line and a netlist without capacitors.
