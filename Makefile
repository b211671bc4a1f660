# tritile build

PYTHON ?= python3
SOURCES := $(shell find tritile -name '*.py' -o -name '*.json')
TRITILE := PYTHONPATH=. $(PYTHON) -m tritile

.PHONY: all views test unit signoff setup clean size characterize benchmark guard-check hvi-check

all: build/stamp

setup:
	@$(PYTHON) -c "import klayout.db, numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

build/stamp: $(SOURCES) | setup
	$(TRITILE) build --out build
	touch $@

views: build/stamp
	mkdir -p netlist lef
	cp build/netlist/*.spice netlist/
	cp build/lef/*.lef lef/

size: setup
	$(PYTHON) -m tritile.sizing.linear_amp

characterize: build/stamp
	$(PYTHON) -m tritile.characterize

benchmark: setup
	benchmark/run.sh

guard-check: build/stamp
	$(TRITILE).rules.guard_rings $(sort $(wildcard build/gds/*.gds))

hvi-check: build/stamp
	$(TRITILE).rules.hvi $(sort $(wildcard build/gds/*.gds))

unit: setup
	$(PYTHON) -m pytest -v tests

signoff: build/stamp
	signoff run signoff/primitives.toml
	signoff run signoff/linear_amp.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: build/stamp guard-check hvi-check unit signoff

clean:
	rm -rf build
