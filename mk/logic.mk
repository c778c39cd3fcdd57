PYTHON ?= python3

.PHONY: logic

logic:
	$(PYTHON) tests/logic_bench.py
