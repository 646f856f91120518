MODEL_BUILD := build/model

.PHONY: model

all: model

model: $(MODEL_BUILD)/model_run.vvp

$(MODEL_BUILD)/model_run.vvp: model/model_run.sv model/kobsar_model.sv $(LOGIC_RTL)
	@mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -s model_run -o $@ $^
