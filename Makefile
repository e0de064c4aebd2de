# Kumsel build and tests

PYTHON ?= python3
BUILD  := build
RTL    := rtl/kumsel_ctrl.sv rtl/kumsel_ctrl_cosim.sv

.PHONY: all rtl test signoff check frame clean

all: rtl

rtl: $(BUILD)/kumsel_ctrl.vvp

$(BUILD)/kumsel_ctrl.vvp: $(RTL)
	@mkdir -p $(BUILD)
	iverilog -g2012 -s kumsel_ctrl_cosim -o $@ $(RTL)

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/kumsel.toml

# what CI runs: build from source, the unit tests, then the whole sign-off
check: rtl
	$(PYTHON) -m pytest -q tests
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/kumsel.toml

# one typical whole-column conversion that prints its codes
frame: rtl
	signoff sim signoff/kumsel.toml conv --corner tt --samples 0

clean:
	rm -rf $(BUILD)
