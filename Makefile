# phalanxpad

PYTHON ?= python3
CONFIG := signoff/phalanxpad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := signoff/esd_strings.toml signoff/guard_buffer.toml
LAYOUTS := esd_strings guard_ota
RUNS := build/signoff
# the name under which the documents give the sign-off run in RUNS
RUN_NAME ?=
SIMS := build/signoff/sim
VDD ?= 1.62
SEED ?= 7
SAMPLES ?= 30
CORNER ?=
# the specification's supply range, in V
SUPPLY_MIN_V := 1.62
SUPPLY_MAX_V := 1.98
# resolution of the channel benches at 27 C and 0 C, from the runs of the design notes, Leakage floor at 27 C
FLOOR_FA := 0.001
MODEL_TEMPS := 0,10,20,27,40,50,60,70,85
MODEL_RUNS := build/signoff/model
# offset sigma of the longest mismatch run, for the model's yield
MC_SIGMA_MV := 1.29
MC_SIGMA_RUN := make mc VDD=1.62 SEED=7 SAMPLES=200 CORNER=ss_cold, 2026-12-24
HBM_LEVELS := 0.5,1,2,4,5

.PHONY: all typ plots check test gds signoff pending corners mc compare crossings gmid layout model datasheet timing clean \
	kit arguments hbm

all: check

# Stop before anything is run or emptied when the kit is missing.
kit:
	@test -d "$$PDK_ROOT/sky130A" || { echo "error: no SKY130 PDK at \$$PDK_ROOT/sky130A ('$$PDK_ROOT/sky130A'): set PDK_ROOT to the folder that holds sky130A" >&2; exit 1; }

# corner names of the configuration, with its included files merged as the sign-off does
CONFIG_CORNERS = $(PYTHON) -c 'import sys; from phalanxpad.datasheet import read_config; \
	print(*(corner["name"] for corner in read_config(sys.argv[1])["corner"]))' $(CONFIG)

# Refuse a mistyped VDD, SEED, SAMPLES or CORNER before signoff sim empties its folder.
arguments:
	@echo '$(VDD)' | grep -Eqx '[0-9]+(\.[0-9]*)?|\.[0-9]+' || { echo "error: VDD='$(VDD)' is not a voltage in volts (for example VDD=1.62)" >&2; exit 1; }
	@echo '$(SEED)' | grep -Eqx '[0-9]+' || { echo "error: SEED='$(SEED)' is not a whole number" >&2; exit 1; }
	@echo '$(SAMPLES)' | grep -Eqx '[0-9]+' || { echo "error: SAMPLES='$(SAMPLES)' is not a whole number" >&2; exit 1; }
	@test '$(SAMPLES)' -ge 2 || { echo "error: SAMPLES=$(SAMPLES) gives no sigma: a mismatch run needs 2 samples or more" >&2; exit 1; }
	@corners=$$($(CONFIG_CORNERS)) && test -n "$$corners" || { echo "error: no corners could be read from $(CONFIG)" >&2; exit 1; }; \
	test -z '$(CORNER)' || printf '%s\n' $$corners | grep -qxF -- '$(CORNER)' || { \
		echo "error: CORNER=$(CORNER) is not a corner of $(CONFIG), which has $$(echo $$corners | sed 's/ /, /g')" >&2; exit 1; }
	@awk -v vdd='$(VDD)' 'BEGIN { if (vdd < $(SUPPLY_MIN_V) || vdd > $(SUPPLY_MAX_V)) print "warning: VDD=" vdd \
		" V is outside the supply range of the specification, $(SUPPLY_MIN_V) to $(SUPPLY_MAX_V) V" }' >&2

typ: gds
	signoff sim $(CONFIG) dc --corner tt --samples 0 --out $(SIMS)/typ
	$(PYTHON) -m phalanxpad.plots leakage $(SIMS)/typ/spec/dc build/typ_leakage.png --floor $(FLOOR_FA)

# Remake the committed plots in doc/.
plots: gds compare
	signoff sim $(CONFIG) dc --corner tt --samples 0 --out $(SIMS)/plots.dc $(if $(JOBS),-j $(JOBS))
	signoff sim $(CONFIG) noise loop --samples 0 --out $(SIMS)/plots.noise_loop $(if $(JOBS),-j $(JOBS))
	$(PYTHON) -m phalanxpad.plots leakage $(SIMS)/plots.dc/spec/dc doc/leakage_tt.png --compare $(SIMS)/compare/spec/compare --floor $(FLOOR_FA)
	$(PYTHON) -m phalanxpad.plots temperature $(SIMS)/compare/spec/compare doc/leakage_temperature.png --floor $(FLOOR_FA)
	$(PYTHON) -m phalanxpad.plots noise $(SIMS)/plots.noise_loop/spec/noise doc/noise_spectrum.png
	$(PYTHON) -m phalanxpad.plots loop $(SIMS)/plots.noise_loop/spec/loop doc/guard_loop.png
	@set -e; for cell in $(LAYOUTS); do $(PYTHON) -m phalanxpad.plots layout build/gds/$$cell.gds doc/$${cell}_layout.png; done

# Print the open items whatever the sign-off ends in, and keep its status.
check: test gds
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

test:
	$(PYTHON) -m pytest -v tests

gds: kit
	@mkdir -p build/gds
	@set -e; for cell in $(LAYOUTS); do $(PYTHON) layout/$$cell.py; done

signoff: kit
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

layout: gds
	@set -e; for config in $(DRAWN); do echo "signoff run $$config"; signoff run $$config; done

corners: gds
	signoff sim $(CONFIG) dc noise loop startup --samples 0 --out $(SIMS)/corners $(if $(JOBS),-j $(JOBS))

# Draw the layouts only once the arguments have passed, whatever -j or -k asks for.
mc: arguments
	@$(MAKE) --no-print-directory gds
	signoff sim $(CONFIG) dc $(if $(CORNER),--corner $(CORNER)) --samples $(SAMPLES) --seed $(SEED) --at vdd=$(VDD) \
		--out $(SIMS)/mc $(if $(JOBS),-j $(JOBS))
	$(PYTHON) -m phalanxpad.stats $(SIMS)/mc/spec/dc

# Run both HBM decks at each tester level and report the highest that meets every stress row.
# The sim's own status is not kept, because levels above 2 kV are run to be missed.
hbm: gds
	-signoff sim $(CONFIG) hbm hbm_rails --corner tt --samples 0 --at hbm_kv=$(HBM_LEVELS) --out $(SIMS)/hbm $(if $(JOBS),-j $(JOBS))
	$(PYTHON) -m phalanxpad.stress $(SIMS)/hbm/spec/values.csv --config $(CONFIG)

# Run the plain pad beside phalanxpad across temperature and plot both.
compare: gds
	signoff sim $(CONFIG) compare --corner tt --at temp=0,27,50,85 --out $(SIMS)/compare $(if $(JOBS),-j $(JOBS))
	$(PYTHON) -m phalanxpad.plots temperature $(SIMS)/compare/spec/compare build/compare_temperature.png --floor $(FLOOR_FA)

# Run each block's shortest bench at the crossings outside the locked corners.
crossings: gds
	signoff sim crossings/crossings.toml strings follower dc loop noise --samples 0 --out $(SIMS)/crossings.benches \
		$(if $(JOBS),-j $(JOBS))
	signoff sim crossings/crossings.toml startup --samples 0 --at ramp=10u,100m --out $(SIMS)/crossings.startup \
		$(if $(JOBS),-j $(JOBS))
	signoff sim crossings/crossings.toml clamp --samples 0 --at ramp=10u --out $(SIMS)/crossings.clamp \
		$(if $(JOBS),-j $(JOBS))
	$(PYTHON) -m phalanxpad.crossings crossings/crossings.toml $(SIMS)/crossings.benches/spec/values.csv \
		$(SIMS)/crossings.startup/spec/values.csv $(SIMS)/crossings.clamp/spec/values.csv --date $$(date +%F) \
		--output doc/crossings.rst

gmid: kit
	$(PYTHON) -m phalanxpad.gmid

# Run the model over temperature and offset draws, beside the transistors' own figures.
model: arguments
	@$(MAKE) --no-print-directory gds
	signoff sim $(CONFIG) model --corner tt --samples 0 --at temp=$(MODEL_TEMPS) --out $(MODEL_RUNS).temperature \
		$(if $(JOBS),-j $(JOBS))
	signoff sim $(CONFIG) model --corner tt --samples 30 --seed $(SEED) --at temp=85 --out $(MODEL_RUNS).mismatch \
		$(if $(JOBS),-j $(JOBS))
	signoff sim $(CONFIG) model noise --samples 0 --out $(MODEL_RUNS).corners $(if $(JOBS),-j $(JOBS))
	$(PYTHON) -m phalanxpad.model_report $(MODEL_RUNS).temperature/spec/model $(MODEL_RUNS).mismatch/spec/model \
		$(MODEL_RUNS).corners/spec --offset-sigma $(MC_SIGMA_MV) --offset-sigma-run "$(MC_SIGMA_RUN)" --output build/model

# Print each bench's runs and simulator seconds from the sign-off's own runs.
timing:
	$(PYTHON) -m phalanxpad.timing --rst $(addprefix $(RUNS)/,$(notdir $(basename $(CONFIGS))))

# Write doc/datasheet.md and the README's generated blocks from one sign-off run and the model's summary.
datasheet:
	@test -f $(RUNS)/phalanxpad/spec/table.md || { echo "error: no sign-off run in $(RUNS) (no phalanxpad/spec/table.md)" >&2; \
		echo "make check runs one, or make signoff for the sign-off alone" >&2; exit 1; }
	$(PYTHON) -m phalanxpad.datasheet --config $(CONFIG) --runs $(RUNS) --summary build/model/summary.json \
		--floor $(FLOOR_FA) --output doc/datasheet.md --readme README.md $(if $(RUN_NAME),--run-name '$(RUN_NAME)')

clean:
	rm -rf build
