PYTHON ?= python3
CONFIG := signoff/timebase.toml
SIM_DIR := build/signoff/timebase.sim.osc/spec/osc/tt

.PHONY: sim check test signoff layout layout-plots extract tables plots review results clean crossings trim-sweep railstep-scan loop-delay ripple-sweep ripple-near-sweep curves

DEPS := build/.requirements

$(DEPS): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

# GDS of the drawn blocks, never committed
layout: $(DEPS)
	$(PYTHON) layout/switches.py
	$(PYTHON) layout/comparator.py

layout-plots: layout
	$$PYTHON_EXE layout/plot.py switches doc/plots/switches_layout.png
	$$PYTHON_EXE layout/plot.py comparator doc/plots/comparator_layout.png

sim: $(DEPS) layout
	signoff sim $(CONFIG) osc --corner tt --samples 0
	$(PYTHON) tools/plot_osc.py $(SIM_DIR)/osc.txt build/osc_tt.png

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS) layout
	signoff run signoff/switches.toml
	signoff run signoff/comparator.toml
	signoff run $(CONFIG)

check: test signoff

tables: $(DEPS)
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/gmid_lookup.py
	$(PYTHON) tools/delay_table.py

plots: sim
	cp build/osc_tt.png doc/plots/osc_tt.png

clean:
	rm -rf build

# extracted netlists of the drawn blocks, for the runs below
extract: layout
	signoff extract signoff/comparator.toml
	signoff extract signoff/switches.toml

# longer runs, outside CI; their tables are recorded in doc/design_notes.rst
crossings: extract
	$(PYTHON) tools/crossings.py --extracted

trim-sweep: extract
	$(PYTHON) tools/trim_sweep.py --corner tt --extracted

# the trim curve plots the trim sweep's results rather than sweeping the codes a second time
curves: trim-sweep
	$(PYTHON) tools/datasheet_curves.py --trim-from build/trim_sweep/tt/sweep.json

railstep-scan: extract
	$(PYTHON) tools/railstep_scan.py --corner all --extracted

loop-delay: extract
	$(PYTHON) tools/loop_delay_table.py --extracted

# the model's long ripple sweep at the three corners, with the transistors at 2.9 MHz
ripple-sweep: extract
	$(PYTHON) tools/ripple_sweep.py

# the ripple near the clock on the transistors, 0.94 to 1.06 f0, at ss_cold and at tt untrimmed and trimmed
ripple-near-sweep: extract
	$(PYTHON) tools/ripple_near_sweep.py --point ss_cold:32 --point tt:32 --point tt:41 -j 8

review: $(DEPS)
	$(PYTHON) tools/review.py

results:
	$(PYTHON) tools/results_table.py
