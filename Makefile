# ==============================================================================
# Makefile  Build and check the stimulator channel
# ==============================================================================

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/stimdriver.toml

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

.PHONY: all setup rtl test signoff channel clean

all: rtl

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

rtl: build/rtl/balance_shell.vvp

build/rtl/balance_shell.vvp: rtl/balance_ctrl.sv rtl/balance_shell.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: setup all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) tests/logic/run_bench.py

signoff: all
	$(SIGNOFF) run $(CONFIG)

channel: setup all
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

clean:
	rm -rf build
