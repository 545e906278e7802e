# ==============================================================================
# Makefile    build, benches and sign-off of umaring
# ==============================================================================

SIGNOFF  ?= signoff
CONFIG   := signoff/umaring.toml
JOBS     ?= $(shell nproc)
PYTHON   ?= python3
BUILD    := build

BENCHES  := osc supply regulator spur pumpref divider duty comparator model loop

.PHONY: all deps osdi behavioural sim test pytest signoff pending $(BENCHES) clean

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
# Closed loop at typical
# ------------------------------------------------------------------------------

sim: deps osdi
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(BUILD)/sim -j 1
	$(PYTHON) benches/loop_plot.py $(BUILD)/sim/spec/loop/tt doc/plots/lock_tt.png doc/plots/tuning_tt.png

# ------------------------------------------------------------------------------
# Benches, one corner each
# ------------------------------------------------------------------------------

CORNER ?= tt

$(BENCHES): deps osdi
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out $(BUILD)/bench/$@ -j 1

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest: deps osdi
	$(PYTHON) -m pytest -q tests

signoff: deps osdi
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Both halves run even when the first fails, so one CI run shows every miss.
test: deps osdi
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
