CTRL_BUILD   := build/ctrl
CTRL_SOURCES := rtl/vicra_ctrl.sv rtl/vicra_ctrl_cosim.sv
CTRL_LIB     := $(CTRL_BUILD)/vicra_ctrl_cosim.so
CTRL_TB      := $(CTRL_BUILD)/ctrl_tb.vvp

.PHONY: ctrl ctrl-test ctrl-smoke

ctrl: tools $(CTRL_LIB)

# vlnggen names the library after its first .v argument and builds in the
# current folder, so the wrapper goes in under a .v name. It exits with 0 even
# when Verilator fails, so the old library is removed first and the new one
# is checked for.
$(CTRL_LIB): $(CTRL_SOURCES) mk/ctrl.mk
	rm -rf $@ $(CTRL_BUILD)/vicra_ctrl_cosim_obj_dir
	mkdir -p $(CTRL_BUILD)
	cp rtl/vicra_ctrl_cosim.sv $(CTRL_BUILD)/vicra_ctrl_cosim.v
	cd $(CTRL_BUILD) && ngspice vlnggen -- --top-module vicra_ctrl_cosim \
		$(abspath rtl/vicra_ctrl.sv) vicra_ctrl_cosim.v > vlnggen.log 2>&1
	test -s $@ || { echo "vicra: vlnggen built no controller library; its log $(CTRL_BUILD)/vlnggen.log follows"; cat $(CTRL_BUILD)/vlnggen.log; false; }

ctrl-test: tools $(CTRL_TB)
	vvp -n $(CTRL_TB)

$(CTRL_TB): rtl/vicra_ctrl.sv tests/cases/ctrl_tb.sv
	mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

ctrl-smoke: $(CTRL_LIB)
	ngspice -b tests/cases/ctrl_cosim_smoke.sp
