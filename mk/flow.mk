PYTHON ?= python3

.PHONY: flow

# the controller through the stock OpenROAD flow, timed at its slow and fast corners
flow:
	$(PYTHON) flow/run.py
