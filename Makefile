# ------------------------------------------------------------------
# Makefile   gasket-tof build, benches and tests
# ------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt_1v80_25
CONFIG  := signoff/tdc.toml
CORNERS := tt_1v80_25 ss_1v62_m40 ff_1v98_85

.PHONY: all deps tables logic typ corners check bench clean

all: deps tables logic

# ---------------------------------------------------------------- python packages

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

# ---------------------------------------------------------------- tables

tables: build/tables/tt_1v80_25.json

build/tables/tt_1v80_25.json: build/deps.stamp tdc/make_tables.py tdc/corners.py signoff/tdc.limits.toml
	$(PYTHON) -m tdc.make_tables

# ---------------------------------------------------------------- logic

logic: build/logic/sequencer.vvp build/logic/sequencer_cells.spice

build/logic/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ rtl/sequencer.sv

build/logic/sequencer_cells.spice: rtl/sequencer.sv tdc/logic/synth.py
	$(PYTHON) tdc/logic/synth.py

# ---------------------------------------------------------------- benches

typ: deps tables logic
	signoff sim $(CONFIG) transfer --corner tt_1v80_25

corners: tables logic
	for corner in $(CORNERS); do signoff sim $(CONFIG) agree --corner $$corner || exit 1; done

bench: tables logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- tests

check: deps tables logic
	$(PYTHON) -m pytest -q tests
	bash benches/logic/run_logic.sh

clean:
	rm -rf build
