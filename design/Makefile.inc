# gm/ID tables, op runs and device sizing, included from the top Makefile

PYTHON ?= python3
GMID_DIR ?= build/gmid
GMID_RUN ?= $(GMID_DIR)/run
GMID_TABLES := nmos_tt pmos_tt pmos_slow pmos_ss_hot_low
# corner:load, the names design/size.py looks for
OP_RUNS := tt:10m tt:0.1m ss_hot_low:10m
SIZING := design/sizing.toml

.PHONY: sizing

# The op runs use the schematic netlists, whose instance names design/size.py reads.
# Loops instead of pattern rules, so make -j never starts two sign-off runs at once.
sizing:
	@set -e; for table in $(GMID_TABLES); do \
	  kind=$${table%%_*}; corner=$${table#*_}; \
	  signoff sim $(SIZING) gmid_$$kind --corner $$corner --out $(GMID_RUN)/$$table; \
	  $(PYTHON) design/gmid.py convert $(GMID_RUN)/$$table/spec/gmid_$$kind/$$corner/sweep.dat $(GMID_DIR)/$$table.csv; \
	done
	$(PYTHON) design/op_points.py --out design/op_points.sp
	@set -e; for run in $(OP_RUNS); do \
	  corner=$${run%%:*}; load=$${run#*:}; name=$(GMID_DIR)/op_$${corner}_$$load; \
	  signoff sim $(SIZING) op_points --schematic --corner $$corner --at iload=$$load --out $$name > $$name.log || { cat $$name.log; exit 1; }; \
	  sed -n "s/^\(output\|sink\|[a-z]*_x[a-z0-9_]*\) = \(.*\)$$/$$corner \1 = \2/p" $$name/spec/op_points/*/run.log > $$name.txt; \
	  echo "$$name.txt: $$(wc -l < $$name.txt) figures"; \
	done
	$(PYTHON) design/size.py --tables $(GMID_DIR) --ops $(GMID_DIR) --out design/sizes.md
