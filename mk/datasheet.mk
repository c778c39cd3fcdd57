PYTHON ?= python3
SIGNOFF_DIR ?= build/signoff
SWEEP_CSV ?= doc/sweep_vdd.csv
CROSSINGS_RST ?= doc/crossings.rst
DATASHEET_CASES := build/datasheet/cases
DATASHEET_CASE_DONE = { grep -q '^cases: ' $(DATASHEET_CASES)/known_answer.log 2>/dev/null && \
  test -s $(DATASHEET_CASES)/known_answer/calibrated/known.txt; }

.PHONY: datasheet

# RUN names the sign-off run in the datasheet. The known-answer case takes about
# 5 minutes, so a finished run of it in DATASHEET_CASES is reused. Its output goes
# to a part file first, so that an interrupted run is not taken for a finished one.
# The controller is built on its own line, because make runs every line that
# holds $(MAKE) even under -n.
datasheet:
	@test -n "$(strip $(RUN))" || { echo "make datasheet: set RUN to the run the datasheet is made from, e.g. make datasheet RUN='CI run of commit abc1234 on 2026-12-24'"; exit 1; }
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --user matplotlib
	@$(DATASHEET_CASE_DONE) || $(MAKE) --no-print-directory ctrl
	@if $(DATASHEET_CASE_DONE); then \
	  echo "datasheet: the known-answer case has already run in $(DATASHEET_CASES)"; \
	else \
	  mkdir -p $(DATASHEET_CASES) && rm -f $(DATASHEET_CASES)/known_answer.log && \
	  echo "datasheet: running the known-answer case into $(DATASHEET_CASES), about 5 minutes" && \
	  { $(PYTHON) tests/run_cases.py known_answer --keep $(abspath $(DATASHEET_CASES)) \
	      > $(DATASHEET_CASES)/known_answer.part 2>&1; status=$$?; \
	    cat $(DATASHEET_CASES)/known_answer.part; \
	    test $$status -eq 0 && mv $(DATASHEET_CASES)/known_answer.part $(DATASHEET_CASES)/known_answer.log; }; \
	fi
	$(PYTHON) doc/datasheet.py --run "$(RUN)" --signoff $(SIGNOFF_DIR) --sweep $(SWEEP_CSV) --crossings $(CROSSINGS_RST) --cases $(DATASHEET_CASES)
