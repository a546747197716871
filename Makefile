SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT ?= klayout
OPENVAF ?= openvaf
PDK_ROOT ?= /opt/pdk
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
JOBS ?= 3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all osc layout model plots datasheet rules test check crossings sweeps clean

all: layout model osc

osc: layout model
	$(SIGNOFF) sim signoff/wadosc.toml osc --corner tt --samples 0

# rebuilt every time, because a planted layout fault patches the script in a copy
layout:
	rm -f build/gds/wadosc_core.gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/wadosc_core.py
	@test -s build/gds/wadosc_core.gds

model: build/wadosc.osdi

build/wadosc.osdi: model/wadosc.va
	mkdir -p build
	$(OPENVAF) $< -o $@

# the committed pictures of doc/: the drawn core, and the datasheet curves from
# the sweeps and the typical osc and railloop runs of make check
plots: layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/plot_core.py
	$(PYTHON) scripts/plot.py

# the generated tables of doc/datasheet.md, from the runs of make check
datasheet:
	$(PYTHON) scripts/tables.py electrical doc/datasheet.md \
		signoff/wadosc.toml=build/signoff/wadosc/spec/values.csv \
		signoff/wadosc_core.toml=build/signoff/wadosc_core/spec/values.csv \
		--source "*=macro, extracted core" \
		--source "model=model and macro, extracted core" --source "rules=drawn GDS"
	$(PYTHON) scripts/tables.py model build/signoff/wadosc/spec/model doc/datasheet.md

# the two rule figures of the drawn core at once, without a signoff run
rules: layout
	$(PYTHON) scripts/rules.py --check build/gds/wadosc_core.gds > build/rules.txt
	@cat build/rules.txt

test:
	$(PYTHON) -m pytest -q tests

check: layout model test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# corners beyond the three of sign-off, outside CI
crossings:
	$(SIGNOFF) run sweeps/crossings.toml -j $(JOBS)

# frequency against supply and temperature, on the model with transistor points, outside CI;
# doc/sweeps.md takes the figures even when a row fails
sweeps: layout model
	$(SIGNOFF) run sweeps/sweeps.toml -j $(JOBS); status=$$?; \
	$(PYTHON) scripts/tables.py sweeps build/signoff/sweeps/spec/values.csv doc/sweeps.md && exit $$status

clean:
	rm -rf build
