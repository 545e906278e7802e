# ==============================================================================
# Makefile    build, benches and sign-off of umaring
# ==============================================================================

SIGNOFF  ?= signoff
CONFIG   := signoff/umaring.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS     ?= $(shell nproc)
PYTHON   ?= python3
BUILD    := build

BENCHES  := osc supply regulator spur pumpref preset divider duty comparator model noise isf loop logic flow

.PHONY: all deps osdi layout layout-plot behavioural sim fullloop cosim-loop band-codes trim-sweep c0-sweep noise-gain-sweep isf-known crossings test pytest signoff pending $(BENCHES) clean

all: test

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

$(BUILD)/deps.stamp: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

deps: $(BUILD)/deps.stamp

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------

$(BUILD)/model/vco.osdi: model/vco.va
	@mkdir -p $(BUILD)/model
	openvaf model/vco.va -o $@

osdi: deps $(BUILD)/model/vco.osdi

behavioural: osdi
	$(PYTHON) model/run_behavioural.py $(BUILD)/behavioural/n16 --n 16 --vstart 1.025
	$(PYTHON) model/run_behavioural.py $(BUILD)/behavioural/n8 --n 8 --vstart 1.025
	$(PYTHON) model/plot_behavioural.py $(BUILD)/behavioural/n16 $(BUILD)/behavioural/n8 \
	    --lock doc/plots/behavioural_lock.png --step doc/plots/behavioural_step.png

# ------------------------------------------------------------------------------
# Drawn ring
# ------------------------------------------------------------------------------

MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE   ?= /opt/eda/bin/python
RING_GDS     := $(BUILD)/layout/ring.gds
RING_NETLIST := $(BUILD)/layout/ring_extracted.spice

# Magic writes the GDS only at the end of the script, so a missing file
# after the run means the script stopped.
$(RING_GDS): layout/ring.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	RING_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl \
	    < /dev/null > $(BUILD)/layout/ring.log 2>&1
	test -s $@

# The benches simulate this netlist, with the parallel units merged.
$(RING_NETLIST): $(RING_GDS) layout/extract.tcl layout/merge_units.py
	rm -f $@ $(BUILD)/layout/ring_magic.spice
	cd $(BUILD)/layout && RING_GDS=$(abspath $(RING_GDS)) RING_EXTRACTED=$(abspath $(BUILD)/layout/ring_magic.spice) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/extract.tcl) \
	    < /dev/null > extract.log 2>&1
	$(PYTHON) layout/merge_units.py $(BUILD)/layout/ring_magic.spice $@

layout: $(RING_GDS) $(RING_NETLIST)

layout-plot: $(RING_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(RING_GDS) doc/plots/ring_layout.png

# ------------------------------------------------------------------------------
# Closed loop at typical
# ------------------------------------------------------------------------------

# The loop bench measures only the tuning points of its own band, so the
# tuning curves come from the model bench, which measures the whole table.
sim: deps osdi
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(BUILD)/sim/loop -j 1
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(BUILD)/sim/model -j 1
	$(PYTHON) benches/loop_plot.py --lock $(BUILD)/sim/loop/spec/loop/tt doc/plots/lock_tt.png \
	    --tuning $(BUILD)/sim/model/spec/model/tt doc/plots/tuning_tt.png

# ------------------------------------------------------------------------------
# Benches, one corner each
# ------------------------------------------------------------------------------

CORNER ?= tt

$(BENCHES): deps osdi layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out $(BUILD)/bench/$@ -j 1

# ------------------------------------------------------------------------------
# Runs outside the sign-off
# ------------------------------------------------------------------------------

# Whole transistor lock from the preset, the first loop's run
fullloop: deps osdi
	$(SIGNOFF) sim $(CONFIG) fullloop --corner $(CORNER) --out $(BUILD)/fullloop/$(CORNER) -j 1
	$(PYTHON) benches/loop_plot.py --lock $(BUILD)/fullloop/$(CORNER)/spec/fullloop/$(CORNER) \
	    $(BUILD)/fullloop/lock_$(CORNER).png

# Whole transistor lock by the RTL controller through d_cosim
cosim-loop: deps osdi layout
	$(SIGNOFF) sim $(CONFIG) cosim --corner $(CORNER) --out $(BUILD)/cosim/$(CORNER) -j 1

# Band 0's level counts at N = 16 against trim code, on the drawn ring
band-codes: deps layout
	$(SIGNOFF) sim $(CONFIG) bandcodes --corner $(CORNER) --out $(BUILD)/bandcodes/$(CORNER) -j 1

# c0 by DC injection and the detector's null against trim code, on the drawn ring
SWEEP_CORNERS ?= tt sf fs

trim-sweep: deps layout
	@status=0; \
	for corner in $(SWEEP_CORNERS); do \
	    $(PYTHON) benches/trim_sweep.py --corner $$corner --ring $(abspath $(RING_NETLIST)) \
	        --out $(abspath $(BUILD))/trim_sweep/$$corner || status=1; \
	done; \
	exit $$status

# c0 from the ISF against trim code
c0-sweep: deps
	@status=0; \
	for corner in $(SWEEP_CORNERS); do \
	    $(PYTHON) model/c0_sweep.py sweep $(BUILD)/c0_sweep/$$corner --corner $$corner --method isf || status=1; \
	done; \
	exit $$status

# The ISF's known answers on the drawn ring at tt, the sign-off's own bench
isf-known: deps layout
	$(SIGNOFF) sim $(CONFIG) isf --corner tt --samples 0 -j 1 --out $(BUILD)/bench/isf_tt

# pn_gain with every trim code at its own 1 GHz, drawn ring and longer NMOS copies
NOISE_JOBS ?= 1

noise-gain-sweep: deps layout
	$(PYTHON) model/noise_gain_sweep.py $(BUILD)/noise_gain_sweep/$(CORNER) --corner $(CORNER) --jobs $(NOISE_JOBS)

# Each block's shortest bench, and the model, at the crossings of the ranges
CROSSINGS        := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES ?= pumpref preset regulator divider comparator supply osc model noise

$(BUILD)/crossings/crossings.toml: $(CONFIG) benches/crossings.toml
	@mkdir -p $(BUILD)/crossings
	cat $(CONFIG) benches/crossings.toml > $@

crossings: deps osdi $(BUILD)/crossings/crossings.toml
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        $(SIGNOFF) sim $(BUILD)/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	            --out $(BUILD)/crossings/$$bench/$$corner > $(BUILD)/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	        grep -E '^row ' $(BUILD)/crossings/$$bench.$$corner.log || echo "$$bench $$corner: no row printed"; \
	    done; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest: deps osdi
	$(PYTHON) -m pytest -q tests

signoff: deps osdi layout
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Both halves run even when the first fails, so one CI run shows every miss.
test: deps osdi layout
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)
