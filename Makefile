PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3

CELLS := bias ring frontend pulse_gen detector prescaler out_buffer
XSCHEM := xschem -n -s -q -x --rcfile design/xschem/xschemrc

.PHONY: all netlist rtl demo plots blocks swaps test signoff clean injector-sweep ring-codes ring-iq-search

all: netlist rtl

# NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice)

# Each run gets its own undo store, because runs that start in the same second collide otherwise.
build/netlist/%.spice: design/xschem/%.sch $(wildcard design/xschem/*.sch design/xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# RTL
rtl: build/rtl/pd_filter.vvp build/rtl/pd_filter_tb.vvp

build/rtl/pd_filter.vvp: rtl/pd_filter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/pd_filter_tb.vvp: rtl/pd_filter.sv rtl/tb/pd_filter_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# TESTS
test: rtl
	$(PYTHON) -m pytest -q
	vvp -n build/rtl/pd_filter_tb.vvp

# MAIN JOB
# The typical loop on transistors with its lock plot; the ring's tuning curves from the ring bench.
LOOP_RUN := build/signoff/joniq.sim.loop/spec/loop/typical
RING_RUN := build/signoff/joniq.sim.ring/spec/ring/typical

demo: all
	signoff sim signoff/joniq.toml loop --corner typical
	$(PYTHON) benches/plots.py lock $(LOOP_RUN) doc/plots/lock_typical.png

plots: all
	signoff sim signoff/joniq.toml ring --corner typical
	$(PYTHON) benches/plots.py tuning $(RING_RUN)/ring_table.csv doc/plots/ring_tuning.png

# BLOCK BENCHES
# Each at one corner, e.g. make blocks CORNER=slow; bias_noise is meant for the slow corner.
CORNER ?= typical
BLOCK_BENCHES := ring_start bias_noise bias_settle injector pump comparators fd_sequence prescaler out_buffer

blocks: all
	for bench in $(BLOCK_BENCHES); do signoff sim signoff/joniq.toml $$bench --corner $(CORNER) || exit 1; done

# INJECTOR SWEEP
# The injector bench for every M at the three corners. Each corner's rows and the bench's own list of
# figures (signoff sim shows only the first 20, and the next corner clears the run folder) are kept.
INJECTOR_SWEEP_M ?= 16,15,14,13,12
INJECTOR_RUN = build/signoff/joniq.sim.injector/spec/injector

injector-sweep: all
	@mkdir -p build/injector-sweep
	for corner in typical slow fast; do \
		INJECTOR_MULTIPLIERS=$(INJECTOR_SWEEP_M) signoff sim signoff/joniq.toml injector --corner $$corner \
			> build/injector-sweep/$$corner.txt 2>&1; echo "$$corner: exit $$?" >> build/injector-sweep/$$corner.txt; \
		cp $(INJECTOR_RUN)/$$corner/command.log build/injector-sweep/$$corner-figures.txt; \
		cat build/injector-sweep/$$corner.txt; \
	done

# RING CODES AND SEARCHED QUADRATURE
# The code table is searched at each corner as the logic searches, then merged with its deck parameters.
CODE_RUN = build/signoff/joniq.sim.ring_codes/spec/ring_codes

ring-codes: netlist
	@rm -rf build/ring_codes && mkdir -p build/ring_codes
	for corner in typical slow fast; do \
	  signoff sim signoff/joniq.toml ring_codes --corner $$corner || exit 1; \
	  cp $(CODE_RUN)/$$corner/ring_codes.csv build/ring_codes/$$corner.csv || exit 1; \
	done
	$(PYTHON) benches/ring_codes.py write build/ring_codes/typical.csv build/ring_codes/slow.csv build/ring_codes/fast.csv

ring-iq-search: netlist
	for corner in typical slow fast; do signoff sim signoff/joniq.toml ring_iq_search --corner $$corner || exit 1; done

# BEHAVIOURAL LOOP AND SWAPS
swaps: all
	$(PYTHON) benches/swaps.py build/swaps

# SIGN-OFF
signoff: all
	signoff run signoff/joniq.toml

clean:
	rm -rf build
