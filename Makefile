# ==============================================================================
# Makefile  Build and check the stimulator channel
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/stimdriver.toml

# KLayout's Python module and the kit's PCells
KLAYOUT_PYTHON ?= $(PYTHON)
KLAYOUT_ENV    := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

.PHONY: all setup rtl model layout extract picture flow test signoff channel datasheet crossings residual-mismatch peak-sweep cycle-sweep model-cycles model-starts clean

all: rtl layout extract model

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib
	$(PYTHON) -c "import klayout.db" 2>/dev/null \
	    || $(PYTHON) -m pip install -q --disable-pip-version-check klayout

rtl: build/rtl/balance_shell.vvp

build/rtl/balance_shell.vvp: rtl/balance_ctrl.sv rtl/balance_shell.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

layout: build/gds/sink_array.gds build/gds/source_array.gds

build/gds/%.gds: layout/%.py layout/unit_grid.py
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) $<

# array netlists for simulation, each device's fingers merged
extract: build/merged/sink_array.spice build/merged/source_array.spice

build/merged/%.spice: build/gds/%.gds design/%.sp layout/extract_merged.py
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/extract_merged.py $*

picture: doc/sink_array_layout.png doc/source_array_layout.png

doc/%_layout.png: build/gds/%.gds layout/array_png.py
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/array_png.py $< $@

# balance logic through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run_flow.sh

# Verilog-A model of the channel, compiled by OpenVAF
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS)

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf -o $@ $<

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: setup all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) tests/logic/run_bench.py --gate
	$(PYTHON) tests/logic/run_reset.py --gate

signoff: all
	$(SIGNOFF) run $(CONFIG)

channel: setup all
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

datasheet: setup
	$(PYTHON) -m stimdriver.datasheet build/signoff

# ------------------------------------------------------------------------------
# Recorded runs, outside CI
# ------------------------------------------------------------------------------

crossings: setup all
	bash runs/crossings.sh doc/crossings.md

residual-mismatch: setup all
	bash runs/mismatch.sh doc/residual_mismatch.md

peak-sweep: setup all
	bash runs/peak_sweep.sh doc/peak_sweep.md

cycle-sweep: setup all
	bash runs/cycle_sweep.sh doc/cycle_sweep.md

model-cycles: setup all
	$(SIGNOFF) sim runs/model_runs.toml model_cycles --corner tt -j 1 --out build/model_cycles

model-starts: setup all
	$(SIGNOFF) sim runs/model_runs.toml model_starts --corner tt -j 1 --out build/model_starts

clean:
	rm -rf build
