# Short benches at the crossing corners, outside CI
# CORNERS restricts the corners (make crossings CORNERS="ss_hot_low ff_cold_low"),
# JOBS sets the ngspice runs at a time (at most 3).
CORNERS ?=
JOBS ?= 1

.PHONY: crossings
crossings:
	python3 tools/crossings.py --jobs $(JOBS)$(if $(strip $(CORNERS)), --corners "$(strip $(CORNERS))")
