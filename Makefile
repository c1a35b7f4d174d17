# gavcurveref

CELLS := gcr_core gcr_opamp gcr_bias gcr_startup gcr_squarer gcr_pdshift
CONFIG := signoff/gavcurveref.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
SEEDS ?= 40
VDD ?= 3.0
CORNER ?= slow
N ?= 20000
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := vref_temp psrr wake supply loop power_up

.PHONY: all deps netlist sim wake corners mc blocks test layout pex model yield datasheet clean

all: netlist

# Install the Python packages that the benches and tests import
deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Netlist each leaf cell from its schematic
netlist: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/netlist $<
	test -s $@

# Run the whole macro at the typical corner
sim: deps netlist
	signoff sim $(CONFIG) vref_temp --corner typical
	signoff sim $(CONFIG) supply --corner typical
	signoff sim $(CONFIG) wake --corner typical

wake: deps netlist
	signoff sim $(CONFIG) wake --corner typical

# Run every bench at every corner
corners: deps netlist
	for bench in $(BENCHES); do \
	  for corner in typical slow fast; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# Run the mismatch bench with fixed seeds
mc: deps netlist
	signoff sim $(CONFIG) mismatch --corner $(CORNER) --samples $(SEEDS) --at vdd=$(VDD)

# Run the block benches of the design review
blocks: deps netlist
	$(PYTHON) scripts/blocks.py

test: deps netlist
	$(PYTHON) -m pytest -v tests
	signoff run $(CONFIG)

layout pex model yield datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
