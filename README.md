# Aegra

Aegra is a Tcl package for Magic 8.3 on sky130A. It tiles a small set of hand-drawn leaf cells (unit transistor, dummy, tap, unit poly-resistor segment, MIM capacitor unit, and the corner and edge pieces of a ring) into matched layout primitives and writes, for each primitive, a `.mag` layout and the SPICE subcircuit that the call describes. The package will carry two blocks built with it: a CMOS-only voltage reference (the weighted gate-source voltage difference of an NMOS and a PMOS) and a 3-bit flash ADC that uses it.

The package is complete: the current mirror (`aegra::mirror`), the differential pair (`aegra::pair`), the resistor array (`aegra::resarray`), the general device array (`aegra::devices`), the MIM capacitor array (`aegra::capacitor`), the guard ring (`aegra::guardring`) and the layout checks (`aegra::centroid`, `aegra::check`). Its ten example cells pass DRC, LVS and extraction in `signoff`. The reference is sized (`doc/vref_sizing.md`), drawn as a schematic and laid out with Aegra (`make layout`), has an xschem symbol whose testbench runs the `op` bench (`doc/vref.md`, Views), and `signoff run signoff/vref.toml` passes DRC, LVS, extraction and its LEF, with every binding row met on the extracted netlist at the five corners (`doc/vref.md`). In the kit's binned model set, on the extracted netlist, it meets its rows at tt, ss and ff, and misses the TC row at sf and fs (`doc/vref.md`, Model sets). Of the converter, the comparator `cmp` and the resistor ladder `ladder` are drawn as schematics and laid out with Aegra. Both pass DRC, LVS and extraction, the comparator meets its headroom row and the ladder its settling row at the five corners (`doc/adc.md`). The encoder is drawn as a schematic of `sky130_fd_sc_hd` cells and placed and routed from the same table as instances of the kit's cells. Its Verilog netlist gives the code of the table for all 128 comparator patterns on the kit's cell models (`tests/adc_encoder.test`), and it passes DRC, LVS, extraction and its clock-gate and code rows. The converter's top cell is not built. `signoff/pending` lists every item that is still open.

## Tools

| Tool | Use |
|---|---|
| Magic 8.3 with the sky130A rcfile (`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`) | runs the package, draws and extracts |
| netgen | LVS |
| ngspice | benches |
| KLayout with the kit's sky130 deck | second DRC pass |
| xschem | schematics of the blocks |
| Icarus Verilog (`iverilog`, `vvp`) | the testbench of the reference's behavioural model, and the encoder's logic test on the kit's cell models |
| tclsh 8.6 with tcltest and tcllib | the test suite, run inside Magic; tcllib's `json` |
| Python 3.11 or later | its `tomllib` reads the limits file for `make models` |
| `signoff` | the sign-off command, installed on the machine |

`signoff` runs the kit's DRC and LVS, extracts parasitics and runs the benches on the extracted netlists at the corners of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

```
make          # builds every layout and netlist from source into build/ (the reference's, the comparator's, the ladder's and the encoder's netlists and the reference's testbench with xschem, and the encoder's Verilog netlist `build/adc/encoder.v`)
make test     # runs the tcltest suite inside Magic; the last line is "N passed, N failed"
make test TESTS="route.test devices.test"   # some test files only; every run has its own folder under build/tests
make checks   # runs the centroid, ring-closure and well-tie checks on every built primitive, the reference's cells and ring and the converter's cells, and aegra::check on the converter's matched cells
make checks-prims  # the same checks on build/prims alone, which the primitives' planted faults run
make layout   # the reference's layout into build/vref/vref.mag, its LEF into build/vref/vref.lef, its Aegra cells into build/vref/cells
make views    # rebuilds the reference's LEF and testbench netlist and copies them to designs/vref/views/ for committing
make datasheet  # writes doc/vref_datasheet.md and its plot from the tables in designs/vref/measured
make tables   # copies the last sign-off and make models tables of the reference into designs/vref/measured
make tables-check  # compares this clone's sign-off and make models tables with the committed ones, within 1% (a settling time within 1% and one 0.1 us sample)
make sizing   # measures the coefficients and the bias law, sizes the reference and confirms it (a few minutes)
make schematic  # writes designs/vref/vref.sch from the sizing result, designs/adc/cmp.sch from its group table, designs/adc/ladder.sch from its sizes and designs/adc/encoder.sch from its instance table
make studies  # loop gain and start-up ratio of the reference at every corner (about 3 minutes)
make models   # the reference's op, tc and start-up rows in the kit's binned models, one run a corner (NETLIST=..., JOBS=...)
make sweep    # the start-up bench with cr1 resized, in both model sets (NETLIST=..., JOBS=...)
make crossings  # op, start-up, rejection and TC at the corner crossings, both model sets (NETLIST=..., JOBS=...)
tclsh designs/adc/load.tcl  # the ladder's load on the reference's VREF and TC, both model sets, after signoff extract of vref and ladder (about 6 minutes)
tclsh designs/vref/verilog.tcl [TABLE ...]   # the reference's Verilog model in its testbench, OFF_NS against the dip bench, and STARTUP_NS against each start-up table
signoff extract signoff/vref.toml vref   # the extracted netlist into build/extracted/vref.spice
tclsh designs/vref/sizing/sets.tcl   # gate-source voltages in both model sets, and the attempts at sf and fs (11 minutes)
signoff sim signoff/vref.toml startup --schematic   # one bench on the schematic netlist
signoff run signoff/prims.toml
```

CI runs `bash .ci/run`, which installs what is missing, runs `make`, then `make test` in the background beside `make checks`, the reference's extraction and `make models` on its extracted netlist, then `signoff run` on `prims`, `vref` and `adc`, compares the reference's tables with the committed ones (`make tables-check`), and prints `signoff/pending`.

## Use in Magic

Start Magic with the sky130A rcfile, add this checkout to the package path (here it is in `~/aegra`) and load the package.

```tcl
lappend auto_path [file normalize ~/aegra]
package require aegra
aegra::mirror -dev nfet_01v8 -w 4 -l 2 -ratio {1 4} -dummies 1 -name bias_n
aegra::pair -dev pfet_01v8 -w 8 -l 1 -pattern ABBA -rows 2 -name cmp_in
aegra::resarray -dev res_xhigh_po_0p69 -units {R1 2 R2 3} -interdigitate -dummies 2
aegra::guardring -cell cmp_in -kind ptap
aegra::check cmp_in
```

Each generator writes `NAME.mag`, the leaf cells that it uses and `NAME.spice` into `-dir` (the current folder by default). It returns the cell name followed by the pins in port order, as on the `.subckt` line. Without `-name` the cell is named after the command and a counter (`mirror_1`). A bad argument raises an error that names the option, and nothing is written.

### aegra::mirror

| Option | Meaning |
|---|---|
| `-dev` | `nfet_01v8` or `pfet_01v8` |
| `-w`, `-l` | unit width and length in um; `w` from 0.42 to 14 on the 0.005 um grid, `l` at least 0.15 and a multiple of 0.01 |
| `-ratio` | unit counts of each group, the first being the diode-connected input (`{1 4}`) |
| `-dummies` | dummy units at each end of the row (default 1) |
| `-name`, `-dir` | cell name and output folder |

| Pin | Function |
|---|---|
| `in` | drain and gate of the input group, and the common gate |
| `out1`, `out2`, ... | drains of the output groups, in the order of `-ratio` |
| `s` | common source |
| `b` | bulk, through the tap columns and the tap strip |

The units are placed in one row, symmetric about its centre, so every group shares one centroid. At most one group may have an odd count, because only that group can take the centre slot. Any other ratio is refused as a pattern that does not tile.

### aegra::pair

| Option | Meaning |
|---|---|
| `-dev`, `-w`, `-l` | as for the mirror |
| `-pattern` | a string of A and B with as many of each (`ABBA`, `ABAB`, `AB`) |
| `-rows` | rows of the pattern, A and B swapped on every second row (default 1) |
| `-dummies` | dummy units at each end of every row (default 1) |
| `-name`, `-dir` | cell name and output folder |

| Pin | Function |
|---|---|
| `ga`, `gb` | gates of the A and B units |
| `da`, `db` | drains of the A and B units |
| `s` | common source |
| `b` | bulk |

`-pattern ABBA -rows 2` gives the rows `D A B B A D` and `D B A A B D` between tap columns. A pattern whose A and B centroids do not fall together over its rows (`AABB` in one row, `AB` in three) is refused.

The `pair` bench reads the input offset of `pair_n` and `cmp_in` at 10 uA tail. Over 300 mismatch samples at tt (`signoff sim signoff/prims.toml pair --corner tt --samples 300`) its sigma is 1.85 mV and 1.46 mV, as the kit's threshold mismatch predicts (`doc/pair_offset.md`).

### aegra::resarray

| Option | Meaning |
|---|---|
| `-dev` | `res_xhigh_po_0p69` (2 kOhm/sq) or `res_high_po_0p69` (300 Ohm/sq), drawn in the same frame |
| `-l` | segment length in um as the netlist states it (default 10); at least 0.51, on the 0.01 um grid |
| `-units` | resistor names and segment counts (`{R1 7 R2 4}`) |
| `-interdigitate` | interleave the segments about the row centre; without it the resistors stand side by side |
| `-rows` | rows of segments (default 1), mirrored in pairs |
| `-dummies` | dummy segments at each end of every row (default 1), both heads tied to the body |
| `-name`, `-dir` | cell name (default `resarray_1`, `resarray_2`, ...) and output folder |

| Pin | Function |
|---|---|
| `NAME_a`, `NAME_b` | both ends of each resistor, in the order of `-units` |
| `b` | body, through the tap columns and the tap strip |

Each resistor's segments are joined in series from left to right, every segment running from its bottom head to its top head, so every segment carries its current the same way. Interleaved, the segments spread as evenly as the counts allow and symmetric about the centre, so at most one resistor may have an odd count. `{R1 7 R2 4}` gives `D D A B A B A A A B A B A D D`. In two or more rows, row R-1-i is row i reversed, so every resistor's centroid falls on the array centre in both axes and each count must split evenly over the rows. There each resistor's segments stand together unless `-interdigitate` spreads them as `aegra::devices` does, and a resistor's chain runs on from one row into the next through a metal-1 spine on the left. Eight single segments cannot share one centre in one row. In the converter's ladder, `{s1 8 ... s8 8} -rows 2`, four segments of `s1` stand at the left end of the lower row and four at the right end of the upper row, and those of `s8` the other way round. Magic reports a segment's length as its drawn body plus 0.16 um, so the body is drawn 0.16 um shorter than `-l`. The kit's shortest segment (0.5 um) leaves a body narrower than the 0.35 um width that Magic checks along it, so the shortest is 0.51 um.

The `resarray` bench drives 1 uA through each resistor of `rdiv`, `resarray_1` and `divider` (the reference's `{R1 59 R2 40}` at 60 um) and prints the ratio error against the segment counts.

### aegra::devices

`aegra::devices` tiles units of one transistor and size whose nets the call names group by group, for device sets that a mirror or a pair cannot describe.

| Option | Meaning |
|---|---|
| `-dev`, `-w`, `-l` | as for the mirror |
| `-groups` | `NAME {DRAIN GATE SOURCE} COUNT` for each group, nets being words other than `b` |
| `-rows` | rows of units (default 1), to fold a long cell |
| `-dummies` | dummy units at each end of every row (default 1) |
| `-match` | `centroid` (default) or `none` |
| `-name`, `-dir` | cell name and output folder |

The pins are the distinct nets in order of first appearance, then the bulk `b`. With `-match centroid` the rows come in mirrored pairs, the second the first reversed, and with an odd row count the middle row is symmetric by itself. Every group's centroid then lies on the array centre, so in an even number of rows every count must be even, and in an odd number at most one may be odd. Other counts are refused with the groups named. With `-match none` the units fill the rows in the order given, for stacks and switches.

Only the drains of groups that are not stacked on another group are declared in `aegra_matched`. A cascode whose source is another group's drain is left out, with its own drain, so that no unit touches two declared nets and joins two groups in the centroid check. The `bias_nmos` example of `designs/prims/prims.tcl` declares `d2 d1 vref su` and leaves out the cascodes `mc1` and `mc2`.

The `mirror` bench drives 1 uA into `nbias` of `bias_nmos`, with the cascodes on as switches, and holds the drains of `m1`, `m6` and `ms1` at the drain voltage of `m2`. After extraction the worst ratio error is 0.089% (`m1` at ff, `signoff run signoff/prims.toml`), against 1% for the `mirror_ratio` row. On the schematic netlist the ratio is 8.000 (`signoff sim signoff/prims.toml mirror --schematic --corner ff`), so the error comes from the extracted wiring, where `m1` carries 8 uA.

### aegra::capacitor

`aegra::capacitor -dev cap_mim_m3_1 -w W -l L ?-units N? ?-name? ?-dir?` tiles N MIM units in a row. A unit is a metal-3 bottom plate with the MIM layer inset by its enclosure and half the plate spacing, and a metal-4 top plate on the MIM contact. A metal-4 strap across the row joins the top plates, and the bottom plates abut. The sides run from 2 um, the kit's generator minimum, to 30 um on a 0.01 um grid.

| Pin | Function |
|---|---|
| `top` | top plate, metal 4 |
| `bottom` | bottom plate, metal 3 |

The `mim` bench (`signoff sim signoff/prims.toml mim`) prints the capacitance of the two 24 um units from a 1 MHz ac run. On the emitted subcircuit it reads 2.333 pF, which is `ca (w + dw) (l + dw)` of the kit's model card (2.0 fF/um2, dw = 0.15 um) for two units. Magic's extraction adds 105 fF between the plates, because it does not treat the MIM layer as a shield between metal 4 and metal 3, so the extracted array reads 2.443 pF at tt (2.731 pF at ss, 2.170 pF at ff). The stretch row `mim_cap` of the primitives' limits takes this figure without a bound, so `signoff run signoff/prims.toml` measures it on the extracted array at tt, ss and ff (2.443, 2.731 and 2.170 pF at its last run) for the datasheet, and `tests/capacitor.test` holds the schematic figure against the model card within 0.2%.

### aegra::guardring

`aegra::guardring -cell NAME -kind ptap|ntap ?-dir D?` draws a ring of corner and edge pieces around the cell, rewrites `NAME.mag` and `NAME.spice` in place and returns the cell name and its pins. The ring's tap has contacts, local interconnect and metal 1 along its whole length. A ptap ring adds the pin `sub` and an ntap ring, in its own n-well, the pin `nw`. A ptap ring around a cell whose bulk is the substrate (an nfet or resistor array) is the bulk itself, so it is labelled `b` and adds no pin. The array's own tap columns stay, because a ptap ring cannot tie the n-well of a pfet array.

The ring clears the cell's box by 0.48 um (ptap, the poly resistor's spacing to diffusion) or 1.27 um (ntap, the n-well spacing) and is rounded up to whole 0.36 um pieces. The inner box is kept in the cell's `aegra_ring` property for the ring-closure check.

### aegra::centroid

`aegra::centroid CELL ?-dir D? ?-groups {NET ...}?` flattens the cell into a scratch copy, extracts it with Magic and reads the extraction file. A transistor whose diffusion touches one of the groups' nets joins that group, and a resistor segment joins the group whose net lies on its series chain. The centroid of each group is the mean of its devices' positions (the point that Magic gives for each device, the lower left of its gate or body). The groups default to the nets that the generator declared matched in the cell's `aegra_matched` property (`da db` for a pair, `in out1 ...` for a mirror, `R1_a R2_a ...` for an interleaved resistor array). The result is a dict of the verdict (`pass` or `fail`), the centroids (`{x y count}` in um) and the problems found. Every pair of groups must agree within 0.01 um in x and in y. A missing or unreadable extraction file raises an error.

### aegra::check

`aegra::check CELL ?-dir D?` judges a cell that the designer has just made. It prints a line for each check and returns a dict of the verdict and the items `{check status text}`.

| Check | Passes when | Run by |
|---|---|---|
| `centroid` | the declared matched groups agree within 0.01 um (none when the cell declares none) | the package, from Magic's extraction |
| `ring` | the ring's tap, read from the flattened layout, is one piece that shuts the inner cell off from the outside (none without a ring) | the package |
| `well` | every n-well that holds a pfet gate touches an ntap | the package |
| `drc`, `lvs` | the cell's items in `build/signoff/CELL/report.json` pass | `signoff run build/check/CELL.toml --only drc,lvs` |

The configuration is written afresh for the cell, with its own `.mag` and `.spice` from `-dir`. A report without a drc or lvs item for the cell fails that item. Run it from the folder where `build/` should go; it takes about 6 s for a small cell.

## Layout

Every leaf of one device and size has the same frame, so the tiler only places and never trims. Each unit has its own diffusion with the source and drain contacts at its sides and the gate contact above it. Along the bottom of every leaf runs a strip of substrate or well tap, whose local interconnect joins the tap columns at both ends of the row. The strip keeps every unit within the kit's 15 um tap reach (LU.3) however long the row is, and gives each unit the same surroundings. It covers a unit up to 14 um wide, so a wider device is built from more units. A pfet leaf draws its n-well to its edges, so a row shares one well.

Above each row is a metal-2 routing channel. Each terminal rises on a metal-1 stub to its net's track, and a track spans only the stubs of its net. Nets whose spans stay 0.2 um apart share a track height, given out by left edge, so a channel is as tall as its densest point (`doc/channels.md`). A pin's track runs on to the cell's left edge, where the pin is labelled on metal 2 in its lowest channel. In an array of more than one row, a net in several channels gets a metal-1 spine left of the rows that joins its tracks, every channel is as tall as the tallest so that the rows stay evenly spaced, and between pfet rows the n-well fills the channel, so all rows share one well.

A resistor leaf has the same tap strip for the body, the poly body upright in the middle with a 2.16 um contact head at each end, and both heads' stubs rising to the channel, the bottom head's in the band beside the body. Resistor and tap leaves of one length are 1.29 um wide.

Design rules live once in `aegra/leaf/rules.tcl`, each named after what it spaces or encloses and annotated with the kit's rule.

## Repository

| Folder | Holds |
|---|---|
| `aegra/` | the package: `leaf/` (rules and leaf drawing), `place.tcl`, `route.tcl`, `spice.tcl`, `options.tcl`, `array.tcl`, `mirror.tcl`, `pair.tcl`, `resarray.tcl`, `devices.tcl`, `capacitor.tcl`, `guardring.tcl`, `check/` (the extraction and layout readers and the centroid, ring, well and cell checks) |
| `designs/prims/` | the script of example calls, the layout checks run, the primitive benches and the wiring-capacitance sum `wiring.tcl` |
| `designs/vref/` | the schematic generator `schematic.tcl` and its `vref.sch`, the symbol `vref.sym` and the xschem rc file `xschemrc`, the layout script `layout.tcl`, the hand-over views in `views/` (the LEF, the testbench netlist and the behavioural model `vref.v`), the model's check `verilog.tcl`, the datasheet generator `datasheet.tcl` and the tables it reads in `measured/`, the floorplan picture `floorplan.tcl`, the loop-gain and start-up studies, the `cr1` sweep `sweep.tcl`, the corner crossings `crossings.tcl`, the binned-model check `models.tcl`, `benches/` with the sign-off decks, the testbench schematic `op_tb.sch` and the Verilog testbench `vref_tb.v` |
| `designs/vref/sizing/` | the reference's sizing study: coefficients, bias (`bias.sp`), solve, confirmation, the two model sets (`sets.tcl`) and `result.tcl` |
| `signoff/` | configurations, the locked limits, `pending` |
| `tests/` | tcltest suite; `cases/` holds inputs that the project writes, `faults/` the planted faults |
| `doc/` | design review, pair offset, routing channels, reference sizing, the reference on its schematic and in both model sets, run times |
