# Build products for the benches

PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
LEAK_SWITCH ?= 17
STRESS_HOLD ?= 3
CODES := $(addprefix $(BUILD)/codes/,ssb.txt fullcode.txt leak.txt stress.txt)

.PHONY: all logic codes test clean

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

test: all
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf $(BUILD)/codes $(BUILD)/txdac_logic.vvp
