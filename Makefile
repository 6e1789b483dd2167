# ==============================================================================
# Makefile                  Honsa build, simulation and checks
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN     := build/signoff/honsa.sim.conversion/spec/conversion/tt
CROSSED := ss_cold_high,ff_hot_low,ff_cold_low,sf_cold_low,fs_cold_low,sf_hot_high,fs_hot_high,ss_cold_bcs,ss_hot_bcs,ff_hot_wcs
BLOCKS  := comparator clkgen startup soak ota stability noise switches settling refgen

.PHONY: all install tables sizing layout picture model sim reference model-check soak accuracy crossings test check clean

all: check

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not installed"; exit 1; }

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
tables:
	$(PYTHON) sizing/gmid.py --corner tt
	$(PYTHON) sizing/delay.py --corner tt ss_cold

sizing: tables
	$(PYTHON) sizing/ota.py

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout: install
	$(PYTHON) layout/integ1_core.py --out build/layout/integ1_core.gds

# The picture of the layout in doc/, which is committed
picture: install
	$(PYTHON) layout/integ1_core.py --out build/layout/integ1_core.gds --png doc/layout.png

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# The benches use this build while it is newer than the model's sources, and
# otherwise build their own.
model:
	$(PYTHON) -c "from honsa import model; print(model.build(prefer_built=False))"

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
sim: install layout
	$(SIGNOFF) sim signoff/honsa.toml conversion --corner tt
	cp $(RUN)/spectrum.png build/spectrum.png
	@echo "spectrum: build/spectrum.png"

# The conversion record at reltol 1e-4 and trtol 7, recorded in the README
reference: install layout
	$(SIGNOFF) sim signoff/honsa.toml conversion_reference --corner tt

# The model without its noise against the conversion records at the sign-off
# and the reference settings, recorded in the model note
model-check: install layout model
	$(SIGNOFF) sim signoff/honsa.toml conversion --corner tt
	$(SIGNOFF) sim signoff/honsa.toml conversion_reference --corner tt
	$(SIGNOFF) sim signoff/honsa.toml model_check --corner tt

# 3000 decisions of the comparator at every corner, recorded in the
# simulation cost note
soak: install layout
	$(SIGNOFF) sim signoff/honsa.toml soak_long --corner tt,ss_cold,ss_hot,ff_hot -j 4

# Integrator outputs at the sign-off settings against a tight reference
accuracy: install layout
	$(SIGNOFF) sim signoff/honsa.toml accuracy --corner tt

# Each block's shortest bench at the crossed corners, recorded in the corner
# note
crossings: install layout
	@status=0; for bench in $(BLOCKS); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSED) -j 4 || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test: install
	$(PYTHON) -m pytest -q

check: test layout model
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
