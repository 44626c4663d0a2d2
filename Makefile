SHELL := /bin/bash
SIGNOFF ?= signoff
HOST_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
EVENTS_OUT := build/signoff/bazca.sim.events
EVENTS_RUN := $(EVENTS_OUT)/spec/events/tt

# Post scripts run as "python3" under signoff, so the environment comes first on PATH.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup patterns tables layout picture events plots model-records pytest signoff test headroom crossings psrr clean

# PYTHON ENVIRONMENT
$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

setup: $(VENV)/ready

# GENERATED INPUTS
patterns: $(VENV)/ready
	$(PYTHON) benches/patterns/make_patterns.py

tables: $(VENV)/ready
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/switches.py

# LAYOUT
# The charge amplifier's GDS is drawn from its netlist by a script; no GDS is committed.
GDS := build/gds/charge_amplifier.gds

$(GDS): layout/charge_amplifier.py circuits/charge_amplifier.spice $(VENV)/ready
	$(PYTHON) layout/charge_amplifier.py $@

layout: $(GDS)

# The layout picture in doc/ is committed; this target draws it again.
picture: $(GDS)
	$(PYTHON) layout/picture.py $(GDS) doc/charge_amplifier_layout.png

# MAIN JOB: 100 events at typical
# A missed row makes signoff exit non-zero, so the status is kept until the plot is drawn.
events: patterns layout
	@$(SIGNOFF) sim signoff/bazca.toml events --corner tt 2>&1 | tee build/events_tt.log; status=$${PIPESTATUS[0]}; \
	$(PYTHON) -m bazca.plot_events $(EVENTS_RUN)/events.raw build/events_tt.png || exit 1; \
	echo; echo "Rows missed at tt:"; grep -E "^row .*(missed|not measured)" build/events_tt.log || echo "none"; \
	exit $$status

# DATASHEET PLOTS
# Drawn into doc/ from the run folders of a finished signoff run. RUN_NAME is how the plots name
# that run, for example RUN_NAME="CI run of 49a538f". Without it they give the folder.
RUNS ?= build/signoff/bazca/spec
RUN_NAME ?=

plots: $(VENV)/ready
	$(PYTHON) -m bazca.datasheet_plots $(RUNS) doc --run-name "$(RUN_NAME)"
	$(MAKE) model-records

# MODEL RECORDS
# The full transfer, ENC against detector capacitance and against the CDS interval, from the
# parameters that the model bench of that run wrote at each corner.
model-records: $(VENV)/ready
	$(PYTHON) -m bazca.model_records $(RUNS)/model doc/model_records.rst doc --run-name "$(RUN_NAME)"

# TESTS
pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: patterns layout
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest signoff

# OUTSIDE CI
headroom: $(VENV)/ready
	$(PYTHON) -m bazca.headroom

crossings: patterns layout
	$(PYTHON) -m bazca.crossings

psrr: patterns layout
	$(PYTHON) -m bazca.psrr

clean:
	rm -rf build
