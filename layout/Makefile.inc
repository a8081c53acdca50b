# Drawn control core: GDS in build/gds, pictures in doc/plots
PYTHON ?= python3
DECLARED := build/pex/budrail_well_bias.spice

.PHONY: layout declared

layout:
	$(PYTHON) layout/core.py

# Magic gives the replica fingers of the well-bias generator no source area, so every configuration
# simulates that block from Magic's netlist with the replica's areas declared from the GDS.
declared: layout
	signoff extract signoff/budrail_well_bias.toml -D declared= --to build/pex/magic --out build/pex/magic/log
	$(PYTHON) layout/replica_area.py declare build/gds/budrail_well_bias.gds build/pex/magic/budrail_well_bias.spice \
		-o $(DECLARED)
