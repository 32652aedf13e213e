PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
PYTHON := .venv/bin/python
CELLS := slice ladder clkdrv
NETLISTS := $(CELLS:%=build/xschem/%.spice)
export TMPDIR := /tmp

.PHONY: all netlists logic logic-routed layout extraction layout-png levels venv test ramp ramp-mismatch rotation datasheet-plots signoff crossed clean

all: netlists logic logic-routed layout extraction

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; rm -f $@; exit 1; }

layout: build/layout/slice.gds

build/layout/slice.gds: layout/slice.tcl build/xschem/slice.spice
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/slice.tcl > build/layout/slice.log 2>&1 || { tail -3 build/layout/slice.log; exit 1; }
	@grep '^slice:' build/layout/slice.log

# the picture in doc/layout.rst, committed
layout-png: build/layout/slice.gds layout/render.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/render.py build/layout/slice.gds doc/slice_layout.png

# the slice's netlist that the benches simulate: Magic's capacitance-only extraction (signoff
# extract), its parallel fingers folded into copies of one finger, and the wiring capacitance of
# the plate enables and trim plates, which hold their level through a run, taken to vss
HELD_NETS := trim_[ab][12]_[0-4]|up_b[0-4]|down_b[0-4]

extraction: build/extracted/slice_merged.spice

build/extracted/slice_merged.spice: build/layout/slice.gds build/xschem/slice.spice sorrel/fingers.py
	signoff extract layout/extract.toml slice
	python3 -m sorrel.fingers build/extracted/slice.spice $@ --held '$(HELD_NETS)' --ground vss --supply avdd

logic: build/logic/flash_cosim.vvp build/logic/flash_logic.v

build/logic/flash_cosim.vvp: rtl/flash_logic.sv rtl/flash_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

build/logic/flash_logic.v: rtl/flash_logic.sv logic/synth.tcl
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c logic/synth.tcl

# the routed logic, whose netlist and parasitics the pd and power benches read (logic/flow.sh, two cores)
LOGIC_FLOW_RESULTS := build/logic/flow/results/sky130hd/flash_logic/base

LOGIC_CORNERS := tt ss_cold ff_hot
BRIDGE_DELAYS := $(LOGIC_CORNERS:%=build/logic/bridge_delays_%.txt)

logic-routed: build/logic/flash_logic_routed.v $(BRIDGE_DELAYS)

# the co-simulation's bridge delays at each corner, from the routed netlist (logic/delays.tcl)
build/logic/bridge_delays_%.txt: build/logic/flash_logic_routed.v logic/delays.tcl
	env LOGIC_CORNER=$* LOGIC_DELAYS=$@ LOGIC_NETLIST=build/logic/flash_logic_routed.v LOGIC_SPEF=build/logic/flash_logic_routed.spef \
	  sta -no_init -no_splash -exit logic/delays.tcl > build/logic/bridge_delays_$*.log 2>&1 || { tail -3 build/logic/bridge_delays_$*.log; rm -f $@; exit 1; }
	@tail -1 build/logic/bridge_delays_$*.log

build/logic/flash_logic_routed.v: rtl/flash_logic.sv logic/synth.tcl logic/flash_logic.sdc logic/config.mk logic/post_cts.tcl logic/flow.sh logic/report.tcl
	rm -rf build/logic/flow
	sh logic/flow.sh build/logic/flow
	cp $(LOGIC_FLOW_RESULTS)/6_final.spef build/logic/flash_logic_routed.spef
	cp $(LOGIC_FLOW_RESULTS)/6_final.v $@

venv: .venv/done

.venv/done: pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir -q -e ".[test]"
	@touch $@

test: venv all
	$(PYTHON) -m pytest -q

ramp: venv all
	signoff sim signoff/flash.toml ramp --corner tt
	@mkdir -p build/ramp
	cp build/signoff/flash/spec/ramp/tt/ramp.png build/ramp/transfer.png
	@echo "transfer curve: build/ramp/transfer.png"

signoff: venv all
	signoff run signoff/flash.toml

# the datasheet's plots, committed, from the spec folder of the last whole sign-off run (make signoff or .ci/run)
datasheet-plots: venv
	$(PYTHON) -m sorrel.plots build/signoff/flash/spec doc

# flash4 and flash4_analog, committed
levels: sorrel/levels.py
	python3 -m sorrel.levels

# the ramp bench with two mismatch samples at ss_cold, outside CI; its trims are searched on the draw it runs
ramp-mismatch: venv all
	@mkdir -p build
	signoff sim -j 2 --out build/ramp-mismatch signoff/flash.toml ramp --corner ss_cold --samples 2 | tee build/ramp-mismatch.log

# a whole rotation of the sequencer on flash4 against the Python search on flash4_analog, one
# mismatch sample at tt, outside CI
rotation: venv all
	@mkdir -p build
	signoff sim -j 2 --out build/rotation benches/rotation.toml rotation --corner tt --samples 2 | tee build/rotation.log

# block benches at corners that cross process, supply, temperature and passives, outside CI
crossed: venv all
	signoff sim -j 3 --out build/crossed benches/crossed.toml decision clock ladder | tee build/crossed.log

clean:
	rm -rf build
