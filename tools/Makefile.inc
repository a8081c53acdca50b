# Crossings of the specification's ranges, through signoff, outside CI
# JOBS sets the cores that signoff uses.
JOBS ?= 4
CROSSINGS := build/signoff/crossings

.PHONY: crossings

# The run ends OPEN or FAIL while any crossing misses, and the report is written all the same.
crossings: declared
	-signoff run design/crossings.toml --only spec -j $(JOBS) > build/crossings.log 2>&1
	@test -s $(CROSSINGS)/spec/values.csv || { echo "crossings: no values from signoff, see build/crossings.log" >&2; exit 1; }
	$(PYTHON) tools/crossings_report.py --log build/crossings.log --values $(CROSSINGS)/spec/values.csv --out doc/crossings.md
