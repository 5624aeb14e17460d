PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(shell tclsh tools/cells.tcl built)

NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
GENERATOR := gen/ogbus.tcl gen/layout.tcl gen/netlist.tcl tech/template.tcl cells/library.tcl

.PHONY: all netlists layouts extracted views reports test clean
.SECONDARY:
.SECONDEXPANSION:

all: build/tech/template.tcl layouts extracted

netlists: $(NETLISTS)
layouts: $(LAYOUTS) $(LEFS)
extracted: $(EXTRACTED)

build/tech/template.tcl: tech/read_kit_template.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) tech/read_kit_template.py -o $@

build/xschem/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym gen/netlist.sh
	gen/netlist.sh $*

build/gds/%.gds build/lef/magic/%.lef &: build/xschem/%.spice cells/$$*/layout.tcl $(GENERATOR)
	magic -dnull -noconsole -rcfile $(MAGICRC) gen/ogbus.tcl $* > build/$*.magic.log 2>&1 \
		|| { tail -n 20 build/$*.magic.log; exit 1; }
	@grep -a '^gen/ogbus.tcl' build/$*.magic.log

build/lef/%.lef: build/lef/magic/%.lef gen/lef.tcl
	tclsh gen/lef.tcl $< $@

# One extraction run for all cells, because signoff's runs share a work folder.
$(EXTRACTED) &: $(LAYOUTS) $(NETLISTS) signoff/ogbus.toml
	signoff extract signoff/ogbus.toml $(CELLS) > build/extract.log 2>&1 \
		|| { tail -n 20 build/extract.log; exit 1; }

# Copy the built views over the committed ones after a deliberate change.
views: $(LEFS) build/tech/template.tcl
	cp $(LEFS) lef/
	cp build/tech/template.tcl tech/template.tcl

# After a whole signoff run
reports:
	tclsh tools/area_report.tcl build/signoff/ogbus/report.json \
		$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef reports/area.md

test:
	tests/run.sh

clean:
	rm -rf build
