PYTHON ?= python3
DESIGNS = designs/primitives/cells.py designs/primitives/sizes.py
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS)) examples/signoff.toml

.PHONY: all cells otra arrays example views test check-rings check-rules signoff clean

all: cells otra example

cells:
	$(PYTHON) -m dholp.build $(DESIGNS)

# the OTRA, bias, mid-rail buffer, limiter and oscillator netlists from their hand sizing; no layout yet
otra:
	$(PYTHON) -m dholp.cells.otra --out build/netlists/otra.spice
	$(PYTHON) -m dholp.cells.bias --out build/netlists/bias.spice
	$(PYTHON) -m dholp.cells.vmid --out build/netlists/vmid_buffer.spice
	$(PYTHON) -m dholp.cells.limiter --out build/netlists/limiter.spice
	$(PYTHON) -m dholp.cells.osc --out build/netlists/otra_quad_osc.spice

# the extracted netlists of the arrays that the oscillator draws, for the mismatch bench osc_mc; out of
# make all, because the primitives' open_segment fault must build and reach lvs
arrays: cells
	signoff extract signoff/primitives.toml osc_rarray cap_array_3x2p

# the user's example builds apart, so that its cells stay out of the library's views and checks
example:
	$(PYTHON) -m dholp.build examples/cells.py --build build/example

# committed netlists, rewritten from the templates
views:
	$(PYTHON) -m dholp.build $(DESIGNS) --views views
	$(PYTHON) -m dholp.cells.otra --out build/netlists/otra.spice --views views
	$(PYTHON) -m dholp.cells.bias --out build/netlists/bias.spice --views views
	$(PYTHON) -m dholp.cells.vmid --out build/netlists/vmid_buffer.spice --views views
	$(PYTHON) -m dholp.cells.limiter --out build/netlists/limiter.spice --views views
	$(PYTHON) -m dholp.cells.osc --out build/netlists/otra_quad_osc.spice --views views

test:
	$(PYTHON) -m pytest -q

# own layout checks on every built GDS, the example's too; an empty folder leaves the pattern, which fails
check-rings:
	$(PYTHON) -m dholp.checks.rings build/gds/*.gds build/example/gds/*.gds

check-rules:
	$(PYTHON) -m dholp.checks.latchup build/gds/*.gds build/example/gds/*.gds
	$(PYTHON) -m dholp.checks.wide_metal build/gds/*.gds build/example/gds/*.gds

# the part statistics read the logs of the primitives run, so they come last
signoff: arrays
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	$(PYTHON) benches/primitives/part_stats.py signoff/primitives.toml || status=1; \
	exit $$status

clean:
	rm -rf build

# CROSSINGS AND BODE PLOT
# Neither runs in CI. signoff sim exits with 1 when a row misses, which the report shows; 2 is an error.
.PHONY: crossings otra-bode
CROSSINGS = benches/crossings.toml
CROSSING_CORNERS = ss_wcs_cold,ff_bcs_hot,ss_bcs_hot,ff_wcs_cold
CROSSING_BENCHES = otra_dc otra_int otra_loop otra_thd bias vmid limiter loop

crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	# signoff sim's own row lines are the report; its exit 1 is a missed row, 2 a run that can't be read
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench --schematic --corner $(CROSSING_CORNERS) -j 2 \
	    --out build/crossings/$$bench > build/crossings/$$bench.txt; status=$$?; \
	  cat build/crossings/$$bench.txt >> build/crossings/report.txt; \
	  test $$status -le 1 || exit $$status; \
	done
	grep '^row ' build/crossings/report.txt

otra-bode:
	rm -rf build/otra_bode
	signoff sim signoff/otra_quad_osc.toml otra_loop --schematic --corner tt,slow,fast -j 2 --out build/otra_bode || test $$? -eq 1
	$(PYTHON) doc/otra_bode.py build/otra_bode/spec/otra_loop --corners tt,slow,fast --output doc/otra_bode.png

# SAVED STATES OF THE OSCILLATOR
# 3.0 V and 3.6 V at each corner's temperature, and 3.3 V at three temperatures, as the osc bench and
# its rows need. Rerun after any change to the oscillator's netlists; tests/test_osc_benches.py holds them to the views.
.PHONY: osc-states
osc-states:
	rm -rf build/osc_states
	signoff sim signoff/otra_quad_osc.toml osc_state --schematic --corner tt,slow,fast --at vdd=3.0,3.6 -j 8 \
	  --out build/osc_states/supply
	signoff sim signoff/otra_quad_osc.toml osc_state --schematic --corner tt,slow,fast --at vdd=3.3 --at temp=-40,27,125 -j 8 \
	  --out build/osc_states/temperature
