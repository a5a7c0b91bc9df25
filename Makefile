export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CLOCK := build/bench/clock.spice

.PHONY: all netlists setup test unit signoff run clean mismatch crossings
all: netlists

# Python packages the benches' scripts and the tests import
setup:
	python3 -m pip install --no-cache-dir --quiet -r requirements.txt

netlists: $(NETLISTS) $(CLOCK)

# xschem wants a writable HOME with .xschem in it
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt line"; rm -f $@; exit 1; }

# The benches' clock, every edge listed (ngspice's PULSE source misses some edges' breakpoints)
$(CLOCK): benches/clock.py
	python3 benches/clock.py $@

# Sequencer library for d_cosim
RTL := rtl/colmox_seq.sv rtl/colmox_seq_cosim.sv
COSIM := build/cosim/colmox_seq.so
.PHONY: cosim
cosim: $(COSIM)
all: cosim

# vlnggen names its library after a .v source; with .sv sources it writes ".so"
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim/obj
	cd build/cosim/obj && ngspice vlnggen -- -Wno-fatal $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	@test -f build/cosim/obj/.so || { tail -20 build/cosim/obj/vlnggen.log; exit 1; }
	mv build/cosim/obj/.so $@

# IDAC unit array, drawn by Magic; the script writes no GDS when Magic's DRC finds errors
ARRAY_GDS := build/layout/colmox_idac_array.gds
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
.PHONY: layout array-netlist
layout: $(ARRAY_GDS)
all: layout

$(ARRAY_GDS): layout/colmox_idac_array.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 < /dev/null
	@grep "DRC errors" build/layout/magic.log
	@test -f $@ || { tail -20 build/layout/magic.log; exit 1; }

# The array as the macro's benches simulate it: Magic's extraction, matched by signoff, less the
# dummy fingers whose every terminal is on VSSA
ARRAY_SIM := build/layout/colmox_idac_array.sim.spice
array-netlist: $(ARRAY_SIM)
all: array-netlist

$(ARRAY_SIM): $(ARRAY_GDS) layout/simulated_netlist.py signoff/colmox_idac_array.toml
	signoff extract signoff/colmox_idac_array.toml colmox_idac_array
	python3 layout/simulated_netlist.py build/extracted/colmox_idac_array.spice $@

# Picture of the array for the documents, from the GDS
doc/colmox_idac_array.png: $(ARRAY_GDS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# Unit tests, then every bench at every corner through the project's sign-off
test: setup all
	python3 -m pytest -q tests
	signoff run signoff/colmox_idac_array.toml
	signoff run signoff/colmox.toml

unit:
	python3 -m pytest -q tests

# The datasheet's curves from the last sign-off run
PLOT_LABEL ?= CI run of $(shell git rev-parse --short HEAD)
.PHONY: datasheet-plots
datasheet-plots:
	python3 doc/plots.py --runs build/signoff --out doc/plots --label "$(PLOT_LABEL)"

# The whole channel at the typical corner: calibrated code, both counts, resistance change, and
# the model's counts beside them
run: setup all
	signoff sim signoff/colmox.toml channel --corner tt

# The sequencer from RTL to GDS in the kit's OpenROAD flow, and its final timing
.PHONY: flow
flow:
	signoff sim signoff/colmox.toml flow --corner tt

# Records kept outside CI: calibration, count, feedback DAC and the model over 20 mismatch samples
# and the channel over five, and each block's shortest bench at the crossings of the
# specification's ranges
mismatch: setup all
	python3 -m colmox.records mismatch

crossings: setup all
	python3 -m colmox.records crossings

clean:
	rm -rf build
