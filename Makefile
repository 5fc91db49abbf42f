PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3

CELLS := bias ring frontend pulse_gen detector prescaler out_buffer
XSCHEM := xschem -n -s -q -x --rcfile design/xschem/xschemrc

.PHONY: all netlist rtl demo test signoff clean

all: netlist rtl

# NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice)

# Each run gets its own undo store, because runs that start in the same second collide otherwise.
build/netlist/%.spice: design/xschem/%.sch $(wildcard design/xschem/*.sch design/xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
