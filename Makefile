# reed-sentry build and sign-off

CORNER ?= tt
SEED ?= 7
CORNERS := tt slow_cold fast_hot
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlists check-env check-corner block clean

all: netlists

check-env:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2" >&2; exit 1; }

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)" >&2; exit 1;; esac

netlists: check-env $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) | build/netlist
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*" >&2; rm -f $@; exit 1; }

build/netlist:
	mkdir -p $@

# design bench of one block: make block DECK=benches/blocks/bandgap_temp.sp CORNER=tt
block: netlists check-corner
	$(PYTHON) -m reed_sentry.blocksim $(DECK) --corner $(CORNER)

clean:
	rm -rf build
