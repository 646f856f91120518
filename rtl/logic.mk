LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/sar_ctrl.sv
IVERILOG := iverilog -g2012 -Wall

.PHONY: logic logic-reset logic-sequence logic-model logic-bench logic-test

logic: $(LOGIC_BUILD)/sar_ctrl_cosim.vvp

logic-test: logic-reset logic-sequence logic-model

$(LOGIC_BUILD)/sar_ctrl_cosim.vvp: rtl/sar_ctrl_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -s sar_ctrl_cosim -o $@ $^

$(LOGIC_BUILD)/tb_logic.vvp: model/tb_logic.sv model/kobsar_model.sv $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -s tb_logic -o $@ $^

$(LOGIC_BUILD)/tb_%.vvp: rtl/tb_%.sv $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -s tb_$* -o $@ $^

logic-reset: $(LOGIC_BUILD)/tb_reset.vvp
	vvp -n $<

logic-sequence: $(LOGIC_BUILD)/tb_sequence.vvp
	vvp -n $<

# tb_logic ends normally with its failure count, so that the sign-off row judges the
# figure; logic-model turns a count above 0 into an error for make test.
logic-model: $(LOGIC_BUILD)/tb_logic.vvp
	vvp -n $< | tee $(LOGIC_BUILD)/tb_logic.log
	grep -qx 'failures = 0' $(LOGIC_BUILD)/tb_logic.log

logic-bench: $(LOGIC_BUILD)/tb_logic.vvp $(LOGIC_BUILD)/tb_reset.vvp
	vvp -n $(LOGIC_BUILD)/tb_logic.vvp
	vvp -n $(LOGIC_BUILD)/tb_reset.vvp
