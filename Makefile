PYTHON ?= python3
CONFIG := signoff/timebase.toml
SIM_DIR := build/signoff/timebase.sim.osc/spec/osc/tt

.PHONY: sim check test signoff tables plots review results clean

DEPS := build/.requirements

$(DEPS): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

sim: $(DEPS)
	signoff sim $(CONFIG) osc --corner tt --samples 0
	$(PYTHON) tools/plot_osc.py $(SIM_DIR)/osc.txt build/osc_tt.png

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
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

review: $(DEPS)
	$(PYTHON) tools/review.py

results:
	$(PYTHON) tools/results_table.py
