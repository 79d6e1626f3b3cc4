# rhizo-mixer
SIGNOFF ?= signoff
CONFIG := signoff/rhizo_mixer.toml
CORNERS := tt ss_cold ff_hot ff_hot_low_supply ss_cold_high_supply

# Python environment
# The packages go into a virtual environment under build/, because a system Python that is
# externally managed (PEP 668) refuses pip. Its bin/ comes first on PATH, so the benches'
# post steps and the model (python3 -m rhizo...) run from it too.
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
PYTHON_EXE ?= $(PYTHON)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: deps mixer test signoff weighting chain if-buffer bias bias-match crossings curves $(CURVE_RUNS) sweep-model datasheet layout clean

deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# main job: the whole mixer at typical, printing its gain
mixer: deps layout
	$(SIGNOFF) sim $(CONFIG) mixer --corner tt

test: deps
	$(PYTHON) -m pytest -q

signoff: deps layout
	$(SIGNOFF) run $(CONFIG)

# block benches that no row uses, run by hand and recorded in doc/notes
weighting: deps layout
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) weighting --corner $$corner --out build/weighting_$$corner || exit 1; done

chain: deps layout
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) chain --corner $$corner --out build/chain_$$corner || exit 1; done

if-buffer: deps
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) if_buffer --corner $$corner --out build/if_buffer_$$corner || exit 1; done

bias: deps
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) bias_temp --corner $$corner --out build/bias_temp_$$corner || exit 1; done

# Every bias current over 40 mismatch samples, on the extracted core
bias-match: deps layout
	$(SIGNOFF) sim $(CONFIG) bias_match --corner tt,ss_cold --samples 40 --out build/bias_match

# mixer_core's GDS into build/gds; needs the klayout module
layout: deps
	$(PYTHON_EXE) layout/core.py

clean:
	rm -rf build

# the specification's crossings that the locked corners leave out
CROSSINGS := ss_lowres_cold,ss_highres_hot,ff_highres_hot,tt_lowres_lowsupply_hot
crossings: deps layout
	$(SIGNOFF) sim sweeps/crossings.toml core if_buffer loops mixer spread startup --corner $(CROSSINGS) --out build/crossings
	$(SIGNOFF) sim sweeps/crossings.toml bias_match --corner $(CROSSINGS) --samples 0 --out build/crossings_bias
	$(SIGNOFF) sim sweeps/crossings.toml headroom --corner $(CROSSINGS) --samples 4 --out build/crossings_headroom

# Datasheet curves on the whole circuit, read by doc/plots/datasheet_plots.py. The LO level is
# run at every locked corner. Each run is its own target, so `make -j4 datasheet` runs them side by side.
LOCKED := tt,ss_cold,ff_hot,ff_hot_low_supply
CURVE_RUNS := curve-if_frequency curve-compression curve-lo_curve
curves: $(CURVE_RUNS)

curve-if_frequency curve-compression: deps layout
	$(SIGNOFF) sim sweeps/datasheet.toml $(@:curve-%=%) --corner tt --samples 0 --out build/curves_$(@:curve-%=%)

curve-lo_curve: deps layout
	$(SIGNOFF) sim sweeps/datasheet.toml lo_curve --corner $(LOCKED) --samples 0 -j 2 --out build/curves_lo_curve

# The curves, then the model and the spread bench at tt, ss and ff at three supplies, then
# every plot of doc/datasheet.md but the layout's
SWEEP_CORNERS := tt_1v62,tt_1v80,tt_1v98,ss_1v62,ss_1v80,ss_1v98,ff_1v62,ff_1v80,ff_1v98
sweep-model: deps layout
	$(SIGNOFF) sim sweeps/datasheet.toml model spread --corner $(SWEEP_CORNERS) --samples 0 -j 4 --out build/datasheet_model

datasheet: curves sweep-model
	$(PYTHON) doc/plots/datasheet_plots.py
