# ============================================================================
# Makefile : builds, tests and signs off the centerstep DCO
# ============================================================================

PYTHON  ?= python3
empty   :=
space   := $(empty) $(empty)
comma   := ,
BUILD   := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl flow lines noise layout test signoff check clean

all: rtl lines noise layout

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

LOGIC_RTL := rtl/cal_fsm.sv rtl/mod_mapper.sv rtl/dco_logic.sv

rtl: $(BUILD)/rtl/dco_logic.vvp $(BUILD)/rtl/dco_model_tb.vvp

# d_cosim image of the whole logic
$(BUILD)/rtl/dco_logic.vvp: $(LOGIC_RTL) tb/logic_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s logic_cosim -o $@ $^

# The logic through the stock OpenROAD flow, routed and timed
flow:
	flow/run.sh

$(BUILD)/rtl/mod_mapper_tb.vvp: rtl/mod_mapper.sv tb/mod_mapper_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -s mod_mapper_tb -o $@ $^

# The model's known-tone test (tests/test_dco_model.py) builds its own copy.
$(BUILD)/rtl/dco_model_tb.vvp: rtl/dco_model.sv tb/dco_model_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -s dco_model_tb -o $@ $^

# ----------------------------------------------------------------------------
# Generated bench wrappers
# ----------------------------------------------------------------------------

lines: benches/code_lines.spice

benches/code_lines.spice: tools/gen_lines.py
	$(PYTHON) $<

noise: $(BUILD)/bench/startup_noise.spice

$(BUILD)/bench/startup_noise.spice: tools/gen_noise.py
	mkdir -p $(@D)
	$(PYTHON) $< $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DRAWN   := fine_array coarse_bank channel_bank dco_core

layout: $(DRAWN:%=$(BUILD)/gds/%.gds)

# Magic exits with status 0 after an error in its script, so the GDS is removed
# first and must exist afterwards.
$(BUILD)/gds/%.gds: layout/%.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	test -s $@

doc/%_layout.png: doc/layout_picture.py $(BUILD)/gds/%.gds
	$(PYTHON_EXE) $< $(BUILD)/gds/$*.gds $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: $(BUILD)/rtl/mod_mapper_tb.vvp $(BUILD)/rtl/dco_model_tb.vvp
	$(PYTHON) -m pytest -q tests
	vvp -n $< | tee $(BUILD)/rtl/mod_mapper_tb.log
	grep -q '^failures = 0$$' $(BUILD)/rtl/mod_mapper_tb.log

# The configurations run side by side, each into its own log, because the
# drawn array's run is short beside the oscillator's.
signoff: all
	@mkdir -p $(BUILD)/log; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > $(BUILD)/log/$$(basename $$config .toml).log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/log/$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf $(BUILD) spec

# ----------------------------------------------------------------------------
# Sweeps outside CI, recorded in doc/
# ----------------------------------------------------------------------------
# Each sweep calls signoff sim once a job, two at a time, and writes what it
# printed into its document, failures included. It exits non-zero when any
# call failed.

.PHONY: crossed mismatch tank-swing dnl-swing supply-ramp model-params record-params

SWEEPS  := $(BUILD)/sweeps
SWEEP_JOBS ?= 2
SWEEP   := $(PYTHON) tools/sweep.py --parallel $(SWEEP_JOBS)
NOMINAL := --samples 0

# crossed corners, each block's shortest testbench
CROSSED_CORNERS := ss_cold_hv ss_hot ss_cold_rclow ff_hot_lv ff_cold ff_hot_rchigh
CROSSED_BENCHES := headroom divider bank_cap fine_dnl channel voltages
SKEWED_CORNERS  := sf fs
SKEWED_BENCHES  := headroom divider bank_cap fine_dnl

crossed: all
	rm -rf $(SWEEPS)/crossed
	$(SWEEP) crossed --config signoff/sweeps/crossed.toml --out $(SWEEPS)/crossed \
	  $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),--job "$(corner) $(bench) $(NOMINAL)")) \
	  $(foreach corner,$(SKEWED_CORNERS),$(foreach bench,$(SKEWED_BENCHES),--job "$(corner) $(bench) $(NOMINAL)"))

# coarse units against the fine bank, fixed-seed samples
MISMATCH_CORNERS := tt ss_cold ff_hot
MISMATCH_SAMPLES := 12

mismatch: all
	rm -rf $(SWEEPS)/mismatch
	$(SWEEP) mismatch --config signoff/sweeps/mismatch.toml --out $(SWEEPS)/mismatch \
	  $(foreach corner,$(MISMATCH_CORNERS),--job "$(corner) coarse_match --samples $(MISMATCH_SAMPLES)")

# tank swing at the band ends, which sets the swings below
SWING_CORNERS := tt ss_cold ff_hot

tank-swing: all
	rm -rf $(SWEEPS)/tank_swing
	$(SWEEP) tank-swing --config signoff/sweeps/dnl_swing.toml --out $(SWEEPS)/tank_swing \
	  $(foreach corner,$(SWING_CORNERS),--job "$(corner) tank_swing")

# fine DNL at the least and largest tank swing (volts a side and common mode,
# from doc/tank_swing.rst), sampled at the corner of the least swing
SWING_LEAST      := 0.390
SWING_LEAST_CM   := 0.585
SWING_LARGEST    := 0.557
SWING_LARGEST_CM := 0.557
DNL_SAMPLED      := ss_cold
DNL_NOMINAL      := tt ff_hot
DNL_SAMPLES      := 12
LEAST            := --at amp=$(SWING_LEAST) --at cm=$(SWING_LEAST_CM)
LARGEST          := --at amp=$(SWING_LARGEST) --at cm=$(SWING_LARGEST_CM)

dnl-swing: all
	rm -rf $(SWEEPS)/dnl_swing
	$(SWEEP) dnl-swing --config signoff/sweeps/dnl_swing.toml --out $(SWEEPS)/dnl_swing \
	  $(foreach swing,LEAST LARGEST,--job "$(DNL_SAMPLED) fine_dnl --samples $(DNL_SAMPLES) $($(swing))") \
	  $(foreach corner,$(DNL_NOMINAL),$(foreach swing,LEAST LARGEST,--job "$(corner) fine_dnl $(NOMINAL) $($(swing))"))

# device voltages while the supply ramps up with en high
RAMP_CORNERS := tt ss_cold ff_hot

supply-ramp: all
	rm -rf $(SWEEPS)/supply_ramp
	$(SWEEP) supply-ramp --config signoff/sweeps/supply_ramp.toml --out $(SWEEPS)/supply_ramp \
	  $(foreach corner,$(RAMP_CORNERS),--job "$(corner) supply_ramp")

# model parameters at each corner, from the cal bench's block runs, for the
# logic testbench
PARAM_CORNERS := tt ss_cold ff_hot

model-params: all
	rm -rf $(SWEEPS)/params
	-signoff sim signoff/dco.toml cal --corner $(subst $(space),$(comma),$(PARAM_CORNERS)) -j 3 --out $(SWEEPS)/params
	$(MAKE) --no-print-directory record-params

# signoff sim exits non-zero when a row of the cal bench is missed, which
# leaves the block runs' parameters good, so only their files are required.
record-params:
	for corner in $(PARAM_CORNERS); do \
	  test -s $(SWEEPS)/params/spec/cal/$$corner/dco_model.txt || exit 1; \
	  { echo "# Generated by make model-params from the cal bench at $$corner, commit $$(git rev-parse --short HEAD)."; \
	    echo "# Edit the generator, not this file."; \
	    cat $(SWEEPS)/params/spec/cal/$$corner/dco_model.txt; } > tests/cases/model_$$corner.txt || exit 1; \
	done

# results table of the datasheet and the README, from the spec tables of a
# whole sign-off run (RESULTS_FROM, a project folder that holds build/signoff)
RESULTS_FROM ?= .
RESULTS_RUN  ?=
CONFIG_NAMES := $(basename $(notdir $(CONFIGS)))
TABLES       := $(foreach name,$(CONFIG_NAMES),$(RESULTS_FROM)/build/signoff/$(name)/spec/table.md)

.PHONY: results

results:
	test -n "$(RESULTS_RUN)"
	$(PYTHON) doc/results_table.py --run "$(RESULTS_RUN)" $(TABLES) > doc/datasheet_results.rst
	$(PYTHON) doc/results_table.py --run "$(RESULTS_RUN)" --readme README.md $(TABLES)

# datasheet curves: the model parameters and the tt calibration come from
# make model-params, start-up and DNL from runs of their own benches
.PHONY: plots

plots: all
	rm -rf $(SWEEPS)/plots
	signoff sim signoff/dco.toml startup --corner ss_cold -j 1 --out $(SWEEPS)/plots/startup
	signoff sim signoff/sweeps/dnl_swing.toml fine_dnl --corner tt $(NOMINAL) -j 1 --out $(SWEEPS)/plots/dnl
	test -s $(SWEEPS)/params/spec/cal/tt/cal_tb.log
	$(PYTHON) doc/plots.py --params tests/cases --cal $(SWEEPS)/params/spec/cal/tt/cal_tb.log \
	  --dnl $(SWEEPS)/plots/dnl/spec/fine_dnl/tt/fine_cap.txt \
	  --startup $(SWEEPS)/plots/startup/spec/startup/ss_cold/startup.dat --startup-corner ss_cold --out doc
