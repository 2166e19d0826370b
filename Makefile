# bodrail: benches, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all convert test pytest signoff pending cases clean

all: convert

# convert bench at the typical corner
convert:
	signoff sim signoff/bodrail.toml convert --corner tt --out build/convert
	@grep -hE '^(vout_v|efficiency_pct|fsw_mhz) = ' build/convert/spec/convert/tt/command.log

test: pytest signoff pending

pytest: cases
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

# drawn core: Magic places the kit's generators, then EXTBlock is added over the rppd
.PHONY: layout layout_png extracted
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	mkdir -p build/layout
	rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -q 'Error parsing' build/layout/magic.log || [ ! -s build/layout/core.gds ]; then \
		tail -20 build/layout/magic.log; echo "layout: Magic did not finish core.gds" >&2; exit 1; fi
	@grep '^layout:' build/layout/magic.log
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/core.gds

# The core is simulated from its extraction with the transistor fingers merged back into one device
# each, which halves its simulation time and changes no figure by more than its last digit.
extracted: layout
	signoff extract layout/extract.toml core
	$(PYTHON) scripts/fingers.py build/extracted/core.spice build/extracted/core_merged.spice

signoff: extracted

layout_png: layout
	$(KLAYOUT_PYTHON) layout/core_png.py build/layout/core.gds doc/core_layout.png

# Runs kept out of CI (runs/extra.toml); the README records what they gave. Each bench runs on one
# core per corner; JOBS sets how many run at once.
.PHONY: release powerup crossings por_vref lockout_mismatch
JOBS ?= 4
CORNERS := tt,slow_hot,slow_cold,fast_cold
CROSSINGS := ff_hot_low,ss_bcs_hot,ff_wcs_cold
BLOCK_BENCHES := startup softstart pgood gm_drift sawtooth ota_fc_ac droop_trip overshoot_trip pwm_comp zcd deadtime ring_damper

release: extracted
	signoff sim runs/extra.toml release --corner $(CORNERS) -j $(JOBS) --out build/release

powerup: extracted
	signoff sim runs/extra.toml powerup_light powerup_heavy --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/powerup
	signoff sim runs/extra.toml restart --corner tt --samples 0 --out build/restart

por_vref: extracted
	signoff sim runs/extra.toml por_vref --corner $(CORNERS) --samples 0 --at vr=0.05,0.1,0.15,0.2 -j $(JOBS) --out build/por_vref

lockout_mismatch: extracted
	signoff sim runs/extra.toml startup --corner tt --samples 8 -j $(JOBS) --out build/lockout_mismatch

crossings: extracted
	signoff sim runs/extra.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# Datasheet plots (scripts/plots.py) from transistor runs kept out of CI. Only these targets need
# matplotlib, which CI never installs (requirements-plots.txt). `make plots` redraws all six from
# the runs already in build/ and fails on a run that is missing.
.PHONY: efficiency load_step_png startup_png model_png powerup_png plots
EFFICIENCY_BENCHES := $(foreach load,10 25 40 70 100 125,efficiency_$(load)ma)

efficiency: extracted
	signoff sim runs/extra.toml $(EFFICIENCY_BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/efficiency
	$(PYTHON) scripts/plots.py efficiency build/efficiency doc/efficiency.png

load_step_png: extracted
	signoff sim signoff/bodrail.toml load_step --corner tt --samples 0 --out build/plots_load_step
	$(PYTHON) scripts/plots.py load_step build/plots_load_step doc/load_step.png

startup_png: extracted
	signoff sim runs/extra.toml startup_waves --corner tt --samples 0 --out build/plots_startup
	$(PYTHON) scripts/plots.py startup build/plots_startup doc/reference_startup.png

model_png: extracted
	signoff sim signoff/bodrail.toml model --corner tt,slow_hot,fast_cold -j $(JOBS) --out build/plots_model
	$(PYTHON) scripts/plots.py bode build/plots_model doc/bode.png
	$(PYTHON) scripts/plots.py frequency build/plots_model doc/frequency_temperature.png

# from the runs of make powerup
powerup_png:
	$(PYTHON) scripts/plots.py powerup build/powerup doc/powerup.png

plots:
	$(PYTHON) scripts/plots.py efficiency build/efficiency doc/efficiency.png
	$(PYTHON) scripts/plots.py load_step build/plots_load_step doc/load_step.png
	$(PYTHON) scripts/plots.py startup build/plots_startup doc/reference_startup.png
	$(PYTHON) scripts/plots.py bode build/plots_model doc/bode.png
	$(PYTHON) scripts/plots.py frequency build/plots_model doc/frequency_temperature.png
	$(PYTHON) scripts/plots.py powerup build/powerup doc/powerup.png
