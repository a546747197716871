SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= 3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all osc test check crossings clean

all: osc

osc:
	$(SIGNOFF) sim signoff/wadosc.toml osc --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# corners beyond the three of sign-off, outside CI
crossings:
	$(SIGNOFF) run sweeps/crossings.toml -j $(JOBS)

clean:
	rm -rf build
