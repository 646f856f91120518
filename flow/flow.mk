# ROUTED SAR_CTRL
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/sar_ctrl/base

.PHONY: flow logic-timing
all: flow

flow: $(FLOW_RESULTS)/6_final.odb build/flow/sar_ctrl.spice

$(FLOW_RESULTS)/6_final.odb: rtl/sar_ctrl.sv flow/config.mk flow/sar_ctrl.sdc flow/post_cts.tcl flow/run_flow.sh
	@mkdir -p $(FLOW_WORK)
	flow/run_flow.sh $(FLOW_WORK) > $(FLOW_WORK)/run.log 2>&1 || { tail -20 $(FLOW_WORK)/run.log; exit 1; }

build/flow/sar_ctrl.spice: $(FLOW_RESULTS)/6_final.odb flow/spice_netlist.py
	python3 -m flow.spice_netlist $(FLOW_RESULTS) $@

# The converter runs read the committed delays, so a new route is copied in by hand.
logic-timing: $(FLOW_RESULTS)/6_final.odb
	python3 -m flow.logic_timing spice/logic_timing.spice
