# Voltage reference sizing

The reference subtracts a PMOS source-gate voltage from a weighted NMOS gate-source voltage, `VREF = (1 + R1/R2) VGS,N - VSG,P`, with `mn` an `nfet_01v8` at L = 2 um and `mp` a `pfet_01v8` at L = 2 um (Leung and Mok, JSSC 2003). Both voltages fall with temperature, and the weight `1 + R1/R2` sets how much of the NMOS fall is kept, so the weight and the MN/MP aspect ratio are chosen from how each threshold and each mobility moves with temperature. The course design of the same circuit (Analog design problems: voltage reference and line driver (course solutions), Problem 1) read these coefficients off its model cards (`bvth = -kt1/T0`, `bu = -ute`) and edited the cards to get usable values. Here they are measured from the kit's models, unmodified, at the lengths that the design uses.

## Temperature coefficients

### Method

For each device and each of the five corners one ngspice run holds all eight temperatures (-40, -15, 10, 27, 50, 75, 100 and 125 C, set by `option temp` in a `.control` loop), so ten runs in all, about 40 s. The device is W = 8 um at its design length, with source and bulk together at ground, as `mn` and `mp` have them in the core. At each temperature:

- **Sweep.** `|VDS| = 50 mV`, `|VGS|` from 0 to 1.8 V in 5 mV steps.
- **Threshold.** gm by central differences; at the largest gm, `VTH = VGS - ID/gm - VDS/2` (maximum-gm linear extrapolation). The maximum must have a smaller gm on each side, or the run fails as a sweep that stopped short. At the peak `dVTH/dVGS = ID gm' / gm^2 = 0`, so the 5 mV grid moves VTH only to second order. The peak lies at 0.70 to 0.85 V for the nfet and 1.19 to 1.44 V for the pfet, well inside the sweep.
- **Mobility.** Taken as proportional to gm max, so `u(T)/u(T0) = gm_max(T)/gm_max(T0)`. This is the effective mobility at the peak field, with series resistance and field degradation and their own temperature terms in it, not the low-field `u0` of the card.
- **Model threshold.** The same instance, diode-connected at `|VGS| = |VDS|` = 0.6 V (nfet) or 1.1 V (pfet), near where each runs in the core, gives the operating-point `vth` that the model reports (`@m.xm.msky130_fd_pr__nfet_01v8[vth]`, pfet likewise).

The fits are least-squares lines with `T0` = 27 C (300.15 K): `VTH(T) = VTH(T0) - bvth (T - T0)` through VTH against `T - T0`, and `u(T) = u(T0) (T/T0)^-bu` through `ln u` against `ln T`. The pfet uses `|VTH|`, so `bvth` is positive when the magnitude of the threshold falls, for both devices. The model threshold gets the same line, which gives the second `bvth`.

### Results

From `tclsh designs/vref/sizing/coefficients.tcl` in the repository root, which prints this table and also writes it to `build/vref/sizing/coefficients.txt`. Residuals are the largest, with sign, of the eight points; the mobility residual is in `ln u`.

| Device | Corner | VTH(T0), gm max (V) | vth(T0), model (V) | bvth, gm max (mV/C) | bvth, model (mV/C) | Ratio | bu | VTH residual (mV) | ln u residual (%) |
|---|---|---|---|---|---|---|---|---|---|
| `nfet_01v8` | tt | 0.5740 | 0.5489 | 0.745 | 1.069 | 0.70 | 1.529 | 3.5 | 0.33 |
| `nfet_01v8` | ss | 0.5890 | 0.5640 | 0.746 | 1.070 | 0.70 | 1.528 | 3.5 | 0.32 |
| `nfet_01v8` | ff | 0.5591 | 0.5338 | 0.744 | 1.068 | 0.70 | 1.531 | 3.5 | 0.34 |
| `nfet_01v8` | sf | 0.5469 | 0.5213 | 0.744 | 1.069 | 0.70 | 1.534 | 3.5 | 0.35 |
| `nfet_01v8` | fs | 0.6012 | 0.5765 | 0.746 | 1.069 | 0.70 | 1.525 | 3.4 | 0.31 |
| `pfet_01v8` | tt | 1.0392 | 1.0452 | 1.620 | 1.531 | 1.06 | 1.036 | -0.4 | 0.16 |
| `pfet_01v8` | ss | 1.0498 | 1.0559 | 1.620 | 1.531 | 1.06 | 1.037 | -0.4 | 0.16 |
| `pfet_01v8` | ff | 1.0287 | 1.0345 | 1.620 | 1.531 | 1.06 | 1.035 | -0.4 | 0.16 |
| `pfet_01v8` | sf | 1.0780 | 1.0846 | 1.619 | 1.531 | 1.06 | 1.039 | -0.4 | 0.15 |
| `pfet_01v8` | fs | 1.0005 | 1.0057 | 1.621 | 1.531 | 1.06 | 1.032 | -0.5 | 0.17 |

The corners move the thresholds by up to 27 mV (nfet) and 39 mV (pfet) from tt, but neither slope moves by more than 0.002 mV/C, nor `bu` by more than 0.005.

The model slopes, 1.07 mV/C for the nfet and 1.53 mV/C for the pfet, match the architecture's quick look at `@m[vth]` (about -1.1 and -1.5 mV/C, written there as dVTH/dT).

### Agreement of the two methods

For the pfet the extrapolated threshold falls 6% faster than the model's. For the nfet it falls 30% slower, and it bends: from `vth_list` in `coefficients.dict` the local slope at tt is 0.88 mV/C between -40 and -15 C and 0.66 mV/C between 100 and 125 C, which is the 3.5 mV residual of the line. The nfet's gm peak lies only 0.17 to 0.26 V above its threshold, in moderate inversion, where the transition from weak to strong inversion widens with the thermal voltage and pushes the extrapolated intercept up as the device warms. The model's `vth` is a parameter that contains no such term. Neither figure is the slope of `VGS` at the core's current, so the solve should take them as a starting point and judge its result on simulated voltages.

The script requires the ratio of the two slopes to lie between 0.6 and 1.3 at every device and corner, and otherwise stops with an error and writes no coefficients. Doubling or halving either figure moves the nfet ratio to 1.39 or 0.35 and the pfet ratio to 2.12 or 0.53, and a swapped sign makes it negative, so every such error fails the run.

### For the solve

`build/vref/sizing/coefficients.dict` holds, for each device and corner, `w` and `l` (um), `temperatures` (C), `vth0` (V), `bvth` (V/K, the gm-max figure), `bu`, `vth_list` (V), `u_rel_list`, `vgs_peak_list` (V), `vth_residual` (V), `u_residual`, `vth_op0` (V), `bvth_op` (V/K), `vth_op_list` (V), `ratio` and `agree`. It reads as a Tcl dict, for example `dict get $coefficients pfet_01v8 sf bvth`. Other widths and lengths are arguments: `tclsh designs/vref/sizing/coefficients.tcl nfet_01v8 'w 16 l 4'`.

The extraction, the fits, the limits on sweeps and temperatures and the reading of ngspice's output are tested in `tests/sizing_coefficients.test` (`make test`), mostly on canned sweeps with hand-worked figures and with one short ngspice run.

## Bias current law

### Circuit

The bias is a beta multiplier with an NMOS cascode, `vref_bias` in `designs/vref/sizing/bias.sp`, with pins `vdd`, `vss`, `pbias` (the PMOS gate line of `m5` and every PMOS copy), `nbias` (the NMOS gate line of `m6` and `ms1`) and `ncas` (the cascode gate). `m2` is the diode of one unit and `m1` the sixteen units over `rb`, with their gates joined at `nbias`. The PMOS diode `m3` sits on `m1`'s side and `m4` feeds `m2`'s side, so each branch holds one diode and the two close the loop.

`mc1` and `mc2` hold the drains of `m1` and `m2` together, near 0.24 V, at a level that the loop sets and not the supply. `m2` takes its gate from the drain of `mc2`, and `rc` sets the cascode gate at `nbias + ib rc`. Since `ib rb` is the loop's own gate-voltage difference, `ib rc` is a fixed multiple of the drop across `rb` (16/6) at every corner and temperature, and it rises with temperature as the saturation voltages do.

`rb` and `rc` are `res_high_po_0p69`, 300 ohm a square. The first bias used one `res_xhigh_po_0p69` segment for `rb`, whose temperature coefficient ngspice drops in the continuous model set, so the bias law and with it the TC row rested on a coefficient that the sign-off's models do not hold (Model sets, below). `res_high_po` is +0.54e-3/C in both sets, so both sets give the same law within the 4% by which their sheet values differ.

| Device | Kind | Unit W/L (um) | Units | Drain, gate, source |
|---|---|---|---|---|
| `m1` | `nfet_01v8` | 4/8 | 16 | `d1`, `nbias`, `s1` |
| `m2` | `nfet_01v8` | 4/8 | 1 | `d2`, `nbias`, `vss` |
| `mc1` | `nfet_01v8` | 4/8 | 1 | `pbias`, `ncas`, `d1` |
| `mc2` | `nfet_01v8` | 4/8 | 1 | `nbias`, `ncas`, `d2` |
| `m3` | `pfet_01v8` | 4/16 | 2 | `pbias`, `pbias`, `vdd` |
| `m4` | `pfet_01v8` | 4/16 | 2 | `ncas`, `pbias`, `vdd` |
| `rb` | `res_high_po_0p69` | l = 55 | 6 in series | `s1` to `vss` |
| `rc` | `res_high_po_0p69` | l = 55 | 16 in series | `ncas` to `nbias` |

Every NMOS is the same 4/8 unit, every PMOS the same 4/16 unit and every bias resistor the same 55 um segment, so the array generator tiles each kind from one leaf. Bulks are at the rails and the resistors' substrate terminal is `vss`.

K went from 8 to 16. The larger current lifts VREF to about 0.4 V at tt, where the bow of VREF over temperature costs fewer ppm. The choices in this paragraph were made with exploratory decks that are not kept in the project, so their figures are indications only. A scan of K = 4, 8, 12, 16 and 24, with R1 retuned at each, gave the least box TC at 16 and 24 in both sets, and K = 24 left `m5` under 0.25 V of headroom at fs, -40 C. Each of `m3` and `m4` is two units so that `m5` can be twelve units at the same current, which halves its current density and lowers its saturation voltage. A single 8/16 unit in place of the two gave the same headroom, but with it `bias.tcl` read a supply sensitivity of `ib` of 1.5 %/V, and the rejection at 100 Hz on the schematic fell by 8 to 10 dB at most corners. The 16 `rc` segments balance `m1` when cold against `mc1` when hot: with 12 segments `m1` kept about 17 mV of margin at -40 C, and with 20 `mc1` left saturation at sf, 125 C.

### Law

`tclsh designs/vref/sizing/bias.tcl` runs one deck a corner in each model set, an op at each of the eight temperatures at vdd = 1.8 V, and writes `build/vref/sizing/bias.dict` (continuous set) and `bias_binned.dict`. For each corner they hold the temperatures, `ib` (the drain current of both `m3` units, the branch through `rb`), `copy` (one PMOS unit on `pbias` into a node held at 1.2 V) and `margin` (the least VDS - VDSAT of the 23 bias transistors, as BSIM4 reports them). The whole script takes about 2 minutes, most of it loading the binned set. Its `ib` in nA:

| Corner | Set | -40 C | -15 C | 10 C | 27 C | 50 C | 75 C | 100 C | 125 C | ib(125)/ib(-40) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | continuous | 583.43 | 624.41 | 665.63 | 693.50 | 730.69 | 770.05 | 807.95 | 844.19 | 1.447 |
| ss | continuous | 596.21 | 638.11 | 680.20 | 708.67 | 746.62 | 786.79 | 825.47 | 862.46 | 1.447 |
| ff | continuous | 570.88 | 610.97 | 651.32 | 678.62 | 715.05 | 753.61 | 790.74 | 826.25 | 1.447 |
| sf | continuous | 583.04 | 624.03 | 665.27 | 693.16 | 730.37 | 769.75 | 807.68 | 843.96 | 1.448 |
| fs | continuous | 583.89 | 624.86 | 666.06 | 693.93 | 731.09 | 770.42 | 808.30 | 844.51 | 1.446 |
| tt | binned | 558.94 | 598.03 | 637.36 | 663.97 | 699.46 | 737.01 | 773.17 | 807.72 | 1.445 |
| ss | binned | 562.37 | 601.48 | 640.72 | 667.24 | 702.61 | 740.03 | 776.07 | 810.53 | 1.441 |
| ff | binned | 556.52 | 595.76 | 635.33 | 662.12 | 697.84 | 735.63 | 772.00 | 806.74 | 1.450 |
| sf | binned | 558.20 | 597.86 | 637.87 | 664.95 | 701.06 | 739.24 | 775.99 | 811.08 | 1.453 |
| fs | binned | 560.92 | 599.68 | 638.52 | 664.77 | 699.77 | 736.80 | 772.48 | 806.60 | 1.438 |

The law is the same in both sets to within 0.1% of its ratio at tt: the binned set's current is 4.3% lower at every temperature, because its `res_high_po` segment reads 27.43 kOhm at 27 C against 26.43 kOhm. The law is less steep than with the `xhigh_po` resistor of the first bias (1.447 against 1.599), since the resistor now grows by 9% over the range. In the continuous set `ib` spans 4.3% of tt at 27 C over the five corners, because the kit moves the `high_po` poly width with the transistor corner (ss wide, ff narrow).

Each PMOS unit carries half of `ib`; the copy lies 0.2% below that at every corner and temperature, with 0.6 V across it against the 1.22 V of the diode `m3`.

The largest `ib` is 862.46 nA (ss, 125 C). With about nine times `ib` in the reference (two bias branches, six in `m5`, one in `m6`) that is 7.8 uA, before start-up and enable.

### Headroom

The least margin, in mV, at each corner from -40 to 125 C (same command):

| Corner | Set | -40 C | -15 C | 10 C | 27 C | 50 C | 75 C | 100 C | 125 C |
|---|---|---|---|---|---|---|---|---|---|
| tt | continuous | 68.1 | 72.4 | 76.9 | 80.1 | 84.6 | 89.7 | 94.9 | 100.2 |
| ss | continuous | 68.5 | 72.7 | 77.3 | 80.5 | 85.0 | 90.1 | 95.3 | 100.6 |
| ff | continuous | 67.8 | 72.0 | 76.5 | 79.8 | 84.3 | 89.3 | 94.5 | 99.8 |
| sf | continuous | 68.0 | 72.2 | 76.8 | 80.0 | 84.5 | 89.6 | 94.7 | 100.0 |
| fs | continuous | 68.3 | 72.5 | 77.0 | 80.3 | 84.8 | 89.8 | 95.0 | 100.3 |
| tt | binned | 67.7 | 71.9 | 76.4 | 79.6 | 84.1 | 89.1 | 94.3 | 99.6 |
| ss | binned | 67.1 | 71.2 | 75.6 | 78.7 | 83.1 | 87.9 | 92.9 | 98.1 |
| ff | binned | 68.5 | 72.9 | 77.6 | 80.9 | 85.5 | 90.7 | 96.1 | 101.5 |
| sf | binned | 69.2 | 73.7 | 78.5 | 81.9 | 86.7 | 92.0 | 97.5 | 103.0 |
| fs | binned | 66.5 | 70.5 | 74.8 | 77.8 | 82.0 | 86.8 | 91.7 | 96.7 |

The limit is `m1` at -40 C everywhere, VDS about 104 mV against a VDSAT of 37 mV; it runs below threshold, and 104 mV is about 5.2 kT/q there, so it is saturated in the weak-inversion sense as well.

### Operating point and supply

The same command runs an op at tt, 27 C, at 1.8 V and again at 1.7 V, in the continuous set:

| Quantity | Value |
|---|---|
| `ib` in `m3`, in `m4` | 693.50 nA, 692.93 nA |
| `pbias`, `nbias`, `ncas` | 0.5776, 0.6317, 0.9247 V |
| `d1`, `d2`, `s1` | 0.2385, 0.2387, 0.1100 V |
| d ib / d vdd | 0.222 %/V |
| d copy / d vdd, copy into 1.2 V | 0.858 %/V |

The decks set `.nodeset` at the working point and tighten the tolerances (`reltol` 1e-6): at ngspice's default tolerances an op can stop 0.05% off in `ib`, which misreads the supply sensitivity. A result with `ib` or the copy below 1 nA is the zero-current state, and the script stops with an error rather than writing it. `vref_bias` has no start-up, so a working point found here does not show that the loop leaves the zero-current state by itself.

The parsing of the runs, the refusal of a missing, garbled, truncated or zero-current output and the choice of the tightest corner are tested in `tests/sizing_bias.test` (`make test`) on canned ngspice output of the first bias, and the decks on `bias.sp` itself.

## Model sets

The kit ships two ngspice model sets. `signoff` and this study use the continuous set (`libs.tech/combined`); the binned set (`libs.tech/ngspice`) is fitted bin by bin. One `res_xhigh_po_0p69` segment of 60 um, 1 V across, from the resistor run of `make models`:

| Set | -40 C | 27 C | 125 C |
|---|---|---|---|
| continuous | 189.27 kOhm | 189.27 kOhm | 189.27 kOhm |
| binned | 193.4 kOhm | 174.2 kOhm | 153.6 kOhm |

The continuous segment's body is an equation of its parameters, and ngspice applies no `tc1` or `tc2` to a resistor whose value is an equation, so it is flat. The binned card keeps `tc1` = -1.47e-3 and `tc2` = 2.7e-6 on the body (no coefficient on the heads), and `tests/vref_models.test` compares the run with a hand calculation from them (193384 and 153643 ohm). `res_high_po_0p69` of 55 um reads 26.65, 27.43 and 29.11 kOhm in the binned set and moves by the same fraction in the continuous set (+0.54e-3/C), though its value there is 3.8% lower.

The first bias rested on one `xhigh_po` segment for `rb`, so its law, and with it the TC row, depended on a coefficient that the sign-off's models drop. On that schematic (commit 4c20b1b) `make models` read a box TC of 334, 278, 415, 36 and 514 ppm/C at tt, ss, ff, sf and fs, against 25 to 44 ppm/C in the continuous set. The bias now uses `res_high_po` for `rb` and `rc` (above), so the law is the same in both sets within 0.5% of its ratio from -40 to 125 C, and the divider's own coefficient cancels in R1/R2.

The transistors differ as well, at the skewed corners. `tclsh designs/vref/sizing/sets.tcl` runs the sized core on its real bias in both sets at -40, 27 and 125 C (11 minutes, with the attempts that `doc/vref.md` gives). The change of each gate-source voltage from -40 to 125 C, binned less continuous, in mV:

| Corner | `VGS,N` | `VSG,P` | `weight VGS,N - VSG,P` |
|---|---|---|---|
| tt | -1.2 | -0.8 | -2.2 |
| ss | +0.3 | +7.4 | -6.8 |
| ff | -2.3 | -9.2 | +3.5 |
| sf | -2.7 | +16.4 | -23.2 |
| fs | +0.8 | -16.1 | +18.1 |

The study's core on its bias is not the whole cell, so its VREF at 27 C was compared with the `op` bench on the schematic: within 0.3 mV of `signoff sim` in the continuous set at every corner (0.4057 against 0.4055 V at tt) and within 0.2 mV of the `op` runs of `make models` in the binned set (0.5240 against 0.5242 V at fs). At tt the two sets agree within 2 mV over the whole range. At sf the binned pfet's source-gate voltage falls 16.4 mV less, and at fs 16.1 mV more, than the continuous one; both nfet terms add to the same side after the weight of 2.525. In the binned set the sf and tt cards of the pfet's first bin carry the same `kt1`, `kt2`, `ute`, `ua1` and `ub1`, so the difference lies in other bin parameters, and in exploratory decks (not kept) it shrank as the device moved into strong inversion. With the row's 150 ppm/C, VREF may move 7.3 mV over the range at sf (0.296 V) and 12.8 mV at fs (0.516 V), so the binned pfet alone takes the skewed corners past the row.

## Weight and sizes

### Method

`tclsh designs/vref/sizing/solve.tcl` runs the core on current sources that follow the bias law of each corner: `I5` is twelve copies of one PMOS bias unit into `x`, `I6` is one NMOS unit's `ib` out of `vref`, both taken from `bias.dict` at every temperature. `mn` and `mp` are the real devices, with `mp`'s well at `x`. The threshold and mobility coefficients above say where the weight must lie, but neither is the slope of a gate-source voltage at the core's own current, so the weight is taken from simulated voltages.

- **Weight.** At tt the divider is first ideal (a controlled source holds `g` at `V(x)/weight` and draws nothing). A line through the eight temperatures gives the slope of `VGS,N` and of `VSG,P`, and the weight that cancels the slope of VREF is their ratio. Two passes agree within 1e-3.
- **Segments.** R1 and R2 are chains of equal `res_xhigh_po_0p69` segments, so the weight is `1 + n1/n2`. With `n2` fixed, the three counts `n1` nearest the ideal weight are run at tt on the real bias (`vref_bias` with `m5` and `m6` on its gate lines) with the real chains, and the count that leaves the least slope is kept. On the law the slope came out about 0.01 mV/K more negative than on the bias, half a segment's step, which picked the wrong count of two. At most one of `n1` and `n2` may be odd, since the interleaved array has one centre.
- **Corners.** The chosen divider is run on the law at all five corners. Each gives VREF at 27 C, the box TC over -40 to 125 C, `V(x)` at -40 C and the headroom of `m5`, `vdd - V(x)` against `|VDSAT|` of one `m5` unit plus 50 mV. The same divider is then run in the binned set on that set's law, for the table in `doc/vref.md`.
- **Spread.** At the corner of lowest VREF, the sigma of VREF is summed from each device's threshold mismatch (the kit's 3.356 mV um for `nfet_01v8` with its geometry factor, 5.856 mV um for `pfet_01v8`) and the resistor ratio (4.64 % um for the `xhigh_po` body), each times the change of VREF per volt of that threshold or per unit of ratio. `m5` is taken against the two `m3` units it copies and enters through `weight gm5 / gm,N`, and `m6` through `gm6 (1/gm,P + weight/gm,N)`. The bias term is the log sensitivity of VREF to all currents, from a run with every current 1% higher, times the spread of `ib` (the `m1`/`m2` threshold step over the drop on `rb`, `rb`'s body at 2.06 % um for `high_po`, and the `m3`/`m4` ratio over ln K).

A point is accepted when every corner keeps a box TC of at most 150 ppm/C and a non-negative headroom margin, and the sigma at the lowest corner is at most 2.4 mV. The script writes `designs/vref/sizing/result.tcl`, which the schematic step reads, and `build/vref/sizing/solve.dict`. It takes about 2.5 minutes.

### Result

The sizes, as units of one W/L repeated:

| Device | Kind | Unit W/L (um) | Units | Current at tt, 27 C |
|---|---|---|---|---|
| `mn` | `nfet_01v8` | 4/2 | 16 | `I5 - I6 - VGS,N/R2`, about 3.3 uA |
| `mp` | `pfet_01v8` | 10/2 | 10 | `I6`, 0.69 uA |
| `m5` | `pfet_01v8` | 4/16 | 12 | `I5`, six times `ib`, 4.2 uA |
| `m6` | `nfet_01v8` | 4/8 | 1 | `I6`, one copy of `ib` |
| `r1` | `res_xhigh_po_0p69` | l = 30 | 61 in series | |
| `r2` | `res_xhigh_po_0p69` | l = 30 | 40 in series | |

From `make sizing` at commit 59421ab (about 4 min), solved with 30 um divider segments, half the length of the first layout's, for the start-up after extraction (`doc/vref.md`, Start-up). The ideal divider gives slopes of -0.7573 mV/K for `VGS,N` and -1.8966 mV/K for `VSG,P` at tt, so the weight is 2.504. `mn` runs near weak inversion on a current that rises 45% over the range, which lifts its overdrive as it warms, while `mp` at a fifth of that density is deeper in weak inversion, where the source-gate voltage falls with the thermal term added to the threshold's. The textbook weight, `bvth,P / bvth,N`, would be 1.43 from the model thresholds and 2.17 from the extrapolated ones (from the table above). At 1.43, `1.43 VTH,N - VTH,P` is about -0.26 V, which is why the architecture chose a larger weight.

On the real bias with `n2` = 40 segments the slopes at tt were +0.0319, +0.0135 and -0.0049 mV/K for `n1` = 59, 60 and 61, so R1/R2 = 61/40 and the weight is 2.525, as with 60 um segments. A 30 um segment is about half the 189 kOhm of a 60 um one, so the divider draws about 165 nA in place of 82 nA.

| Corner | VREF at 27 C (V) | Box TC on the law (ppm/C) | `V(x)` at -40 C (V) | Headroom (V) | Needed (V) |
|---|---|---|---|---|---|
| tt | 0.4044 | 44.9 | 1.4497 | 0.350 | 0.198 |
| ss | 0.4355 | 32.4 | 1.4927 | 0.307 | 0.200 |
| ff | 0.3733 | 62.0 | 1.4068 | 0.393 | 0.196 |
| sf | 0.2940 | 62.3 | 1.3788 | 0.421 | 0.198 |
| fs | 0.5147 | 34.7 | 1.5207 | 0.279 | 0.198 |

Spread at sf, the lowest corner, 27 C, by device:

| Term | Sigma (mV) |
|---|---|
| `mn` | 0.792 |
| `mp` | 0.414 |
| `m5` against `m3` | 0.703 |
| `m6` against `m2` | 1.084 |
| R1/R2 | 1.562 |
| bias (`ib`) | 0.361 |
| total | 2.244 |

All three constraints hold. With 60 um segments the ratio term was 1.106 mV and the total 1.945 mV; the shorter segments cost the spread 0.3 mV. The first sizing, on the `xhigh_po` bias with K = 8 and six 4/16 units in `m5`, gave R1/R2 = 59/40 and a sigma of 2.053 mV; its history (segment length, the `mn` size that start-up forced) is unchanged and kept here in short. Segments of 50 um with R1/R2 = 13/8 gave 3.23 mV at sf, of which the ratio alone was 2.66 mV; 40 segments of 60 um keep the same area and spread with four times finer steps of the weight. `mn` was first 16 units of 8/4; on the schematic that point never started within the start-up row, because the divider holds a slow mode of time constant R2 C_g, and a quarter of the gate area at the same W/L cut it by four (`doc/vref.md`).

`m6` and the ratio are the largest terms. `m6` copies `m2`, which runs only about 90 mV above threshold, so its gm per unit current is high.

## Confirmation

`tclsh designs/vref/sizing/confirm.tcl` runs the solved core on the real bias, `vref_bias` with `m5` and `m6` on its gate lines, so the currents follow the loop and not the law. One deck a corner, eight temperatures each, about 30 s:

| Corner | VREF -40 C (V) | VREF 27 C (V) | VREF 125 C (V) | Slope (mV/K) | Box TC (ppm/C) | Solve's TC (ppm/C) | VREF - solve (mV) | `V(x)` at -40 C (V) | Headroom margin (V) | Supply at 125 C (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.4029 | 0.4035 | 0.4012 | -0.0049 | 38.8 | 44.9 | -0.88 | 1.4491 | 0.153 | 6.75 |
| ss | 0.4334 | 0.4344 | 0.4331 | +0.0030 | 27.2 | 32.4 | -1.04 | 1.4919 | 0.108 | 6.89 |
| ff | 0.3724 | 0.3726 | 0.3695 | -0.0125 | 52.8 | 62.0 | -0.73 | 1.4063 | 0.198 | 6.60 |
| sf | 0.2932 | 0.2937 | 0.2915 | -0.0052 | 52.5 | 62.3 | -0.33 | 1.3785 | 0.223 | 6.75 |
| fs | 0.5125 | 0.5133 | 0.5112 | -0.0028 | 29.4 | 34.7 | -1.39 | 1.5197 | 0.083 | 6.75 |

VREF lands within 1.4 mV of the solve at every corner, and the box TC within 13 ppm/C of it. The box TC is now mostly the bow of VREF over temperature (2 to 3 mV), which is larger than with the first bias because the law is less steep. The supply current is 6.9 uA at 125 C without the start-up branch and enable switches.

The spread budget was checked against mismatch runs of the first sizing's core: `tclsh designs/vref/sizing/confirm.tcl mismatch sf 40`, 40 samples at 27 C on the kit's `sf_mm` library, seeds 1 to 40, gave a sigma of 1.703 mV against the 2.053 mV of its budget. The budget adds its terms as if independent and takes each pair's gm per unit current at the law's current, so it overstated the spread by about a fifth. That run was not repeated for this sizing; `signoff`'s 40 samples on the schematic (`doc/vref.md`) give 2.0 mV at sf against the 2.244 mV of the budget.
