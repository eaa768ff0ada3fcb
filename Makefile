# tonwell8 build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home

# Each macro-level ngspice run holds about 4.35 GB with every kit cell extracted (the kernel's
# count when it ended two of six at once on 24 GB, clean-clone run of 288a3c1, 2026-12-26),
# because the kit's models are copied for every device, a margin sample 1.0 GB and a leak run
# 2.4 GB. Sign-off queues its runs in the specification's row order, so the five macro runs start
# first and the recal runs only once every margin and SNM sample has started. The job count is
# one a core, less one for the drawn blocks' sign-offs beside it, and at most one a 4.5 GB of
# memory, so a smaller machine queues its runs rather than running out of memory (five on 8 cores
# and 24 GB, one on 2 cores).
CORES := $(shell nproc)
MEMORY_MB := $(shell awk '/^MemTotal:/ { print int($$2 / 1024) }' /proc/meminfo)
SIGNOFF_JOBS ?= $(shell echo $(CORES) $(MEMORY_MB) | \
  awk '{ jobs = $$1 - 1; memory = int($$2 / 4500); if (memory < jobs) jobs = memory; if (jobs < 1) jobs = 1; print jobs }')

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
RTL := rtl/tonwell8_cal.sv rtl/tonwell8_cal_cosim.sv

.PHONY: all netlists ctrl_view cosim cores array layout build test macro snm generated crossings clean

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

# d_cosim libraries
# d_cosim opens every library with RTLD_GLOBAL, and vlnggen's libraries all define the same
# Verilator classes, so a second one would run the first one's model. Each library is linked
# again from vlnggen's objects exporting Cosim_setup alone.
build/cosim/exports.map:
	@mkdir -p build/cosim
	printf '{\n  global: Cosim_setup;\n  local: *;\n};\n' > $@

# $(call vlnggen,folder,verilator arguments)
define vlnggen
	@rm -rf $(1) && mkdir -p $(1)
	cd $(1) && ngspice -b -q vlnggen -- $(2) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	g++ --shared $(addprefix $(1)/_obj_dir/,verilator_shim.o verilated.o verilated_threads.o) \
	  $(1)/_obj_dir/Vlng__ALL.a -pthread -lpthread -Wl,--version-script=build/cosim/exports.map -o $@
	@test -s $@
endef

# build the calibration logic
cosim: build/cosim/tonwell8_cal.so

build/cosim/tonwell8_cal.so: $(RTL) build/cosim/exports.map
	$(call vlnggen,build/cosim/vlng,--top-module tonwell8_cal_cosim $(addprefix $(CURDIR)/,$(RTL)))

# build the bench cores, one library for each mode
# Verilator with no timing: the core acts only on the bench clock's edges, so a rejected analog
# step cannot leave it ahead of ngspice (Icarus, which keeps its own time, raised time reversals).
cores: build/cosim/t8_core_macro.so build/cosim/t8_core_recal.so

build/cosim/t8_core_%.so: benches/t8_core.sv build/cosim/exports.map
	$(call vlnggen,build/cosim/core_$*,--top-module t8_core \
	  -GMODE=$(if $(filter recal,$*),1,0) $(CURDIR)/$<)

# write the bit cell from its Magic layout
# Magic goes on after a failed load with an empty cell, so the GDS is checked for a cut layer.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/t8_cell.gds: layout/t8_cell.mag
	@mkdir -p build/layout
	printf 'load %s\ngds write %s\nquit -noprompt\n' $< $@ | \
	  magic -dnull -noconsole -rcfile $(MAGICRC) > build/layout/t8_cell.log 2>&1 || \
	  { cat build/layout/t8_cell.log; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.db as db, sys; l = db.Layout(); l.read(sys.argv[1]); \
	  sys.exit(0 if l.cell("t8_cell") and l.find_layer(66, 44) is not None else "no t8_cell in " + sys.argv[1])' $@

# array the cell into the tile
# klayout.db comes with the EDA tools' own Python.
PYTHON_EXE ?= /opt/eda/bin/python3

COLUMN_SLICE := build/layout/t8_colwr.gds build/layout/t8_colrd.gds build/layout/t8_colslice.gds

layout: build/layout/t8_tile.gds build/layout/t8_rtile.gds $(COLUMN_SLICE) build/layout/t8_sdelay.gds

# The script draws the tile that the file is named after.
build/layout/t8_tile.gds build/layout/t8_rtile.gds: layout/t8_tile.py build/layout/t8_cell.gds
	$(PYTHON_EXE) layout/t8_tile.py $@ build/layout/t8_cell.gds

# draw the column slice cells
# The script draws the cell that the file is named after.
$(COLUMN_SLICE): layout/t8_col.py
	$(PYTHON_EXE) layout/t8_col.py $@

# draw the delay line from its netlist
build/layout/t8_sdelay.gds: layout/t8_sdelay.py build/netlist/t8_sdelay.spice scripts/gen_sdelay.py
	$(PYTHON_EXE) layout/t8_sdelay.py build/netlist/t8_sdelay.spice $@

# t8_ctrl as the benches simulate it, with its kit cells extracted from the kit's layouts
ctrl_view: build/netlist/t8_ctrl_x.spice

build/netlist/t8_ctrl_x.spice: build/netlist/t8_ctrl.spice scripts/gen_ctrl_view.py signoff/tonwell8.toml
	$(PYTHON) scripts/gen_ctrl_view.py

build: netlists array cosim cores layout ctrl_view

# run the macro bench at typical
macro: build
	signoff sim signoff/tonwell8.toml macro --corner tt

# run the SNM bench at typical, a bench of seconds
snm: netlists
	signoff sim signoff/tonwell8.toml snm --corner tt --at vdd=1.4 --samples 0

# type out every generated file again from its script
# CI runs this and fails when a committed file changes. The plots in doc/ are left out, because
# they are drawn from simulation runs.
generated:
	@mkdir -p build
	$(PYTHON) scripts/gen_array.py > spice/t8_array.spice
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) scripts/gen_margin.py
	$(PYTHON) scripts/gen_setup_hold.py
	$(PYTHON) scripts/gen_rails.py
	$(PYTHON) scripts/gen_model.py
	$(PYTHON) scripts/gen_ctrl.py xschem
	$(PYTHON) scripts/gen_rowdec.py xschem
	$(PYTHON) scripts/gen_sdelay.py
	PYTHONPATH=. $(PYTHON) tests/test_margin.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/t8_cell.tcl < /dev/null > build/t8_cell_tcl.log 2>&1 || \
	  { cat build/t8_cell_tcl.log; exit 1; }
	@grep -q "wrote layout/t8_cell.mag" build/t8_cell_tcl.log || { cat build/t8_cell_tcl.log; exit 1; }

# run the block benches where the specification's process, supply and temperature ranges cross
crossings: netlists
	scripts/crossings.sh

# run every sign-off
# The drawn blocks' runs go one after another beside the macro's and write to logs that are
# printed after it. Any run failing fails the target.
BLOCK_CONFIGS := tonwell8_tile t8_colrd t8_colwr t8_sdelay

test: build
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	{ status=0; for name in $(BLOCK_CONFIGS); do \
	    signoff run -j 1 signoff/$$name.toml > build/signoff_$$name.log 2>&1 || status=1; \
	  done; exit $$status; } & blocks=$$!; \
	signoff run -j $(SIGNOFF_JOBS) signoff/tonwell8.toml; macro=$$?; \
	wait $$blocks; blocks_status=$$?; \
	for name in $(BLOCK_CONFIGS); do echo "signoff run signoff/$$name.toml"; cat build/signoff_$$name.log; done; \
	$(PYTHON) scripts/cpu_sum.py build/signoff/tonwell8 $(addprefix build/signoff/,$(BLOCK_CONFIGS)); cpu=$$?; \
	test $$macro -eq 0 && test $$blocks_status -eq 0 && test $$cpu -eq 0

clean:
	rm -rf build

# real-number model
# The model bench builds the model again in each run's folder, so this only types out its
# decks and checks that Icarus takes the model.
MODEL_DECKS := benches/model_taps.sp benches/model_wordline.sp benches/model_bitline.sp \
  benches/model_access.sp

.PHONY: model

model: $(MODEL_DECKS) build/model/tonwell8_model.vvp

$(MODEL_DECKS) &: scripts/gen_model.py scripts/gen_margin.py
	$(PYTHON) scripts/gen_model.py

build/model/tonwell8_model.vvp: rtl/tonwell8_model.sv rtl/tonwell8_cal.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

build: model
