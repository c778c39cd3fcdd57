TOOLS := ngspice magic netgen verilator iverilog vvp $(SIGNOFF)
KIT_LIBRARY := sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: tools

# Each target that simulates or draws checks its tools first, so that a missing
# one stops the run with its name rather than with an exit code deep in build/.
tools:
	@missing=""; for tool in $(TOOLS); do command -v $$tool >/dev/null 2>&1 || missing="$$missing $$tool"; done; \
	  if [ -n "$$missing" ]; then echo "vicra: missing tools:$$missing (see the README's tools table)"; exit 1; fi
	@if [ -z "$(PDK_ROOT)" ]; then echo "vicra: PDK_ROOT is not set; point it at the folder that holds sky130A"; exit 1; fi
	@if [ ! -f "$(PDK_ROOT)/$(KIT_LIBRARY)" ]; then echo "vicra: no sky130A under PDK_ROOT ($(PDK_ROOT)/$(KIT_LIBRARY) is missing)"; exit 1; fi
