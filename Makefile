PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(shell tclsh tools/cells.tcl built)
REFERENCES := $(shell tclsh tools/cells.tcl references)
BENCH_CELLS := sg13g2_dfrbpq_1 sg13g2_dllrq_1 sg13g2_inv_2
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C

DRIVERS := og_bsdrv_n
NETLISTS := $(CELLS:%=build/xschem/%.spice) $(DRIVERS:%=build/xschem/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
DRIVER_LAYOUTS := $(DRIVERS:%=build/gds/%.gds)
DRIVER_LEFS := $(DRIVERS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice) $(REFERENCES:%=build/extracted/%.spice) $(BENCH_CELLS:%=build/extracted/%.spice)
DIGESTS := $(EXTRACTED:%=%.md5)
LIBS := $(CORNERS:%=build/lib/ogbus_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
GENERATOR := gen/ogbus.tcl gen/layout.tcl gen/netlist.tcl tech/template.tcl cells/library.tcl

.PHONY: all netlists layouts extracted characterise liberty verilog block block-timing views reports kit-compare \
	bsdrv-schematic bsdrv-terminals bsdrv-vbe bsdrv-picture test clean
.SECONDARY:
.SECONDEXPANSION:

all: build/tech/template.tcl netlists layouts extracted liberty verilog block

netlists: $(NETLISTS)
layouts: $(LAYOUTS) $(LEFS) $(DRIVER_LAYOUTS) $(DRIVER_LEFS)
extracted: $(EXTRACTED)
liberty: $(LIBS)
verilog: $(VERILOG)

build/tech/template.tcl: tech/read_kit_template.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) tech/read_kit_template.py -o $@

build/xschem/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym gen/netlist.sh
	gen/netlist.sh $*

# Magic exits with status 0 after an error that the generator does not catch, so the old
# views are removed first and a run whose log lacks the generator's last line fails.
CELL_VIEWS = build/gds/$*.gds build/mag/$*.mag build/lef/magic/$*.lef build/lef/$*.lef
build/gds/%.gds build/lef/magic/%.lef &: build/xschem/%.spice cells/$$*/layout.tcl $(GENERATOR)
	@rm -f $(CELL_VIEWS)
	magic -dnull -noconsole -rcfile $(MAGICRC) gen/ogbus.tcl $* < /dev/null > build/$*.magic.log 2>&1 \
		&& grep -q '^gen/ogbus.tcl: $* written$$' build/$*.magic.log \
		|| { tail -n 20 build/$*.magic.log; rm -f $(CELL_VIEWS); exit 1; }
	@grep -a '^gen/ogbus.tcl' build/$*.magic.log

build/lef/%.lef: build/lef/magic/%.lef gen/lef.tcl
	tclsh gen/lef.tcl $< $@

# og_bsdrv_n is a block, drawn by gen/block.tcl with its device cells kept in the GDS.
BSDRV_N_VIEWS := build/gds/og_bsdrv_n.gds build/mag/og_bsdrv_n.mag build/mag/og_bsdrv_n.terminals \
	build/lef/magic/og_bsdrv_n.lef build/lef/og_bsdrv_n.lef
build/gds/og_bsdrv_n.gds build/lef/magic/og_bsdrv_n.lef &: build/xschem/og_bsdrv_n.spice \
		cells/og_bsdrv_n/layout.tcl gen/block.tcl gen/devices.tcl gen/npn13g2.py
	@rm -f $(BSDRV_N_VIEWS)
	magic -dnull -noconsole -rcfile $(MAGICRC) gen/block.tcl og_bsdrv_n < /dev/null > build/og_bsdrv_n.magic.log 2>&1 \
		&& grep -q '^gen/block.tcl: og_bsdrv_n written$$' build/og_bsdrv_n.magic.log \
		|| { tail -n 20 build/og_bsdrv_n.magic.log; rm -f $(BSDRV_N_VIEWS); exit 1; }
	@grep -a '^gen/block.tcl' build/og_bsdrv_n.magic.log

build/lef/og_bsdrv_n.lef: build/lef/magic/og_bsdrv_n.lef gen/lef.tcl
	tclsh gen/lef.tcl $< $@ gen/block.tcl

# One extraction run for all cells, because signoff's runs share a work folder.
$(EXTRACTED) &: $(LAYOUTS) $(NETLISTS) signoff/ogbus.toml
	signoff extract signoff/ogbus.toml $(CELLS) $(REFERENCES) $(BENCH_CELLS) > build/extract.log 2>&1 \
		|| { tail -n 20 build/extract.log; exit 1; }

# A netlist's digest is rewritten only when its text changes, and the decks depend on
# the digests, so an extraction that gives the same netlists reruns no deck.
%.spice.md5: %.spice
	@md5sum $< | cmp -s - $@ || md5sum $< > $@

# CHARACTERISATION

# The deck list depends on the cell table, so its rules are written with the decks
# and run by a second make that shares this one's job slots.
build/char/runs.mk: char/decks.tcl char/char.tcl char/arcs.tcl char/reference.tcl cells/library.tcl \
		signoff/ogbus.limits.toml $(DIGESTS)
	tclsh char/decks.tcl

characterise: build/char/done
build/char/done: build/char/runs.mk char/run.sh
	+$(MAKE) -f build/char/runs.mk char-runs
	@touch $@

build/lib/ogbus_%.lib: build/char/done char/liberty.tcl char/measure.tcl $(LEFS)
	tclsh char/liberty.tcl $* $@

# The kit counterparts' runs feed only the kit comparison, so the build and CI leave them out.
build/char/references: build/char/runs.mk char/run.sh
	+$(MAKE) -f build/char/runs.mk reference-runs
	@touch $@

build/lib/reference_typ_1p20V_25C.lib: build/char/references char/liberty.tcl char/measure.tcl
	tclsh char/liberty.tcl typ_1p20V_25C $@ $(REFERENCES)

$(VERILOG) &: build/lib/ogbus_typ_1p20V_25C.lib gen/verilog.tcl cells/library.tcl
	tclsh gen/verilog.tcl $< build/verilog $(CELLS)

# ROUTED BLOCK

BLOCK_RESULTS := build/block/work/results/ihp-sg13g2/ogbus_block/base
BLOCK_LOGS := build/block/work/logs/ihp-sg13g2/ogbus_block/base
block: build/block/6_final.odb

# The flow runs in a make of its own, so this make's flags and job slots stay out of it.
build/block/6_final.odb build/block/6_final.gds &: block/config.mk block/ogbus_block.v block/constraint.sdc \
		block/dont_touch.tcl block/release.tcl block/bus_nets.tcl $(LEFS) $(LAYOUTS) $(LIBS)
	rm -rf build/block/work
	mkdir -p build/block
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL OGBUS_ROOT=$(CURDIR) OGBUS_CELLS="$(CELLS)" \
		make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/build/block/work NUM_CORES=$$(nproc) > build/block/flow.log 2>&1 \
		|| { tail -n 30 build/block/flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v \
		$(BLOCK_RESULTS)/6_final.spef $(BLOCK_RESULTS)/6_final.sdc $(BLOCK_LOGS)/6_report.json build/block/

block-timing: build/block/6_final.odb $(LIBS)
	tclsh tools/block_timing.tcl reports/block_timing.md $(CORNERS)

# Copy the built views over the committed ones after a deliberate change.
views: $(LEFS) $(DRIVER_LEFS) build/tech/template.tcl $(LIBS) $(VERILOG)
	cp $(LEFS) $(DRIVER_LEFS) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	cp build/tech/template.tcl tech/template.tcl

# After a whole signoff run, and with og_bsdrv_n drawn
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
reports:
	PYTHON_EXE=$(PYTHON_EXE) tclsh tools/area_report.tcl build/signoff/ogbus/report.json \
		$(KIT_LEF) reports/area.md build/gds/og_bsdrv_n.gds

# The driver's part of reports/area.md alone, from its GDS
.PHONY: bsdrv-area
bsdrv-area:
	PYTHON_EXE=$(PYTHON_EXE) tclsh tools/area_report.tcl -driver build/gds/og_bsdrv_n.gds $(KIT_LEF) reports/area.md

kit-compare: build/lib/ogbus_typ_1p20V_25C.lib build/lib/reference_typ_1p20V_25C.lib
	tclsh tools/kit_compare.tcl $^ \
		$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib reports/kit_compare.md

# BOOTSTRAPPED DRIVER ON ITS SCHEMATIC

# Every bench of signoff/ogbus.toml whose name starts with bsdrv_n, one after another.
# A failed bench does not stop the others, so that one run prints every row.
bsdrv-schematic: build/xschem/og_bsdrv_n.spice
	@mkdir -p build/bsdrv
	@benches=$$(awk '/^\[/ {bench = ($$0 == "[[bench]]")} bench && /^name *=/ {gsub(/^name *= *"|".*$$/, ""); if (/^bsdrv_n/) print}' \
		signoff/ogbus.toml); \
	[ -n "$$benches" ] || { echo "no bsdrv_n bench in signoff/ogbus.toml" >&2; exit 1; }; \
	failed=; \
	for bench in $$benches; do \
		echo "signoff sim signoff/ogbus.toml $$bench --schematic -j 2"; \
		signoff sim signoff/ogbus.toml $$bench --schematic -j 2 > build/bsdrv/$$bench.log 2>&1 || failed="$$failed $$bench"; \
		grep '^row ' build/bsdrv/$$bench.log || tail -n 20 build/bsdrv/$$bench.log; \
	done; \
	[ -z "$$failed" ] || { echo "failed:$$failed (logs in build/bsdrv/)" >&2; exit 1; }

bsdrv-terminals: build/xschem/og_bsdrv_n.spice
	tclsh tools/bsdrv_terminals.tcl reports/bsdrv_terminals.md

bsdrv-vbe: build/xschem/og_bsdrv_n.spice
	tclsh tools/bsdrv_vbe.tcl

bsdrv-picture: build/xschem/og_bsdrv_n.spice
	gen/picture.sh og_bsdrv_n doc/og_bsdrv_n_schematic.svg

# Reads the drawn block, which gen/block.tcl writes
.PHONY: bsdrv-layout-picture
bsdrv-layout-picture:
	$(PYTHON_EXE) gen/layout_picture.py build/gds/og_bsdrv_n.gds \
		$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/og_bsdrv_n_layout.png --cell og_bsdrv_n

# The tests read the extracted netlists, the Liberty and Verilog views and the routed block.
test: all
	tests/run.sh

include tests/offcap.mk
include tests/energy.mk

clean:
	rm -rf build
