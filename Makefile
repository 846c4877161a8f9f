# succor-rail: `make` runs the whole circuit at typical, `make test` is what CI runs

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all typical test pytest signoff gds layout-plot lock clean records crossings

all: typical

typical: gds
	signoff sim signoff/succor.toml regulate --corner tt
	signoff sim signoff/succor.toml step_hi --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# layouts of the drawn core, from the sizes in cells/*.spice
gds:
	$(PYTHON_EXE) layout/core.py

# doc/core_layout.png, committed with its script
layout-plot: gds
	$(PYTHON_EXE) doc/layout_plot.py

lock:
	signoff lock

clean:
	rm -rf build

# Schematic-only records of device currents and headroom inside the drawn core
records:
	$(PYTHON) records/sim_table.py records/records.toml doc/records.md --schematic \
		--benches records --corners tt slow_cold fast_hot \
		--title "Schematic records" \
		--intro "Figures that read devices inside err, which the extracted core renumbers, so CI cannot print them. Each comes from the schematic run named beside it."

# The crossings of the specification's ranges, outside CI
crossings:
	$(PYTHON) records/sim_table.py crossings/crossings.toml doc/crossings.md \
		--benches bias_start regulate startup dropout loop_cg loop_lv iq step_hi step_lo \
		--corners ss_cold ff_hot_low ss_rc_low ff_rc_high \
		--title "Crossings" \
		--intro "Every bench of crossings/crossings.toml at its four corners (schematic), with the verdict of each row. A failed run is listed as such."
