LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/sar_ctrl.sv
IVERILOG := iverilog -g2012 -Wall

.PHONY: logic logic-reset logic-sequence logic-test

logic: $(LOGIC_BUILD)/sar_ctrl_cosim.vvp

logic-test: logic-reset logic-sequence

$(LOGIC_BUILD)/sar_ctrl_cosim.vvp: rtl/sar_ctrl_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -s sar_ctrl_cosim -o $@ $^

$(LOGIC_BUILD)/tb_%.vvp: rtl/tb_%.sv $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -s tb_$* -o $@ $^

logic-reset: $(LOGIC_BUILD)/tb_reset.vvp
	vvp -n $<

logic-sequence: $(LOGIC_BUILD)/tb_sequence.vvp
	vvp -n $<
