PYTHON ?= python3

.PHONY: contract

# one slice at tt, transistors against the model at the latch's decision
contract:
	$(PYTHON) tests/contract.py
