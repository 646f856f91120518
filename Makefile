# Drawn cells have only a .sch. The regular arrays are typed out from a device list (.cir) first.
GENERATED := $(basename $(notdir $(wildcard cells/*.cir)))
CELLS := $(sort $(GENERATED) $(basename $(notdir $(wildcard cells/*.sch))))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all cells layout
.SECONDARY:
all: cells logic layout

include rtl/logic.mk
include flow/flow.mk
include model/model.mk
include tools/gain.mk

cells: $(CELLS:%=build/cells/%.spice)

cells/cdac1.cir cells/cdac2.cir: tools/cdacgen.py
	python3 tools/cdacgen.py

cells/dacsw1.cir cells/dacsw2.cir: tools/dacswgen.py
	python3 tools/dacswgen.py

$(GENERATED:%=cells/%.sch): cells/%.sch: cells/%.cir tools/schgen.py
	python3 tools/schgen.py $<

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+/+/' -e '/^\.end$$/d' build/cells/$*.raw.spice > $@
	rm build/cells/$*.raw.spice

# LAYOUT
# Magic reports an error in a script without failing, so the rule checks that the GDS was written.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DRAWN := resamp bias tgate strongarm srlatch bootstrap cdac1 cdac2
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -5 build/layout/$*.log; exit 1; }

# TESTS AND SIGN-OFF
.PHONY: test pytest sim plots
pytest:
	python3 -m pytest -q tests

# The configurations run one after the other, each on every core, because every bench runs one
# ngspice at a time and two runs side by side would load the machine past its cores.
JOBS ?= $(shell nproc)
test: all pytest logic-test
	@mkdir -p build
	status=0; \
	signoff run signoff/analog.toml -j $(JOBS) || status=1; \
	signoff run signoff/kobsar.toml -j $(JOBS) || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# make sim runs the plain converter deck, without the model that the adc_dc bench adds to it.
SIM_OUT := build/sim
sim: all
	@mkdir -p $(SIM_OUT)
	@printf '%s\n' 'include = ["signoff/kobsar.toml"]' 'name = "sim"' '' '[[bench]]' 'name = "adc_dc_deck"' \
	  'deck = "benches/adc_dc.sp"' 'post = "python3 scripts/adc_codes.py"' 'minutes = 60' > $(SIM_OUT).toml
	@echo "adc_dc at tt: the whole converter on eight DC inputs, one ngspice run of about 8 minutes on one core"
	signoff sim $(SIM_OUT).toml adc_dc_deck --corner tt --out $(SIM_OUT) -j 1 > $(SIM_OUT).log 2>&1 || { tail -5 $(SIM_OUT).log; exit 1; }
	@python3 -m scripts.dc_table $(SIM_OUT)/spec/adc_dc_deck/tt/post.log

# DATASHEET PLOTS AND RESULT TABLES, FROM THE LAST SIGNOFF RUN (plots need matplotlib)
plots:
	python3 -m scripts.plots build/signoff/kobsar/spec

.PHONY: results
results:
	python3 -m scripts.results_table signoff/kobsar.toml build/signoff/kobsar/spec/values.csv README.md doc/datasheet.md

# RECORDED RUNS OUTSIDE CI
.PHONY: crossings
crossings: all
	python3 tools/crossings.py

.PHONY: mismatch
mismatch: all
	python3 tools/mismatch.py
