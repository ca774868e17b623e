# Run times

CI must end within 60 minutes on 2 cores and stays under 50 minutes there. Each run below is one ngspice thread.

## CI on 2 cores

Both runs are `CI=true HOME=$(mktemp -d) /usr/bin/time -f %e taskset -c 0,1 bash .ci/run` on a fresh clone, while other work ran on the machine's other six cores. The step times are what `make models` and `signoff` print for themselves.

| Clone | Whole `.ci/run` | `make models` | `prims` spec group | `vref` spec group |
|---|---|---|---|---|
| Before: main at 86f990c, one binned run a bench and temperature, `duty` at a fixed 0.1 us step | 859 s (14 min 19 s) | 320 s | 133 s | 312 s |
| After: dc81329, one binned run a corner, the short `duty` | 545 s (9 min 5 s) | 67 s | 135 s | 198 s |

The before clone failed only its lock check, since its copy of the locked limits predates the present lock; the after clone was green. On a machine whose other cores were busier, the same before commit had taken 41 min 53 s.

With the reference's `ibias`, its datasheet row `vref_curve` and the comparator's `cmp_op`, `offset` and `decide` benches, the same command on a fresh clone of c95e458 took 3,594 s (59 min 54 s), while two other `.ci/run` clones ran on the other six cores one after the other. That is over the 50 minutes of design review case 21 and within a minute of the 60 that CI may take. The pending list takes no new row of this kind from the project, so the miss is named in the design review (case 21) until one is locked for it. A second fresh clone, of 11f6634, was green in 3,315 s (55 min 15 s) on the same two cores, with one other clone beside it for its first 17 minutes. Its `vref` spec group took 1,544 s, its faults 230 s and the `adc` spec group 443 s.

| Step at c95e458, 2 cores | Time |
|---|---|
| `make test` | 168 s |
| `make models`, extracted netlist, 2 workers | 328 s |
| `prims` spec group and faults | 144 s and 252 s |
| `vref` spec group and faults | 1,757 s and 298 s |
| `adc` spec group | 536 s |

The `vref` spec group took 1,303 s in the 2-core run of 7b9cae6, before `ibias` and `vref_curve`. Its 60 new operating points take about 70 CPU seconds, so most of the rise is the load on the machine's other cores. The `adc` group is new. Its 40 `offset` samples each run the reference once for tap 1 and then a transient of up to 44 decisions at `reltol=1e-5`.

## KLU, the primitives' fault checks and the order of CI

Three changes took the 2-core CI from 55 to 60 minutes down to 33 min 29 s, in the run at the end of this section.

- The reference's `duty` and `startup` transients and its `tc` and `psrr` benches select ngspice's KLU solver (`option klu` in the control block). The operating points of `duty` and `startup` stay on Sparse. From f591d1b `tc` and `startup` were on Sparse again (see After the solver change), and from the commit after 8ece296 the `startup` transient is on KLU again (CI with the supply-dip row).
- The primitives' faults `pair_centroid` and `open_ring` run `make checks-prims`, which checks `build/prims` alone. Under `make checks` their patched package was newer than the reference's and the comparator's layouts, so each fault and its clean run rebuilt and checked both blocks.
- `.ci/run` runs `make test` in the background beside `make checks` and `make models`, since the suite and the layout checks each keep one core busy, and `make models` leaves one idle while its fifth corner runs.

### Solver

Each figure is user plus system time, every deck run again pinned to one of cores 4 to 7, as it stands and with its `option klu` lines taken out. The decks and the extracted netlist are those of one `signoff run signoff/vref.toml --only spec` at 6b02873, so both solvers read the same netlist.

| Bench | Runs | CPU s on Sparse | CPU s on KLU | CPU s a run, Sparse and KLU |
|---|---|---|---|---|
| `duty` | 20 | 2,134 | 721 | 106.7 and 36.0 |
| `startup` | 21 | 456 | 204 | 21.7 and 9.7 |
| `tc` | 7 | 128 | 39 | 18.3 and 5.6 |
| `psrr` | 15 | 127 | 51 | 8.5 and 3.4 |
| Total | 63 | 2,845 | 1,014 | |

Of the 341 figures that these 68 runs print (with the five of `off`, below), every figure of `duty`, `startup`, `tc` and `psrr` agrees within 0.001%. Each row's value is the same to the printed digit, for example `duty_settle` 4.93105 us at tt, 27 C and 9.40261 us at sf, -40 C (the worst), `startup` 9.36318 us at sf, -40 C and `startup_passives` 11.3797 us at ss_rhigh, -40 C, `tc` 52.963 ppm/C at ff, and `psrr_100hz` 43.3657 dB at fs, -40 C. A KLU run repeats its figures exactly.

`make models` runs the same control lines in the binned set, where `tc` selects KLU for the sections after it. Under `taskset -c 4-7` with `JOBS=4`, the check took 526 CPU s at 054ead9 and 295 CPU s at 6b02873, and `build/models/values.csv` is the same byte for byte. A corner's deck alone took 98.6 CPU s before and 54.8 after at tt, 99.7 and 55.7 at ss.

Three places stay on Sparse:

- `off`, where KLU takes its runs from 44.3 to 16.6 CPU s but moves `pulse_1_na` (about 55 pA, under ngspice's 1 pA abstol) by up to 0.23%.
- `op`, where KLU saves up to 0.35 s a run but takes the operating point at fs, -40 C from 2.3 to 9.5 s through gmin stepping.
- The comparator's `offset` and `decide`. Under KLU the op fails its gmin stepping, `offset` stops on a time step too small in its first sample, and `decide` had not finished after 10 minutes.

### Checks and faults

`make checks` took 121 CPU s on one core at ad14793 and `make checks-prims` 3.3 s, and the lines that `make checks` prints are the same as before. `signoff run signoff/prims.toml --only faults` took 272 s (393 CPU s) under `taskset -c 4,5` with the fault commands of 054ead9, and 9.9 s (10.1 CPU s) under `taskset -c 6,7` at ad14793. Both faults are still caught by the primitives' own lines, `centroid pair_n: fail, centroid of da ...` and `ring cmp_in: fail, the ptap ring is open ...`.

The reference's faults are caught with the same texts before and after. In one `signoff run signoff/vref.toml --only faults` on 2 cores, `startup_removed` took 224 s with the decks of 054ead9 and 122 s at 6b02873, and `r2_missized` 55 s and 25 s.

`make test` (705 cases) took 206 CPU s on one core at b8ca2be.

### CI at b8ca2be

`CI=true HOME=$(mktemp -d) /usr/bin/time -f %e taskset -c 6,7 bash .ci/run` on a fresh clone of b8ca2be was green in 2,008 s (33 min 29 s), while other work ran on cores 0 to 5. The clone stood in a folder without the locked limits beside it, so `lock` was not applicable in its three sign-off runs. The step times are what `make models` and `signoff` print, and the first row runs from the start of the script to the end of `make models`.

| Step, 2 cores | c95e458 | b8ca2be |
|---|---|---|
| `make test`, `make`, `make checks`, `signoff extract` and `make models` | one after the other, `make test` 168 s and `make models` 328 s | 391 s in all, `make test` beside the rest and `make models` 260 s |
| `prims` spec group and faults | 144 s and 252 s | 133 s and 6 s |
| `vref` spec group and faults | 1,757 s and 298 s | 840 s and 164 s |
| `adc` spec group | 536 s | 472 s |
| Whole `.ci/run` | 3,594 s (59 min 54 s) | 2,008 s (33 min 29 s) |

The `adc` group is unchanged, and its spread between runs is the load on the other cores.

### After the solver change

`make models` runs the `op`, `tc` and `startup` lines of one corner in one ngspice process, so an `option klu` in one section stays set for the sections after it. A fresh clone of 89dae1b, with KLU in `tc` and `startup`, failed `make tables-check` on `tc` at ss in the binned set: 105.651 ppm/C against the committed 107.164. A second fresh clone of the same commit, on 2 cores, read 107.164 and was green in 2,056 s (34 min 16 s). The two runs differ at the operating point at -40 C, which the first reached directly and the second through gmin stepping. Run alone, the same deck on both clones' netlists gives 107.164 with either solver and 108.621 at `reltol=1e-5` (exploratory runs, not kept). The figure is therefore limited by ngspice's default tolerance, not by the solver. The default `reltol` of 1e-3 lets a difference of thirteen operating points move by about 1%. From 1389ae5 `tc` runs its operating points at `reltol=1e-5` and sets the default back at its end. In the binned set this moves `tc` at ff from 33.25 to 29.69 ppm/C and at ss from 107.16 to 108.62. `tc` and `startup` went back to Sparse at f591d1b, because the KLU lines carried over into the sections after them, and the commit message there blames KLU for the shift at ss, which this section corrects.

Magic's wire-resistance extraction does not give the same netlist twice. The extracted reference of the two clones of 89dae1b differs in node names and in the values of some wire resistors, and in three extractions of the same layout during the solver study `startup` at fs, -40 C read 4.456 us on one and 4.356 us on another, 2.2% apart (exploratory runs, not kept). That is beyond the 1% within which `make tables-check` compares a run with the committed tables, so that check can fail on a fresh clone without any change to the design. It is open, and named in the closing note of this landing.

### CI with the ladder and the encoder

A fresh clone of 13eab04, with the ladder's and the encoder's rows and with `tc` and `startup` back on Sparse and `tc` at `reltol=1e-5`, was green in 3,024 s (50 min 24 s) under `CI=true HOME=$(mktemp -d) /usr/bin/time -f %e taskset -c 6,7 bash .ci/run`. Another fresh clone of the same commit ran under `taskset -c 3-5` for its first 36 minutes and was green in 2,176 s. The 2-core time is 24 s over the 50 minutes of design review case 21.

| Step, 2 cores | b8ca2be | 13eab04 |
|---|---|---|
| `prims` spec group and faults | 133 s and 6 s | 135 s and 8 s |
| `vref` spec group and faults | 840 s and 164 s | 1,166 s and 365 s |
| `adc` spec group | 472 s | 718 s |
| Whole `.ci/run` | 2,008 s (33 min 29 s) | 3,024 s (50 min 24 s) |

The `vref` groups grew with `startup` back on Sparse (about 12 s a run more, 36 runs with the `startup_removed` fault) and with `tc` at the tighter tolerance. The `adc` group grew by the ladder's 15 transients behind the reference (about 18 s of CPU each), the `ratio`, `runt` and `codes` runs and the load of the other clone. KLU in `startup` alone would not reach the `op` and `tc` sections of `make models`, which run before it in each corner's process, and would take back about four minutes of the 2-core time. It was not tried in this landing.

### CI with the supply-dip row

The reference's row `supply_return` adds 30 runs of `dip` (five corners, three temperatures, two dip levels), each a 29 us KLU transient behind the extracted reference with a kit buffer on `en`; on an idle core one takes about 8 s of ngspice. A fresh clone of 8ece296 under `CI=true HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run`, beside a second clone on cores 3 and 4, ran for 3,169 s (52 min 49 s) and failed only `make tables-check` (the binned start-up at fs, -40 C read 9.24042 us against the committed 9.34043, one sample and 10 ps apart; the check now allows 1% and one sample).

| Step, 2 cores | 13eab04 | 8ece296 |
|---|---|---|
| `prims` spec group and faults | 135 s and 8 s | 162 s and 10 s |
| `vref` spec group and faults | 1,166 s and 365 s | 1,331 s and 286 s |
| `adc` spec group | 718 s | 660 s |
| `make models` | not noted | 560 s |
| Whole `.ci/run` | 3,024 s (50 min 24 s) | 3,169 s (52 min 49 s) |

The `vref` spec group grew by 165 s with the dip runs. To take the time back, `startup` selects KLU for its transient again. In `make models` the option then stays set only for the resistor check that follows the start-up sections in the tt corner's process; the `op` and `tc` sections run before it. `signoff sim signoff/vref.toml startup` with KLU, on the working copy's own extraction, gives the committed figures within 0.004 us at every corner and temperature (exploratory, not kept). The closing note of this landing gives the 2-core time of the commit that carries it.

## Runs and CPU time

Each figure is user plus system time from `/usr/bin/time`, for one run's deck run again, pinned to a core of its own, from the folder that the run left (`build/signoff/NAME/spec/BENCH/CORNER`, `build/models/...`), at tt and 27 C on the schematic netlist.

| Bench | Runs before | CPU s a run before | Runs after | CPU s a run after |
|---|---|---|---|---|
| `vref` `op` | 221 | 0.44 | 221 | 0.51 |
| `vref` `tc` | 7 | 1.05 | 7 | 0.90 |
| `vref` `psrr` | 15 | 0.58 | 15 | 0.56 |
| `vref` `startup`, and 15 more under the `startup_removed` fault | 21 | 1.90 | 21 | 2.00 |
| `vref` `off` | 5 | 4.30 | 5 | 4.84 |
| `vref` `duty` | 20 | 21.4 | 20 | 9.7 |
| `prims` `mirror` | 3 | 0.35 | 3 | 0.33 |
| `prims` `pair` | 40 | 5.85 | 40 | 6.38 |
| `prims` `resarray` | 3 | 0.24 | 3 | 0.35 |
| `prims` `mim` | 0 | | 3 | 0.16 |
| `make models` | 36 | 12.5 (`op`), 13.3 (`tc`), 17.0 (`startup`), 13.8 (resistors) | 5 | 21.8 (tt, with the resistors), 22.0 (ss) |

The kit's binned set takes about 12 s of CPU to load, so `make models` fell from about 490 CPU seconds to about 110. The continuous set that `signoff` loads takes under half a second. `duty` now steps finely only in its three windows (about 1,870 points against 6,300 to 7,200), and its 20 runs fell from about 430 to 190 CPU seconds. The `mim` bench runs since the primitives' limits gained the `mim_cap` stretch row. Differences of a few tenths between before and after in the unchanged benches are the spread between runs.

## After extraction

With the reference laid out, `signoff` runs every bench on the extracted netlist (6,522 resistors and 2,450 fF of wiring), and `.ci/run` extracts the reference and runs `make models` on that netlist. CPU time a run, measured as above on the runs of `signoff run signoff/vref.toml` at commit 308290a, at tt and 27 C:

| Bench | Runs | CPU s a run, schematic at dc81329 | CPU s a run, extracted at 308290a |
|---|---|---|---|
| `op` | 221 | 0.51 | 1.18 |
| `tc` | 7 | 0.90 | 4.46 |
| `psrr` | 15 | 0.56 | 1.44 |
| `startup`, with the 15 of the `startup_removed` fault | 36 | 2.00 | 9.92 |
| `off` | 5 | 4.84 | 22.1 |
| `duty` | 20 | 9.7 | 48.6 |
| `make models`, one run a corner | 5 | 21.8 | about 80 |

`duty` is now half of the reference's CPU time, about 970 of 1,750 s. `make models` took 271 s on 2 workers on the extracted netlist (`make models NETLIST=build/extracted/vref.spice JOBS=2`, under `taskset -c 0,1`).

The whole `.ci/run` on a fresh clone of commit 06d7e65, with the reference laid out and signed off on its extracted netlist, took 1,873 s (31 min 13 s) under `taskset -c 0,1` with an empty HOME, while other work ran on the other six cores. Within it `make models` took 212 s, the `prims` spec group 116 s and its faults 138 s, and the `vref` spec group 1,123 s and its fault 118 s. The `prims` faults run `make checks`, which now builds and checks the reference's layout as well, so they take about a minute each in place of a few seconds. The 50 minutes that CI stays under on 2 cores leave about 19 minutes for the reference's other faults and the converter.

## Comparator

`cmp_op` is one operating point and a two-point dc sweep, run at five corners and three temperatures, 15 runs a sign-off. CPU time a run, measured as above at tt and 27 C: 3.9 s on the schematic netlist at commit 62ab3a3 and 1.2 s on the extracted netlist at commit f3e1746. The operating point falls back on gmin stepping at 14 of the 15 points on the schematic and at 10 on the extracted netlist, though not at tt, 27 C on the latter, which accounts for most of that difference. The `adc` spec group took 42 s under `taskset -c 0-2` in `signoff run signoff/adc.toml` at f3e1746. The comparator's part of `make checks` (its cells and the five `aegra::check` runs) adds about 8 s: the whole target took 90.6 s under `taskset -c 0-2` at f3e1746, and 82.6 s with the checks script of 2ee6d4e on the same build.

### Offset and decision

The comparator's `offset` and `decide` benches run through `designs/adc/benches/tap.tcl`: one short run of the reference for tap 1, then the comparator alone. CPU time a run, measured as above on the runs of `signoff sim signoff/adc.toml offset --corner tt --schematic --samples 40` and `signoff sim signoff/adc.toml decide --schematic` at commit 6d11da9, at tt and 27 C on the schematic netlist:

| Bench | Runs in `signoff run` | CPU s a run |
|---|---|---|
| `offset`, 22 to 44 clocked decisions at `reltol=1e-5` | 40 | 3.8 |
| `decide`, two transients of 3.6 us at `reltol=1e-5` | 15 | 1.2 |

Both rows together ask for about 170 CPU seconds on the schematic. With the reference in the same transient, one `offset` sample took 19 s at the default tolerance and 52 s at `reltol=1e-5` (exploratory runs, not kept), so the two-run form saves about half an hour of CPU in every CI run. The 300-sample run of the converter's notes took 6 min 28 s on 3 cores. The times after extraction are not measured yet.

## Ladder

The `ladder` bench runs the reference's extracted netlist from its zero-current state with two copies of the extracted ladder, 24 us after the enable edge at a 0.1 us step. Pinned to one core, `signoff sim signoff/adc.toml ladder --corner tt` at commit 7b1bbfd took 54.7 s of CPU for its three temperatures, 18 s a run, so the `ladder_settle` row's 15 runs ask for about 270 CPU seconds. The `ratio` bench is one operating point of the ladder alone, under half a second a run, and the `ladder_short` fault takes 5 to 10 s. The whole `adc` spec group took 376 s under `taskset -c 0-3` in `signoff run signoff/adc.toml` on the tree of commit 7b1bbfd, with other work on the machine.

## Encoder

The encoder is extracted with capacitance alone. Pinned to one core, `signoff sim signoff/adc.toml runt --corner tt` took 9.2 s of CPU and `signoff sim signoff/adc.toml codes --corner tt` 10.2 s, at commit 2bc6887's tree. With wire resistance the `runt` run took 285 s. The encoder's two rows add six runs, about a minute of CPU. The whole `adc` spec group took 695 s under `taskset -c 4-7` in `signoff run signoff/adc.toml` at commit 2bc6887, with two other runs on the machine.

## Earlier measurements

Times were measured on the development machine (8 cores) with `/usr/bin/time -f %e` around each command, from a clean `build/`, before the change above. Their rows for `make models` and for the whole CI are replaced by the tables above.

| Step | Command | ngspice runs | Seconds |
|---|---|---|---|
| Build the primitives and the reference netlist | `make` | 0 | 0.77 |
| Test suite (487 cases) | `make test` | about 20 | 80.1 |
| Layout checks of the primitives | `make checks` | 0 | 2.54 |
| Primitives sign-off | `signoff run signoff/prims.toml` | 46 (`mirror` and `resarray` at tt, ss, ff; `pair` for 40 mismatch samples at tt) | 46.4 |
| Reference coefficients | `tclsh designs/vref/sizing/coefficients.tcl` | 10 | 38 |
| Bias law, both model sets | `tclsh designs/vref/sizing/bias.tcl` | 11 | 120 |
| Reference solve | `tclsh designs/vref/sizing/solve.tcl` | 16 | 150 |
| Solve confirmed on the bias | `tclsh designs/vref/sizing/confirm.tcl` | 5 | 28 |
| Both model sets and the attempts at sf and fs | `tclsh designs/vref/sizing/sets.tcl` | 70 | 665 |
| Spread on the bias, 40 samples at sf | `tclsh designs/vref/sizing/confirm.tcl mismatch sf 40` | 40 | 202 |
| Loop gain and start-up ratio | `make studies` | 30 | 197 |
| Reference sign-off, schematic | `signoff run signoff/vref.toml` | 304 | 106 |
| Reference sign-off on 2 cores | `taskset -c 0,1 signoff run signoff/vref.toml` | 304 | 311 |
| Reference sign-off on 2 cores, this sizing, within CI | as above | 304 | 398 |
| Converter sign-off | `signoff run signoff/adc.toml` | 0 (not built) | 0.58 |

The reference's 304 runs are `op` 221 (15 corner points, 6 at the passive extremes and 200 mismatch samples), `tc` 7, `psrr` 15, `startup` 21, `off` 5, `duty` 20 and the `startup_removed` fault 15. On 2 cores its spec group took 295 s and the fault 15 s, as `report.json` gives them; the 200 `op` samples are short, and `duty`, at 631 us of transient, is the longest single deck. `make studies` and the sizing steps are not part of CI.

Of the test suite, about 14 s are the three `aegra::check` cases, each a `signoff` run of DRC and LVS. The ngspice cases are short: the coefficient deck, the loop-gain and start-up ratio checks, and the synthetic bench decks, with one run of the reference without its `su` pull-down. Of the primitives run, the spec group took 37 s, nearly all of it the 40 `pair` samples, and the two planted faults 7 s. The 300-sample `pair` run of `doc/pair_offset.md` took 221 s.

## Generation

Times from `::tcl::clock::milliseconds` around each call in one Magic session, leaves included.

| Cell | Call | Milliseconds |
|---|---|---|
| `bias_n` | `aegra::mirror -dev nfet_01v8 -w 4 -l 2 -ratio {1 4} -dummies 1` | 7 |
| `bias_p` | `aegra::mirror -dev pfet_01v8 -w 2 -l 4 -ratio {1 2 2} -dummies 1` | 6 |
| `cmp_in` | `aegra::pair -dev pfet_01v8 -w 8 -l 1 -pattern ABBA -rows 2` | 9 |
| `pair_n` | `aegra::pair -dev nfet_01v8 -w 4 -l 1 -pattern ABBA -rows 1` | 6 |
| `cmp_in` | `aegra::centroid cmp_in` | 9 |
| `pair_n` | `aegra::centroid pair_n` | 5 |
| `rdiv` | `aegra::resarray -dev res_xhigh_po_0p69 -units {R1 7 R2 4} -interdigitate -dummies 2` | 9 |
| `resarray_1` | `aegra::resarray -dev res_xhigh_po_0p69 -units {R1 2 R2 3} -interdigitate -dummies 2` | 5 |
| `cmp_in` | `aegra::guardring -cell cmp_in -kind ptap` | 27 |
| `cmp_in` | `aegra::check cmp_in`, with its `signoff` run | 6213 |
| `divider` | `aegra::resarray -dev res_xhigh_po_0p69 -l 60 -units {R1 59 R2 40} -interdigitate -dummies 2` | 62 |
| `bias_nmos` | `aegra::devices -dev nfet_01v8 -w 2 -l 8 -rows 2`, six groups of 28 units | 30 |
| `startup_stack` | `aegra::devices -dev pfet_01v8 -w 0.42 -l 16 -match none -rows 2 -dummies 0`, eight units | 15 |
| `mim` | `aegra::capacitor -dev cap_mim_m3_1 -w 24 -l 24 -units 2` | 3 |
| `bias_nmos` | `aegra::centroid bias_nmos` | 26 |
| `divider` | `aegra::centroid divider` | 52 |
