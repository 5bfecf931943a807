XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard schematic/*.sch)))
CONFIG := signoff/hurla.toml
PYTHON ?= python3

.PHONY: all deps netlist readout test check typical timestep crossings clean

all: netlist readout

deps:
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@for tool in ngspice xschem iverilog signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

netlist: $(LEAVES:%=build/xschem/%.spice)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: schematic/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

readout: build/readout/hurla_readout.vvp

build/readout/hurla_readout.vvp: $(wildcard rtl/*.sv)
	@mkdir -p build/readout
	iverilog -g2012 -o $@ $^

test: deps all
	$(PYTHON) -m pytest -q tests

# the whole sign-off, then what is still open
check: test
	signoff run $(CONFIG)
	@echo "pending:"; cat signoff/pending

# the converter at the typical corner
typical: deps all
	signoff sim $(CONFIG) convert --corner tt

# time-step study at tt, outside CI; its figures are recorded in the README
timestep: deps all
	signoff sim $(CONFIG) timestep --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI; recorded in doc/corners.rst
CROSSINGS := ff_lowv_hot ss_lowrc_cold ff_highrc_hot
crossings: deps all
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml trim --corner $$corner || status=1; \
	  signoff sim benches/crossings.toml powerdown --corner $$corner || status=1; \
	done; exit $${status:-0}

clean:
	rm -rf build
