SIGNOFF ?= signoff
CONFIG := signoff/vicra.toml
CORNERS := tt ss_cold ff_hot fs_hot sf_cold
PYTHON ?= python3

.PHONY: all build typ corners mc crossings cal blocks test signoff stimulus check-stimulus unit-test sweep-vdd clean

all: build

include mk/tools.mk
include mk/ctrl.mk
include mk/vicra.mk
include mk/layout.mk
include mk/logic.mk
include mk/model.mk
include mk/flow.mk
include mk/contract.mk
include mk/datasheet.mk

build: tools ctrl vicra-lint check-stimulus layout

# generated bench files
stimulus:
	$(PYTHON) benches/gen_stim.py

check-stimulus:
	@tmp=$$(mktemp -d) && cp -r benches $$tmp/ && (cd $$tmp && $(PYTHON) benches/gen_stim.py) && \
	  for f in array.spice byte_stim.spice current_stim.spice; do \
	    cmp -s benches/$$f $$tmp/benches/$$f || { echo "benches/$$f is stale: run make stimulus"; rm -rf $$tmp; exit 1; }; \
	  done; rm -rf $$tmp

# the byte at the typical corner, then the words read and the waveform table's path
TYP_RUN := build/signoff/vicra.sim.byte/spec/byte/tt
typ: build
	$(SIGNOFF) sim $(CONFIG) byte --corner tt
	@grep -h -E '^(waveform table|read requested)' $(TYP_RUN)/post.log || \
	  { echo "vicra: no words read in $(TYP_RUN)/post.log"; exit 1; }

# the byte at every corner of the specification
corners: build
	@for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) byte --corner $$corner || exit 1; done

# fixed-seed mismatch reads of the byte at tt and ss_cold, written to doc/mc.rst
mc: build
	$(PYTHON) benches/mc.py --samples 10 -j 4

# block benches at the crossings beyond the five corners, written to doc/crossings.rst
crossings: ctrl
	$(PYTHON) tests/crossings.py

# first failing supply and current against supply and read period, written to doc/sweep_vdd.rst
sweep-vdd: build
	$(PYTHON) benches/sweep_vdd.py --run "commit $$(git describe --always --dirty)"

cal: build
	@for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) cal --corner $$corner || exit 1; done
	$(PYTHON) tests/run_cases.py

# block decks at the typical corner, read by eye while designing
blocks: ctrl
	ngspice -b tests/cases/slice_read.sp | grep ' = '
	ngspice -b tests/cases/timing_cycle.sp | grep ' = '
	ngspice -b tests/cases/bias_power_up.sp | grep ' = '
	ngspice -b tests/cases/bias_pullup_ff_hot.sp | grep ' = '
	$(MAKE) ctrl-smoke | grep ' = '

unit-test:
	$(PYTHON) tests/test_cal.py
	$(PYTHON) tests/test_readcheck.py
	$(PYTHON) tests/test_cpu_report.py
	$(PYTHON) tests/test_tools.py

test: tools build unit-test ctrl-test
	$(PYTHON) tests/contract.py
	$(PYTHON) tests/run_cases.py

signoff: build
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/vicra_sa.toml
	$(SIGNOFF) run signoff/vicra_core.toml
	$(SIGNOFF) run signoff/vicra_timing.toml

clean:
	rm -rf build spec
