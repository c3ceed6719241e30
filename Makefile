# notch-relay build and benches

PYTHON ?= python3
CORNER ?= tt
XSCHEM_FLAGS = -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test lane clean

all: netlist

netlist: $(NETLISTS)

# netlist one leaf cell
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/asap7/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
