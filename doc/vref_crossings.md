# Voltage reference at the corner crossings

The reference's rows bind at 1.8 V over the five process corners with typical passives (`doc/vref.md`). This study runs the shortest benches on the extracted netlist where the specification's ranges cross: slow and cold, fast and hot, and the passives against the transistors, each at 1.8 V and at 1.62 V (1.8 V less 10%), in both model sets. It is outside CI.

`tclsh designs/vref/crossings.tcl NETLIST 8` (`make crossings`) typed out and ran the 176 decks of the tables below at commit 6cbaed9, in 11 min 25 s on 8 cores. NETLIST was a copy of `build/extracted/vref.spice`, as `signoff extract signoff/vref.toml vref` writes it for that layout. The script composes each deck's models from the kit's files, because the kit's library sections pair a process corner with typical passives only.

| Point | Process | Passives (R and C) | Temperatures (C) |
|---|---|---|---|
| `ss_cold` | ss | typical | -40 |
| `ff_hot` | ff | typical | 125 |
| `ss_low` | ss | low | -40 |
| `ff_high` | ff | high | 125 |
| `sf_low`, `sf_high` | sf | low, high | -40 and 125 |
| `fs_low`, `fs_high` | fs | low, high | -40 and 125 |

`op`, `startup` and `psrr` run at each temperature of a point, and `tc`, which sweeps its own temperatures, once a point. A figure past a binding row's limit is marked missed; TC is blank where the point's other temperature row holds it.

## Continuous set

| Point | Temp (C) | Supply (V) | VREF (V) | Supply current (uA) | Start-up (us) | PSRR 100 Hz (dB) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|
| ss_cold | -40 | 1.8 | 0.4345 | 4.944 | 7.694 | 46.84 | 33.67 |
| ss_cold | -40 | 1.62 | 0.4255 | 4.629 | 4.763 | 13.96 (missed) | 146.6 |
| ff_hot | 125 | 1.8 | 0.3706 | 6.777 | 5.569 | 64.88 | 53.01 |
| ff_hot | 125 | 1.62 | 0.3704 | 6.739 | 6.438 | 56.37 | 48.78 |
| ss_low | -40 | 1.8 | 0.4428 | 5.97 | 5.309 | 42.56 | 101.3 |
| ss_low | -40 | 1.62 | 0.4272 | 5.378 | 2.657 | 10.94 (missed) | 306.8 (missed) |
| ff_high | 125 | 1.8 | 0.3587 | 5.842 | 8.871 | 65.75 | 143.9 |
| ff_high | 125 | 1.62 | 0.3586 | 5.806 | 5.864 | 58.9 | 132.3 |
| sf_low | -40 | 1.8 | 0.3026 | 5.829 | 5.126 | 55.67 | 108.1 |
| sf_low | -40 | 1.62 | 0.3012 | 5.735 | 7.15 | 30.84 (missed) | 130.6 |
| sf_low | 125 | 1.8 | 0.308 | 8.357 | 5.718 | 63.86 |  |
| sf_low | 125 | 1.62 | 0.3078 | 8.312 | 6.679 | 48.29 |  |
| sf_high | -40 | 1.8 | 0.288 | 4.157 | 12.23 | 59.59 | 147 |
| sf_high | -40 | 1.62 | 0.2874 | 4.106 | 12.75 | 40.71 | 137.6 |
| sf_high | 125 | 1.8 | 0.281 | 5.955 | 10.04 | 66.27 |  |
| sf_high | 125 | 1.62 | 0.2809 | 5.924 | 6.518 | 58.05 |  |
| fs_low | -40 | 1.8 | 0.5219 | 5.835 | 5.105 | 38.59 (missed) | 70.87 |
| fs_low | -40 | 1.62 | 0.4982 | 5.002 | 3.973 | 8.599 (missed) | 340 (missed) |
| fs_low | 125 | 1.8 | 0.528 | 8.383 | 5.315 | 57.81 |  |
| fs_low | 125 | 1.62 | 0.5274 | 8.326 | 6.345 | 41.18 |  |
| fs_high | -40 | 1.8 | 0.5074 | 4.175 | 10.71 | 46.58 | 79.51 |
| fs_high | -40 | 1.62 | 0.4973 | 3.873 | 9.988 | 12.89 (missed) | 95.78 |
| fs_high | 125 | 1.8 | 0.5008 | 5.976 | 4.842 | 61.93 |  |
| fs_high | 125 | 1.62 | 0.5005 | 5.938 | 5.646 | 50.75 |  |

## Binned set

| Point | Temp (C) | Supply (V) | VREF (V) | Supply current (uA) | Start-up (us) | PSRR 100 Hz (dB) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|
| ss_cold | -40 | 1.8 | 0.4257 | 4.593 | 9.777 | 46.36 | 107.2 |
| ss_cold | -40 | 1.62 | 0.4158 | 4.282 | 12.34 | 13.28 (missed) | 108 |
| ff_hot | 125 | 1.8 | 0.3779 | 6.58 | 5.895 | 66.03 | 33.27 |
| ff_hot | 125 | 1.62 | 0.3778 | 6.541 | 6.666 | 58.8 | 38.08 |
| ss_low | -40 | 1.8 | 0.4354 | 5.628 | 9.165 | 41.62 | 33.77 |
| ss_low | -40 | 1.62 | 0.418 | 5.014 | 11.42 | 10.23 (missed) | 260 (missed) |
| ff_high | 125 | 1.8 | 0.365 | 5.579 | 6.441 | 66.81 | 90.48 |
| ff_high | 125 | 1.62 | 0.3649 | 5.541 | 7.265 | 60.98 | 82.15 |
| sf_low | -40 | 1.8 | 0.2982 | 5.546 | 8.531 | 56.65 | 361.4 (missed) |
| sf_low | -40 | 1.62 | 0.2971 | 5.472 | 10.72 | 32.93 (missed) | 343.5 (missed) |
| sf_low | 125 | 1.8 | 0.2808 | 8.019 | 9.13 | 64.28 |  |
| sf_low | 125 | 1.62 | 0.2805 | 7.98 | 7.05 | 48.73 |  |
| sf_high | -40 | 1.8 | 0.2817 | 3.845 | 10.54 | 60.56 | 716.3 (missed) |
| sf_high | -40 | 1.62 | 0.2813 | 3.804 | 12.11 | 43.01 | 709.3 (missed) |
| sf_high | 125 | 1.8 | 0.2497 | 5.568 | 10.71 | 66.61 |  |
| sf_high | 125 | 1.62 | 0.2496 | 5.542 | 8.278 | 59.06 |  |
| fs_low | -40 | 1.8 | 0.5257 | 5.66 | failed | failed | failed |
| fs_low | -40 | 1.62 | 0.5022 | 4.859 | 10.18 | 8.501 (missed) | 529.8 (missed) |
| fs_low | 125 | 1.8 | 0.5491 | 8.111 | 5.805 | 58.19 |  |
| fs_low | 125 | 1.62 | 0.5485 | 8.054 | 6.899 | 42.09 |  |
| fs_high | -40 | 1.8 | 0.5081 | 3.912 | 10.13 | 47.58 | 123.7 |
| fs_high | -40 | 1.62 | 0.4995 | 3.66 | 12.31 | 13.82 (missed) | 222.8 (missed) |
| fs_high | 125 | 1.8 | 0.5186 | 5.572 | 6.941 | 62.52 |  |
| fs_high | 125 | 1.62 | 0.5183 | 5.532 | 7.821 | 52.05 |  |

## Findings

- **Low supply, cold.** At 1.62 V and -40 C the rejection at 100 Hz falls to 8.5 to 33 dB at every crossing but `sf_high`, against the 40 dB row. `x` sits at 1.38 to 1.52 V when cold (`doc/vref_sizing.md`), so `m5` keeps only 0.1 to 0.24 V and leaves saturation. The TC misses as well at `ss_low` and `fs_low` in both sets and at `fs_high` in the binned set, because VREF sags at the cold end with `m5` out of saturation (0.427 against 0.443 V at `ss_low`). At 125 C, where `x` is lower, every row holds at 1.62 V. Mending this needs a lower `V(x)`, which means a smaller weight or a lower `VGS,N`, and so a new sizing; it is not done here.
- **fs with low passives at 1.8 V, -40 C.** The rejection at 100 Hz reads 38.6 dB in the continuous set, 1.4 dB under the row. The low resistors raise the bias current (5.84 against 4.84 uA at typical passives), which leaves `m5` less headroom.
- **Binned fs with low passives at 1.8 V, -40 C.** The operating points of `startup`, `psrr` and `tc` stop on an overflow in the kit's resistor model (`Error: 3.65e+131, 3 out of range for pow`), so these three give no figure. The `op` bench at the same point converges (0.526 V, 5.66 uA). This is the kind of Newton excursion that the `tc` bench showed at fs before it dropped its guess for `g` (`doc/vref.md`, Model sets).
- **Binned TC at sf.** `sf_low` and `sf_high` read 344 to 716 ppm/C, as the typical sf corner does (545 ppm/C, an unmet item of `make models`).
- Start-up holds everywhere, at 12.8 us at worst (`sf_high`, 1.62 V, continuous), and the supply current at 8.4 uA at worst.

Every miss above stands in the reason of `study:crossings_vref` on the pending list. Not run: the crossings at 1.98 V, `tt` with the passives at their extremes, and the `off` and `duty` benches.
