PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
EVENTS_RUN := build/signoff/bazca.sim.events/spec/events/tt

.PHONY: setup patterns tables events pytest signoff test headroom clean

setup:
	$(PYTHON) -m pip install --no-cache-dir -r requirements.txt

# GENERATED INPUTS
patterns:
	$(PYTHON) benches/patterns/make_patterns.py

tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/switches.py

# MAIN JOB: 100 events at typical
events: patterns
	$(SIGNOFF) sim signoff/bazca.toml events --corner tt
	$(PYTHON) -m bazca.plot_events $(EVENTS_RUN)/events.raw doc/events_tt.png

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: patterns
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest signoff

# OUTSIDE CI
headroom:
	$(PYTHON) -m bazca.headroom

clean:
	rm -rf build
