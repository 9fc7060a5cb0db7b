# phalanxpad

PYTHON ?= python3
CONFIG := signoff/phalanxpad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/signoff/phalanxpad
VDD ?= 1.62
SEED ?= 7
SAMPLES ?= 30

.PHONY: all typ check test signoff pending corners mc compare gmid layout model datasheet clean

all: check

typ:
	signoff sim $(CONFIG) dc --corner tt --samples 0
	$(PYTHON) -m phalanxpad.plots leakage $(RUNS).sim.dc/spec/dc build/typ_leakage.png

check: test signoff pending

test:
	$(PYTHON) -m pytest -v tests

signoff:
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

corners:
	signoff sim $(CONFIG) dc noise loop startup --samples 0

mc:
	signoff sim $(CONFIG) dc --samples $(SAMPLES) --seed $(SEED) --at vdd=$(VDD)
	$(PYTHON) -m phalanxpad.stats $(RUNS).sim.dc/spec/dc

compare:
	signoff sim $(CONFIG) compare --corner tt --at temp=0,27,85

gmid:
	$(PYTHON) -m phalanxpad.gmid

layout model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
