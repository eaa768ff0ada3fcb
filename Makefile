# tonwell8 build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home

# Each macro-level ngspice run holds about 5 GB, because the kit's models are copied for every
# device, so sign-off runs at most five simulations at a time on a 24 GB machine.
SIGNOFF_JOBS ?= 5

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
RTL := rtl/tonwell8_cal.sv rtl/tonwell8_cal_cosim.sv

.PHONY: all netlists cosim cores array build test macro clean

all: macro

netlists: $(NETLISTS)

# netlist one schematic
# Each own symbol is a primitive that names its subcircuit, so every netlist holds one block.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist $(notdir $<)
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# type out the array
array: spice/t8_array.spice

spice/t8_array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py > $@

# build the calibration logic for d_cosim
# vlnggen names its library after a .v source, so with SystemVerilog sources it writes .so.
cosim: build/cosim/tonwell8_cal.so

build/cosim/tonwell8_cal.so: $(RTL)
	@rm -rf build/cosim/vlng && mkdir -p build/cosim/vlng
	cd build/cosim/vlng && ngspice -b -q vlnggen -- --top-module tonwell8_cal_cosim \
	  $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv -f build/cosim/vlng/.so $@
	@test -s $@

# compile the bench cores for Icarus
cores: build/cosim/t8_core_macro.vvp build/cosim/t8_core_recal.vvp

build/cosim/t8_core_macro.vvp: benches/t8_core.sv
	@mkdir -p build/cosim
	iverilog -g2012 -P t8_core.MODE=0 -o $@ $<

build/cosim/t8_core_recal.vvp: benches/t8_core.sv
	@mkdir -p build/cosim
	iverilog -g2012 -P t8_core.MODE=1 -o $@ $<

build: netlists array cosim cores

# run the macro bench at typical
macro: build
	signoff sim signoff/tonwell8.toml macro --corner tt

test: build
	$(PYTHON) -m pytest -q tests
	signoff run -j $(SIGNOFF_JOBS) signoff/tonwell8.toml

clean:
	rm -rf build
