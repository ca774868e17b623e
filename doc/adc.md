# Flash converter

## Comparator

The cell `cmp` is one comparator of the converter: a PMOS preamplifier with NMOS diode loads, a StrongARM latch on the preamplifier's outputs, two inverters that buffer the StrongARM outputs, and an SR latch of NOR gates that holds the decision. Every device is the kit's `nfet_01v8` or `pfet_01v8`.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V and ground |
| `vin` | input | converter input, 0 to VREF |
| `vtap` | input | ladder tap |
| `clk` | input | high decides, low resets the StrongARM latch |
| `en` | input | low holds the StrongARM latch in reset |
| `bp` | input | gate of the preamplifier's PMOS tail, from the converter's PMOS diode |
| `q` | output | high when `vin` is above `vtap`, held by the SR latch until the next decision |

The subcircuit line is `.subckt cmp vdd vss vin vtap clk en bp q`. The nets `tail` (the input pair's sources), `pa` and `pb` (the pair's drains, which are the preamplifier's outputs), `la` and `lb` (the StrongARM outputs) are labelled in the layout's top cell, so that benches can probe them on the extracted netlist as well.

### Devices

Each unit is one instance, named after its group and numbered from 1 (`in_a_1` to `in_a_4`). Nets are given as drain, gate, source and bulk.

| Group | Kind | W/L (um) | Units | Nets |
|---|---|---|---|---|
| `tail` | `pfet_01v8` | 1/4 | 5 | `tail`, `bp`, `vdd`, `vdd` |
| `in_a` | `pfet_01v8` | 8/1 | 4 | `pa`, `vin`, `tail`, `vdd` |
| `in_b` | `pfet_01v8` | 8/1 | 4 | `pb`, `vtap`, `tail`, `vdd` |
| `load_a` | `nfet_01v8` | 0.42/16 | 2 | `pa`, `pa`, `vss`, `vss` |
| `load_b` | `nfet_01v8` | 0.42/16 | 2 | `pb`, `pb`, `vss`, `vss` |
| `latch_in_a` | `nfet_01v8` | 2/0.5 | 2 | `drain_a`, `pa`, `latch_tail`, `vss` |
| `latch_in_b` | `nfet_01v8` | 2/0.5 | 2 | `drain_b`, `pb`, `latch_tail`, `vss` |
| `foot` | `nfet_01v8` | 1/0.15 | 2 | `latch_tail`, `strobe`, `vss`, `vss` |
| `cross_na` | `nfet_01v8` | 1/0.15 | 2 | `la`, `lb`, `drain_a`, `vss` |
| `cross_nb` | `nfet_01v8` | 1/0.15 | 2 | `lb`, `la`, `drain_b`, `vss` |
| `cross_pa` | `pfet_01v8` | 1/0.15 | 2 | `la`, `lb`, `vdd`, `vdd` |
| `cross_pb` | `pfet_01v8` | 1/0.15 | 2 | `lb`, `la`, `vdd`, `vdd` |
| `precharge_la` | `pfet_01v8` | 1/0.15 | 1 | `la`, `strobe`, `vdd`, `vdd` |
| `precharge_lb` | `pfet_01v8` | 1/0.15 | 1 | `lb`, `strobe`, `vdd`, `vdd` |
| `precharge_da` | `pfet_01v8` | 1/0.15 | 1 | `drain_a`, `strobe`, `vdd`, `vdd` |
| `precharge_db` | `pfet_01v8` | 1/0.15 | 1 | `drain_b`, `strobe`, `vdd`, `vdd` |
| `gate_clk_p` | `pfet_01v8` | 1/0.15 | 1 | `clk_b`, `clk`, `vdd`, `vdd` |
| `gate_en_p` | `pfet_01v8` | 1/0.15 | 1 | `clk_b`, `en`, `vdd`, `vdd` |
| `gate_clk_n` | `nfet_01v8` | 1/0.15 | 1 | `clk_b`, `clk`, `gate_mid`, `vss` |
| `gate_en_n` | `nfet_01v8` | 1/0.15 | 1 | `gate_mid`, `en`, `vss`, `vss` |
| `strobe_p` | `pfet_01v8` | 1/0.15 | 1 | `strobe`, `clk_b`, `vdd`, `vdd` |
| `strobe_n` | `nfet_01v8` | 1/0.15 | 1 | `strobe`, `clk_b`, `vss`, `vss` |
| `inverter_a_p` | `pfet_01v8` | 1/0.15 | 1 | `la_n`, `la`, `vdd`, `vdd` |
| `inverter_a_n` | `nfet_01v8` | 1/0.15 | 1 | `la_n`, `la`, `vss`, `vss` |
| `inverter_b_p` | `pfet_01v8` | 1/0.15 | 1 | `lb_n`, `lb`, `vdd`, `vdd` |
| `inverter_b_n` | `nfet_01v8` | 1/0.15 | 1 | `lb_n`, `lb`, `vss`, `vss` |
| `q_la_p` | `pfet_01v8` | 1/0.15 | 1 | `q`, `la_n`, `q_mid`, `vdd` |
| `q_qb_p` | `pfet_01v8` | 1/0.15 | 1 | `q_mid`, `q_b`, `vdd`, `vdd` |
| `q_la_n` | `nfet_01v8` | 1/0.15 | 1 | `q`, `la_n`, `vss`, `vss` |
| `q_qb_n` | `nfet_01v8` | 1/0.15 | 1 | `q`, `q_b`, `vss`, `vss` |
| `qb_lb_p` | `pfet_01v8` | 1/0.15 | 1 | `q_b`, `lb_n`, `q_b_mid`, `vdd` |
| `qb_q_p` | `pfet_01v8` | 1/0.15 | 1 | `q_b_mid`, `q`, `vdd`, `vdd` |
| `qb_lb_n` | `nfet_01v8` | 1/0.15 | 1 | `q_b`, `lb_n`, `vss`, `vss` |
| `qb_q_n` | `nfet_01v8` | 1/0.15 | 1 | `q_b`, `q`, `vss`, `vss` |

There are 53 devices. The group table lives in `designs/adc/schematic.tcl`, which writes `designs/adc/cmp.sch` from it, and the layout takes its sizes from the same table. `make` netlists the schematic with xschem into `build/adc/cmp.spice`.

### Operation

The preamplifier runs continuously. The input pair is `cmp_in` of the primitives (four 8/1 units a side), its n-well on `vdd`, on a tail of five 1/4 units. The converter's diode is seven units of the same size fed by the reference's `ibias` (0.75 uA at tt, 27 C, 0.63 to 0.91 uA over the corners and temperatures), so the tail carries five sevenths of it, 0.53 uA at tt, 27 C. A higher `vin` steers current away from `in_a`, so `pa` falls below `pb`.

`clk` and `en` pass a NAND gate and an inverter to give `strobe`, so `en` low holds `strobe` low whatever `clk` does. While `strobe` is low the four precharge devices hold `la`, `lb`, `drain_a` and `drain_b` at `vdd` and the foot is off. When `strobe` rises, the side whose input gate sits lower (`pa` for `vin` above `vtap`) discharges more slowly, so `lb` falls and `la` returns to `vdd`. Each StrongARM output drives one minimum inverter (`la_n` from `la`, `lb_n` from `lb`), and nothing else of the logic. The SR latch sets `q = NOR(la_n, q_b)` and `q_b = NOR(lb_n, q)`, so `lb` falling raises `lb_n` and sets `q` high, and `la` falling clears it. With both StrongARM outputs precharged high, `la_n` and `lb_n` are low and the SR latch holds its state through the reset phase and while the converter is disabled.

The inverters keep the threshold independent of the decision that is held. An SR latch driven from `la` and `lb` directly loads the two outputs differently in its two states, and the comparator then favours the decision it already holds (see Offset). Through the inverters each output sees the same gate, with its source on a rail, in either state.

### Preamplifier loads

The loads set the gain and the pair's headroom together (design review, case 20). With both inputs at the lowest tap the pair's source sits at `V_tap + VSG,P` and its drains at the loads' `VGS,N`, so a load with more overdrive for more gain takes the pair out of saturation at the low taps. We use the case's W/L of 0.42/8 for each side, drawn as two units of 0.42/16 in parallel so that the two loads can share a centroid. Against one 0.42/8 unit a side this gives 2 to 19 mV more headroom at every corner and temperature and the same gain within 0.05 (exploratory decks, not kept), and it halves the loads' threshold mismatch.

We define the headroom as the plain source-drain voltage of the input pair, `V(tail) - V(pa)` or `V(tail) - V(pb)`, whichever is smaller, with both inputs at tap 1. The `cmp_headroom` row asks for at least 0.1 V of it, which is the margin from triode that case 20 sets. The saturation voltage is not subtracted. The pair runs in weak inversion at 0.25 uA a side, where its saturation voltage is 39 to 65 mV, so the figure less that voltage would stand at about 75 mV at `fs`, 125 C.

### Headroom bench

`designs/adc/benches/cmp_op.sp` is an operating point with both inputs at tap 1 and `clk` low. The reference's schematic netlist (`build/vref/vref.spice`) is included and enabled, and eight ideal 1.25 MOhm segments divide its VREF, so that `vref` is loaded as by the converter's 10 MOhm ladder. The tail is biased by a diode of seven 1/4 `pfet_01v8` units into `bp`, fed by the reference's `ibias`, as in the converter. The bench prints `headroom_v`, the tap voltage (`tap_v`), `tail_v`, `pa_v`, and the preamplifier's small-signal gain from a 2 mV differential step about the tap (`gain`).

On the schematic, from `signoff sim signoff/adc.toml cmp_op --schematic` at commit 8b06399:

| Corner | Headroom -40 / 27 / 125 C (V) | Tap 1 at 27 C (mV) | Gain -40 / 27 / 125 C |
|---|---|---|---|
| tt | 0.439 / 0.333 / 0.186 | 50.0 | 2.02 / 2.09 / 2.40 |
| ss | 0.423 / 0.312 / 0.159 | 53.9 | 2.17 / 2.23 / 2.53 |
| ff | 0.455 / 0.352 / 0.211 | 46.2 | 1.89 / 1.97 / 2.29 |
| sf | 0.506 / 0.399 / 0.253 | 36.5 | 2.01 / 2.09 / 2.42 |
| fs | 0.373 / 0.266 / 0.120 | 63.6 | 2.02 / 2.09 / 2.28 |

The least headroom is 0.120 V at `fs`, 125 C, as the architecture expects, and the gain stays between 1.89 and 2.53. With an ideal 0.7 uA sink in place of `ibias` (commit 62ab3a3) the least was 0.140 V there, because `ibias` grows to 0.89 uA at 125 C.

### Layout

`designs/adc/layout.tcl` draws the comparator with Aegra, one call for each group of devices, and takes every size and unit count from the schematic's group table. It refuses a cell list that leaves a group out or draws one twice, a cell whose groups differ in size or bulk, and a pair whose unit counts its pattern does not give. `make` runs it and writes the cells into `build/adc/cells` and the comparator into `build/adc/cmp.mag`.

| Cell | Call | Groups | Size (um) |
|---|---|---|---|
| `cmp_in` | `aegra::pair`, ABBA in two rows, then `aegra::guardring -kind ptap` | `in_a`, `in_b` | 20.6 x 27.1 |
| `preamp_tail` | `aegra::devices -match none`, two rows | `tail` | 26.8 x 9.1 |
| `loads` | `aegra::devices`, two mirrored rows | `load_a`, `load_b` | 69.9 x 7.8 |
| `latch_in` | `aegra::pair`, ABBA in one row | `latch_in_a`, `latch_in_b` | 11.6 x 6.3 |
| `cross_n` | `aegra::devices` | `cross_na`, `cross_nb` | 11.6 x 4.8 |
| `cross_p` | `aegra::devices` | `cross_pa`, `cross_pb` | 11.6 x 4.5 |
| `logic_p` | `aegra::devices -match none`, two rows | the precharge devices and the pfets of the clock gate, the two inverters and the SR latch | 15.2 x 15.1 |
| `logic_n` | `aegra::devices -match none`, two rows | the foot and the nfets of the clock gate, the two inverters and the SR latch | 13.3 x 13.4 |

The ring of `cmp_in` is labelled `sub` in the cell and joins `vss` in the comparator. The input pair's n-well is tied to `vdd` through its own tap columns. An Aegra tap column is as wide as one unit of its array, which for the 16 um loads is about 16 um, so the loads are folded into two rows without dummies. In one row with dummies they were 135 um long.

The cells stand in two columns, as in the reference. The preamplifier's cells form the left column, flipped so that their pins face the middle, and the latch and logic cells form the right one. Every net that leaves its cell (a net of two or more cells, a port, or one of the probed nets) has a metal-3 trunk in each column's bundle between the columns, each pin reaches its trunk on metal 2, and a net in both bundles is joined by a metal-4 strap. Nets that stay inside one cell (`gate_mid`, `q_mid`, `q_b_mid`) are routed by the cell alone. The ports are labelled on metal 3 at the top of their trunks, in the subcircuit's order, with their class and use, and `tail`, `pa`, `pb`, `la` and `lb` are labelled the same way. The comparator is 113.1 x 52.2 um (5,908 um2).

### Sign-off

`signoff run signoff/adc.toml --only drc,lvs,pex` at commit e122ef7 passes `drc` (Magic's full rules and the KLayout deck), `lvs` (53 devices and 8 ports) and `pex` (406.9 fF and 860 resistors of wiring) for `cmp`. The converter's top cell `adc` is not built, so its items stay open on the pending list.

`make checks` runs the centroid, ring and well-tie checks on every cell in `build/adc/cells` and on the comparator, and `aegra::check` (which adds DRC and LVS of the cell alone) on each cell that declares matched groups. All pass. Each pair of matched groups shares its centroid to the printed digit: `da` and `db` of `cmp_in` at (10.380, 7.185) um, `pa` and `pb` of `loads` at (28.020, 2.895) um, and the StrongARM pair and both cross-coupled cells likewise. The ring of `cmp_in` is closed.

### Headroom after extraction

`signoff run signoff/adc.toml` at commit c4b72f8 runs `cmp_op` on the extracted netlist of `cmp` at every corner and temperature of the `cmp_headroom` row. The reference in the bench is still its schematic netlist, which `signoff` notes as 238 kit devices in no layout (the reference's 231 and the bench's seven diode units).

| Corner | Headroom -40 / 27 / 125 C (V) | Gain -40 / 27 / 125 C |
|---|---|---|
| tt | 0.439 / 0.333 / 0.186 | 2.01 / 2.09 / 2.40 |
| ss | 0.423 / 0.312 / 0.159 | 2.17 / 2.23 / 2.53 |
| ff | 0.455 / 0.352 / 0.211 | 1.89 / 1.97 / 2.29 |
| sf | 0.506 / 0.399 / 0.253 | 2.01 / 2.09 / 2.42 |
| fs | 0.373 / 0.266 / 0.120 | 2.02 / 2.09 / 2.28 |

The row is met everywhere, at worst 0.1202 V at `fs`, 125 C against at least 0.1 V, and the figures agree with the schematic's within 0.1 mV, since an operating point sees the wiring's resistance only through microampere currents. `adc:spec:cmp_headroom` is off the pending list.

### Offset

The offset is measured by `designs/adc/benches/offset.sp` at tt and 27 C on 40 fixed-seed mismatch samples, for the `cmp_offset` row. This bench and the decision bench below are run by `designs/adc/benches/tap.tcl`, which signoff calls as the bench's command. It first runs the reference under a ladder of eight ideal 1.25 MOhm segments, with the corner's models and the sample's seed, and reads tap 1 (VREF/8). It then runs the deck on the comparator alone, with that voltage as the deck's `tap` parameter. The reference is left out of the second run because its poly segments make every time point about 20 times as costly as the comparator's own, and a sample took 19 s with it against 1 s without (exploratory runs at the default tolerance). Its mismatch moves tap 1 by 0.22 mV sigma, which the comparator sees only as common mode.

In the deck both inputs follow an ideal source at the tap, with `vin` at `vdiff` above it. One transient on a 300 ns clock stops 30 ns after every edge, reads `q` and sets `vdiff` for the next edge, so the preamplifier settles for 270 ns (about eight of its time constants) before each decision. A search halves a range of ±32 mV eleven times, down to a bracket of 31 uV. The deck runs at `reltol=1e-5`, because at the default tolerance the thresholds moved by several mV with the maximum time step, while at 1e-5 they agree with 1e-6 within one bracket.

The threshold must not depend on the decision before it. With the SR latch of NAND gates driven from `la` and `lb` directly (commit 6d11da9) it lay about 3.4 mV lower with `q` high before the edge than with `q` low, because the latch loaded the two StrongARM outputs differently in its two states. The inverters in front of the SR latch remove that. The bench runs two searches, one with `q` held high before every decision and one with `q` held low, where a decision at ±48 mV sets the state when the last one left it wrong. It prints their middle as `offset_mv`, the value of `vin - vtap` at which `q` changes, and their difference as `hysteresis_mv`, which now stays within one bracket of the search either way. With a 3 mV source planted in series with the comparator's `vin` and no mismatch, the bench reads -3.00 mV (test `offset-planted`).

| Samples | Sigma (mV) | Mean (mV) | Range (mV) | Hysteresis (mV) |
|---|---|---|---|---|
| 40 (the row) | 3.22 | -0.30 | -9.89 to 6.83 | 0 to 0.03 |
| 300 | 2.88 | -0.04 | -9.89 to 7.92 | -0.03 to 0.03 |

Both runs are `signoff sim signoff/adc.toml offset --corner tt --schematic`, with `--samples 40` and `--samples 300`, at commit e122ef7 (seeds 1 to N). The sigma misses the 2.5 mV stretch row, and the row stands on the pending list with its figure. The means lie within one standard error (0.51 and 0.17 mV) of zero. After extraction, `signoff run signoff/adc.toml` at commit 6433745 reads 2.79 mV sigma over the row's 40 samples, which still misses the row.

We compare the sigma with a Pelgrom estimate from the kit's mismatch parameters, taken as in the pair's notes (Pair offset, Hand estimate). `tclsh designs/adc/pelgrom.tcl` reads the threshold coefficients and the nfet geometry factor from the kit's continuous models, and the gm of the pair and of the loads and the preamplifier's gain from an operating point at tt and 27 C with both inputs at tap 1 (50.0 mV). The loads are referred to the input through their gm ratio and the latch's input pair through the gain.

| Term | Units a side | Own sigma (mV) | Referred by | At the input (mV) |
|---|---|---|---|---|
| Input pair | 4 of 8/1 pfet | 1.464 | 1 | 1.464 |
| Loads | 2 of 0.42/16 nfet | 2.011 | gm ratio 0.480 | 0.964 |
| Latch input pair | 2 of 2/0.5 nfet | 4.312 | 1 / gain, gain 2.062 | 2.092 |
| Root sum of squares | | | | 2.729 |

The figures are from that script at commit 6d11da9. The simulated sigma is 1.18 times the estimate over 40 samples and 1.05 times over 300, and the 40-sample figure is itself uncertain by about 11%. The estimate leaves out the StrongARM's cross-coupled pairs. A 10 mV source on the gates of one side's units moved the offset by 10.0 mV for the input pair, 4.73 mV for the loads, 4.78 mV for the latch's input pair, 0.20 mV for the cross-coupled nfets and 0.14 mV for the cross-coupled pfets (exploratory runs, not kept). The first three confirm the referral factors, and the last two add 0.41 and 0.21 mV to the estimate, for 2.77 mV in all. The latch's input pair is the largest term, so a lower offset needs either a larger latch pair or more preamplifier gain.

### Decision time and kick

`designs/adc/benches/decide.sp` runs at tap 1 of each corner through `tap.tcl`. Since tap 1 is VREF/8, the tap voltage is also the LSB, and `vin` steps from half an LSB on one side of the tap to half an LSB on the other at 150 ns. The first `clk` edge, at 50 ns, decides the other way, so that `q` swings at the second edge at 2.55 us. `vtap` is fed from an ideal copy of the tap through 1.25 MOhm, with the tap capacitor on it, and a zero-volt source carries the pin's current. The run is made for each sign of the input. The bench prints:

- `decide_ns`, the time from `clk` at half swing to `q` at half of its swing, the worse of the two signs.
- `kick_mv`, the largest disturbance of `vtap` from 1 ns before the second edge to 1 us after it, which holds the decision and the reset at the falling edge 50 ns later.
- `kick_fc`, the largest charge that has left the pin over the same window, the integral of its current. This equals C_tap times the disturbance plus the charge that went out through the segment.
- `swing_pb_mv`, the largest move of `pb` over that window, for the check below, and `step_mv`, the tap's largest disturbance after the step of `vin`.

The deck runs at `reltol=1e-5`, because the default tolerance read the decision up to 10% short. From 1e-4 down the figures agree within 1%.

| Corner | Decision -40 / 27 / 125 C (ns) | Kick (mV) | Kick charge (fC) | Swing of `pb` (mV) | Step of `vin` (mV) | LSB (mV) |
|---|---|---|---|---|---|---|
| tt | 2.02 / 1.76 / 1.56 | 0.70 / 0.83 / 1.15 | 0.078 / 0.093 / 0.129 | 54 / 61 / 71 | 7.7 / 6.7 / 6.3 | 50.0 / 50.0 / 49.8 |
| ss | 1.94 / 1.69 / 1.50 | 0.69 / 0.82 / 1.23 | 0.077 / 0.092 / 0.138 | 55 / 62 / 72 | 8.3 / 7.2 / 6.8 | 53.8 / 53.9 / 53.8 |
| ff | 2.16 / 1.87 / 1.64 | 0.71 / 0.84 / 1.11 | 0.080 / 0.095 / 0.125 | 53 / 60 / 70 | 7.2 / 6.2 / 5.8 | 46.2 / 46.2 / 45.8 |
| sf | 2.35 / 1.99 / 1.73 | 0.66 / 0.78 / 1.00 | 0.074 / 0.088 / 0.112 | 51 / 59 / 69 | 5.6 / 4.8 / 4.5 | 36.4 / 36.5 / 36.2 |
| fs | 1.78 / 1.58 / 1.43 | 0.74 / 0.90 / 2.05 | 0.084 / 0.102 / 0.190 | 56 / 63 / 72 | 9.9 / 8.5 / 8.0 | 63.6 / 63.6 / 63.4 |

All figures are from `signoff sim signoff/adc.toml decide --schematic` at commit e122ef7, with C_tap at 110 fF. The columns after the first hold -40, 27 and 125 C in that order.

After extraction the rows `cmp_decide`, `cmp_kick` and `cmp_kick_charge` carry the same figures without limits. From `signoff run signoff/adc.toml` at commit 6433745:

| Corner | Decision -40 / 27 / 125 C (ns) | Kick (mV) | Kick charge (fC) |
|---|---|---|---|
| tt | 7.36 / 6.03 / 5.06 | 4.69 / 4.73 / 5.06 | 0.441 / 0.500 / 0.595 |
| ss | 7.10 / 5.81 / 4.87 | 4.54 / 4.59 / 5.33 | 0.460 / 0.519 / 0.621 |
| ff | 7.88 / 6.45 / 5.44 | 4.85 / 4.89 / 4.93 | 0.444 / 0.488 / 0.569 |
| sf | 8.85 / 7.04 / 5.74 | 4.55 / 4.60 / 4.67 | 0.412 / 0.469 / 0.553 |
| fs | 6.32 / 5.32 / 4.59 | 4.85 / 4.88 / 5.78 | 0.480 / 0.540 / 0.675 |

The wiring makes every decision three to four times slower, 8.85 ns at worst (`sf`, -40 C), which still leaves the 50 ns high phase of a 10 MHz clock more than five times the time it needs. The kick grows about five times, to 4.5 to 5.8 mV, while the swing of `pb` grows only from 61 to 67 mV at tt, 27 C. Most of the added charge therefore reaches `vtap` through the wiring itself, where its metal-2 stubs and its trunk pass the trunks of nets that swing the whole supply, rather than through the input pair. At `sf` it is 0.13 LSB, still inside the 0.25 LSB of the kickback row. Keeping `vin` and `vtap` away from `clk`, `la`, `lb` and `q`, or shielding them with supply trunks, would take most of it back, and is left for the converter's layout.

On the schematic the decision is slowest at `sf`, -40 C (2.35 ns), and takes 1.94 ns at `ss`, -40 C; after extraction it takes 8.85 and 7.10 ns there (the table above), and longer with less overdrive. The inverters in front of the SR latch add 0.06 to 0.10 ns to every decision on the schematic against the NAND latch of commit 6d11da9. We choose a converter clock of 10 MHz, a 100 ns period with 50 ns high; the slowest extracted decision above takes 18% of the high phase. The decision is not what limits the clock; the preamplifier is. On the schematic its time constant is about 33 ns at tt and 27 C, so it follows a change of `vin` to within 5% from one edge to the next. After extraction the wiring on `pa` and `pb` doubles the time constant to about 66 ns, and 100 ns after a 20 mV step of `vin`, `pa - pb` still lacks 22% of its final change (4.9% on the schematic), so the extracted preamplifier does not settle to 5% within one period. The tap recovers from a kick with 1.25 MOhm times its 201 fF (251 ns), but the rising and falling edges throw charges of opposite sign, whose sum is below 0.01 fC 150 ns after the rising edge, so kicks do not build up from one period to the next. The time constants, the step's remainders and the charge sum are from exploratory runs at tt, 27 C, not kept; the step was run on the schematic and on the extracted `cmp` (commit b5c8c68) with `vtap` held at 50 mV by an ideal source and `clk` held low.

The largest kick is 2.05 mV at `fs`, 125 C (0.032 LSB). At `sf`, where the LSB is smallest, it stays under 1.00 mV (0.028 LSB), far inside the 0.25 LSB of the kickback row. A step of `vin` disturbs the tap more than a decision does. Through the input pair's gate-source capacitance and the tail, a one-LSB step with a 1 ns edge moves the tap by 4.5 to 9.9 mV (0.12 to 0.16 LSB), and that disturbance decays with the same 251 ns. The converter's ramp deck should therefore step `vin` at least 1 us before a rising edge of `clk`, or its `kickback_lsb` will read the input's own coupling.

We check the kick charge against `C_gd * dV` of the input pair at tt and 27 C. The kit's BSIM4 model reports the intrinsic gate-drain capacitance (`cgd`, 0.017 fF a unit in saturation) apart from the overlap (`cgdo`, 0.59 fF a unit), so C_gd is taken as their sum over the four units of side B, and `pelgrom.tcl` prints it.

| Figure at tt, 27 C | Value |
|---|---|
| C_gd of side B, overlap included | 2.43 fF |
| Swing of `pb` at the decision | 60.8 mV |
| C_gd times the swing | 0.148 fC |
| Gate capacitance of side B in all (`cgg` with both overlaps) | 91.2 fF |
| `kick_fc` | 0.093 fC |
| `kick_fc` times (C_tap + C_gate) / C_tap | 0.171 fC |
| `kick_mv` times (C_tap + C_gate) | 0.167 fC |

The charge through the pin is the part of the injected charge that the tap capacitor takes, and the rest stays on the gate's own capacitance. Scaled back by (C_tap + C_gate) / C_tap, it is 1.15 times `C_gd * dV`, and the disturbance times the whole capacitance gives 1.13 times. Most of the remainder is the tail, which falls slightly at the decision and couples to the gate through the gate-source capacitance. The architecture expected 1 to 4 fC for a 0.5 to 1 V step at the preamplifier's output. The preamplifier's outputs do not take part in the regeneration, though, and the latch only kicks `pa` and `pb` together by 51 to 72 mV through the gates of its input pair, so the kick is 0.07 to 0.19 fC.

#### Tap capacitance

We choose C_tap = 110 fF, the low end of the architecture's range, since the kick stays under a seventh of the kickback row's 0.25 LSB at every corner. A larger capacitor would cut the kick and the input's coupling further, but it slows the ladder's settling from zero. Every tap comes within half an LSB in about `15 R_seg (C_tap + C_body)` (design review, case 22), and each tap also carries the gate of its comparator's side B, which adds 91 fF.

`C_body` is taken from the kit's models for a 1.25 MOhm segment of `res_xhigh_po_0p69`. The binned model carries an area term of 0.106 fF/um2 and a sidewall term of 0.0504 fF/um along both edges. A segment of 431 um is 1.25 MOhm there, and it has 31.8 fF of area and 44.0 fF of sidewall capacitance, 75.8 fF in all. The continuous model carries only the area term on a body 0.634 um wide, so its 396 um segment has 26.8 fF. We take the larger, 76 fF.

| | C_tap + C_body | With the comparator's gate |
|---|---|---|
| Capacitance a tap | 186 fF | 277 fF |
| 15 R_seg C | 3.48 us | 5.19 us |

| Reference start-up after extraction | Start-up (us) | Left of 20 us (us) | Left after the ladder, with the gate (us) |
|---|---|---|---|
| Worst with the passives at their extremes | 11.38 | 8.62 | 3.43 |
| Binned models | 10.02 | 9.98 | 4.79 |
| Continuous models | 9.37 | 10.63 | 5.44 |

The start-up times are those of the reference's datasheet with `ibias` in place (vref datasheet, Results after extraction, tables of commit c95e458). The 3.43 us left in the worst case must hold the enable's two synchroniser stages, the clock gate and the first conversion, about four periods or 0.4 us at 10 MHz. With 220 fF the ladder would take 7.26 us and leave 1.36 us, and 440 fF would miss the 20 us by 2.8 us. The drawn ladder's step response is compared with these figures in Ladder, Settling.

## Ladder

The cell `ladder` gives the seven thresholds of the converter. Eight equal segments of `res_xhigh_po_0p69` run from `vref` to `vss`, so tap k sits at k/8 of VREF, and each tap carries a MIM capacitor to `vss` that holds it against the comparators' kick.

| Port | Direction | Function |
|---|---|---|
| `vref` | input | top of the ladder, from the reference |
| `vss` | supply | bottom of the ladder, and the capacitors' bottom plates |
| `tap_1` to `tap_7` | output | k/8 of VREF, to comparator k |

The subcircuit line is `.subckt ladder vref vss tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7`. `designs/adc/ladder.tcl` holds the sizes and writes `designs/adc/ladder.sch` from them, and `make` netlists it with xschem into `build/adc/ladder.spice`.

| Part | Device | Size | Count | Value at tt, 27 C |
|---|---|---|---|---|
| Segment | `res_xhigh_po_0p69` units in series | l = 49.6 um each | 8 a segment, 64 in all | 1.2516 MOhm a segment, 10.01 MOhm in all |
| Tap capacitor | `cap_mim_m3_1` | 7.27 x 7.27 um | 7 | 110.1 fF |

The segment value is read from the ladder bench's operating point at tt (`r_seg_mohm`), and the capacitance from an ac run of one capacitor in the continuous models (exploratory, not kept). The architecture asks for at least 10 MOhm. The drawn ladder moves VREF by 1.06 to 1.11% over the five corners in the continuous set, and by 1.20 to 1.27% in the binned set (see Load on the reference). In the binned models the same units give 1.1534 MOhm a segment at 27 C, 9.23 MOhm in all.

The kit's continuous model puts half of each unit's body capacitance on each of its ends, (l + 2.08 um) times the body's 0.634 um times 0.106 fF/um2, 3.47 fF a unit and 27.8 fF a segment. The binned model adds a sidewall term, about 69 fF a segment in all (Tap capacitance above). Both are spread along the segment, not lumped at the taps.

### Layout

`designs/adc/layout.tcl` draws the ladder after the comparator, into `build/adc/ladder.mag`.

| Cell | Call | Size (um) |
|---|---|---|
| `ladder_segments` | `aegra::resarray -dev res_xhigh_po_0p69 -l 49.6 -units {s1 8 ... s8 8} -rows 2 -dummies 1` | 51.1 x 128.3 |
| `ladder_cap` | `aegra::capacitor -dev cap_mim_m3_1 -w 7.27 -l 7.27`, placed seven times | 8.75 x 8.75 |

Eight single segments cannot share one centre in one row, so each segment is eight units in two mirrored rows. The four lower units of `s1` stand at the left end of the lower row and its four upper units at the right end of the upper row, and `s8` the other way round, so every segment's centroid lies on the array's centre while its own links stay one unit long. `make checks` finds all eight centroids at (27.535, 35.395) um. The segment `sk` joins tap k-1 at its `sk_a` pin and tap k at its `sk_b` pin.

The nine nets have metal-3 trunks left of the segments, and every pin of the array reaches its trunk on metal 2. The capacitors lie over the left end of the segments, 3 um clear of the trunks (capm.11), tap 1 lowest, each joined to its tap's trunk and to the `vss` trunk on metal 4, as the reference's capacitors are. The ports are labelled on metal 3 at the top of their trunks. The cell is 60.9 x 128.3 um, 7,817 um2.

### Sign-off

`signoff run signoff/adc.toml`, on the tree of commit 7b1bbfd, passes `drc` for `ladder`, `lvs` with 71 devices and 9 ports (the 64 units and 7 capacitors; the 4 dummy units are dropped), and `pex` with 644.5 fF of wiring, extracted with `parasitics = "c"` as for every cell without a transistor.

| Wiring capacitance, by nets | fF |
|---|---|
| taps and `vref` to `vss` | 106.4 |
| between taps | 83.5 |
| links inside the segments to `vss` | 185.9 |
| between links | 208.6 |
| between links and taps | 60.1 |

Each tap net carries 40 to 52 fF of it in all. The sums are of the extracted netlist's capacitors, grouped by net (exploratory script, not kept).

The planted fault `ladder_short` (`tests/faults/ladder_short.patch`) joins the trunks of tap 3 and tap 4 with a metal-3 bar in the layout only. `signoff` catches it in `lvs`: "the ports tap_3 and tap_4 are shorted".

### Settling

The `ladder` bench (`designs/adc/benches/ladder.sp`) starts from the reference's zero-current state with `en` rising at 1 us, as the reference's start-up bench does, with the extracted ladder on the reference's extracted netlist. It prints `settle_us`, the time from the edge until every tap stays within half an LSB (VREF/16) of its value at the continuous operating point, by the last-sample-out rule of design review case 14. In the same transient a second copy of the ladder takes an ideal 0.4 V step at the same edge, and its figure is `step_us`. `vref_us` is the reference's own 1% settling under the ladder. The run steps at 0.1 us for 24 us after the edge, so a ladder that has not settled reads 24 us.

`signoff` runs the bench through `designs/adc/benches/behind.tcl`, which adds the reference's netlist from `build/extracted/vref.spice`, written by `signoff extract signoff/vref.toml vref`, and refuses one that is missing or older than the reference's layout. The reference is not a cell of `signoff/adc.toml`, because `signoff` would then put its extracted netlist into every bench of the converter. With it there, the `cmp_op` operating points fell back on gmin stepping over the reference's wiring resistors and took tens of seconds a run against 1.2 s (a run that was stopped, not kept).

From `signoff run signoff/adc.toml` on the tree of commit 7b1bbfd, in us:

| Corner | `settle_us` -40 / 27 / 125 C | `step_us` -40 / 27 / 125 C | `vref_us` -40 / 27 / 125 C | VREF at 27 C (V) |
|---|---|---|---|---|
| tt | 3.09 / 3.74 / 4.88 | 3.29 / 3.34 / 3.28 | 8.29 / 5.14 / 5.88 | 0.4002 |
| ss | 3.08 / 3.75 / 4.77 | 3.28 / 3.35 / 3.27 | 7.48 / 5.25 / 5.97 | 0.4310 |
| ff | 3.21 / 3.84 / 5.06 | 3.31 / 3.34 / 3.36 | 8.61 / 4.94 / 5.76 | 0.3697 |
| sf | 3.75 / 4.57 / 5.69 | 3.35 / 3.27 / 3.29 | 9.35 / 5.37 / 6.19 | 0.2915 |
| fs | 3.07 / 3.30 / 4.27 | 3.27 / 3.30 / 3.37 | 4.57 / 4.90 / 5.57 | 0.5089 |

The project row `ladder_settle` asks for every tap within half an LSB by 15 us after the enable edge, which leaves 5 us of the 20 us first-valid budget for the synchroniser, the clock gate and the first conversion. It is met at every corner and temperature, at worst 5.69 us at sf, 125 C. Half an LSB is a wider band than the reference's 1%, so the taps settle before VREF does when cold. Taken apart, the worst step (3.37 us) after the worst start-up of the reference's datasheet (9.37 us) gives 12.74 us and leaves 7.26 us. With the passives at their extremes (11.38 us) it leaves 5.25 us, before the higher resistance of that corner is counted.

#### Hand figure

| At tt, 27 C | C a tap (fF) | 15 R_seg C (us) | Simulated `step_us` (us) | Simulated over hand |
|---|---|---|---|---|
| Schematic: C_tap + C_body | 137.9 | 2.59 | 2.61 to 2.70 | 1.01 to 1.04 |
| Extracted, same hand figure | 137.9 | 2.59 | 3.27 to 3.37 | 1.26 to 1.30 |
| Extracted, with each tap's 47 fF of wiring in C_tap | 184.9 | 3.47 | 3.27 to 3.37 | 0.94 to 0.97 |

R_seg is 1.2516 MOhm, C_tap 110.1 fF and C_body 27.8 fF. The schematic row is from `signoff sim signoff/adc.toml ladder --corner tt --schematic` at commit ed4c318, at tt and three temperatures, and the extracted rows span the fifteen points of the table above. On the schematic the rule holds within 4%, about the 0.1 us step of the run. An RC model of the same network, with the body capacitance lumped at the taps or spread over the units, gives 2.62 and 2.61 us (exploratory calculation, not kept), so spreading the body capacitance hardly matters. The layout adds 40 to 52 fF to each tap and more to the links inside the segments, and the extracted ladder is 1.26 to 1.30 times the plain hand figure, just inside the 30% that the comparison allows. Counting each tap's wiring as part of C_tap brings it within 6%.

In the binned models the extracted ladder takes 3.84 us for the same step at tt, 27 C, against 3.26 us in the continuous models at a 0.02 us step (exploratory runs, not kept). The binned segment is 8% lower, 1.1534 MOhm, but its body carries the sidewall capacitance as well, and 15 R_seg (C_tap + 69 fF + 47 fF) gives 3.92 us. With the binned start-up of the reference (10.02 us) the taps are settled by 13.86 us, leaving 6.1 us.

### Tap ratios

The `ratio` bench (`designs/adc/benches/ratio.sp`) holds the ladder's top at 0.4 V and prints the worst tap error against k/8 of it, in LSB (`ratio_lsb`). After extraction it is 0.00021 LSB at tt, ss and ff alike (the project row `ladder_ratio`, `signoff run signoff/adc.toml` on the tree of commit 7b1bbfd), at tap 4. The corners do not move the resistors, and what is left comes from the model's dependence on the voltage to the substrate, which differs along the ladder. Over 40 fixed-seed mismatch samples at tt (`signoff sim signoff/adc.toml ratio --corner tt --samples 40`) the worst tap error is 0.0021 to 0.0080 LSB, with a sigma of 0.0017 LSB. The reference's divider, the primitives' `resarray` bench, reads 0.10 to 0.12% of ratio error over tt, ss and ff, most of it from the 11 V that 1 uA puts across its 59 segments. The ladder's 0.00021 LSB is 0.005% of its middle tap, twenty times less, and far below what the comparators' offset (2.79 mV sigma, 0.08 LSB at sf) makes of a threshold.

### Load on the reference

The ladder hangs directly on `vref`, so its current drops VREF across the reference's output resistance, and a ladder resistance that moves with temperature moves VREF with it. We measure both effects on the extracted netlists of the reference and the ladder, in a study run outside CI. `tclsh designs/adc/load.tcl` runs the reference's `op` bench (VREF at 27 C) and its `tc` bench (the box TC over its 13 temperatures) with and without the ladder on `vref`, at the five process corners, in the continuous set that `signoff` holds and in the binned set, which keeps the temperature coefficient of `res_xhigh_po`. Each corner and set is one ngspice process. The ladder hangs from `vref` through a resistor that each section sets to 1 mOhm or 1 TOhm, so that both cases share one load of the models, and a zero-volt source in series reads the ladder's current.

All figures below are from that script at commit 9cc6905, run after `make`, `signoff extract signoff/vref.toml vref` and `signoff extract signoff/adc.toml ladder` (346 s on three workers). From that commit the operating points run at `reltol=1e-5`, as the `tc` bench does (Model sets in the reference's notes). The first run of the study, at commit 9d62cf1 and the default tolerance, gave the same shifts of VREF within 0.01% and TC shifts up to 5.0 ppm/C away from these.

| Corner | Set | VREF bare (V) | VREF loaded (V) | Shift (%) | TC bare (ppm/C) | TC loaded (ppm/C) | TC shift (ppm/C) |
|---|---|---|---|---|---|---|---|
| tt | continuous | 0.40456 | 0.40016 | -1.087 | 33.83 | 32.15 | -1.67 |
| tt | binned | 0.40133 | 0.39635 | -1.241 | 67.16 | 84.16 | +17.01 |
| ss | continuous | 0.43559 | 0.43097 | -1.061 | 28.68 | 27.32 | -1.35 |
| ss | binned | 0.42472 | 0.41957 | -1.212 | 108.62 | 123.72 | +15.10 |
| ff | continuous | 0.37359 | 0.36943 | -1.114 | 50.94 | 50.96 | +0.02 |
| ff | binned | 0.37784 | 0.37306 | -1.265 | 29.69 | 19.49 | -10.20 |
| sf | continuous | 0.29474 | 0.29152 | -1.094 | 45.83 | 43.85 | -1.99 |
| sf | binned | 0.28093 | 0.27757 | -1.197 | 547.22 | 560.33 | +13.11 |
| fs | continuous | 0.51444 | 0.50889 | -1.080 | 25.56 | 24.08 | -1.48 |
| fs | binned | 0.52200 | 0.51538 | -1.268 | 188.99 | 167.54 | -21.46 |

The ladder's resistance is V(vref) over its current in the loaded `op` runs. The reference's output resistance is the drop in VREF over the same current at 27 C.

| Set | Ladder at tt, -40 / 27 / 125 C (MOhm) | Ladder, other corners | Reference output at 27 C (kOhm) |
|---|---|---|---|
| continuous | 10.0123 / 10.0127 / 10.0106 | within 0.0004 MOhm of tt | 107.4 (ss) to 112.8 (ff) |
| binned | 10.2447 / 9.2269 / 8.1400 | within 0.0001 MOhm of tt | 111.8 (sf) to 118.5 (fs) |

The unloaded TC equals the committed tables of commit 1389ae5 to the printed digits, in both sets. The unloaded VREF lies within 0.3 mV of the committed figures of the `op` bench, which reads it at the default tolerance (0.37385 V at ff against 0.37359 V here).

- **Shift.** VREF falls by 1.06 to 1.11% in the continuous set and by 1.20 to 1.27% in the binned set, beyond the 0.75 to 0.9% we expected from the design review's output resistance of about 90 kOhm. The reference's output resistance is 107 to 113 kOhm in the continuous set, and an exploratory run of the same deck on the schematic netlist at tt read -1.084% (not kept), so the extra resistance is the reference's own and not its wiring. In the binned set the ladder is also 7.8% lower at 27 C and the output resistance 1 to 8% higher.
- **TC shift.** In the continuous set the ladder moves by under 0.03% over temperature, and the TC moves by -2.0 to +0.02 ppm/C. In the binned set the ladder falls from 10.24 MOhm at -40 C to 8.14 MOhm at 125 C, and the TC moves by -21.5 to +17.0 ppm/C, about four times the 5 ppm/C we expected, with a sign that depends on the shape of each corner's unloaded curve. The binned TC shifts, and the binned ladder's figures at -40 and 125 C, rest on that set's coefficient of `res_xhigh_po`, which the continuous set drops.
- **Rows.** With the ladder the continuous TC is at most 51.0 ppm/C (ff), inside the 150 ppm/C row. In the binned set tt and ss rise to 84.2 and 123.7 ppm/C and stay inside it, and sf and fs miss it with or without the ladder, so the ladder turns no met corner into a miss.

## Encoder

The cell `encoder` turns the seven comparator outputs into the 3-bit code, registers it, and synchronises the enable. It is built from `sky130_fd_sc_hd` cells only, placed as instances of the kit's own layouts.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V and ground, the cells' VPWR and VPB, VGND and VNB |
| `clk` | input | the converter's clock |
| `en` | input | the converter's enable |
| `q_1` to `q_7` | input | comparator k high when `vin` is above tap k |
| `gclk` | output | `clk` gated by the synchronised enable, to the comparators |
| `en_sync` | output | the synchronised enable, to the comparators |
| `d_0` to `d_2` | output | the code, updated at the falling edge of `gclk` |

The subcircuit line is `.subckt encoder vdd vss clk en q_1 q_2 q_3 q_4 q_5 q_6 q_7 gclk en_sync d_0 d_1 d_2`. The instance table in `designs/adc/encoder.tcl` is the one source: the script writes `designs/adc/encoder.sch` from it, `make` netlists that with xschem into `build/adc/encoder.spice` and writes the Verilog netlist `build/adc/encoder.v` for the logic test, and the layout places the same instances.

| Instance | Cell | Function |
|---|---|---|
| `sync_1`, `sync_2` | `dfrtp_1` | two flip-flops on `clk` from `en`, both cleared while `en` is low |
| `gate` | `dlclkp_1` | the clock gate, which takes `en_sync` only while `clk` is low |
| `count_1` to `count_4` | `fa_1` | the count of comparators that are high |
| `out_0` to `out_2` | `dfrtn_1` | the code on the falling edge of `gclk`, cleared while `en_sync` is low |

### Code and bubbles

The code is the number of comparators that are high. `count_1` and `count_2` add `q_1` to `q_3` and `q_4` to `q_6`, `count_3` adds their sums and `q_7` into bit 0, and `count_4` adds the three carries into bits 1 and 2. For a clean thermometer pattern the count is the code. A single bubble, one comparator out of order, differs from a clean pattern in one comparator, so its count is within one LSB of that clean code, whichever way the comparator is wrong and wherever it sits. A bubble two or more taps away from the transition still moves the code by only one LSB, where a decoder of the 1-to-0 transition would see two transitions.

| Pattern `q_7` to `q_1` | Code | Nearest clean codes |
|---|---|---|
| `0000101` | 2 | 1, 3 |
| `0000100` | 1 | 0 |
| `0010111` | 4 | 3, 5 |
| `0111011` | 5 | 6 |
| `1000111` | 4 | 3 |
| `1111110` | 6 | 7 |

There are 36 single-bubble patterns, each a pattern one comparator from a clean code and not clean itself. `tests/adc_encoder.test` holds the code of every one of the 128 patterns as a table of its own and runs the Verilog netlist on the kit's cell models in Icarus Verilog (`FUNCTIONAL`, unit delays, with power pins): all 128 codes are those of the table, so the 8 clean codes are exact and all 36 single bubbles are within one LSB of each nearest clean code, and no pattern is a miss. The same test holds `d_0` to `d_2` at zero over seven clocks with `en` low, and checks that `en_sync` rises at the second rising edge of `clk` after `en` and that `gclk` has no edge before it. Planted copies of the netlist (`q_7` left out of the count, a one-stage synchroniser, a gate on `en` rather than `en_sync`, an unknown cell) each fail it.

### Enable

`en` clears both synchroniser stages at once when it falls, and sets `en_sync` at the second rising edge of `clk` after it rises. `en_sync` holds every comparator's latch in reset and clears the output register while it is low, so no code from an earlier window is read as new. The clock gate is the kit's latch-based `dlclkp_1`: its latch is open only while `clk` is low, so `en_sync` changing while `clk` is high changes `gclk` only at the next rising edge, and every pulse of `gclk` is a whole high phase of `clk` (design review, case 23).

The `runt` bench (`designs/adc/benches/runt.sp`) runs the encoder on a 10 MHz clock with 50 fF on `gclk`. `en` rises at 10 ns, falls at 470 ns within the high phase from 450 ns, and rises again at 570 ns within the high phase from 550 ns, which the synchroniser passes on at 750 ns, again with `clk` high. The bench prints the number of whole pulses of `gclk` and the shortest of them at half the supply (`runt_ns`), or 0 ns when there is none.

From `signoff run signoff/adc.toml` at commit 2bc6887, on the extracted encoder:

| Corner | Whole pulses of `gclk` | `runt_ns` |
|---|---|---|
| tt | 4 | 49.78 |
| ss | 4 | 49.71 |
| ff | 4 | 49.76 |
| sf | 4 | 49.69 |
| fs | 4 | 49.84 |

The four pulses are those from 250, 350, 450 and 850 ns. The pulse from 450 ns is whole although `en` falls 20 ns into it, and no pulse starts at 750 ns, where `en_sync` rises with `clk` high.

Every pulse through the clock gate is 0.2 ns shorter than the 50 ns high phase of `clk`, because the gate's output follows the rise of `clk` later than its fall. The high phase is half the period, so read literally the rule of no pulse under half the period is missed by those 0.2 ns on every pulse, runt or not. The project row `enable_runt` therefore asks for at least 45 ns, 90% of the high phase, which no pulse cut by the enable can reach.

With a plain `and2_1` in place of the clock gate (`tests/cases/encoder_and2.patch`, applied by `tests/adc_gate.test` to a copy of the table and netlisted by the Makefile's own rule), the same bench on the schematic netlist at tt reads a pulse of 20.12 ns, from 450.5 to 470.6 ns, and two pulses of 49.55 ns where `en_sync` rises 0.25 ns into a high phase. With the clock gate the schematic reads 49.80 ns.

### Layout

`::encoder_layout` in `designs/adc/layout.tcl` places the table's cells as instances of the kit's `.mag` cells in three rows of 2.72 um, the middle row flipped so that rows share their rails. Each row starts with a `tapvpwrvgnd_1`, and another tap goes in before any cell that would end more than 15 um past the last one, eight taps in all. The script refuses a placement where a point of a row lies more than 15 um from a tap. The farthest points are 6.44, 9.20 and 14.72 um from a tap in the three rows.

| Row, from the bottom | Cells |
|---|---|
| 0 | `sync_1`, `sync_2`, `gate` |
| 1, flipped | `out_2`, `out_1`, `out_0` |
| 2 | `count_1`, `count_4`, `count_3`, `count_2` |

Each pin is reached through its own via on a short metal-2 stub, metal-3 tracks run over the cells, and metal-4 columns join the nets of two rows (`en_sync`, `gclk`, `code_0` to `code_2`). The VGND rails join a metal-1 spine on the left and the VPWR rails one on the right, where `vss` and `vdd` are labelled. The other ports are labelled on their metal-3 tracks inside the cell, so the converter reaches them from metal 4. The cell is 32.76 x 8.64 um, 283 um2.

### Sign-off

`signoff run signoff/adc.toml` at commit 2bc6887 passes `drc` for `encoder`, `lvs` with 272 devices and 16 ports (the kit cells' transistors, matched against the kit's subcircuits), and `pex` with 143.6 fF of wiring.

The encoder is extracted with `parasitics = "c"`. With wire resistance Magic's netlist carries 2,147 resistors on wires of a few um, and one run of the `runt` bench at tt took 285 s of CPU against 9 s with capacitance alone, for 49.74 against 49.78 ns (`signoff sim signoff/adc.toml runt --corner tt`, the first with the cell as `rc` on the tree of commit 75d8ce2). Of the converter's cells so far, the comparator is extracted with wire resistance, and the ladder and the encoder with capacitance alone.

The `codes` bench (`designs/adc/benches/codes.sp`) runs the eight clean thermometer patterns through the extracted encoder at tt, one a clock period, each registered at a falling edge of `gclk` and read 40 ns later, as a second simulation of the logic test. At commit 2bc6887 all eight codes read right (`wrong_codes` 0, row `encoder_codes`).
