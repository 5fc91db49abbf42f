PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3

CELLS := bias ring frontend pulse_gen detector prescaler out_buffer
XSCHEM := xschem -n -s -q -x --rcfile design/xschem/xschemrc

.PHONY: all netlist rtl demo loop logic logic-as-built beta-code logic-power plots phase-noise blocks swaps loop-long loop-hold loop-steps loop-spur \
	injector-sweep model-parameters ring-codes ring-iq-search iq-mismatch crossings test signoff clean

all: netlist rtl

# NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice)

# Each run gets its own undo store, because runs that start in the same second collide otherwise.
build/netlist/%.spice: design/xschem/%.sch $(wildcard design/xschem/*.sch design/xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# RTL
RTL_CTRL := rtl/joniq_ctrl.sv rtl/joniq_count.sv rtl/joniq_sync.sv rtl/pd_filter.sv

rtl: build/rtl/pd_filter.vvp build/rtl/pd_filter_tb.vvp build/rtl/joniq_ctrl.vvp build/rtl/joniq_ctrl_tb.vvp \
	build/rtl/joniq_ctrl_reset_tb.vvp

build/rtl/pd_filter.vvp: rtl/pd_filter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/pd_filter_tb.vvp: rtl/pd_filter.sv rtl/tb/pd_filter_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/joniq_ctrl.vvp: $(RTL_CTRL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s joniq_ctrl -o $@ $^

build/rtl/joniq_ctrl_tb.vvp: $(RTL_CTRL) rtl/tb/joniq_ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/joniq_ctrl_reset_tb.vvp: $(RTL_CTRL) rtl/tb/joniq_ctrl_reset_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# Synthesis to the kit's cells, gate-level activity in lock and report_power in OpenSTA
.PHONY: logic-power
logic-power:
	$(PYTHON) benches/logic_power.py build/logic_power

# TESTS
test: rtl
	$(PYTHON) -m pytest -q
	vvp -n build/rtl/pd_filter_tb.vvp
	vvp -n build/rtl/joniq_ctrl_tb.vvp
	vvp -n build/rtl/joniq_ctrl_reset_tb.vvp

# MAIN JOB
# The model's cold start under joniq_ctrl at typical, M = 16, with its lock plot
demo: all
	$(PYTHON) benches/plots.py cold-start tests/cases/measured_typical.json 16 build/demo doc/plots/lock_model_typical.png

# The typical loop on transistors with its lock plot; the ring's tuning curves and its 800 MHz code over temperature.
LOOP_RUN := build/signoff/joniq.sim.loop/spec/loop/typical
RING_RUN := build/signoff/joniq.sim.ring/spec/ring
TEMPERATURE_RUN := build/signoff/joniq.sim.ring_temperature/spec/ring_temperature
CODES := $(wildcard benches/ring_codes.csv)

# signoff keeps a bench's messages in its log, so the log is followed while the loop runs.
loop: all
	@rm -f $(LOOP_RUN)/command.log
	signoff sim signoff/joniq.toml loop --corner typical & sim=$$!; \
		tail -F --pid=$$sim $(LOOP_RUN)/command.log 2>/dev/null & \
		wait $$sim
	$(PYTHON) benches/plots.py lock $(LOOP_RUN) typical doc/plots/lock_typical.png

# The logic bench: joniq_ctrl around the model, its cases and the reset test
logic: all
	signoff sim signoff/joniq.toml logic --corner typical

# The logic bench with the detector as built, which takes no forced FD pulses
logic-as-built: all
	signoff sim signoff/joniq.toml logic_as_built --corner typical

# The injector's transconductance over the tail code at the three corners
beta-code: all
	signoff sim signoff/joniq.toml beta_code --corner typical,slow,fast -j 3

plots: all
	signoff sim signoff/joniq.toml ring --corner typical,slow -j 2
	$(PYTHON) benches/plots.py tuning $(RING_RUN)/typical/ring_table.csv $(RING_RUN)/slow/ring_table.csv \
		doc/plots/ring_tuning.png $(CODES)
	signoff sim signoff/joniq.toml ring_temperature --corner typical,slow,fast --at temp=-40,27,100 -j 2
	$(PYTHON) benches/plots.py temperature $(TEMPERATURE_RUN) doc/plots/ring_temperature.png

# BLOCK BENCHES
# Each at one corner, e.g. make blocks CORNER=slow; bias_noise is meant for the slow corner.
CORNER ?= typical
BLOCK_BENCHES := ring_start ring_temperature bias_noise bias_settle injector pump comparators fd_sequence vctrl_flags prescaler out_buffer

blocks: all
	for bench in $(BLOCK_BENCHES); do signoff sim signoff/joniq.toml $$bench --corner $(CORNER) || exit 1; done

# LONG LOOP RUNS
# Each at one corner, e.g. make loop-long CORNER=slow or make loop-hold CROSSING=falling.
# loop-long is the 99-period run from the band search with the fast PD periods and 32 spur periods;
# loop-hold holds 200 periods with the ring tuned 0.5 MHz fast.
CROSSING ?= rising

loop-long: all
	signoff sim signoff/joniq.toml loop_long --corner $(CORNER) --out build/loop-long/$(CORNER)
	$(PYTHON) benches/plots.py lock build/loop-long/$(CORNER)/spec/loop_long/$(CORNER) $(CORNER) \
		build/loop-long/$(CORNER)/lock_long.png

loop-hold: all
	signoff sim signoff/joniq.toml loop_hold_$(CROSSING) --corner $(CORNER) --out build/loop-hold/$(CORNER)-$(CROSSING)

# The short loop at slow with every run at 200 steps a cycle and spur_dbc from its last 8 periods
loop-spur: all
	signoff sim signoff/joniq.toml loop_spur --corner slow --out build/loop-spur

# The ring in the loop deck against time after en_ring and against the largest time step
loop-steps: all
	signoff sim signoff/joniq.toml loop_steps --corner $(CORNER) --out build/loop-steps/$(CORNER)

# INJECTOR SWEEP
# The injector bench for every M from 16 to 12 at the three corners. Each corner runs in its own folder,
# build/injector-sweep/CORNER, so no corner clears another's figures: the run's spec, values and the
# bench's whole printed list of figures (command.log) stay there, and CORNER.txt keeps what signoff printed.
INJECTOR_SWEEP_M ?= 16,15,14,13,12

injector-sweep: all
	@rm -rf build/injector-sweep && mkdir -p build/injector-sweep
	status=0; for corner in typical slow fast; do \
		INJECTOR_MULTIPLIERS=$(INJECTOR_SWEEP_M) signoff sim signoff/joniq.toml injector --corner $$corner \
			--out build/injector-sweep/$$corner > build/injector-sweep/$$corner.txt 2>&1; rc=$$?; \
		echo "$$corner: exit $$rc" >> build/injector-sweep/$$corner.txt; [ $$rc -eq 0 ] || status=1; \
		cat build/injector-sweep/$$corner.txt; \
		cat build/injector-sweep/$$corner/spec/injector/$$corner/command.log || status=1; \
	done; exit $$status

# RING CODES AND SEARCHED QUADRATURE
# The code table is searched as the logic searches, at the three corners side by side, each at its own
# temperature. POINTS adds crossings as corner:temp or corner:temp:vdd, e.g. POINTS="slow:-40 fast:100:1.71",
# whose rows follow the corners' in the table. Each point runs in its own folder under build/ring_codes.
POINTS ?=
CODE_RUN := build/ring_codes

ring-codes: netlist
	@rm -rf $(CODE_RUN) && mkdir -p $(CODE_RUN)
	pids=""; for point in typical slow fast $(POINTS); do \
	  corner=$${point%%:*}; at=""; \
	  case $$point in *:*) rest=$${point#*:}; at="--at temp=$${rest%%:*}"; \
	    case $$rest in *:*) at="$$at --at vdd=$${rest#*:}";; esac;; esac; \
	  name=$$(echo $$point | tr ':' '_'); \
	  signoff sim signoff/joniq.toml ring_codes --corner $$corner $$at --out $(CODE_RUN)/$$name \
	    > $(CODE_RUN)/$$name.txt 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	files=""; for point in typical slow fast $(POINTS); do \
	  name=$$(echo $$point | tr ':' '_'); cat $(CODE_RUN)/$$name.txt; \
	  files="$$files $$(ls $(CODE_RUN)/$$name/spec/ring_codes/*/ring_codes.csv)" || status=1; \
	done; \
	[ $$status -eq 0 ] && $(PYTHON) benches/ring_codes.py write $$files

ring-iq-search: netlist
	for corner in typical slow fast; do signoff sim signoff/joniq.toml ring_iq_search --corner $$corner || exit 1; done

# QUADRATURE UNDER MISMATCH
# The 30 mismatch samples of ring_iq and its nominal run at one corner, fast unless CORNER is given, three
# at a time. The run stays in build/iq-mismatch/CORNER and what signoff printed in CORNER.txt beside it.
iq-mismatch: CORNER = fast
iq-mismatch: netlist
	@mkdir -p build/iq-mismatch
	signoff sim signoff/joniq.toml ring_iq --corner $(CORNER) -j 3 --out build/iq-mismatch/$(CORNER) \
		> build/iq-mismatch/$(CORNER).txt 2>&1; status=$$?; cat build/iq-mismatch/$(CORNER).txt; exit $$status

# MODEL PARAMETERS
# The model bench at each corner, one after the other. Each measured.json becomes the test input of its
# corner once it holds every key. signoff prints its verdict on the model rows, and a missed row does not
# stop the copy, because a corner whose bandwidth misses its row still gives the parameters that the logic
# bench must run on. The target fails when a measured.json is incomplete or its bench recorded a failure.
MODEL_RUN := build/model-parameters

.PHONY: model-parameters

model-parameters: all
	status=0; for corner in typical slow fast; do \
		signoff sim signoff/joniq.toml model --corner $$corner --out $(MODEL_RUN)/$$corner; \
		$(PYTHON) benches/model.py --copy-measured $(MODEL_RUN)/$$corner/spec/model/$$corner/measured.json \
			tests/cases/measured_$$corner.json || status=1; \
	done; exit $$status

# BEHAVIOURAL LOOP AND SWAPS
swaps: all
	$(PYTHON) benches/swaps.py build/swaps

# PHASE NOISE
# The jitter bench at one corner (slow unless CORNER is given), then phase noise by source from its curves
NOISE_CORNER := $(if $(filter command line,$(origin CORNER)),$(CORNER),slow)
JITTER_RUN = build/signoff/joniq.sim.jitter/spec/jitter/$(NOISE_CORNER)

phase-noise: all
	signoff sim signoff/joniq.toml jitter --corner $(NOISE_CORNER)
	$(PYTHON) benches/jitter.py --plot $(JITTER_RUN)/phase_noise_$(NOISE_CORNER).csv \
		doc/plots/phase_noise_$(NOISE_CORNER).png $(NOISE_CORNER)

# CROSSINGS
# Each block's shortest bench once at slow and cold (1.71 and 1.89 V), fast and hot at 1.71 V, and the
# passives against the transistors, every run in its own folder under build/crossings with signoff's
# output beside it. A run that fails is listed in build/crossings/status.txt and fails the target.
crossings: all
	$(PYTHON) benches/crossings.py build/crossings

# SIGN-OFF
signoff: all
	signoff run signoff/joniq.toml

clean:
	rm -rf build
