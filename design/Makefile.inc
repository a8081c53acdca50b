# gm/ID tables and device sizing, included from the top Makefile

PYTHON ?= python3
GMID_DIR ?= build/gmid
GMID_RUN ?= $(GMID_DIR)/run
GMID_TABLES := nmos_tt pmos_tt pmos_slow pmos_ss_hot_low

.PHONY: sizing

# One loop instead of a pattern rule, so make -j never starts two ngspice runs.
sizing:
	@set -e; for table in $(GMID_TABLES); do \
	  kind=$${table%%_*}; corner=$${table#*_}; \
	  $(PYTHON) tools/ngrun.py design/gmid_$$kind.sp --corner $$corner --out $(GMID_RUN)/$$table; \
	  $(PYTHON) design/gmid.py convert $(GMID_RUN)/$$table/sweep.dat $(GMID_DIR)/$$table.csv; \
	done
	$(PYTHON) design/size.py --tables $(GMID_DIR) --out design/sizes.md
