# Voltage reference

`vref` is the weighted difference of an NMOS and a PMOS gate-source voltage, `VREF = (1 + R1/R2) VGS,N - VSG,P` (Leung and Mok, JSSC 2003), on a cascoded beta-multiplier bias whose resistors are `res_high_po`. The sizes come from `doc/vref_sizing.md`, and the section Model sets holds the reference in the kit's binned model set as well. This page covers the schematic, the layout and every bench run on both. `signoff run signoff/vref.toml` passes `drc`, `lvs`, `pex` and `lef` on the layout, and every binding row is met on the extracted netlist at the five corners (Results after extraction).

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.8 V |
| `vss` | supply | ground |
| `en` | input | high enables; low cuts every branch |
| `vref` | output | 0.29 to 0.52 V over the process corners, 0.405 V at tt |
| `ibias` | inout | sinks the converter's bias current while enabled, a copy of `m2` by `mi` (Bias output); none while disabled |

## Schematic

`designs/vref/vref.sch` is written by `tclsh designs/vref/schematic.tcl` from `designs/vref/sizing/result.tcl` and the bias netlist `designs/vref/sizing/bias.sp`, and committed. It holds the kit's symbols only, one instance per unit, each terminal named by a label. `make` netlists it with xschem into `build/vref/vref.spice`, the schematic of `signoff/vref.toml`. xschem exits 0 after a missing symbol, so the rule also rejects a log or netlist that mentions one.

| Group | Device | Kind | W/L (um) | Units | Drain, gate, source, bulk |
|---|---|---|---|---|---|
| Bias | `m1` | `nfet_01v8` | 2/8 | 32 | `d1`, `nbias`, `s1`, `vss` |
| | `m2` | `nfet_01v8` | 2/8 | 2 | `d2`, `nbias`, `vss`, `vss` |
| | `mc1`, `mc2` | `nfet_01v8` | 2/8 | 2 each | `pbias`/`nbias`, `ncas`, `d1`/`d2`, `vss` |
| | `m3`, `m4` | `pfet_01v8` | 4/16 | 2 each | `pbias`/`ncas`, `pbias`, `vdd`, `vdd` |
| | `rb`, `rc` | `res_high_po_0p69` | l = 55 | 6, 16 in series | `s1` to `vss`; `ncas` to `nbias` |
| Core | `m5` | `pfet_01v8` | 4/16 | 12 | `x`, `pbias`, `vdd`, `vdd` |
| | `mn` | `nfet_01v8` | 4/2 | 16 | `x`, `g`, `vss`, `vss` |
| | `r1`, `r2` | `res_xhigh_po_0p69` | l = 30 | 61, 40 in series | `x` to `g`; `g` to `vss` |
| | `cr1` | `cap_mim_m3_1` | 13.5 x 13.5 | 1 | across `r1`, 0.37 pF |
| | `mp` | `pfet_01v8` | 10/2 | 10 | `vref`, `vref`, `x`, well at `x` |
| | `m6` | `nfet_01v8` | 2/8 | 2 | `vref`, `nbias`, `vss`, `vss` |
| Start-up | `ms2` | `pfet_01v8` | 0.42/16 | 8 in series | `vdd` down to `ms2_8`, gates at `vss` |
| | `ms2_cut` | `pfet_01v8` | 0.42/1 | 1 | `su`, `en_b`, `ms2_8`, `vdd` |
| | `ms1` | `nfet_01v8` | 2/8 | 4 | `su`, `nbias`, `vss`, `vss` |
| | `ms3` | `nfet_01v8` | 1/1 | 1 | `pbias`, `su`, `vss`, `vss` |
| | `su_down` | `nfet_01v8` | 0.42/1 | 1 | `su`, `en_b`, `vss`, `vss` |
| Enable | `en_inv_p`, `en_inv_n` | `pfet_01v8`, `nfet_01v8` | 1/0.5, 0.5/0.5 | 1 each | `en_b` from `en` |
| | `pbias_up` | `pfet_01v8` | 0.42/1 | 1 | `pbias`, `en`, `vdd`, `vdd` |
| | `nbias_down`, `ncas_down`, `vref_down` | `nfet_01v8` | 0.42/1 | 1 each | `nbias`, `ncas`, `vref` to `vss`, gates at `en_b` |
| Output | `cvref` | `cap_mim_m3_1` | 24 x 24 | 2 | `vref` to `vss`, 2.3 pF |
| Bias output | `mi` | `nfet_01v8` | 2/8 | 2 | `ibias`, `nbias`, `vss`, `vss` |

The sizing gives the nfets at L = 8 um in units of 4/8 (`doc/vref_sizing.md`). The schematic writes each of them as two units of 2/8, numbered again from 1 (`m2` as `m2_1` and `m2_2`), because the layout's `bias_nmos` holds them so: with `m2`, `mc1`, `mc2`, `m6` and `mi` at one unit each, no tiling of 4/8 units shares a centroid. The total width and length of every device are those of the sizing. The divider's segments are 30 um long, half the length of the first layout's, for the start-up after extraction (Start-up).

With `en` low, `pbias` is pulled to `vdd` and `nbias`, `ncas`, `vref` and `su` to ground, and the `ms2` stack is cut from `su`; `mp`'s gate is `vref`. `mi`'s gate is `nbias`, so `ibias` then carries no current. `x` and `g` discharge through the divider. `ms2` is eight units in series because the kit's `pfet_01v8` stops at L = 20 um and its 0.42/20 bin fails the BSIM4 parameter check at ss.

### Bias output

`mi` gives the converter its bias (architecture, Flash ADC, Bias): two units of the 2/8 nfet in `bias_nmos`, beside `m2` and `m6`, with drain `ibias`, gate `nbias` and source `vss`. `m2`'s two units carry the bias current `ib`, 0.707 uA at tt, 27 C, so `mi` sinks a copy of it from `ibias`, and the converter's PMOS diode mirrors that into its comparator tails at the ratio that brings each to 0.5 uA. No other node of the reference leaves the cell through it. With `en` low `nbias` is grounded and `ibias` carries no current.

The benches tie `ibias` to `vdd` through `vibias`, a 0 V source, so that the supply rows count `mi`'s current, and `op` prints it as `ibias_ua`. From `signoff run signoff/vref.toml` at commit 7ce6901, on the extracted netlist (the `op` runs' logs), with `ib_ua`, the current of `m2`'s two units, beside it:

| Corner | `ibias_ua` -40 / 27 / 125 C (uA) | `ib_ua` -40 / 27 / 125 C (uA) |
|---|---|---|
| tt | 0.645 / 0.747 / 0.892 | 0.598 / 0.707 / 0.859 |
| ss | 0.660 / 0.765 / 0.914 | 0.613 / 0.725 / 0.880 |
| ff | 0.630 / 0.730 / 0.872 | 0.583 / 0.690 / 0.838 |
| sf | 0.645 / 0.747 / 0.892 | 0.600 / 0.707 / 0.859 |
| fs | 0.645 / 0.748 / 0.893 | 0.598 / 0.707 / 0.860 |
| ss_rhigh | 0.569 / 0.659 / 0.786 | 0.526 / 0.621 / 0.755 |
| ff_rlow | 0.758 / 0.880 / 1.051 | 0.706 / 0.835 / 1.014 |

`mi` reads 3.6 to 8.2% above `ib` (5.4 to 6.0% at 27 C, most when cold), because its drain sits at 1.8 V where `m2`'s sits under the cascode `mc2`; in the converter the PMOS diode holds `ibias` near `vdd` less a gate-source voltage, so the copy there lies between the two. The current follows the bias law, 0.63 to 0.66 uA at -40 C and 0.87 to 0.91 uA at 125 C, and the passive extremes take it to 0.57 uA (`ss_rhigh`, -40 C) and 1.05 uA (`ff_rlow`, 125 C). Over the 40 mismatch samples at 27 C its sigma is 1.8% of its mean at every corner.

## Results on the schematic

Every figure below is from `signoff sim signoff/vref.toml BENCH --schematic` at commit 7ce6901, with `ibias` tied to `vdd`, one command over all benches and corners (`op` with `--samples 40`). Before `ibias` (commit 308290a) every figure read the same to the printed digit but the supply, which was lower by `mi`'s current (7.10 uA at ss, 125 C), the duty average (0.749 to 0.762 uA) and start-up times that moved by at most 0.2 us.

| Row | Limit | Worst on the schematic | At |
|---|---|---|---|
| `idd` | at most 10 uA | 8.02 uA | ss, 125 C |
| `tc` | at most 150 ppm/C | 52.2 ppm/C | ff |
| `psrr_100hz` | at least 40 dB | 43.4 dB | fs, -40 C |
| `startup` | at most 20 us | 9.6 us | sf, -40 C |
| `idd_off` | at most 100 nA | 1.13 nA | ss |
| `spread` | sigma/mean at most 1% | 0.68% (2.0 mV) | sf, 40 samples |
| `duty_settle` | at most 20 us | 9.6 us | sf, -40 C |

| Corner | VREF -40 / 27 / 125 C (V) | Supply -40 / 27 / 125 C (uA) | Box TC (ppm/C) | Spread, sigma/mean (%) |
|---|---|---|---|---|
| tt | 0.4042 / 0.4047 / 0.4028 | 5.50 / 6.48 / 7.84 | 36.4 | 0.52 |
| ss | 0.4346 / 0.4357 / 0.4351 | 5.62 / 6.62 / 8.02 | 34.0 | 0.49 |
| ff | 0.3738 / 0.3740 / 0.3707 | 5.38 / 6.33 / 7.67 | 52.2 | 0.54 |
| sf | 0.2945 / 0.2949 / 0.2931 | 5.49 / 6.46 / 7.83 | 46.6 | 0.68 |
| fs | 0.5138 / 0.5146 / 0.5129 | 5.50 / 6.49 / 7.85 | 24.7 | 0.42 |

| Corner | PSRR 100 Hz -40 / 27 / 125 C (dB) | PSRR 10 MHz -40 / 27 / 125 C (dB) | Start-up -40 / 27 / 125 C (us) | Duty, worst window -40 / 27 / 125 C (us) | Duty average (uA) | Disabled (nA) |
|---|---|---|---|---|---|---|
| tt | 52.1 / 58.6 / 63.3 | 38.5 / 42.8 / 45.2 | 9.0 / 8.6 / 7.5 | 9.0 / 8.5 / 7.6 | 0.843 | 1.05 |
| ss | 46.8 / 55.2 / 61.3 | 35.3 / 41.1 / 44.3 | 8.9 / 8.4 / 7.6 | 8.8 / 8.4 / 7.5 | 0.848 | 1.13 |
| ff | 56.2 / 61.3 / 64.9 | 41.0 / 44.2 / 46.1 | 9.1 / 8.8 / 7.7 | 9.2 / 8.8 / 7.8 | 0.833 | 0.96 |
| sf | 58.0 / 62.4 / 65.4 | 41.4 / 43.9 / 45.4 | 9.6 / 9.2 / 8.3 | 9.6 / 9.1 / 8.2 | 0.839 | 1.11 |
| fs | 43.4 / 53.3 / 60.4 | 33.5 / 40.7 / 44.8 | 8.6 / 8.2 / 7.3 | 8.6 / 8.2 / 7.2 | 0.844 | 0.97 |

With the passives at their extremes (stretch corners): `ss_rhigh` gives 70.2 ppm/C, at most 6.89 uA and at most 11.6 us of start-up; `ff_rlow` 70.7 ppm/C, at most 9.25 uA and at most 7.0 us.

### Margins before layout

| Figure | Required on the schematic | Schematic |
|---|---|---|
| PSRR 100 Hz at ss, -40 C | 46 dB | 46.8 dB |
| PSRR 100 Hz at ff, 125 C | 46 dB | 64.9 dB |
| Sigma of VREF at sf, the lowest corner | 2.4 mV | 2.0 mV |
| VREF at every corner | above 0.25 V | 0.2931 V at sf, 125 C |
| Start-up at ss, -40 C | 20 us | 8.9 us |
| Supply at ff, 125 C | 10 uA | 7.67 uA (6.79 uA before `ibias`) |

Every binding row holds on the schematic. Against the budgets of the architecture one target at tt, 27 C is missed, though no row is: start-up takes 8.6 us against the 5 us target. The lowest rejection at 100 Hz is 43.4 dB at fs, -40 C, the corner with the least `m5` headroom; it meets the 40 dB row by 3.4 dB and misses the 50 dB stretch row, as do ss and tt at -40 C. The stretch rows `psrr_100hz_stretch` and `tc_stretch` (52.2 ppm/C at ff against 50) are printed as missed.

## Model sets

The sign-off holds the reference in the kit's continuous model set, in which ngspice drops the temperature coefficient of `res_xhigh_po`. We hold it in the binned set as well, which keeps it; `doc/vref_sizing.md` (Model sets) gives the resistor and device figures of both. `make models` runs the `op`, `tc` and `startup` benches in the binned set at the five process corners, on the netlist given as `NETLIST` (the schematic by default; the extracted netlist once it exists). It reads the binding rows of those benches from `signoff/vref.limits.toml` with Python's `tomllib`, and starts one ngspice process per corner (`build/models/CORNER/run.sp`, one thread each). That process loads the corner's binned models once and runs, in sequence, every temperature of `op`, the `tc` sweep and every temperature of `startup`, each section after `destroy all` and at its own `option temp`, from the benches' own operating-point guesses and initial state; 35 sections in all, and the resistor check in the tt run. The three benches share one circuit, so an element or an initial value that two of them give differently is refused. A section that prints an error or `nan`, or a run that ends early, fails the check and names the corner and the section. The check prints a table per row with the worst, and writes `build/models/values.csv`. The spread row is not run, since it needs mismatch samples, and stretch rows are named and skipped. The check fails when a row misses, unless `signoff/pending` lists the item (`models:vref_binned:tc/sf`, say), in which case it prints the miss as open. A pending row under which nothing misses fails the check, so a mended item cannot stay listed. The last line is `MODELS PASS`, `MODELS OPEN` or `MODELS FAIL`. The resistor section must show the `xhigh_po` segment moving by at least 5% from 27 to 125 C, which proves that the binned set with its coefficient is loaded.

`.ci/run` calls it after `make`. Each corner's run loads the binned set once (about 12 s of CPU time) in place of seven or eight times; `doc/runtimes.md` has the times. `tests/vref_models.test` runs the tt corner's `op` at 27 C, `tc` and `startup` at -40 C in one process and each bench alone with its own model load, as the check ran them before, and holds the two within 0.1% for VREF and the supply current, 1 ppm/C and 0.2 us; on this schematic the test's two runs printed the same digits (0.403381 V, 5.38419 uA, 61.856 ppm/C and 17.2746 us), read by the test's own procedures outside tcltest.

### Rows in the binned set

`make models NETLIST=build/extracted/vref.spice` on the extracted netlist, with `ibias` tied to `vdd`, which `signoff extract signoff/vref.toml vref` writes, in `.ci/run` on a fresh clone of commit c95e458:

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| `idd`, worst of -40, 27, 125 C (uA) | at most 10 | 7.43 | 7.45 | 7.43 | 7.42 | 7.45 |
| `tc` (ppm/C) | at most 150 | 67.2 | 107.2 | 33.3 | 544.9 | 189.4 |
| `startup`, worst of -40, 27, 125 C (us) | at most 20 | 9.10 | 9.83 | 8.49 | 10.02 | 9.24 |

From commit 1389ae5 the `tc` bench runs its thirteen operating points at `reltol=1e-5`, since at ngspice's default the box TC, a small difference of those points, moved by up to 15% with the path that an operating point took (the run-time notes, After the solver change). A fresh clone of 1389ae5 then reads 67.2, 108.6, 29.7, 547.2 and 189.0 ppm/C in the binned set, and in the continuous set 33.8, 28.7, 50.9, 45.8 and 25.6 ppm/C at tt, ss, ff, sf and fs, against 36.9, 33.7, 53.0, 47.3 and 25.0 before. The datasheet and the committed tables are that clone's. The figures elsewhere in these notes name the runs that made them, at the default tolerance.

Every row holds at tt, ss and ff. Before `ibias` (commit 308290a) the same check read 6.61 uA, 189.4 ppm/C at fs and 9.90 us at worst; the supply rose by `mi`'s current and the worst start-up moved by 0.12 us. The same check on the working build of commit 7ce6901 read 191.9 ppm/C and 9.34 us at fs, and both fresh clones of c95e458 read 189.4 ppm/C and 9.24 us there; the committed tables are the fresh clone's. The TC misses at sf and fs, where the pfet models differ, and both items stand on the pending list as `models:vref_binned:tc/sf` and `models:vref_binned:tc/fs`.

The start-up in the binned set was the row that the first layout lost. With 60 um divider segments the extracted netlist took 20.5 to 22.6 us at -40 C at every corner (ss worst), against 17.9 us on the schematic before the layout, and no side of `cr1` from 8 to 20 um brought every corner under 20 us in both sets (Start-up). With 30 um segments the worst is 10.0 us (9.9 us before `ibias`). In the binned set VREF overshoots after the start-up kick, and `x` and VREF then fall back at the pace of the divider's slow mode, which the shorter segments halve.

`tc` at fs once failed in this check on the extracted netlist: the operating point at -25 C stopped on an overflow in the `res_high_po` model (`Error: ... out of range for ^`) before gmin stepping recovered, and the check voids any run that prints an error. The benches then guessed 0.52 V for `g`, the tt value, where fs runs near 0.6 V. They now give no guess for `g` and VREF, which follow `x`, and the error is gone.

### Attempts at sf and fs

The three attempts are printed by `tclsh designs/vref/sizing/sets.tcl` after its table of gate-source voltages, each at tt, sf and fs in both sets. They were run on the sizing with 60 um divider segments and not again; the segment length leaves the weight and the ratio 61/40 as they were. Its TC is the box over -40, 27 and 125 C only, so it reads a little below the `tc` bench's 13 temperatures.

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

The sf and fs items therefore stand as unmet after three recorded attempts, with the best figures of the chosen point: 545 ppm/C at sf and 189 ppm/C at fs in `make models` on the extracted netlist (commit c95e458). The continuous set, which `signoff` holds, meets the row at every corner (53.0 ppm/C at worst after extraction).

## Start-up

The first schematic, with `mn` 16 units of 8/4, never entered the 1% band in 40 us at any corner. Bias and `pbias` settled within 5 us, but `x` and VREF crept upward with a time constant of about 15 us. The divider with the capacitor across `r1` has a slow mode of R2 C_g (7.6 MOhm times the 2.2 pF gate of `mn`), and its amplitude is the difference between the capacitive and the resistive division ratio, which the nonlinear gate charge of `mn` keeps from matching at every corner. A sweep of `cr1` from 0.45 to 1.15 pF at tt, 27 C brought the best case to 26 us. `mn` now has a quarter of the gate area at the same W/L (4/2), which cuts the time constant by four; the sizing was solved again for it (`doc/vref_sizing.md`). Shorter resistor segments would have done the same at three times the ratio mismatch.

With `mn` at 4/2 the capacitor across `r1` was swept on the netlist of the first sizing, the whole `startup` bench at each value:

| `cr1` side (um) | 10 | 11 | 12 | 13.5 | 14 | 16 | 18 |
|---|---|---|---|---|---|---|---|
| Worst start-up (us) | 10.4 | 12.0 | 13.2 | 12.2 | 11.7 | 24.4 | 34.1 |

The generator's value, C_g R2/R1 from the small-signal gate capacitance (13.5 um, 0.37 pF), lies within 2 us of the best and was kept. Making `ms3` weaker (0.5/1 to 0.5/4) moved the worst case by less than 1.2 us. What remains at 125 C is the bias loop recovering from the kick of `ms3`, which pulls `pbias` to about 30 mV.

### After extraction

The first layout, with 60 um divider segments, lost the `startup` and `duty_settle` rows after extraction: 20.75 and 20.65 us at sf, -40 C in `signoff run signoff/vref.toml`, against 11.2 us on its schematic. `x` had 279 fF of wiring and `g` 103 fF, so the divider's capacitive ratio no longer matches its resistive one. `make sweep` (`designs/vref/sweep.tcl`) runs the whole `startup` bench at the five corners and three temperatures with `cr1` resized in copies of the extracted netlist, in both model sets. Only the device's size changes; Magic's coupling between the plates (about 17 fF at 13.5 um) stays that of the drawn side. At 13.5 um the sweep reads 20.75 us at sf, -40 C, as `signoff` does.

| `cr1` side (um), 60 um segments | 8 | 9 | 10 | 11 | 12 | 13.5 | 15 | 16 | 18 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| Worst start-up, continuous set (us) | 15.8 | 14.4 | 15.6 | 17.3 | 19.1 | 20.8 | 18.9 | 18.0 | 33.4 | 40.0 |
| Worst start-up, binned set (us) | 26.7 | 24.2 | 24.9 | 24.9 | 23.4 | 22.6 | 26.3 | 29.0 | 32.0 | 16.9 |

No side serves both sets: the continuous set wants 9 to 16 um and the binned set fails everywhere but at 20 um, where the continuous set never settles. The slow part is the tail in which `x` and VREF fall back to their final values at the pace of the divider's slow mode, whose time constant is (R1 || R2) (C_r1 + C_g). Segments of 30 um halve R1 and R2 at the same ratio, so the sizing was solved again with them (`make sizing`, ratio 61/40 and weight 2.525 as before, sigma of VREF at sf 2.24 mV against 1.95 mV), and the layout and schematic redrawn. The divider then draws about 165 nA in place of about 82 nA. The sweep on the new extracted netlist, `make sweep NETLIST=build/extracted/vref.spice` at commit 308290a:

| `cr1` side (um), 30 um segments | 11 | 12 | 13.5 | 15 | 16 |
|---|---|---|---|---|---|
| Worst start-up, continuous set (us) | 9.2 | 6.9 | 9.3 | 12.8 | 15.2 |
| Worst start-up, binned set (us) | 11.1 | 10.7 | 9.9 | 9.1 | 7.0 |

13.5 um gives the least worst case over both sets (9.9 us), so the drawn side stays. 12 um would be best for the continuous set alone and 16 um for the binned set alone.

`ms1` must sink at least three times the `ms2` current at every corner and temperature. `tclsh designs/vref/kick.tcl` (part of `make studies`) runs an op at each corner at -40, 27 and 125 C and compares the `ms1` units' copy of `m2` with the `ms2` current:

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 13.8 | 17.1 | 21.1 |
| ss | 15.8 | 19.8 | 24.8 |
| ff | 12.1 | 14.8 | 18.2 |
| sf | 15.7 | 19.2 | 23.6 |
| fs | 12.2 | 15.2 | 19.0 |

The least ratio is 12.1 at ff, -40 C, and `ms3` then carries at most 14 pA. `ms2` draws 71 to 98 nA of the supply. The table is from `make studies` at commit 308290a, on the schematic; at commit 7ce6901, with `ibias` tied to `vdd`, it prints the same figures. `tests/vref_kick.test` compares the capability, the `ms1` units times the current of one `m2` unit, with the `ms1` units read directly while `su` is held at 0.25 V at tt, 27 C: 1386.7 against 1388.2 nA.

### After a supply return

With `en` held high through a supply dip, `en_b` stays low and `nbias_down` never grounds `nbias`, which the gates of the bias mirrors hold up: at tt, 27 C, `nbias` is still 0.51 to 0.52 V at the end of a 5 us dip to any level from 0 to 0.9 V (exploratory runs, not kept). While `nbias` is up, `ms1` holds `su` low against the `ms2` stack and `ms3` does not kick, so the loop comes back only as `nbias` leaks away. From the supply back at 1.8 V after a 5 us dip, with `en` held high by a kit buffer on the same supply and `ibias` into the converter's diode, `dip` as it stood at commit a6b3664 read, at 27 C:

| Corner | Dip to 0 V (us) | Dip to 0.8 V (us) |
|---|---|---|
| tt | 15.01 | 40.95 |
| ss | 16.60 | 43.15 |
| ff | 13.70 | 38.65 |
| sf | 17.36 | 49.45 |
| fs | 13.22 | 33.05 |

Every case comes back to the operating point. The time depends on the dip's level and length: at tt, 27 C it peaks at 44 us near 0.78 V for a 5 us dip, and at 0.78 V it reads 7.35, 25.45, 43.85, 13.45 and 7.06 us for dips of 0.1, 2, 5, 10 and 100 us (exploratory runs, not kept). No bound over all dips was found, so the behavioural model gives no time for this case (Views). A low of `en` clears it: `nbias_down` grounds `nbias`, and the next rise starts close to the zero-current state of `startup`. In exploratory runs 1 us after a 0.78 or 0.8 V dip, a low of 2 ns left the reference as slow as with `en` held high, 5 ns gave 10.69 us at sf, 27 C and 10 ns 7.40 us.

Row `supply_return` holds the model's wait: `dip` now drops `en` for 100 ns (the model's `OFF_NS`) 1 us after the supply's return and times the rise of `en` to VREF within 1% of its value before the dip, against `STARTUP_NS`, 11.38 us. From the sign-off run of the committed tables (commit b5c8c68):

| Corner | 0 V, -40 / 27 / 125 C (us) | 0.8 V, -40 / 27 / 125 C (us) |
|---|---|---|
| tt | 6.02 / 6.50 / 7.27 | 6.12 / 6.50 / 6.67 |
| ss | 6.43 / 7.00 / 7.68 | 6.42 / 6.85 / 6.96 |
| ff | 5.83 / 6.25 / 6.88 | 5.80 / 6.20 / 6.40 |
| sf | 6.43 / 7.12 / 7.84 | 6.42 / 6.78 / 7.17 |
| fs | 5.80 / 6.22 / 6.86 | 6.00 / 6.27 / 6.33 |

The worst is 7.84 us at sf, 125 C after a dip to 0 V.

### Planted faults

Each fault is a patch in `tests/faults/` and a `[[fault]]` of `signoff/vref.toml`, which applies it to a copy, rebuilds, and runs only the check that it names, or the project's own command. A fault that changes the circuit changes the schematic and the layout together, so LVS passes under it.

| Fault | Patch | Fails | Under the fault |
|---|---|---|---|
| `startup_removed` | `ms3` left out of the schematic generator and the layout script | `spec:startup` | every corner prints 40 us, the window's end |
| `r2_missized` | `r2_segments` 38 in place of 40 in the sizing result, which both scripts read | `spec:tc` | 206.5 ppm/C at sf, from a weight of 2.605 |
| `mirror_ratio` | `m5` with 20 units in place of 12, in the sizing result | `spec:idd` | 11.50 uA at ss, 125 C (10.58 uA before `ibias`) |
| `resistor_spacing` | one divider segment moved 0.45 um toward its neighbour after the array is drawn | `drc` | the bodies 0.15 um apart against poly.2's 0.21 um, and li and metal-1 spacing errors from its heads |
| `symbol_pin_order` | `en` and `vss` swapped in the pin order of `vref.sym` | `make -B netlists && make test TESTS=vref_views.test` | the netlist rule stops at `.subckt vref vdd en vss vref ibias` |

The figures under the faults are from `signoff sim signoff/vref.toml tc` and `op` on the extracted netlist of the patched copies, and from `signoff run --only drc` on the moved segment. `signoff run signoff/vref.toml` reports every fault caught.

## Design review cases 12 and 14

**Case 12.** `su_down` ties `su` to ground while `en` is low. The `off` bench takes the largest of the disabled operating point, three windows after enable pulses of 0.2, 0.5 and 1 us, shorter than the fastest start-up (5.9 us, fs at -40 C), and a fourth window after 30 us on, which disables the settled cell. `tests/cases/off_no_pulldown.sp` runs the same lines on the netlist less `su_down` (`tests/vref_benches.test`): the 0.2 us pulse leaves `su` high and the supply reads 61.6 uA for as long as `en` stays low, and the disabled operating point reads 81 nA with `su` floating, against 1.00 nA for the whole cell at tt. During the longer pulses, and the 30 us one, the loop runs and `ms1` clears `su` before `en` falls, so those windows read under 1 nA even without the pull-down.

**Case 14.** `startup` and `duty` take the first sample after the last one outside the 1% band of the operating point's VREF, or the window's end. `tests/cases/settle_overshoot.sp` runs the start-up lines on a source that enters the band 3 us after the edge, overshoots by 5% and returns at 25 us: the bench reads 25.0 us where the first entry reads 2.9 us. A source that stays outside reads the window's end, 40 us, and a deck without a `vref` node fails. The duty lines pick the worst of the three windows, whichever comes first, against a hand figure of 18.3 us.

`duty` runs 631 us of transient with the step free up to 10 us. A 2.5 MHz sine on a node of its own, gated by `en`, holds the step near 0.07 us through each on-window; in the off-windows, where no figure is read, the step grows. The enable is written out as a piecewise-linear source with the pulse's edges and windows, because ngspice stepped over the rising edge of the periodic pulse at 301 us once its step was long, and the second window then ran at 0.17 to 0.2 us steps. The bench prints the longest step of each window (`window_N_step_us`) and reads a window with a step above 0.1 us as never settled, so a coarse window fails the row instead of passing it; `tests/cases/duty_coarse.sp`, the same lines without the pacer, reads every window as 30 us. `startup` is unchanged: its whole 41 us run is the read window, at 0.1 us.

The short form against the fine-step run that it replaced (`tran 0.1u 631u 0 0.1u`, 6,300 to 7,200 points) and against a run at 0.02 us, all on the schematic at 27 C; the first two from `signoff run signoff/vref.toml` before and after the change, the third from the fine-step deck of that run with its `tran` line at `0.01u 631u 0 0.02u`:

| Corner | Fine step: `settle_us`, `iavg_ua` | Short form | At 0.02 us |
|---|---|---|---|
| tt | 7.970, 0.7324 | 7.867, 0.7343 | 7.873, 0.7334 |
| sf | 9.154, 0.7278 | 8.822, 0.7339 | 8.809, 0.7339 |

At tt, the corner of the comparison, the short form is within 0.11 us and 0.26% of the fine-step run. At sf the two differ by 0.33 us, and the 0.02 us run sides with the short form: the fine-step run took steps of 0.1 us where the pacer holds them near 0.07 us, and VREF enters the band slowly there, so a small error in the waveform moves the crossing. Over all 15 corner points the settle times of the two forms differ by at most 0.33 us and the averages by at most 0.84%; the longest step in any window was 0.081 us.

Both `review:` rows are off the pending list.

## Stability

`tclsh designs/vref/stability.tcl` (part of `make studies`) breaks the loop `x`, `r1`, `g`, `mn` at the gates of `mn` and measures the loop gain by Middlebrook's double injection, ac from 0.1 Hz to 1 GHz at 20 points a decade. `tests/vref_stability.test` checks the method against the analytic figures of a loaded loop, computed in the test from its two poles (46.02 dB, 40.2 degrees at 2.55 MHz).

| Corner | DC gain (dB) | Unity gain (MHz) | Phase margin -40 / 27 / 125 C (degrees) |
|---|---|---|---|
| tt | 33.2 to 33.6 | 5.0 to 5.4 | 111.9 / 111.1 / 113.6 |
| ss | 32.5 to 33.5 | 4.9 to 5.3 | 112.8 / 111.2 / 113.5 |
| ff | 33.3 to 33.6 | 5.0 to 5.3 | 111.4 / 111.0 / 113.7 |
| sf | 32.9 to 33.6 | 5.1 to 5.5 | 110.9 / 110.6 / 113.3 |
| fs | 31.6 to 33.4 | 4.6 to 5.2 | 114.0 / 111.7 / 113.9 |

The least margin is 110.6 degrees, at sf, 27 C (`make studies` at commit 308290a, on the schematic with 30 um segments, and the same at commit 7ce6901 with `ibias` tied to `vdd`). Without `cr1` the loop rang for more than 30 us after start-up at tt, 27 C, in the first sizing.

## Benches

| Bench | Deck | Prints | Method |
|---|---|---|---|
| `op` | `designs/vref/benches/op.sp` | `vref`, `idd_ua`, `headroom_v`, `ib_ua`, `m5_margin_v`, `ibias_ua` | `.op` with `.nodeset` at the running point; `ib_ua` and `m5_margin_v` from two `m3` units and one `m5` unit copied through buffers on a supply of their own; `ibias_ua` the current of `vibias` |
| `tc` | `designs/vref/benches/tc.sp` | `tc_ppm` | ops at 27 C and from -40 to 125 C in 15 C steps; (highest - lowest) / (VREF at 27 C x 165 C) |
| `psrr` | `designs/vref/benches/psrr.sp` | `psrr_100hz_db`, `psrr_10meg_db` | 1 V ac on `vdd`, one point a decade; 0 dB when the cell carries under 1 uA |
| `startup` | `designs/vref/benches/startup.sp` | `settle_us` | `.ic` at the zero-current state without `uic`, `en` rising at 1 us, 41 us at steps of at most 0.1 us |
| `off` | `designs/vref/benches/off.sp` | `idd_off_na` | disabled op, and the average supply over 1.9 us at the end of the 8 to 10 us after each of three short pulses and one of 30 us; the largest |
| `duty` | `designs/vref/benches/duty.sp` | `settle_us`, `iavg_ua` | 30 us on in a 300 us period, three windows from the zero-current state; worst window, and the average supply over two periods; steps of at most 0.1 us in the windows only |
| `dip` | `designs/vref/benches/dip.sp` | `settle_us` | from the running point, a 5 us dip of the supply to `vdip` with `en` held high by a kit buffer on that supply, then `en` low for 100 ns 1 us after the return; from the rise of `en`, with the settle lines of `startup` |

Every bench but `dip` ties `ibias` to `vdd` through `vibias`, a 0 V source from `vdd` to `ibias`, so that the supply current of every row counts `mi`'s current and `op` can read it; the three benches that `make models` runs on one circuit need the same lines. `dip` feeds `ibias` into the converter's diode of seven 1/4 `pfet_01v8` units. The studies (`stability.tcl`, `kick.tcl`) tie it to `vdd` directly.

The hand checks of each bench's arithmetic are in `tests/vref_benches.test`: the box TC of a resistor divider with a known tc1 (493.2 and 508.7 ppm/C, falling and rising), the rejection of a filtered divider (6.02 dB at 100 Hz, 75.96 dB at 10 MHz), the settle cases above and the duty average (1.80 uA into 1 MOhm).

## Layout

`make layout` runs `designs/vref/layout.tcl` in Magic. It calls Aegra for every device group, writes the cells into `build/vref/cells` and the block into `build/vref/vref.mag`, and every transistor, resistor and capacitor of the schematic is a unit of one of these cells. It then writes `build/vref/vref.lef` with Magic's `lef write -hide`, with the five ports as pins on metal 3 and everything else as obstruction. The LEF says that it is generated, and `make views` copies it to `designs/vref/views/vref.lef` for committing (Views).

| Cell | Call | Devices |
|---|---|---|
| `bias_nmos` | `aegra::devices`, nfet 2/8 in 4 rows, centroid | `m1`, `m2`, `m6`, `ms1`, `mc1`, `mc2`, `mi` |
| `bias_pmos` | `aegra::devices`, pfet 4/16 in 4 rows, centroid | `m3`, `m4`, `m5` |
| `bias_res` | `aegra::resarray -dev res_high_po_0p69 -l 55 -units {rb 6 rc 16} -interdigitate` | `rb`, `rc` |
| `core_n` | `aegra::devices`, nfet 4/2 in 2 rows | `mn` |
| `core_p` | `aegra::devices`, pfet 10/2, its bulk pin on `x` | `mp` |
| `divider` | `aegra::resarray -dev res_xhigh_po_0p69 -l 30 -units {R1 61 R2 40} -interdigitate`, from the sizing result | `r1`, `r2` |
| `cr1`, `cvref` | `aegra::capacitor`, one unit of 13.5 um and two of 24 um | `cr1`, `cvref` |
| `startup_stack` | `aegra::devices -match none`, pfet 0.42/16 in 2 rows | `ms2` |
| `switch_p`, `switch_n` | `aegra::devices -match none`, 0.42/1 | `ms2_cut`, `pbias_up`; `su_down`, `nbias_down`, `ncas_down`, `vref_down` |
| `startup_kick` | `aegra::devices -match none`, nfet 1/1 | `ms3` |
| `inverter_p`, `inverter_n` | `aegra::devices -match none`, pfet 1/0.5 and nfet 0.5/0.5 | `en_inv_p`, `en_inv_n` |

![Floorplan](vref_floorplan.svg)

The floorplan above is written by `tclsh designs/vref/floorplan.tcl` from `build/vref/vref.mag`: the cells as boxes, the ring's tiles in grey, the top cell's metal-3 trunks in green and metal-4 straps in red. The cells stand in two columns. The left one is flipped, so that its pins face right, and holds `startup_stack`, `bias_nmos`, `bias_pmos` and, at the top, the divider with `cvref` and `cr1` over it. The right one holds the enable and start-up switches, `bias_res`, `core_n` and `core_p`, the core beside the divider. Between the columns run two bundles of metal-3 trunks, one for each column, a trunk for each net, and every pin comes out on metal 2 to its trunk through a via2. A net in both bundles is joined by a metal-4 strap where its two trunks overlap. The capacitors reach the trunks on metal 4, the top plate along its strap and the bottom plate, `vss` for `cvref`, through a via3 in the corner of its metal 3. The ptap ring is drawn with `aegra::guardring`'s plan and pieces, since the command would label it `b` and rewrite `build/vref/vref.spice`, the schematic's netlist; it is labelled `vss` and tied to the `vss` trunk. The ports `vdd`, `vss`, `en`, `vref` and `ibias` and the labels `x`, `g`, `pbias`, `nbias`, `ncas`, `su` and `en_b` sit on the tops of their trunks, in the right bundle, except `ibias`, which only `bias_nmos` reaches and which has its trunk and label in the left bundle. `ibias` is a LEF pin of class `inout` and use `analog`.

The block is about 219.4 by 130.8 um, 28,694 um2 (`vref.area_um2` in `signoff run signoff/vref.toml` at commit 7ce6901), against the 20,000 um2 of the `area_stretch` row. `mi` made it 10 um wider (27,377 um2 before): its two units lengthen each row of `bias_nmos` by one unit (46 units in rows of 12 with dummies, where 44 filled rows of 11), `bias_nmos` is the widest cell of the left column, and `ibias` adds a trunk to the left bundle. The cells cover about 19,500 um2, the capacitors lying over the divider, and the divider, `bias_nmos` and `bias_pmos` take 14,800 um2 of it (18,900 and 14,200 um2 before `ibias`); the rest is the trunks between the columns and the ring.

The arrays keep their dummy units, transistors and segments shorted to the bulk, which `signoff`'s LVS drops. `signoff run signoff/vref.toml` passes `drc` (Magic's full rules and the KLayout deck), `lvs` (231 devices and 5 ports), `pex` and `lef`. `make checks` runs the centroid check on every cell of the block that declares matched groups (`bias_nmos`, `bias_pmos`, `bias_res`, `divider`), the well-tie check on every cell and the ring-closure check on the block's ptap ring, and all pass; `.ci/run` runs it.

### Wiring capacitance

From `tclsh designs/prims/wiring.tcl build/extracted/vref.spice -nets x g vref pbias ibias` on the extracted netlist of commit 7ce6901, every capacitor on a net or one of its pieces:

| Net | Wiring (fF) | Against |
|---|---|---|
| `x` | 277.1 | `cr1` 0.37 pF, `mp`'s well and 28 drains |
| `g` | 99.1 | `mn`'s gate, about 0.56 pF |
| `vref` | 215.2 | `cvref`, 2.3 pF |
| `pbias` | 194.6 | 16 gates of 4/16 |
| `ibias` | 43.5 | `mi`'s two drains, inside the cell; the converter's diode outside it |

The whole netlist holds 2,505.1 fF by the same script (`wiring_total_ff`), and `signoff`'s own sum, `vref.wiring_fF`, is 2,505.1 fF (2,449.6 fF before `ibias`).

## Results after extraction

Every figure below is from `signoff run signoff/vref.toml` at commit 7ce6901, with `ibias` in place, on the netlist that `signoff` extracts with resistance and capacitance. The benches tie `ibias` to `vdd`, so every supply figure counts `mi`'s current (Bias output). The schematic column is `signoff sim signoff/vref.toml BENCH --schematic` at the same commit.

| Row | Limit | Schematic | Extracted | At, extracted | Before `ibias` (308290a) |
|---|---|---|---|---|---|
| `idd` | at most 10 uA | 8.02 uA | 8.00 uA | ss, 125 C | 7.09 uA |
| `tc` | at most 150 ppm/C | 52.2 ppm/C | 53.0 ppm/C | ff | 53.0 ppm/C |
| `psrr_100hz` | at least 40 dB | 43.4 dB | 43.4 dB | fs, -40 C | 43.4 dB |
| `startup` | at most 20 us | 9.6 us | 9.4 us | sf, -40 C | 9.3 us |
| `idd_off` | at most 100 nA | 1.13 nA | 4.31 nA | ss | 4.39 nA |
| `spread` | sigma/mean at most 1% | 0.68% | 0.65% | sf, 40 samples | 0.80% |
| `duty_settle` | at most 20 us | 9.6 us | 9.4 us | sf, -40 C | 9.4 us |

The project's row `supply_return` (Start-up, After a supply return) came later and is not in this run: at commit b5c8c68 it reads at most 7.84 us after extraction, at sf, 125 C after a dip to 0 V, against 11.38 us. It was not run on the schematic.

| Corner | VREF -40 / 27 / 125 C (V) | Supply -40 / 27 / 125 C (uA) | Box TC (ppm/C) | Spread, sigma/mean (%) |
|---|---|---|---|---|
| tt | 0.4041 / 0.4046 / 0.4026 | 5.48 / 6.46 / 7.82 | 36.9 | 0.49 |
| ss | 0.4345 / 0.4356 / 0.4350 | 5.61 / 6.61 / 8.00 | 33.7 | 0.46 |
| ff | 0.3737 / 0.3738 / 0.3706 | 5.37 / 6.32 / 7.65 | 53.0 | 0.51 |
| sf | 0.2944 / 0.2948 / 0.2929 | 5.48 / 6.45 / 7.81 | 47.3 | 0.65 |
| fs | 0.5137 / 0.5144 / 0.5127 | 5.49 / 6.47 / 7.84 | 25.0 | 0.39 |

| Corner | PSRR 100 Hz -40 / 27 / 125 C (dB) | PSRR 10 MHz -40 / 27 / 125 C (dB) | Start-up -40 / 27 / 125 C (us) | Duty, worst window -40 / 27 / 125 C (us) | Duty average (uA) | Disabled (nA) |
|---|---|---|---|---|---|---|
| tt | 52.1 / 58.6 / 63.3 | 32.6 / 34.1 / 34.6 | 8.2 / 4.9 / 5.7 | 8.3 / 4.9 / 5.7 | 0.836 | 4.24 |
| ss | 46.8 / 55.2 / 61.3 | 31.2 / 33.6 / 34.4 | 7.8 / 5.1 / 5.9 | 7.8 / 5.1 / 5.8 | 0.838 | 4.31 |
| ff | 56.2 / 61.3 / 64.9 | 33.5 / 34.4 / 34.7 | 8.5 / 4.7 / 5.5 | 8.6 / 7.3 / 5.6 | 0.835 | 4.12 |
| sf | 58.0 / 62.4 / 65.4 | 33.6 / 34.3 / 34.5 | 9.4 / 7.9 / 6.0 | 9.4 / 7.9 / 6.0 | 0.836 | 4.28 |
| fs | 43.4 / 53.3 / 60.4 | 30.3 / 33.5 / 34.5 | 4.4 / 4.8 / 5.5 | 4.3 / 4.8 / 5.4 | 0.831 | 4.09 |

With the passives at their extremes: `ss_rhigh` gives 70.8 ppm/C, at most 6.88 uA and at most 11.4 us of start-up; `ff_rlow` 70.0 ppm/C, at most 9.23 uA and at most 5.4 us. The stretch rows `tc_stretch` (53.0 ppm/C at ff against 50), `psrr_100hz_stretch` (43.4 dB at fs, -40 C against 50) and `area_stretch` (28,694 um2) are missed and stand on the pending list.

What the extraction moved against the schematic, and why (first seen at commit 308290a, and the same with `ibias`):

- VREF, the supply current and the TC moved by less than 1 mV, 0.02 uA and 0.8 ppm/C: the wiring carries no DC current that matters.
- Start-up at 27 and 125 C became faster, 4.7 to 6.0 us against 7.1 to 9.1 us. We read this as the wiring on `g` bringing the divider's capacitive ratio nearer its resistive one; the runs do not separate it from the other wiring. At -40 C it moved by at most 1.2 us, except at fs, where it halved.
- The rejection at 10 MHz fell by 3 to 11 dB, to 30.4 dB at fs, -40 C, most likely through the wiring's coupling from `vdd` to `vref` and the nets that drive it. The 25 dB stretch row still holds.
- The disabled current rose from about 1 nA to about 4.2 nA. The extraction gives each unit's drawn junction areas in place of the schematic's estimate, and we attribute the rise to their leakage. The row allows 100 nA.
- The spread read 0.80% at sf at commit 308290a and reads 0.65% now, against 0.68% on the schematic. `signoff` renumbers the extracted devices, so the 40 fixed-seed samples most likely draw different values for each unit, and with 40 samples the estimate of a sigma is itself uncertain by about 11%.

What `ibias` moved on the extracted netlist, against the run at commit 308290a:

- The supply rose by `mi`'s current at every point, 0.63 to 0.91 uA (Bias output): the worst `idd` went from 7.09 to 8.00 uA at ss, 125 C, which leaves 2.0 uA of the 10 uA row. The stretch row `idd_passives` went from 8.17 to 9.23 uA at `ff_rlow`, 125 C, 0.77 uA under its bound. The duty average rose from about 0.75 to about 0.84 uA, a tenth of `mi`'s current, and the binned set's supply from 6.61 to 7.45 uA.
- VREF, the TC and the rejection at 100 Hz moved by at most 0.02 mV, 0.05 ppm/C and 0.01 dB: `mi` hangs only on `nbias`, whose 40 units of 2/8 gate it joins with 2 more, and its drain is held at `vdd`.
- The worst start-up went from 9.25 to 9.36 us and the worst duty window from 9.36 to 9.40 us, both at sf, -40 C, and the binned start-up from 9.90 to 10.02 us (sf, 125 C). Some points away from the worst moved more, sf at 27 C from 5.2 to 7.9 us and the ff duty window at 27 C from 4.8 to 7.3 us. The settle time is the last exit from a 1% band, so a small change of the waveform near the band's edge moves it by microseconds; `mi` adds gate to `nbias` and the re-tiled `bias_nmos` changes the wiring of every bias net, and the runs do not separate the two.
- The disabled current fell from 4.39 to 4.31 nA at ss. `mi`'s own leakage is a few picoamperes; we attribute the rest to the re-tiled `bias_nmos`, whose units and dummies all moved.
- The spread went from 0.80% to 0.65% at sf. Nothing that sets VREF changed, so we read this as the 40 fixed-seed samples drawing other values once the extracted devices are numbered again; two 40-sample estimates of one sigma differ by about 16% (one sigma) on their own.
- The block grew from 27,377 to 28,694 um2 (Layout).

## Views

`designs/vref/vref.sym` is the reference's xschem symbol, with `vdd` on top, `vss` below, `en` on the left and `vref` and `ibias` on the right. Its pins carry the directions of the port table (`inout`, `inout`, `in`, `out`, `inout`) and stand in the file in the order of the subcircuit, `vdd vss en vref ibias`. `ibias` is `inout` in every view (schematic pin, symbol, LEF and Verilog): the converter's PMOS diode sets its voltage and the reference sets its current, so it is neither a driven output nor an input.

xschem takes the ports of the `.subckt` line from the symbol beside `vref.sch`, not from the schematic's pins. With the pins of `vref.sym` reversed, `build/vref/vref.spice` reads `.subckt vref vref en vss vdd`, while its `*.PININFO` line keeps the schematic's order. The symbol's pins are taken in the order of the file, or by `sim_pinnumber` where every pin has one (`pinnumber` plays no part). The netlist rule therefore rejects any `.subckt` line other than `vdd vss en vref ibias`, and the netlist is rebuilt when the symbol changes.

`designs/vref/benches/op_tb.sch` is the `op` bench's circuit drawn around the symbol, using the library's `vsource.sym`, `gnd.sym` and `lab_pin.sym`:

| Instance | Symbol | Connections | Value |
|---|---|---|---|
| `vdd` | `vsource.sym` | `vdd` to `GND` | `{vdd}` |
| `ven` | `vsource.sym` | `en` to `GND` | `dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)` |
| `xdut` | `vref.sym` | `vdd`, `GND`, `en`, `vref`, `ibias` | |
| `vibias` | `vsource.sym` | `vdd` to `ibias` | 0 |

Ground is xschem's `GND`, which ngspice reads as node 0. The kit's rc file does not search `designs/vref`, so the testbench is netlisted with `designs/vref/xschemrc`, which loads the kit's file and then adds `designs/vref` to the library path. `make` writes the netlist to `build/vref/op_tb.spice` with the same checks of the log as for `vref.spice`. xschem descends into `vref.sch`, so the netlist holds the `vref` subcircuit as well. The rule drops the `sch_path` and `sym_path` comments, which hold absolute paths, so that every clone writes the same file.

`make views` copies `build/vref/vref.lef` and `build/vref/op_tb.spice` to `designs/vref/views/`. Both are `[[rebuilt]]` views in `signoff/vref.toml`, so a committed copy that differs from a fresh build fails the run. Run `make views` and commit the result after any change to the layout, the schematic, the symbol or the testbench.

`tests/vref_views.test` compares the symbol's pins and directions with the `.subckt` and `*.PININFO` lines of `build/vref/vref.spice`. It then runs the `op` bench on that netlist at tt, 27 C and 1.8 V in the continuous models, once as it stands and once with its `vdd`, `ven`, `vibias` and `xdut` lines replaced by those of the testbench netlist. Both must print the same `vref` and `idd_ua` to the last digit (0.404663 V and 6.47561 uA; before `ibias` the supply read 5.72651 uA, and the difference is the 0.749103 uA that `ibias_ua` prints). A testbench with `en` and `vss` swapped at the instance reads 1.8 V and 5.5 fA and fails, as does one netlisted without the symbol, which has no `xdut` line.

`designs/vref/views/vref.v` is the behavioural model for digital simulation, with the ports of the LEF and the subcircuit. `vref` is x while `en` is low, x or z, and for `STARTUP_NS` after it rises, then 1; it returns to x at once when `en` falls or a supply leaves its level. Every rise starts the whole wait again, so a short pulse never gives 1. After any return of the supplies past time 0, `vref` stays x, with `en` high or not, until `en` has been low for `OFF_NS` (100 ns) with the supplies up; the next rise of `en` then waits `STARTUP_NS`. The extracted reference with `en` held high through a dip comes back later than `STARTUP_NS`, by an amount that depends on the dip (Start-up, After a supply return), so the model gives no time for it. A system that rides through a supply dip must drop `en` for at least 100 ns after it; the reference then settles within `STARTUP_NS` of the rise (row `supply_return`). `ibias` is an `inout` that the model never drives, since it carries a current and no logic value. `STARTUP_NS` is 11,380 ns, the greatest enable-to-settled time of the committed tables (commit 7ce6901, with `ibias`): `startup_passives` at ss with high resistors and capacitors, -40 C, 11.3797 us (11.32 us before `ibias`). The binding rows give less (`startup` 9.36 us in the continuous models and 10.02 us in the binned ones, `duty_settle` 9.40 us, `supply_return` 7.84 us). `designs/vref/benches/vref_tb.v` checks in Icarus Verilog the timing 1 ns either side of each wait, the disabled state, short pulses, the supplies, and after a return with `en` high a low 1 ns short of `OFF_NS`, two lows each short of it, a low 1 ns past it and a return with `en` low; at every check it also holds `ibias` at z. `tests/vref_verilog.test` runs it, runs eight broken models that it must reject (among them one that starts `STARTUP_NS` again when the supplies return, and one that clears at once when `en` falls), holds `STARTUP_NS` between the tables' worst and 10% above it, and holds the `dip` bench's low of `en` equal to `OFF_NS`.

`make datasheet` writes `doc/vref_datasheet.md` and its plot `doc/vref_temperature.svg` with `designs/vref/datasheet.tcl`. It reads the sign-off run's `spec/values.csv` and `make models`' `values.csv` from committed copies in `designs/vref/measured`, with `run.txt` naming the commands and the commit. A figure of the datasheet therefore never comes from a file outside the repository. `make tables` copies both tables after a sign-off run and a `make models` run on the extracted netlist, and `.ci/run` runs `make tables-check` after its own runs, which fails when a figure is missing on either side or differs by more than 1%. A settling time in us may differ by 1% and one 0.1 us sample of its bench more, because each run reads the crossing at the first of its own samples after it and Magic's extraction of the same layout is not the same netlist twice. The start-up at fs, -40 C has read 4.356 and 4.456 us on fresh clones of one commit, and in the binned set 9.34043 and 9.24042 us on fresh clones of b5c8c68 and 8ece296, which differ in neither the layout nor the benches. The plot draws the row `vref_curve` of `signoff/vref.toml`, VREF at the twelve temperatures of the `tc` bench at the five corners, less each corner's value at 27 C. `make` builds the datasheet into `build/vref/datasheet`, and both files are `[[rebuilt]]` views. `tests/vref_datasheet.test` covers the generator: worst picks in both orders, figures on and just past a limit, garbled and missing tables, the plot's scale and the freshness comparison. The spread in mV is compared at sf with sigma/mean times VREF at 27 C, 0.7993% of 0.2948 V.

## Not done here

- The `op` bench's three replica units are kit devices that no layout holds; `signoff` notes them.
- The area stretch row: 28,694 um2 against 20,000 um2.
