# succor-rail: `make` runs the whole circuit at typical, `make test` is what CI runs

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all typical test pytest signoff lock clean

all: typical

typical:
	signoff sim signoff/succor.toml regulate --corner tt
	signoff sim signoff/succor.toml step_hi --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

lock:
	signoff lock

clean:
	rm -rf build
