SIGNOFF ?= signoff
CONFIG := signoff/vicra.toml
CORNERS := tt ss_cold ff_hot sf_hot fs_cold
PYTHON ?= python3

.PHONY: all build typ corners cal blocks test signoff stimulus check-stimulus unit-test clean

all: build

include mk/ctrl.mk

build: ctrl check-stimulus

# generated bench files
stimulus:
	$(PYTHON) benches/gen_stim.py

check-stimulus:
	@tmp=$$(mktemp -d) && cp -r benches $$tmp/ && (cd $$tmp && $(PYTHON) benches/gen_stim.py) && \
	  for f in array.spice byte_stim.spice current_stim.spice; do \
	    cmp -s benches/$$f $$tmp/benches/$$f || { echo "benches/$$f is stale: run make stimulus"; rm -rf $$tmp; exit 1; }; \
	  done; rm -rf $$tmp

# the byte at the typical corner
typ: build
	$(SIGNOFF) sim $(CONFIG) byte --corner tt

# the byte at every corner of the specification
corners: build
	@for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) byte --corner $$corner || exit 1; done

cal: build
	@for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) cal --corner $$corner || exit 1; done
	$(PYTHON) tests/run_cases.py cal

# block decks at the typical corner, read by eye while designing
blocks: ctrl
	ngspice -b tests/cases/slice_read.sp | grep ' = '
	ngspice -b tests/cases/timing_cycle.sp | grep ' = '
	$(MAKE) ctrl-smoke | grep ' = '

unit-test:
	$(PYTHON) tests/test_cal.py
	$(PYTHON) tests/test_readcheck.py

test: build unit-test ctrl-test
	$(PYTHON) tests/run_cases.py cal

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
