# The reference in both model sets

The kit ships two ngspice model sets. `signoff` and the sizing study use the continuous set (`libs.tech/combined`). The binned set (`libs.tech/ngspice`) is the older one, fitted bin by bin. The reference has to hold its rows in the first, and we hold it in the second as far as the kit's own models agree. This page gives what differs between the sets, the check that runs the reference in the binned set, the figures today, and the attempts to close what is still missed.

## What differs

One `res_xhigh_po_0p69` segment of 60 um, 1 V across, from the resistor run of `make models`:

| Set | -40 C | 27 C | 125 C |
|---|---|---|---|
| continuous | 189.27 kOhm | 189.27 kOhm | 189.27 kOhm |
| binned | 193.4 kOhm | 174.2 kOhm | 153.6 kOhm |

The continuous segment's body is an equation of its parameters, and ngspice applies no `tc1` or `tc2` to a resistor whose value is an equation, so it is flat. The binned card keeps `tc1` = -1.47e-3 and `tc2` = 2.7e-6 on the body (no coefficient on the heads), and `tests/vref_models.test` compares the run with those worked by hand (193384 and 153643 ohm). `res_high_po_0p69` of 55 um reads 26.65, 27.43 and 29.11 kOhm in the binned set and moves by the same fraction in the continuous set (+0.54e-3/C), though its value there is 3.8% lower.

The first bias rested on one `xhigh_po` segment for `rb`, so its law, and with it the TC row, depended on a coefficient that the sign-off's models drop. On that schematic (commit 4c20b1b) `make models` read a box TC of 334, 278, 415, 36 and 514 ppm/C at tt, ss, ff, sf and fs, against 25 to 44 ppm/C in the continuous set. The bias now uses `res_high_po` for `rb` and `rc` (`doc/vref_sizing.md`), so the law is the same in both sets within 0.5% of its ratio from -40 to 125 C, and the divider's own coefficient cancels in R1/R2.

The transistors differ as well, at the skewed corners. `tclsh designs/vref/sizing/sets.tcl` runs the sized core on its real bias in both sets at -40, 27 and 125 C (11 minutes, with the attempts below). The change of each gate-source voltage from -40 to 125 C, binned less continuous, in mV:

| Corner | `VGS,N` | `VSG,P` | `weight VGS,N - VSG,P` |
|---|---|---|---|
| tt | -1.2 | -0.8 | -2.2 |
| ss | +0.3 | +7.4 | -6.8 |
| ff | -2.3 | -9.2 | +3.5 |
| sf | -2.7 | +16.4 | -23.2 |
| fs | +0.8 | -16.1 | +18.1 |

The study's core on its bias is not the whole cell, so its VREF at 27 C was compared with the `op` bench on the schematic: within 0.3 mV of `signoff sim` in the continuous set at every corner (0.4057 against 0.4055 V at tt) and within 0.2 mV of the `op` runs of `make models` in the binned set (0.5240 against 0.5242 V at fs). At tt the two sets agree within 2 mV over the whole range. At sf the binned pfet's source-gate voltage falls 16.4 mV less, and at fs 16.1 mV more, than the continuous one; both nfet terms add to the same side after the weight of 2.525. In the binned set the sf and tt cards of the pfet's first bin carry the same `kt1`, `kt2`, `ute`, `ua1` and `ub1`, so the difference lies in other bin parameters, and in exploratory decks (not kept) it shrank as the device moved into strong inversion. With the row's 150 ppm/C, VREF may move 7.3 mV over the range at sf (0.296 V) and 12.8 mV at fs (0.516 V), so the binned pfet alone takes the skewed corners past the row.

## The check

`make models` runs the `op`, `tc` and `startup` benches in the binned set at the five process corners, on the netlist given as `NETLIST` (the schematic by default; the extracted netlist once it exists). It reads the binding rows of those benches from `signoff/vref.limits.toml`, runs each bench once per corner and temperature that the rows name (36 runs in their own folders under `build/models/`, one ngspice thread each), prints a table per row with the worst, and writes `build/models/values.csv`. The spread row is not run, since it needs mismatch samples, and stretch rows are named and skipped. The check fails when a row misses, unless `signoff/pending` lists the item (`models:vref_binned:tc/sf`, say), in which case it prints the miss as open. A pending row under which nothing misses fails the check, so a mended item cannot stay listed. The last line is `MODELS PASS`, `MODELS OPEN` or `MODELS FAIL`. Before any bench, the resistor run must show the `xhigh_po` segment moving by at least 5% from 27 to 125 C, which proves that the binned set with its coefficient is loaded.

`.ci/run` calls it after `make`. It took 282 s on 3 workers of the development machine, and 299 s with `-jobs 2` on the previous schematic, most of it loading the binned set (about 14 s a run).

## Results

`make models JOBS=3` on the schematic of this sizing:

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| `idd`, worst of -40, 27, 125 C (uA) | at most 10 | 6.55 | 6.56 | 6.57 | 6.56 | 6.56 |
| `tc` (ppm/C) | at most 150 | 61.9 | 104.1 | 32.7 | 536.2 | 186.2 |
| `startup`, worst of -40, 27, 125 C (us) | at most 20 | 17.27 | 17.86 | 16.83 | 17.36 | 17.73 |

Every row holds at tt, ss and ff. The TC misses at sf and fs, where the pfet models differ, and both items stand on the pending list as `models:vref_binned:tc/sf` and `models:vref_binned:tc/fs`.

The start-up in the binned set is slower than in the continuous one (17.9 us against 6.1 us at ss, -40 C), and its worst case is always at -40 C. In the binned set VREF overshoots by about 60% after the start-up kick and stays high while `pbias` creeps to its final value over some 10 us, and the time depends on `cr1` in a different way than in the continuous set (15.8 us at a 12.5 um side, 20.9 us at 15 um, against 12.0 and 18.4 us). These runs were made on edited copies of the netlist outside the project and are not kept. The row holds with 2.1 us to spare before extraction. Wiring capacitance will move it, so `make models` on the extracted netlist is where this is settled.

## Attempts at sf and fs

The three attempts are printed by `tclsh designs/vref/sizing/sets.tcl` after the table above, each at tt, sf and fs in both sets. Its TC is the box over -40, 27 and 125 C only, so it reads a little below the `tc` bench's 13 temperatures.

| Attempt | Continuous tt, sf, fs (ppm/C) | Binned tt, sf, fs (ppm/C) | VREF at sf, 27 C (V) |
|---|---|---|---|
| Chosen point, R1/R2 = 61/40 | 36.3, 49.4, 26.9 | 66.1, 543.3, 189.1 | 0.296 |
| 1. Weight between the optima, R1/R2 = 57/40 | 174.3, 252.9, 136.8 | 137.0, 323.5, 365.8 | 0.248 |
| 1. R1/R2 = 59/40 | 64.9, 91.4, 54.0 | 34.8, 444.5, 272.3 | 0.272 |
| 1. R1/R2 = 63/40 | 113.9, 156.1, 84.3 | 149.0, 625.8, 115.2 | 0.320 |
| 1. R1/R2 = 65/40 | 187.5, 253.0, 140.7 | 222.1, 695.6, 50.3 | 0.344 |
| 2. `mp` at twice the density, 5 units, R1/R2 = 56/40 | 15.4, 47.4, 12.0 | 39.6, 603.5, 222.2 | 0.196 |
| 2. `mp` at 3.3 times the density, 3 units, R1/R2 = 53/40 | 69.0, 225.9, 48.1 | 93.5, 559.6, 195.7 | 0.133 |
| 3. `mp`'s well at `vdd` instead of `x`, R1/R2 = 36/40 | 6959, 11028, 3441 | 6782, 9999, 4282 | 0.001 |

1. **Weight.** The binned set wants a smaller weight at sf and a larger one at fs, so no single weight serves both, and any move away from the continuous optimum costs the continuous set first. The best of sf and fs together is near 57/40, where the binned set reads 324 and 366 ppm/C and the continuous set already misses its row at sf.
2. **Less weight on the pfet's weak-inversion term.** Fewer `mp` units raise its current density, so its source-gate voltage carries less of the subthreshold slope in which the sets differ. The difference did shrink at fs, but VREF fell with the larger `VSG,P` (0.196 and 0.133 V at sf), so the relative error grew again, and the sf corner read 604 and 560 ppm/C.
3. **Another arrangement of the core.** With `mp`'s n-well on `vdd`, the body effect adds a term to `VSG,P` that falls with temperature in both sets. It raised `VSG,P` so far that VREF collapsed to a few millivolts with any weight the divider can give, and the point is unusable.

A pfet of another bin does not help either. The same two-set comparison on one pfet at the core's current density, in widths from 1 to 10 um and lengths from 0.5 to 8 um, moved the difference only between 18 and 38 mV over the range (exploratory decks, not kept). Strong inversion brings it down to about 7 mV, which would need VREF above 0.5 V at sf to meet the row, and the headroom of `m5` leaves no room for that.

The sf and fs items therefore stand as unmet after three recorded attempts, with the best figures of the chosen point: 536 ppm/C at sf and 186 ppm/C at fs in `make models`. The continuous set, which `signoff` holds, meets the row at every corner (60.4 ppm/C at worst, `doc/vref.md`).
