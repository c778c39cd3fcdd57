VICRA_BUILD   := build/vicra
VICRA_SOURCES := rtl/vicra_ctrl.sv model/vicra_macro.sv rtl/vicra.sv

.PHONY: vicra-lint

# the top through both simulators' checks, with the model's own waivers
vicra-lint: tools
	mkdir -p $(VICRA_BUILD)
	verilator --lint-only -Wall --timing --top-module vicra model/vicra_macro.vlt $(VICRA_SOURCES)
	iverilog -g2012 -Wall -o $(VICRA_BUILD)/vicra.vvp $(VICRA_SOURCES)
