# rhizo-mixer
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rhizo_mixer.toml
CORNERS := tt ss_cold ff_hot

.PHONY: deps mixer test signoff weighting chain if-buffer bias clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: the whole mixer at typical, printing its gain
mixer: deps
	$(SIGNOFF) sim $(CONFIG) mixer --corner tt

test: deps
	$(PYTHON) -m pytest -q

signoff: deps
	$(SIGNOFF) run $(CONFIG)

# block benches that no row uses, run by hand and recorded in doc/notes
weighting: deps
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) weighting --corner $$corner --out build/weighting_$$corner || exit 1; done

chain: deps
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) chain --corner $$corner --out build/chain_$$corner || exit 1; done

if-buffer:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) if_buffer --corner $$corner --out build/if_buffer_$$corner || exit 1; done

bias:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) bias_temp --corner $$corner --out build/bias_temp_$$corner || exit 1; done

clean:
	rm -rf build
