# Argo-bandpass

PYTHON ?= python3
VENV := .venv
BIN := $(abspath $(VENV))/bin
export PATH := $(BIN):$(PATH)
SIGNOFF := signoff
CORE_JOBS ?= 2
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
JOBS ?= 4

.PHONY: all main test pytest signoff venv gm-sweep buf-ac buf-large dac-law vref-ramp gm-ac crossings clean

all: main

# set up the Python environment
$(BIN)/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -r requirements.txt
	touch $@

venv: $(BIN)/python

# tuning curve and BP response at typical
main: venv wells
	$(SIGNOFF) sim signoff/argo.toml tune --corner tt
	$(BIN)/python -m meas.plot build/signoff/argo.sim.tune/spec/tune/tt doc/img

# measurement tests, the drawn core, then sign-off on every configuration
test: pytest layout signoff

pytest: venv
	$(BIN)/python -m pytest -q tests

# The core configuration runs beside the whole filter on two cores of its own, because the
# filter's run leaves cores idle while its longest benches finish.
signoff: venv wells
	@mkdir -p build/logs; status=0; \
	echo "signoff run signoff/core.toml (beside argo.toml, -j $(CORE_JOBS))"; \
	$(SIGNOFF) run signoff/core.toml -j $(CORE_JOBS) > build/logs/signoff-core.log 2>&1 & core=$$!; \
	echo "signoff run signoff/argo.toml"; $(SIGNOFF) run signoff/argo.toml || status=1; \
	wait $$core || status=1; \
	echo "signoff run signoff/core.toml"; cat build/logs/signoff-core.log; \
	echo "open items (signoff/pending):"; grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending; exit $$status

# block benches, results recorded in doc/blocks; CELL=argo_gm1 runs gm1's cell
gm-sweep: venv
	$(BIN)/python -m meas.gm_sweep --corners $(CORNERS) $(if $(CELL),--cell $(CELL))

gm-ac: venv
	$(BIN)/python -m meas.blockrun benches/blocks/gm_ac.sp $(CORNERS) $(if $(CELL),--cell $(CELL))

buf-ac: venv
	$(BIN)/python -m meas.blockrun benches/blocks/buf_ac.sp $(CORNERS)

buf-large: venv
	$(BIN)/python -m meas.buf_large $(CORNERS)

dac-law: venv
	$(BIN)/python -m meas.blockrun benches/blocks/dac_law.sp tt

vref-ramp: venv
	$(BIN)/python -m meas.blockrun benches/blocks/vref_ramp.sp tt ss_cold

# BP noise by device group at one corner and code, by default the code nearest 10 MHz
.PHONY: noise-breakdown
noise-breakdown: venv
	$(BIN)/python -m meas.noise_breakdown --corner $(or $(CORNER),tt) $(if $(CODE),--code $(CODE))

# tune, func, start, wake and q at the crossings of benches/crossings.toml, table in doc
crossings: venv
	$(BIN)/python -m meas.crossings --jobs $(JOBS)

# drawn core, into build/gds
.PHONY: layout layout-png wells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/usr/bin/python3)
export KLAYOUT_PATH

# The kit's PCell library writes its preprocessed modules under a fixed name in the temporary
# folder, so two layouts built at once (the sign-off's fault builds) each get a folder of their own.
layout: venv
	@tmp=$$(mktemp -d); TMPDIR=$$tmp klayout -zz -r layout/argo_core.py; status=$$?; rm -rf $$tmp; exit $$status

# Magic's netlist of the drawn core with its n-well junctions added, into build/wells. The old
# netlists go first, so that a layout that no longer extracts leaves none behind.
wells: layout
	rm -f build/extracted/argo_core.spice build/wells/argo_core.spice
	$(SIGNOFF) extract layout/magic.toml argo_core
	$(BIN)/python layout/wells.py

# picture of the drawn core for the documents
layout-png: layout
	$(KLAYOUT_PYTHON) layout/render.py build/gds/argo_core.gds doc/img/layout_core.png

clean:
	rm -rf build

# datasheet tables and plots from the sign-off runs and the model records
.PHONY: datasheet
SIGNOFF_RUN ?= build/signoff/argo
CORE_RUN ?= build/signoff/core
MODEL_RECORDS ?= build/model/records

datasheet: venv
	$(BIN)/python -m meas.datasheet --run $(SIGNOFF_RUN) --core-run $(CORE_RUN) --model $(MODEL_RECORDS)

# Verilog-A model: tuning at every corner, BP, HP and LP response and THD at tt, into build/model/records
.PHONY: model-records
model-records: venv wells
	$(BIN)/python -m meas.model_records
