MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
PACKAGE = $(wildcard aegra/*.tcl aegra/leaf/*.tcl aegra/check/*.tcl)

.PHONY: all prims checks checks-prims sizing netlists schematic views studies models sweep crossings datasheet tables tables-check test clean

all: prims netlists layout build/adc/cmp.mag build/adc/ladder.mag build/adc/encoder.mag build/vref/datasheet/vref_datasheet.md

# PRIMITIVES
prims: build/prims/.built

build/prims/.built: designs/prims/prims.tcl $(PACKAGE)
	rm -rf build/prims
	mkdir -p build/prims
	$(MAGIC) designs/prims/prims.tcl </dev/null >build/prims/magic.log 2>&1 || { cat build/prims/magic.log; exit 1; }
	touch $@

checks: build/prims/.built build/vref/vref.mag build/adc/cmp.mag build/adc/ladder.mag build/adc/encoder.mag
	$(MAGIC) designs/prims/checks.tcl </dev/null >build/prims/checks.log 2>&1; status=$$?; grep -E '^(centroid|ring|well|check)' build/prims/checks.log; exit $$status

# The planted faults of the primitives patch the package, which is newer then
# than the reference's and the comparator's layouts. This target checks
# build/prims alone and leaves those layouts unbuilt.
checks-prims: build/prims/.built
	env CHECKS=prims $(MAGIC) designs/prims/checks.tcl </dev/null >build/prims/checks.log 2>&1; status=$$?; grep -E '^(centroid|ring|well|check)' build/prims/checks.log; exit $$status

# REFERENCE SIZING
# A study of a few minutes, run when the models or the sizes change; the
# schematic reads the committed result.tcl.
sizing:
	tclsh designs/vref/sizing/coefficients.tcl
	tclsh designs/vref/sizing/bias.tcl
	tclsh designs/vref/sizing/solve.tcl
	tclsh designs/vref/sizing/confirm.tcl

# REFERENCE SCHEMATIC
# vref.sch is written by schematic.tcl and committed; make reads it as source.
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM = xschem -n -s -q -x -r --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1'

schematic:
	tclsh designs/vref/schematic.tcl
	tclsh designs/adc/schematic.tcl
	tclsh designs/adc/ladder.tcl
	tclsh designs/adc/encoder.tcl

netlists: build/vref/vref.spice build/vref/op_tb.spice build/adc/cmp.spice build/adc/ladder.spice build/adc/encoder.spice build/adc/encoder.v

# Each .sch is written by a committed script and read here as source.
# xschem exits 0 with a missing symbol and leaves a comment in its place, so
# the log and the netlist are checked before the netlist is kept. The ports of
# the .subckt line follow the pin order of the .sym, not that of the .sch.
# $(call netlist,CELL,FOLDER,PORTS)
define netlist
mkdir -p build/$(2)
rm -f $@ $@.new
$(XSCHEM) -o build/$(2) -N $(1).spice.new designs/$(2)/$(1).sch </dev/null >build/$(2)/$(1).xschem.log 2>&1 || { cat build/$(2)/$(1).xschem.log; exit 1; }
! grep -E 'not found|IS MISSING|rror' build/$(2)/$(1).xschem.log $@.new
grep -q '^\.subckt $(1) $(3)$$' $@.new || { grep '^\.subckt' $@.new; echo "$@: the ports are not $(3)"; exit 1; }
grep -q '^\.ends' $@.new
mv $@.new $@
endef

build/vref/vref.spice: designs/vref/vref.sch designs/vref/vref.sym
	$(call netlist,vref,vref,vdd vss en vref ibias)

build/adc/cmp.spice: designs/adc/cmp.sch designs/adc/cmp.sym
	$(call netlist,cmp,adc,vdd vss vin vtap clk en bp q)

build/adc/ladder.spice: designs/adc/ladder.sch designs/adc/ladder.sym
	$(call netlist,ladder,adc,vref vss tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7)

build/adc/encoder.spice: designs/adc/encoder.sch designs/adc/encoder.sym
	$(call netlist,encoder,adc,vdd vss clk en q_1 q_2 q_3 q_4 q_5 q_6 q_7 gclk en_sync d_0 d_1 d_2)

# ENCODER VERILOG
# The structural netlist of the encoder's instance table, for the logic test
# on the kit's cell models.
build/adc/encoder.v: designs/adc/encoder.tcl designs/sheet.tcl
	tclsh designs/adc/encoder.tcl -verilog $@

# REFERENCE TESTBENCH
# op_tb.sch holds the op bench's sources around vref.sym. Its own rc file puts
# designs/vref on the library path. xschem writes the vref subcircuit into the
# netlist as well, and the absolute sch_path and sym_path lines are dropped so
# that the netlist is the same in every clone.
XSCHEM_BENCH = xschem -n -s -q -x -r --rcfile designs/vref/xschemrc

build/vref/op_tb.spice: designs/vref/benches/op_tb.sch designs/vref/vref.sym designs/vref/vref.sch designs/vref/xschemrc
	mkdir -p build/vref
	rm -f $@ $@.new
	$(XSCHEM_BENCH) -o build/vref -N op_tb.spice.new designs/vref/benches/op_tb.sch </dev/null >build/vref/op_tb.log 2>&1 || { cat build/vref/op_tb.log; exit 1; }
	! grep -E 'not found|IS MISSING|rror' build/vref/op_tb.log $@.new
	grep -q '^xdut ' $@.new
	grep -q '^\.end$$' $@.new
	sed -i -E '/^\*\* s(ch|ym)_path: \//d' $@.new
	! grep -F '$(CURDIR)' $@.new
	mv $@.new $@

# REFERENCE LAYOUT
# layout.tcl writes the Aegra cells into build/vref/cells, the block into
# build/vref/vref.mag and its abstract into build/vref/vref.lef.
.PHONY: layout
layout: build/vref/vref.mag

build/vref/vref.mag: designs/vref/layout.tcl designs/trunks.tcl designs/vref/sizing/result.tcl $(PACKAGE)
	mkdir -p build/vref
	$(MAGIC) designs/vref/layout.tcl </dev/null >build/vref/layout.log 2>&1 || { cat build/vref/layout.log; exit 1; }

# CONVERTER LAYOUT
# layout.tcl writes the Aegra cells into build/adc/cells, the comparator into
# build/adc/cmp.mag with the sizes of the schematic's group table, the ladder
# into build/adc/ladder.mag with those of ladder.tcl, and the encoder into
# build/adc/encoder.mag from the instance table of encoder.tcl, its kit cells
# read from the kit's own folders.
build/adc/cmp.mag build/adc/ladder.mag build/adc/encoder.mag &: designs/adc/layout.tcl designs/trunks.tcl designs/adc/schematic.tcl designs/adc/ladder.tcl designs/adc/encoder.tcl $(PACKAGE)
	mkdir -p build/adc
	$(MAGIC) designs/adc/layout.tcl </dev/null >build/adc/layout.log 2>&1 || { cat build/adc/layout.log; exit 1; }

# VIEWS
# The LEF and the testbench netlist are committed in designs/vref/views, and
# signoff compares them with fresh ones in build/vref.
views: build/vref/vref.mag build/vref/op_tb.spice
	cp build/vref/vref.lef build/vref/op_tb.spice designs/vref/views/

# REFERENCE STUDIES
# Loop gain of x, r1, g, mn and the start-up ratio of ms1 to ms2, at the five
# corners and three temperatures, on the schematic netlist.
studies: build/vref/vref.spice
	tclsh designs/vref/stability.tcl
	tclsh designs/vref/kick.tcl

# BINNED MODELS
# The binding rows of the op, tc and start-up benches again in the kit's
# binned models, where res_xhigh_po keeps its temperature coefficient. The
# netlist is not built here, so that an extracted one can be named instead;
# JOBS defaults to nproc.
NETLIST ?= build/vref/vref.spice
JOBS ?=

models:
	tclsh designs/vref/models.tcl $(NETLIST) $(if $(JOBS),-jobs $(JOBS)) $(if $(wildcard signoff/pending),-pending signoff/pending)

# CR1 SWEEP
# The start-up bench at every corner and temperature, with cr1 resized in
# copies of NETLIST, in both model sets.
sweep:
	tclsh designs/vref/sweep.tcl $(NETLIST) -set continuous $(if $(JOBS),-jobs $(JOBS))
	tclsh designs/vref/sweep.tcl $(NETLIST) -set binned $(if $(JOBS),-jobs $(JOBS))

# CORNER CROSSINGS
# op, startup, psrr and tc at the crossings of the specification's ranges, in
# both model sets, on NETLIST; about 40 CPU minutes on the extracted netlist.
crossings:
	tclsh designs/vref/crossings.tcl $(NETLIST) $(JOBS)

# DATASHEET
# Written from the tables in designs/vref/measured, which make tables copies
# from a sign-off run and a make models run on the extracted netlist. CI runs
# both again, and make tables-check compares them with the committed tables.
MEASURED = designs/vref/measured

build/vref/datasheet/vref_datasheet.md: designs/vref/datasheet.tcl designs/vref/models.tcl $(MEASURED)/spec.csv $(MEASURED)/models.csv $(MEASURED)/run.txt signoff/vref.toml signoff/vref.limits.toml designs/vref/views/vref.lef
	tclsh designs/vref/datasheet.tcl -out build/vref/datasheet

datasheet: build/vref/datasheet/vref_datasheet.md
	cp build/vref/datasheet/vref_datasheet.md build/vref/datasheet/vref_temperature.svg doc/

tables:
	test -f build/signoff/vref/spec/values.csv || { echo "tables: no sign-off run of vref in build/signoff"; exit 1; }
	test -f build/models/values.csv || { echo "tables: no make models run in build/models"; exit 1; }
	cp build/signoff/vref/spec/values.csv $(MEASURED)/spec.csv
	cp build/models/values.csv $(MEASURED)/models.csv
	printf 'commit %s\nspec signoff run signoff/vref.toml\nmodels make models NETLIST=build/extracted/vref.spice\n' "$$(git rev-parse --short HEAD)" >$(MEASURED)/run.txt

tables-check:
	tclsh designs/vref/datasheet.tcl -check "build/signoff/vref/spec/values.csv build/models/values.csv"

# TESTS
# The bench and study tests run on the schematic netlist. TESTS picks files,
# as in make test TESTS="mirror.test pair.test".
TESTS ?=

test: build/vref/vref.spice build/vref/op_tb.spice build/adc/cmp.spice build/adc/ladder.spice build/adc/encoder.spice build/adc/encoder.v
	env TESTS='$(TESTS)' $(MAGIC) tests/all.tcl </dev/null

clean:
	rm -rf build
