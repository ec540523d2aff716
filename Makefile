# DOGTS build and verification targets

PYTHON ?= python3
CONFIG := signoff/dogts.toml
BENCHES := temp line loop_force loop_buffer settle startup offset noise
CORNER ?= tt

.PHONY: all bench test gmid signoff layout model datasheet clean

all: test bench

bench:
	@set -e; for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER); \
	done

test:
	$(PYTHON) -m pytest -q tests

gmid:
	$(PYTHON) scripts/gmid.py

signoff:
	signoff run $(CONFIG)

# not built yet: each stands in signoff/pending
layout model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
