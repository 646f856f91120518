CELLS := $(basename $(notdir $(wildcard cells/*.cir)))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all cells
.SECONDARY:
all: cells

cells: $(CELLS:%=build/cells/%.spice)

cells/cdac1.cir cells/cdac2.cir: tools/cdacgen.py
	python3 tools/cdacgen.py

cells/dacsw1.cir cells/dacsw2.cir: tools/dacswgen.py
	python3 tools/dacswgen.py

cells/%.sch: cells/%.cir tools/schgen.py
	python3 tools/schgen.py $<

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.spice $<
