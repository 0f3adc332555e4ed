PYTHON ?= python3
DESIGNS = designs/primitives/cells.py
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cells views test check-rings check-rules signoff clean

all: cells

cells:
	$(PYTHON) -m dholp.build $(DESIGNS)

# committed netlists, rewritten from the templates
views:
	$(PYTHON) -m dholp.build $(DESIGNS) --views views

test:
	$(PYTHON) -m pytest -q

# own layout checks on every built GDS; an empty build/gds leaves the pattern, which fails
check-rings:
	$(PYTHON) -m dholp.checks.rings build/gds/*.gds

check-rules:
	$(PYTHON) -m dholp.checks.latchup build/gds/*.gds
	$(PYTHON) -m dholp.checks.wide_metal build/gds/*.gds

# the part statistics read the logs of the primitives run, so they come last
signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	$(PYTHON) benches/primitives/part_stats.py signoff/primitives.toml || status=1; \
	exit $$status

clean:
	rm -rf build
