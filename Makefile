# ==============================================================================
# Makefile    Build, test and sign-off of the folded mixer
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PDK_ROOT

VENV    := .venv
PY      := $(VENV)/bin/python
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

CELLS   := mixer_gm mixer_switch mixer_load mixer
DESIGN  := design/mixer.json
SPEC    := spec/mixer.toml
SCALE   ?= 1e-7
PRINTED ?= 1e-5
TT      := build/tables/sg13_lv_nmos_tt_27C.npz build/tables/sg13_lv_pmos_tt_27C.npz

.PHONY: all venv tables bench-tables size check-size tolerance samplers netlist layout check-layout study check-prediction loss yield signoff-setup signoff check-allowance test clean

all: check-size signoff check-allowance

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

venv: $(VENV)/.done

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

tables: venv
	$(PY) -m alymixsizer tables --out build/tables

bench-tables: venv
	$(PY) tests/bench_tables.py --out build/bench

$(TT) &: | venv
	$(PY) -m alymixsizer tables --out build/tables

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

size: venv $(TT)
	$(PY) -m alymixsizer size $(SPEC) --out design

# Replays the committed search record into build/ and compares; the committed sizing is never overwritten
check-size: venv $(TT)
	$(PY) -m alymixsizer size $(SPEC) --replay design/sizing_trials.csv --out build/sizing/out
	diff -u design/mixer.json build/sizing/out/mixer.json
	diff -u design/sizing.md build/sizing/out/sizing.md
	cmp design/sizing_trials.csv build/sizing/out/sizing_trials.csv

# Largest deviation of the replay with the tables perturbed by SCALE and ngspice's printed values by PRINTED
tolerance: venv $(TT)
	$(PY) -m alymixsizer tolerance $(SPEC) --record design/sizing_trials.csv --scale $(SCALE) --print-scale $(PRINTED)

samplers: venv $(TT)
	$(PY) -m alymixsizer samplers $(SPEC)

# ------------------------------------------------------------------------------
# Netlists and layouts
# ------------------------------------------------------------------------------

netlist: venv
	$(PY) -m alymixsizer netlist --design $(DESIGN) --out cells

layout: $(CELLS:%=build/gds/%.gds)

# Each run gets a scratch TMPDIR because the kit's PCell library writes and
# deletes a module of a fixed name there, and runs side by side would clash
build/gds/%.gds: $(DESIGN) $(wildcard layout/*.py) alymixsizer/design.py alymixsizer/files.py
	mkdir -p build/gds
	scratch=$$(mktemp -d) && \
	TMPDIR="$$scratch" $(KLAYOUT) -rd design=$(DESIGN) -rd cell=$* -rd out=$@ -r layout/build.py; \
	status=$$?; rm -rf "$$scratch"; [ $$status -eq 0 ] || rm -f $@; exit $$status

# Every cell that builds is checked even when another does not, and a missing GDS fails the check
check-layout: venv
	mkdir -p build/check
	status=0; \
	$(MAKE) -k layout || status=1; \
	$(PY) -m checks.structure --gds build/gds --out build/check/structure.json $(CELLS) || status=1; \
	$(PY) -m checks.rules --gds build/gds --out build/check/rules.json $(CELLS) || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# RF study and the gain prediction
# ------------------------------------------------------------------------------

study: venv
	$(PY) -m alymixsizer study --design $(DESIGN) --out design

check-prediction: venv netlist $(TT)
	$(PY) -m alymixsizer predict --design $(DESIGN) --cells cells --out build/check/prediction.json
	$(PY) -m alymixsizer check-prediction --record build/check/prediction.json

# ------------------------------------------------------------------------------
# Gain lost to the extracted layout
# ------------------------------------------------------------------------------

loss: venv netlist layout
	$(PY) -m alymixsizer loss --out design/extraction_loss.md

# ------------------------------------------------------------------------------
# Yield under mismatch
# ------------------------------------------------------------------------------

# The shared samples are held against the last sign-off run, so make signoff must have run on the same layout
yield: venv netlist layout
	$(PY) -m alymixsizer yield --against build/signoff/mixer --out design

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff-setup:
	test -f signoff/mixer.limits.toml

signoff: netlist layout signoff-setup
	signoff run signoff/mixer.toml

# Extracted gain of the last sign-off run against the committed schematic gain, within the allowance less 0.5 dB
check-allowance: venv
	$(PY) -m alymixsizer check-allowance --report build/signoff/mixer --spec $(SPEC) --record design/sizing_trials.csv

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: venv tables netlist layout
	$(PY) -m pytest -q tests

clean:
	rm -rf build
