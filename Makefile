# DOGTS build and verification targets

# The Python environment is the project's own, made from requirements.txt on first use. Its
# bin/ comes first on PATH, so the benches' python3 is the environment's too.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/dogts.toml
BENCHES := temp line psrr op_enabled op_transient op_unpowered loop_force loop_buffer settle startup offset noise \
	mismatch sample vdet model agreement cosim seq_bench seq_reset seq_flow
SAMPLED := model offset
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all venv bench samples test gmid plots operating-points signoff layout model datasheet seq seq_flow cosim_long ripple clean

all: test bench

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

venv: $(VENV)/installed

# every bench at one corner, side by side, without mismatch samples
bench: layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) --out build/bench

# the benches whose rows read mismatch samples, with every sample of those rows
samples: layout
	signoff sim $(CONFIG) $(SAMPLED) --corner $(CORNER) -j $(JOBS) --out build/samples

# the drawn core's own rule measurement is one of the tests
test: layout
	$(PYTHON) -m pytest -q tests

gmid: venv
	$(PYTHON) scripts/gmid.py

plots: venv
	$(PYTHON) scripts/design_plots.py

operating-points: venv
	$(PYTHON) scripts/op_report.py --corner tt
	$(PYTHON) scripts/op_report.py --corner ss_cold --process ss --passives wcs --vdd 2.5 --vddd 1.08 --temp -40
	$(PYTHON) scripts/op_report.py --corner ff_hot --process ff --passives bcs --vdd 3.6 --vddd 1.32 --temp 125
	$(PYTHON) scripts/op_report.py --corner sf_hot --process sf --vdd 2.5 --temp 125

signoff: layout
	@set -e; for config in signoff/dogts.toml signoff/dogts_core.toml signoff/dogts_crossings.toml; do \
		signoff run $$config; \
	done

# the drawn core; add --png to redraw doc/plots/layout_core.png
layout: venv
	$(PYTHON) scripts/layout_core.py

# the model without mismatch at the three corners, and its agreement with the transistors
model: layout
	@set -e; for corner in tt ss_cold ff_hot; do \
		signoff sim $(CONFIG) model --corner $$corner --samples 0; \
	done
	signoff sim $(CONFIG) agreement --corner tt

# from the last sign-off run of every configuration
datasheet: venv
	$(PYTHON) scripts/datasheet.py

# sequencer RTL bench and reset test in Icarus, and its stock OpenROAD flow
seq: venv
	$(PYTHON) scripts/seq_sim.py bench
	$(PYTHON) scripts/seq_sim.py reset

seq_flow:
	scripts/seq_flow.sh

# The whole circuit with the sequencer at 40 MHz, 1024 cycles, over 1 ms ramps, at tt with
# the schematic core. It takes about two hours of one core, beyond sign-off's 30 minutes a
# run, so it runs outside sign-off. CI runs 625 kHz with 16 cycles over 100 us ramps.
cosim_long: venv
	mkdir -p build/cosim_long
	sed 's/^\.param period=1\.6u ramp=100u start=0$$/.param period=25n ramp=1m start=1/' benches/cosim.sp > build/cosim_long/cosim.sp
	grep -q '^\.param period=25n ramp=1m start=1$$' build/cosim_long/cosim.sp
	$(PYTHON) scripts/spice_run.py build/cosim_long/cosim.sp --out build/cosim_long/run

# 50 mV of VDDA ripple from 10 kHz to 10 MHz at the three corners (doc/ripple_sweep.csv), and
# the rejection by path with the wells driven alone; sign-off runs 1 MHz only
ripple: venv
	$(PYTHON) scripts/ripple_sweep.py
	@set -e; for corner in "tt --process tt --vdd 3.0" "ss_cold --process ss --passives wcs --vdd 2.5 --vddd 1.08 --temp -40" \
		"ff_hot --process ff --passives bcs --vdd 3.6 --vddd 1.32 --temp 125"; do \
		set -- $$corner; name=$$1; shift; \
		$(PYTHON) scripts/spice_run.py benches/blocks/psrr_paths.sp $$@ --out build/psrr_paths/$$name | grep "_db "; \
	done

clean:
	rm -rf build
