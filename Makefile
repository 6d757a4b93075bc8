PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup cells channel testbench signoff test clean lane dll muxdeser mux15 tapgate_tau mux_phase deser dffq clocks tx crossed

all: cells channel testbench

# SET-UP
setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# CELL NETLISTS
# xschem needs a home folder of its own and an in-memory undo list when several run at once
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/cells $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# CHANNEL
channel: build/channel/channel.spice

build/channel/channel.spice: channel/gen_channel.py channel/ladder.py | setup
	$(PYTHON) channel/gen_channel.py build/channel

# LOGIC TESTBENCH
# The Verilator build of the logic with its model, shared by bench logic and bench blocks.
testbench: setup
	$(MAKE) -C tb build

# LONG BENCHES
# Each runs one bench of bench/long.toml at one corner (CORNER=tt by default).
CORNER ?= tt
LONG := mux15 tapgate_tau mux_phase deser dffq clocks tx

$(LONG): setup all
	signoff sim bench/long.toml $@ --corner $(CORNER) --samples 0

lane dll muxdeser: setup all
	signoff sim signoff/fradq.toml $@ --corner $(CORNER) --samples 0

# CROSSED CORNERS
# One block bench at one corner of bench/crossed.toml, e.g. make crossed BENCH=dll CORNER=ss_cold.
crossed: setup all
	@test -n "$(BENCH)" || { echo "crossed: give BENCH=NAME"; exit 1; }
	signoff sim bench/crossed.toml $(BENCH) --corner $(CORNER) --samples 0

# WHOLE SIGN-OFF
signoff: setup all
	signoff run signoff/fradq.toml

# TESTS
test: setup all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
