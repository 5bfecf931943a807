XSCHEMRC := $(CURDIR)/xschemrc
LEAVES := $(basename $(notdir $(wildcard schematic/*.sch)))
CONFIG := signoff/hurla.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all deps python-packages netlist readout layout lvs picture flow test check typical logic plots timestep core-sweep core-wired power-split crossings clean

all: netlist readout layout lvs

deps:
	@$(PYTHON) -c 'import numpy, pytest, matplotlib' 2>/dev/null || $(MAKE) --no-print-directory python-packages
	@for tool in ngspice xschem iverilog magic openroad yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# Debian's own python3 refuses pip (PEP 668), so its packages come from apt; any other
# python3 takes them from pip
python-packages:
	@if $(PYTHON) -c 'import sys, sysconfig, pathlib; sys.exit(not pathlib.Path(sysconfig.get_path("stdlib"), "EXTERNALLY-MANAGED").exists())'; then \
	  apt-get update -qq && apt-get install -y -qq --no-install-recommends python3-numpy python3-pytest python3-matplotlib; \
	else \
	  $(PYTHON) -m pip install --quiet numpy pytest matplotlib; \
	fi
	@$(PYTHON) -c 'import numpy, pytest, matplotlib'

netlist: $(LEAVES:%=build/xschem/%.spice)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: schematic/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := hurla_preamp hurla_schmitt hurla_driver

layout: build/layout/hurla_asdm_core.gds

build/layout/hurla_asdm_core.gds: layout/hurla_asdm_core.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/hurla_asdm_core.tcl </dev/null >build/layout/hurla_asdm_core.log 2>&1
	@grep "um by" build/layout/hurla_asdm_core.log
	@test -s $@

# the drawn core's schematic netlist, for LVS and schematic runs: its leaves and its own level
lvs: build/lvs/hurla_asdm_core.spice

build/lvs/hurla_asdm_core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) spice/hurla_asdm_core.spice
	@mkdir -p build/lvs
	cat $^ >$@

picture: doc/hurla_asdm_core_layout.png

doc/hurla_asdm_core_layout.png: build/layout/hurla_asdm_core.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@

readout: build/readout/hurla_readout.vvp

build/readout/hurla_readout.vvp: $(wildcard rtl/*.sv)
	@mkdir -p build/readout
	iverilog -g2012 -o $@ $^

# the readout through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	signoff sim $(CONFIG) flow --corner tt

test: deps all
	$(PYTHON) -m pytest -q tests

# the whole sign-off of every configuration, then what is still open
check: test
	signoff run $(CONFIG)
	signoff run signoff/hurla_asdm_core.toml
	@echo "pending:"; cat signoff/pending

# the converter at the typical corner
typical: deps all
	signoff sim $(CONFIG) convert --corner tt

# the readout's self-checking testbench and reset test, around the ring models
logic:
	signoff sim $(CONFIG) logic --corner tt

# the datasheet's plots, from the bench outputs of the last whole sign-off run
plots: deps
	$(PYTHON) doc/plots.py build/signoff/hurla/spec doc

# time-step study at tt, outside CI; its figures are recorded in the README
timestep: deps all
	signoff sim $(CONFIG) timestep --corner tt

# ASDM over its codes at the three trim points, held over supply and temperature, nominal and
# with 8 mismatch samples, outside CI; recorded in doc/corners.rst
core-sweep: deps all
	signoff sim $(CONFIG) core_sweep --corner tt,ss_cold,ff_hot --samples 0 --out build/core_sweep/nominal
	signoff sim $(CONFIG) core_sweep --corner tt,ss_cold,ff_hot --samples 8 -j 3 --out build/core_sweep/mismatch

# the schematic core with the drawn core's wiring, over its codes at the tt trim point, outside CI
core-wired: deps all
	signoff sim $(CONFIG) core_wired --corner tt --samples 0 --schematic

# supply power of each block at tt, outside CI; recorded in the README
power-split: deps all
	signoff sim $(CONFIG) power_split --corner tt --samples 0

# each block's shortest bench at the crossings of the ranges, outside CI; recorded in doc/corners.rst
CROSSINGS := ff_lowv_hot ss_lowrc_cold ff_highrc_hot
crossings: deps all
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml trim --corner $$corner || status=1; \
	  signoff sim benches/crossings.toml powerdown --corner $$corner || status=1; \
	done; exit $${status:-0}

clean:
	rm -rf build
