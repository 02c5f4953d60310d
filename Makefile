# pintail-mic
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)
CORNER ?= tt
VENV := build/venv
# the benches and script tests run on the project's own Python packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists logic channel test script-tests signoff

all: netlists logic $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest
	@touch $@

netlists: $(NETLISTS)

# xschem wants its own folder under HOME, and parallel runs keep undo in memory
# a cell's netlist holds its sub-schematics too, so any schematic can change it
build/netlist/%.spice: xschem/%.sch $(SCHEMATICS) $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set XSCHEM_LIBRARY_PATH $(CURDIR)/xschem:$$XSCHEM_LIBRARY_PATH' -o $(abspath $(@D)) -N $*.spice $<
	@# xschem writes the top cell's bus pins as one comma list; ngspice and LVS want separate ports
	sed -i -E '/^\*\*\.subckt/ s/,/ /g' $@
	@test -s $@

# the logic builds on its own too, so a syntax slip shows before any simulation
logic: build/logic/pintail_logic.vvp

build/logic/pintail_logic.vvp: $(RTL) tb/channel_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL) tb/channel_cosim.sv

# main job: the whole channel at one corner (typical by default)
channel: all
	signoff sim signoff/pintail.toml channel --corner $(CORNER)

script-tests: $(VENV)/.done
	python3 -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; \
	done

# the tests: measurement scripts, the open items, then sign-off of every configuration
test: script-tests
	@echo "== open items (signoff/pending)"; cat signoff/pending
	$(MAKE) signoff
