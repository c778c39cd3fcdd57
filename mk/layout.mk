SIGNOFF      ?= signoff
PYTHON_EXE   ?= python3
LAYOUT_BUILD := build/layout
LAYOUT_GDS   := $(LAYOUT_BUILD)/vicra_sa.gds
LAYOUT_RC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
EXTRACTED    := build/extracted/vicra_sa.spice

.PHONY: layout lvs pex layout-png

layout: $(LAYOUT_GDS)

# Magic exits with 0 after a failed script, so the old GDS goes first and the new one
# is checked for. Its stdin is closed so that an error can't leave it waiting at a prompt.
$(LAYOUT_GDS): layout/vicra_sa.tcl layout/draw.tcl mk/layout.mk
	rm -f $@
	mkdir -p $(LAYOUT_BUILD)
	magic -dnull -noconsole -rcfile $(LAYOUT_RC) layout/vicra_sa.tcl < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1
	test -s $@ || { cat $(LAYOUT_BUILD)/magic.log; false; }

# replica slice, the slice's script with the replica's variant
REPLICA_GDS := $(LAYOUT_BUILD)/vicra_sa_replica.gds

layout: $(REPLICA_GDS)

$(REPLICA_GDS): layout/vicra_sa_replica.tcl layout/vicra_sa.tcl layout/draw.tcl mk/layout.mk
	rm -f $@
	mkdir -p $(LAYOUT_BUILD)
	magic -dnull -noconsole -rcfile $(LAYOUT_RC) layout/vicra_sa_replica.tcl < /dev/null > $(LAYOUT_BUILD)/magic_replica.log 2>&1
	test -s $@ || { cat $(LAYOUT_BUILD)/magic_replica.log; false; }

# core, placed from the slices' .mag views written beside their GDS
CORE_GDS := $(LAYOUT_BUILD)/vicra_core.gds

layout: $(CORE_GDS)

$(CORE_GDS): layout/vicra_core.tcl layout/draw.tcl mk/layout.mk $(LAYOUT_GDS) $(REPLICA_GDS)
	rm -f $@
	mkdir -p $(LAYOUT_BUILD)
	magic -dnull -noconsole -rcfile $(LAYOUT_RC) layout/vicra_core.tcl < /dev/null > $(LAYOUT_BUILD)/magic_core.log 2>&1
	test -s $@ || { cat $(LAYOUT_BUILD)/magic_core.log; false; }

lvs: layout
	$(SIGNOFF) extract signoff/vicra_sa.toml vicra_sa

# signoff extract writes the flat netlist with wiring capacitance only
pex: lvs
	test -s $(EXTRACTED)
	! grep -qi '^r' $(EXTRACTED)

layout-png: layout
	$(PYTHON_EXE) doc/plot_layout.py $(LAYOUT_GDS) doc/vicra_sa_layout.png

# the timing block, drawn and checked the same way as the slice
TIMING_GDS := $(LAYOUT_BUILD)/vicra_timing.gds

layout: $(TIMING_GDS)

$(TIMING_GDS): layout/vicra_timing.tcl layout/draw.tcl mk/layout.mk
	rm -f $@
	mkdir -p $(LAYOUT_BUILD)
	magic -dnull -noconsole -rcfile $(LAYOUT_RC) layout/vicra_timing.tcl < /dev/null > $(LAYOUT_BUILD)/magic_timing.log 2>&1
	test -s $@ || { cat $(LAYOUT_BUILD)/magic_timing.log; false; }

# macro, the timing block and the core placed from their .mag views and pin lists
MACRO_GDS := $(LAYOUT_BUILD)/vicra_macro.gds

layout: $(MACRO_GDS)

$(MACRO_GDS): layout/vicra_macro.tcl layout/draw.tcl mk/layout.mk $(CORE_GDS) $(TIMING_GDS)
	rm -f $@ $(LAYOUT_BUILD)/vicra_macro.lef
	mkdir -p $(LAYOUT_BUILD)
	magic -dnull -noconsole -rcfile $(LAYOUT_RC) layout/vicra_macro.tcl < /dev/null > $(LAYOUT_BUILD)/magic_macro.log 2>&1
	test -s $@ -a -s $(LAYOUT_BUILD)/vicra_macro.lef || { cat $(LAYOUT_BUILD)/magic_macro.log; false; }

.PHONY: macro-png

macro-png: $(MACRO_GDS)
	$(PYTHON_EXE) doc/plot_layout.py $(MACRO_GDS) doc/vicra_macro_layout.png
