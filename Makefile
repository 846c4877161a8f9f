# succor-rail: `make` runs the whole circuit at typical, `make test` is what CI runs

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all typical test pytest signoff gds layout-plot lock clean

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
