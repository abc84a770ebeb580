# Nevtrim build: leaf netlists from xschem, the co-simulated search logic from Verilator.
# Everything lands in build/, which is never committed.

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
LEAVES := comparator diffstage rectifier dac bias
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
COSIM := $(BUILD)/cosim/search_cosim.so

.PHONY: all netlists cosim logic flow cosim-check cosim-smoke test calibrate search-sweep convergence crossings mismatch model-sweep steps clean

all: netlists cosim layout

include layout/layout.mk

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt line and its continuation lines; they are restored so that
# spice/nevtrim_core.spice can include the leaves as they are.
# HOME may be empty in CI, and xschem wants ~/.xschem to exist.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e '/^\.subckt /,/^[^*+]/ s/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

cosim: $(COSIM)

# vlnggen names its library after the first .v source, so the wrapper goes in
# under that suffix. vlnggen exits 0 on failure: the library's presence decides.
# --x-initial 0 starts every flop at 0, which is the logic's reset state.
$(COSIM): rtl/search_cosim.sv rtl/search.sv
	@mkdir -p $(@D)
	rm -rf $@ $(@D)/search_cosim_obj_dir
	cp rtl/search_cosim.sv $(@D)/search_cosim.v
	cd $(@D) && ngspice vlnggen -- --top-module search_cosim --x-initial 0 \
		search_cosim.v $(abspath rtl/search.sv) < /dev/null > vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(@D)/vlnggen.log; echo "$@: vlnggen made no library"; exit 1; }

# the search logic in Icarus: its self-checking bench around the loop model and its reset test,
# the same command as signoff's logic bench
logic:
	@mkdir -p $(BUILD)/logic
	python3 benches/logic.py --out $(BUILD)/logic | tee $(BUILD)/logic/logic.log
	@grep -qx 'failures = 0' $(BUILD)/logic/logic.log
	@grep -qx 'unknown_outputs = 0' $(BUILD)/logic/logic.log

# the search logic through OpenROAD-flow-scripts on sky130hd (about 4 minutes on one core), the
# same command as signoff's flow bench; the flow's folders and flow.log land in build/flow
flow:
	@mkdir -p $(BUILD)/flow
	python3 benches/flow.py --out $(BUILD)/flow

cosim-check: logic

# plain ngspice reads no $$ROOT in a .model, so the bridge is copied with the path filled in
$(BUILD)/cosim/search_bridge.spice: spice/search_bridge.spice
	@mkdir -p $(@D)
	sed 's|$$ROOT|$(CURDIR)|g' $< > $@

# the co-simulation in ngspice with the kit: two calibrations back to back
cosim-smoke: $(COSIM) $(BUILD)/cosim/search_bridge.spice
	@mkdir -p $(BUILD)/cosim/smoke
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(BUILD)/cosim/smoke/.spiceinit
	cd $(BUILD)/cosim/smoke && ROOT=$(CURDIR) ngspice -b $(CURDIR)/tests/cases/cosim_smoke.sp > cosim_smoke.log 2>&1 || true
	@grep -E '^[a-z][a-z_0-9]* = |Total (analysis|elapsed) time|[Ee]rror|failed' $(BUILD)/cosim/smoke/cosim_smoke.log
	@! grep -qE '^Error|failed|Message:' $(BUILD)/cosim/smoke/cosim_smoke.log
	@grep -q '^mismatches = 0$$' $(BUILD)/cosim/smoke/cosim_smoke.log

# one calibration of the whole core by the search bench (benches/calibrate.py): sensor offset in mV,
# corner, and a supply (V) and temperature (C) in place of the corner's own where given. The knobs
# are checked before anything is built or simulated. They are plain assignments, so that a VDD or
# TEMP in the environment does not reach them; the command line does.
OFFSET_MV = 37
CORNER = tt
VDD =
TEMP =
CALIBRATE_KNOBS = --offset-mv '$(OFFSET_MV)' --corner '$(CORNER)' --vdd '$(VDD)' --temp '$(TEMP)'
calibrate:
	python3 benches/calibrate.py --check $(CALIBRATE_KNOBS)
	$(MAKE) all
	python3 benches/calibrate.py $(CALIBRATE_KNOBS) --out $(BUILD)/calibrate \
		--run "make calibrate of $$(date +%F) on commit $$(git rev-parse --short HEAD)"

# the search bench at tt over sensor offsets from -120 to +120 mV, outside CI, one run folder a
# worker; the datasheet's search sweep table is written from these folders by doc/search_sweep.py
SWEEP_OFFSETS = -120,-100,-70,-37,0,20,37,70,100,120
SWEEP_JOBS = 2
search-sweep: all
	-signoff sim signoff/nevtrim.toml search --corner tt --samples 0 --at offset_mv=$(SWEEP_OFFSETS) \
		-j $(SWEEP_JOBS) --out $(BUILD)/search_sweep
	python3 doc/search_sweep.py $(BUILD)/search_sweep "search sweep of $$(date +%F) on commit $$(git rev-parse --short HEAD)"

# the project's own tests: measurement code, the logic's benches, the co-simulation
test: logic cosim-smoke
	python3 -m pytest -q tests

# the decision bench at the configuration's settings and tightened by ten, three corners (about
# an hour on one core; not part of CI, recorded in doc/failures.md)
convergence: all
	python3 benches/convergence.py -j 6 tt ss_cold ff_hot

# the specification's crossings, outside CI: each block's shortest bench, two mismatch samples,
# and one calibration where the comparator inputs come nearest their floor; the datasheet's
# crossings table is written from these folders by doc/crossings.py
CROSSINGS := ss_hot,ff_hot_low,ff_cold_high,ss_cold_passives_low,ff_hot_passives_high
crossings: all
	-signoff sim benches/crossings.toml rectifier az_loop startup diffstage dac comp_offset decision \
		--corner $(CROSSINGS) --samples 2 -j $(shell nproc) --out $(BUILD)/crossings/blocks
	-signoff sim benches/crossings.toml search --corner ff_hot_low --at offset_mv=37 -j 1 \
		--out $(BUILD)/crossings/search
	python3 doc/crossings.py $(BUILD)/crossings "crossings run of $$(date +%F) on commit $$(git rev-parse --short HEAD)"

clean:
	rm -rf $(BUILD)

# mismatch beyond the locked rows, outside CI: 30 samples of the rectifier, the difference stage
# and comp_offset at ss_cold and ff_hot, and of the decision at 3 mV at every corner (a few hours
# of CPU); the datasheet's mismatch table is written from these folders by doc/mismatch.py
# the model over offsets from -140 to +140 mV at three corners and three supplies, outside CI; the
# datasheet's model table and plot are written from these folders by doc/model_plots.py
model-sweep: all
	-signoff sim benches/model_sweep.toml model_sweep --corner tt,ss_cold,ff_hot --at vdd=1.62,1.8,1.98 \
		-j $(shell nproc) --out $(BUILD)/model_sweep
	python3 doc/model_plots.py $(BUILD)/model_sweep "model sweep of $$(date +%F) on commit $$(git rev-parse --short HEAD)"

# the decision bench's nominal sample at step sizes from 1 to 8 mV at three corners, outside CI; the
# datasheet's margin table and doc/margin_steps.png are written from these folders by doc/steps.py
steps: all
	-signoff sim signoff/nevtrim.toml decision --corner tt,ss_cold,ff_hot --samples 0 --at step_mv=1,2,3,4,6,8 \
		-j $(shell nproc) --out $(BUILD)/steps
	python3 doc/steps.py $(BUILD)/steps "steps run of $$(date +%F) on commit $$(git rev-parse --short HEAD)"

mismatch: all
	-signoff sim benches/mismatch.toml diffstage --corner ss_cold,ff_hot --samples 30 -j $(shell nproc) \
		--out $(BUILD)/mismatch/stage
	-signoff sim benches/mismatch.toml comp_offset --corner ss_cold,ff_hot --samples 30 -j $(shell nproc) \
		--out $(BUILD)/mismatch/offset
	-signoff sim benches/mismatch.toml rectifier --corner ss_cold,ff_hot --samples 30 -j $(shell nproc) \
		--out $(BUILD)/mismatch/rectifier
	-signoff sim benches/mismatch.toml read_offset --samples 30 -j $(shell nproc) --out $(BUILD)/mismatch/read
	-signoff sim benches/mismatch.toml decision --at step_mv=3 --samples 30 -j $(shell nproc) \
		--out $(BUILD)/mismatch/decision
	-signoff sim signoff/comparator.toml comp_gain --corner tt,ss_cold,ff_hot --samples 30 -j $(shell nproc) \
		--out $(BUILD)/mismatch/latch/gain
	-signoff sim benches/crossings.toml comp_gain --corner $(CROSSINGS) --samples 30 -j $(shell nproc) \
		--out $(BUILD)/mismatch/latch/gain_x
	python3 doc/mismatch.py $(BUILD)/mismatch "mismatch run of $$(date +%F) on commit $$(git rev-parse --short HEAD)"
	python3 doc/latch_share.py $(BUILD)/mismatch/latch "mismatch run of $$(date +%F) on commit $$(git rev-parse --short HEAD)"
