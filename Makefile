# Argo-bandpass

PYTHON ?= python3
VENV := .venv
BIN := $(abspath $(VENV))/bin
export PATH := $(BIN):$(PATH)
SIGNOFF := signoff
CONFIGS := signoff/argo.toml
CORNERS := tt ss_hot ss_cold ff_cold ff_hot

.PHONY: all main test pytest signoff venv gm-sweep buf-ac dac-law vref-ramp gm-ac crossing-iref clean

all: main

# set up the Python environment
$(BIN)/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -r requirements.txt
	touch $@

venv: $(BIN)/python

# tuning curve and BP response at typical
main: venv
	$(SIGNOFF) sim signoff/argo.toml tune --corner tt
	$(BIN)/python -m meas.plot build/signoff/argo.sim.tune/spec/tune/tt doc/img

# measurement tests, then sign-off on every configuration
test: pytest signoff

pytest: venv
	$(BIN)/python -m pytest -q tests

signoff: venv
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending

# block benches, results recorded in doc/blocks
gm-sweep: venv
	$(BIN)/python -m meas.gm_sweep --corners $(CORNERS)

gm-ac: venv
	$(BIN)/python -m meas.blockrun benches/blocks/gm_ac.sp $(CORNERS)

buf-ac: venv
	$(BIN)/python -m meas.blockrun benches/blocks/buf_ac.sp $(CORNERS)

dac-law: venv
	$(BIN)/python -m meas.blockrun benches/blocks/dac_law.sp tt

vref-ramp: venv
	$(BIN)/python -m meas.blockrun benches/blocks/vref_ramp.sp tt ss_cold

# tuning with a constant IREF, the crossing kept on record against the PTAT choice
crossing-iref: venv
	$(BIN)/python -m meas.crossing $(CORNERS)

clean:
	rm -rf build
