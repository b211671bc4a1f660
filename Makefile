# tritile build

PYTHON ?= python3
SOURCES := $(shell find tritile -name '*.py')
TRITILE := PYTHONPATH=. $(PYTHON) -m tritile

.PHONY: all views test unit signoff setup clean

all: build/stamp

setup:
	@$(PYTHON) -c "import klayout.db, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

build/stamp: $(SOURCES) | setup
	$(TRITILE) build --out build
	touch $@

views: build/stamp
	mkdir -p netlist lef
	cp build/netlist/*.spice netlist/
	cp build/lef/*.lef lef/

unit: setup
	$(PYTHON) -m pytest -v tests

signoff: build/stamp
	signoff run signoff/primitives.toml
	signoff run signoff/linear_amp.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: build/stamp unit signoff

clean:
	rm -rf build
