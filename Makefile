# ==============================================================================
# Makefile  Build and check the stimulator channel
# ==============================================================================

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/stimdriver.toml

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

.PHONY: all rtl test signoff channel clean

all: rtl

rtl: build/rtl/balance_shell.vvp

build/rtl/balance_shell.vvp: rtl/balance_ctrl.sv rtl/balance_shell.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

channel: all
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

clean:
	rm -rf build
