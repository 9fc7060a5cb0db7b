# phalanxpad

PYTHON ?= python3
CONFIG := signoff/phalanxpad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := signoff/esd_strings.toml signoff/guard_buffer.toml
LAYOUTS := esd_strings guard_ota
RUNS := build/signoff/phalanxpad
VDD ?= 1.62
SEED ?= 7
SAMPLES ?= 30
CORNER ?=
# resolution of the channel benches at 27 C and 0 C, from the leakage floor runs in doc/design_notes.rst
FLOOR_FA := 0.001
MODEL_TEMPS := 0,10,20,27,40,50,60,70,85
MODEL_RUNS := build/signoff/model

.PHONY: all typ plots check test gds signoff pending corners mc compare crossings gmid layout model datasheet clean

all: check

typ:
	signoff sim $(CONFIG) dc --corner tt --samples 0
	$(PYTHON) -m phalanxpad.plots leakage $(RUNS).sim.dc/spec/dc build/typ_leakage.png --floor $(FLOOR_FA)

# Remake the committed plots in doc/.
plots: gds compare
	signoff sim $(CONFIG) dc --corner tt --samples 0 $(if $(JOBS),-j $(JOBS))
	signoff sim $(CONFIG) noise loop --samples 0 --out build/signoff/plots.noise_loop $(if $(JOBS),-j $(JOBS))
	$(PYTHON) -m phalanxpad.plots leakage $(RUNS).sim.dc/spec/dc doc/leakage_tt.png --compare $(RUNS).sim.compare/spec/compare --floor $(FLOOR_FA)
	$(PYTHON) -m phalanxpad.plots temperature $(RUNS).sim.compare/spec/compare doc/leakage_temperature.png --floor $(FLOOR_FA)
	$(PYTHON) -m phalanxpad.plots noise build/signoff/plots.noise_loop/spec/noise doc/noise_spectrum.png
	$(PYTHON) -m phalanxpad.plots loop build/signoff/plots.noise_loop/spec/loop doc/guard_loop.png
	@set -e; for cell in $(LAYOUTS); do $(PYTHON) -m phalanxpad.plots layout build/gds/$$cell.gds doc/$${cell}_layout.png 2>/dev/null; done

# Print the open items whatever the sign-off ends in, and keep its status.
check: test gds
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

test:
	$(PYTHON) -m pytest -v tests

gds:
	@mkdir -p build/gds
	@set -e; for cell in $(LAYOUTS); do $(PYTHON) layout/$$cell.py; done

signoff:
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

layout: gds
	@set -e; for config in $(DRAWN); do echo "signoff run $$config"; signoff run $$config; done

corners:
	signoff sim $(CONFIG) dc noise loop startup --samples 0

mc:
	signoff sim $(CONFIG) dc $(if $(CORNER),--corner $(CORNER)) --samples $(SAMPLES) --seed $(SEED) --at vdd=$(VDD)
	$(PYTHON) -m phalanxpad.stats $(RUNS).sim.dc/spec/dc

# Run the plain pad beside phalanxpad across temperature and plot both.
compare:
	signoff sim $(CONFIG) compare --corner tt --at temp=0,27,50,85 $(if $(JOBS),-j $(JOBS))
	$(PYTHON) -m phalanxpad.plots temperature $(RUNS).sim.compare/spec/compare build/compare_temperature.png --floor $(FLOOR_FA)

# Run each block's shortest bench at the crossings outside the locked corners.
crossings: gds
	signoff sim crossings/crossings.toml strings follower dc loop noise --samples 0 --out build/signoff/crossings.benches
	signoff sim crossings/crossings.toml startup --samples 0 --at ramp=10u,100m --out build/signoff/crossings.startup
	$(PYTHON) -m phalanxpad.crossings crossings/crossings.toml build/signoff/crossings.benches/spec/values.csv \
		build/signoff/crossings.startup/spec/values.csv --date $$(date +%F) --output doc/crossings.rst

gmid:
	$(PYTHON) -m phalanxpad.gmid

# Run the model over temperature and offset draws, beside the transistors' own figures.
model: gds
	signoff sim $(CONFIG) model --corner tt --samples 0 --at temp=$(MODEL_TEMPS) --out $(MODEL_RUNS).temperature
	signoff sim $(CONFIG) model --corner tt --samples 30 --seed $(SEED) --at temp=85 --out $(MODEL_RUNS).mismatch
	signoff sim $(CONFIG) model noise --samples 0 --out $(MODEL_RUNS).corners
	$(PYTHON) -m phalanxpad.model_report $(MODEL_RUNS).temperature/spec/model $(MODEL_RUNS).mismatch/spec/model \
		$(MODEL_RUNS).corners/spec --output build/model

# Write doc/datasheet.md from the last sign-off run and the model's summary.
datasheet:
	$(PYTHON) -m phalanxpad.datasheet --config $(CONFIG) --spec $(RUNS)/spec --summary build/model/summary.json \
		--floor $(FLOOR_FA) --output doc/datasheet.md

clean:
	rm -rf build
