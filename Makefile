# reed-sentry build and sign-off

CORNER ?= tt
SEED ?= 7
CORNERS := tt slow_cold fast_hot
CROSSED := fast_hot_low slow_bcs fast_wcs

# Python packages of the measurement code, pinned, in a virtual environment of
# the project's own; signoff's post and command benches find it first on PATH.
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VLNGGEN := $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := trim_ladder bandgap comparator
LAYOUTS := $(patsubst %,build/layout/%.gds,$(DRAWN))
LVS_NETLISTS := $(patsubst %,build/lvs/%.spice,$(DRAWN))

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all setup spread crossed layout-plots netlists cosim model check-env check-corner block sim trim signoff test datasheet \
	ramps layout lvs pex clean

all: setup netlists cosim layout model

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

check-env:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2" >&2; exit 1; }

check-corner:
	@case " $(CORNERS) $(CROSSED) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)" >&2; exit 1;; esac

netlists: check-env $(NETLISTS) build/netlist/trim_sar_cells.spice

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) | build/netlist
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*" >&2; rm -f $@; exit 1; }

build/netlist:
	mkdir -p $@

# trim_sar on kit cells, for its power-down leakage in the iq bench
build/netlist/trim_sar_cells.spice: flow/synth_cells.tcl rtl/trim_sar.sv reed_sentry/sar_cells.py | setup check-env build/netlist
	@mkdir -p build/synth
	yosys -q -l build/synth/trim_sar_cells.log -c flow/synth_cells.tcl
	$(PYTHON) -m reed_sentry.sar_cells build/synth/trim_sar_cells.json $@

# trim_sar for d_cosim: vlnggen wants one .v file, named after the library it builds
cosim: build/cosim/trim_sar_cosim.so

build/cosim/trim_sar_cosim.so: rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cat $^ > build/cosim/trim_sar_cosim.v
	cd build/cosim && ngspice -b $(VLNGGEN) trim_sar_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { tail -20 build/cosim/vlnggen.log >&2; echo "vlnggen made no $@" >&2; exit 1; }

# Verilog-A model, compiled for ngspice's OSDI
model: build/model/reed_sentry.osdi

build/model/reed_sentry.osdi: model/reed_sentry.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log >&2; exit 1; }

# design bench of one block: make block DECK=benches/blocks/bandgap_temp.sp CORNER=tt
block: setup netlists check-corner
	$(PYTHON) -m reed_sentry.blocksim $(DECK) --corner $(CORNER)

# untrimmed spread of the bandgap, term by term, and its offset gain: make spread CORNER=tt
spread: setup netlists check-corner
	$(PYTHON) -m reed_sentry.bandgap_spread --corner $(CORNER)

# every design bench once at the crossed corners, outside sign-off: make -j8 crossed
BLOCK_DECKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
CROSSED_LOGS := $(foreach deck,$(BLOCK_DECKS),$(foreach corner,$(CROSSED),build/crossed/$(deck).$(corner).log))

crossed: $(CROSSED_LOGS)
	@grep -L "^Note: Simulation executed\|^Note: No .plot" $^ | sed 's/^/no clean end: /' || true

build/crossed/%.log: | setup netlists
	@mkdir -p build/crossed
	-$(PYTHON) -m reed_sentry.blocksim benches/blocks/$(word 1,$(subst ., ,$*)).sp \
	  --corner $(word 2,$(subst ., ,$*)) > $@ 2>&1

# whole macro on transistors at one corner, with a plot of its waveforms
sim: all check-corner
	signoff sim signoff/reed_sentry.toml sim --corner $(CORNER)
	$(PYTHON) -m reed_sentry.plots sim build/signoff/reed_sentry.sim.sim/spec/sim/$(CORNER) \
	  build/plots/sim_$(CORNER).png

# production trim of one die: make trim CORNER=tt SEED=7
trim: all check-corner pex
	$(PYTHON) -m reed_sentry.trim --corner $(CORNER) --seed $(SEED)

# every configuration in signoff/, whole
signoff: all
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config; done

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# drawn core: Magic Tcl scripts, then DRC, LVS and extraction by signoff
layout: $(LAYOUTS) $(LVS_NETLISTS)

# LVS compares each drawn cell with its schematic less the estimated wire loads
build/lvs/%.spice: build/netlist/%.spice
	@mkdir -p build/lvs
	grep -v '^CW' $< > $@

build/layout/%.gds: layout/%.tcl layout/resistor_layers.py | check-env
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it must name a Python with the klayout module" >&2; exit 1; }
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log >&2; exit 1; }
	@test -f $@ || { tail -20 build/layout/$*.log >&2; echo "magic wrote no $@" >&2; exit 1; }

layout-plots: layout
	@for cell in $(DRAWN); do $(PYTHON_EXE) layout/snapshot.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png; done

lvs: layout netlists
	signoff run signoff/core.toml --only drc,lvs

pex: layout netlists
	signoff extract signoff/reed_sentry.toml $(DRAWN)

# slow-ramp and trim-code sweeps on the model, parameters fitted at CORNER: make ramps CORNER=tt
ramps: all check-corner pex
	$(PYTHON) -m reed_sentry.ramps --corner $(CORNER)

# doc/datasheet.md, its plots and the README results, from the last signoff run and make ramps
datasheet: setup netlists
	$(PYTHON) -m reed_sentry.datasheet

clean:
	rm -rf build
