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

.PHONY: all netlists kitcells logic layout merged layout-png plots channel slices crossed test script-tests decoder-tests signoff

all: netlists kitcells logic layout merged $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy==2.4.6 pytest==9.2.0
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

# The kit's standard-cell netlists carry no junction areas and no wire capacitance, so their inner
# nodes have time constants of a few ps. At the channel run's step the trapezoidal rule rings on
# them, and a flip-flop has been seen to miss a clean clock edge. Every bench takes the cells as
# Magic extracts them from the kit's layouts instead.
KIT_CELLS := dfrbp_1 xor2_1 buf_1 buf_2 clkbuf_2 inv_2
KIT_MAG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
kitcells: build/kit/std_cells.spice

build/kit/std_cells.spice: spice/kit_cells.tcl
	@mkdir -p $(@D)
	cd $(@D) && for cell in $(KIT_CELLS); do \
	  cp $(KIT_MAG)/sky130_fd_sc_hd__$$cell.mag . && \
	  KIT_CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/spice/kit_cells.tcl > $$cell.log 2>&1 && \
	  grep -q '^.subckt sky130_fd_sc_hd__'$$cell sky130_fd_sc_hd__$$cell.spice || exit 1; \
	done
	cat $(addprefix $(@D)/sky130_fd_sc_hd__,$(addsuffix .spice,$(KIT_CELLS))) > $@

# the drawn core: GDS from the Magic script, and the schematic that LVS compares it with
layout: build/layout/core.gds build/lvs/core.spice

build/layout/core.gds: layout/core.tcl $(wildcard layout/*.tcl)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/core.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/core.log; exit 1; }

# Magic's extraction of the core lists every finger as a device, which costs the benches twice the
# CPU; they take it with each parallel group merged into one device with m = mult = N. It comes
# from signoff/core.toml, which has no extracted key, so signoff writes Magic's netlist.
merged: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds build/lvs/core.spice scripts/merge_fingers.py
	signoff extract signoff/core.toml core
	python3 scripts/merge_fingers.py build/extracted/core.spice $@

# picture of the core for the documents, with KLayout's Python
layout-png: build/layout/core.gds
	$(PYTHON_EXE) scripts/core_png.py build/layout/core.gds doc/core_layout.png

# The datasheet's plots from one run folder of the model bench, with matplotlib in a venv of its
# own, since nothing else needs it:
#   make plots PLOT_RUN=build/model/spec/model/tt PLOT_LABEL="model bench, tt, extracted core"
PLOT_RUN ?= build/model/spec/model/tt
PLOT_LABEL ?= model bench at tt on the merged extracted core
PLOT_VENV := build/plot-venv
plots: layout-png
	test -d $(PLOT_VENV) || { python3 -m venv $(PLOT_VENV) && $(PLOT_VENV)/bin/pip install -q --disable-pip-version-check numpy==2.4.6 matplotlib==3.11.2; }
	$(PLOT_VENV)/bin/python scripts/datasheet_plots.py $(PLOT_RUN) doc --label "$(PLOT_LABEL)"

# the schematic that LVS compares the drawn core with, with the top cells' commented subcircuit
# lines restored
LVS_CELLS := gm_half cm_bias ring
build/lvs/core.spice: spice/core.spice $(addprefix build/netlist/,$(addsuffix .spice,$(LVS_CELLS)))
	@mkdir -p $(@D)
	{ cat spice/core.spice; for cell in $(LVS_CELLS); do \
	  sed -E 's/^\*\*\.(subckt|ends)/.\1/' build/netlist/$$cell.spice | grep -v -E '^\.end$$'; \
	done; } > $@

# the logic builds on its own too, so a syntax slip shows before any simulation
logic: build/logic/pintail_logic.vvp

build/logic/pintail_logic.vvp: $(RTL) tb/channel_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL) tb/channel_cosim.sv

# main job: the whole channel at one corner (typical by default)
channel: all
	signoff sim signoff/pintail.toml channel --corner $(CORNER)

# The channel run's settings against a tight reference on 6-period slices at tt and slow, four
# runs side by side for about an hour; outside CI, recorded in doc/design_notes.rst
SLICE_CORNERS := tt slow
slices: all
	@mkdir -p build/slices
	@for corner in $(SLICE_CORNERS); do for settings in run reference; do \
	  CHANNEL_PERIODS=6 CHANNEL_SETTINGS=$$settings signoff sim signoff/pintail.toml channel --corner $$corner -j 1 \
	    --out build/slices/$${corner}_$$settings > build/slices/$${corner}_$$settings.out 2>&1 & \
	done; done; wait
	@for corner in $(SLICE_CORNERS); do echo "== $$corner"; \
	  python3 benches/compare_slices.py build/slices/$${corner}_run build/slices/$${corner}_reference || exit 1; \
	done

# Crossed corners, run once outside CI and recorded in doc/crossed_corners.rst
CROSSED_CORNERS := ff_1v5_hot,ss_1v98_cold,sf_1v5_cold,sf_1v5_hot,fs_1v5_cold,fs_1v5_hot,ss_lowrc,ff_highrc
crossed: all
	signoff sim tests/cases/crossed.toml startup curve --corner $(CROSSED_CORNERS) -j 2 --out build/crossed/core
	signoff sim tests/cases/crossed.toml code_hold --corner sf_1v5_cold,fs_1v5_cold -j 2 --out build/crossed/code_hold
	signoff sim tests/cases/crossed.toml code_search --corner sf_1v5_cold -j 1 --out build/crossed/code_search

script-tests: $(VENV)/.done
	python3 -m pytest -q tests

# self-checking cases of the ring decoder, Icarus only; a failing case fails the target unless
# tests/cases/decoder_misses lists it
decoder-tests:
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/decoder_cases.vvp $(RTL) model/readout_code.sv tb/decoder_cases.sv
	bash tests/decoder_cases.sh build/logic/decoder_cases.vvp build/logic/decoder_cases.log tests/cases/decoder_misses

# every configuration at once, each printed whole once all have ended
signoff: all
	@mkdir -p build/logs
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@failed=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || failed=1; \
	done; exit $$failed

# the tests: measurement scripts, the decoder cases, the open items, then sign-off of every configuration
test: script-tests
	$(MAKE) decoder-tests
	@echo "== open items (signoff/pending)"; cat signoff/pending
	$(MAKE) signoff
