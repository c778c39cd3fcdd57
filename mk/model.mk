SIGNOFF       ?= signoff
MODEL_BUILD   := build/model
MODEL_TB      := $(MODEL_BUILD)/model_tb.vvp
MODEL_SOURCES := model/model_tb.sv rtl/vicra_ctrl.sv model/vicra_macro.sv

.PHONY: model

$(MODEL_TB): $(MODEL_SOURCES) mk/model.mk
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -Wall -o $@ $(MODEL_SOURCES)

# the model bench compiles its own copy in its run folder
model: $(MODEL_TB) ctrl layout
	$(SIGNOFF) sim signoff/vicra.toml model --corner tt
