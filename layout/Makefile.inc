# Drawn control core: GDS in build/gds, pictures in doc/plots
PYTHON ?= python3

.PHONY: layout

layout:
	$(PYTHON) layout/core.py
