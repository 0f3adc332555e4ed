PYTHON ?= python3
DESIGNS = designs/primitives/cells.py
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cells views test signoff clean

all: cells

cells:
	$(PYTHON) -m dholp.build $(DESIGNS)

# committed netlists, rewritten from the templates
views:
	$(PYTHON) -m dholp.build $(DESIGNS) --views views

test:
	$(PYTHON) -m pytest -q

signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
