# ============================================================================
# Makefile : builds, tests and signs off the centerstep DCO
# ============================================================================

PYTHON  ?= python3
BUILD   := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl lines noise layout test signoff check clean

all: rtl lines noise layout

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

rtl: $(BUILD)/rtl/mod_mapper.vvp

$(BUILD)/rtl/mod_mapper.vvp: rtl/mod_mapper.sv tb/mapper_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s mapper_cosim -o $@ $^

$(BUILD)/rtl/mod_mapper_tb.vvp: rtl/mod_mapper.sv tb/mod_mapper_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -s mod_mapper_tb -o $@ $^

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

layout: $(BUILD)/gds/fine_array.gds

# Magic exits with status 0 after an error in its script, so the GDS is removed
# first and must exist afterwards.
$(BUILD)/gds/fine_array.gds: layout/fine_array.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/fine_array.log 2>&1
	test -s $@

doc/fine_array_layout.png: doc/fine_array_layout.py $(BUILD)/gds/fine_array.gds
	$(PYTHON_EXE) $< $(BUILD)/gds/fine_array.gds $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: $(BUILD)/rtl/mod_mapper_tb.vvp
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
