# Build products for the benches

PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
LEAK_SWITCH ?= 16
STRESS_HOLD ?= 2
CODES := $(addprefix $(BUILD)/codes/,ssb.txt fullcode.txt leak.txt stress.txt)

.PHONY: all logic codes layout test signoff ssb divider tables crossings startup mismatch clean

all: logic codes

# Logic for d_cosim
logic: $(BUILD)/txdac_logic.vvp

$(BUILD)/txdac_logic.vvp: rtl/txdac_logic.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# Code tables that the decks read
codes: $(CODES)

$(CODES) &: benches/make_codes.py Makefile
	$(PYTHON) benches/make_codes.py --out $(BUILD)/codes --leak-switch $(LEAK_SWITCH) --stress-hold $(STRESS_HOLD)

# Clock core layout from the block netlists, and the schematic that LVS compares it with
# The estimated wire loads stay in the simulated schematic until the extracted core replaces it.
layout:
	$(PYTHON) layout/clock_core.py
	@mkdir -p $(BUILD)/lvs
	for block in clock_core divider phase_selector lo_buffer; do \
		grep -v cparasitic spice/$$block.spice > $(BUILD)/lvs/$$block.spice || exit 1; \
	done

# Unit tests, both sign-off runs and the open list
test: all layout
	$(PYTHON) -m pytest -v tests
	@status=0; signoff run signoff/txdac.toml || status=$$?; \
	signoff run signoff/clock_core.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Single-sideband bench at typical, with its spectrum plot
ssb: all
	signoff sim signoff/txdac.toml ssb --corner typ --samples 0
	$(PYTHON) model/plot_spectrum.py --dir $(BUILD)/signoff/txdac.sim.ssb/spec/ssb/typ \
		--out $(BUILD)/ssb_spectrum.png --title "ssb at typical, schematic"

# Divider toggle-rate sweep at the slow corner
# Name the kit, because ngspice's start-up file loads its device models by PDK.
divider:
	PDK=ihp-sg13g2 ngspice -b benches/divider.spice

# Block benches at the crossed corners, one run at a time, outside CI
CROSSING_BENCHES ?= quad cell phase divider
CROSSING_CORNERS ?= ss_cold ff_hot_low ss_passives_bcs ff_passives_wcs
crossings: all
	$(PYTHON) benches/crossings.py --benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS) --out $(BUILD)/crossings

# Power-up and held-state start of the clock core at each process corner and both ends of the supply and
# temperature ranges, outside CI
STARTUP_CORNERS ?= ss_cold slow ss_high_cold ss_high_hot tt_low_cold tt_low_hot tt_high_cold tt_high_hot \
	ff_low_cold ff_hot_low fast ff_high_hot
startup: all
	$(PYTHON) benches/crossings.py --benches startup startup_held --corners $(STARTUP_CORNERS) --out $(BUILD)/startup

# Quad and cell benches under mismatch, one gate group at a time, outside CI
MISMATCH_SEEDS ?= 8
MISMATCH_JOBS ?= 4
MISMATCH_GROUPS ?= all divider_latches divider_buffers selector lo_buffer array none
mismatch: all
	$(PYTHON) benches/mismatch.py --bench quad --groups $(MISMATCH_GROUPS) --seeds $(MISMATCH_SEEDS) --jobs $(MISMATCH_JOBS) --out $(BUILD)/mismatch
	$(PYTHON) benches/mismatch.py --bench cell --groups all --seeds $(MISMATCH_SEEDS) --jobs $(MISMATCH_JOBS) --out $(BUILD)/mismatch

# Sizing tables from ngspice sweeps
tables:
	$(PYTHON) sizing/characterize.py

clean:
	rm -rf $(BUILD)/codes $(BUILD)/txdac_logic.vvp
