# Budrail: sizing, simulation and sign-off

PYTHON ?= python3
CONFIG := signoff/budrail.toml
BENCHES := startup regulation psrr stability load_step well_current noise quiescent

.PHONY: sim signoff check test datasheet layout model

include design/Makefile.inc
include tools/Makefile.inc

# regulator benches at the typical corner
sim:
	@set -e; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt; done

signoff:
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

# tests, then the whole sign-off, then the open items
check: test
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# results table of the README and the datasheet curves, from the last sign-off run
datasheet:
	$(PYTHON) tools/results_table.py --values build/signoff/budrail/spec/values.csv --readme README.md
	$(PYTHON) tools/plots.py

layout model:
	@echo "make $@: the $@ is not built yet, see signoff/pending" >&2; exit 1
