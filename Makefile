PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tables layout extract layout-plot main test pytest signoff readme clean

all: deps tables layout extract

# PYTHON PACKAGES
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# GM/ID TABLES
tables: build/gmid/nfet_01v8_tt_l0.15.csv

build/gmid/nfet_01v8_tt_l0.15.csv: python/sasilo/gmid.py
	$(PYTHON) -m sasilo.gmid --out build/gmid --jobs 4

# CORE LAYOUT
layout: build/layout/sasilo_core.gds

build/layout/sasilo_core.gds: layout/core.py cells/sasilo_core.spice build/deps.stamp
	$(PYTHON) layout/core.py --netlist cells/sasilo_core.spice --out $@

# EXTRACTED CORE
# Magic writes one transistor a finger, which made each transient about 15 times slower, so the
# fingers of each device are merged back into one multi-finger transistor with every parasitic kept.
extract: build/extracted/sasilo_core.merged.spice

build/extracted/sasilo_core.spice: build/layout/sasilo_core.gds
	signoff extract layout/extract.toml sasilo_core

build/extracted/sasilo_core.merged.spice: build/extracted/sasilo_core.spice python/sasilo/merge.py
	$(PYTHON) -m sasilo.merge $< $@

layout-plot: doc/sasilo_core_layout.png

doc/sasilo_core_layout.png: layout/plot.py build/layout/sasilo_core.gds
	$(PYTHON) layout/plot.py build/layout/sasilo_core.gds $@

# THE MACRO LOCKED AT 1.22 GHZ IN, TYPICAL CORNER
main: all
	signoff sim signoff/sasilo.toml locked --corner tt --samples 0

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

readme: deps
	$(PYTHON) -m sasilo.results build/signoff/sasilo/spec/values.csv README.md

clean:
	rm -rf build spec

# CORNER CROSSINGS, NOT RUN IN CI
.PHONY: crossings
crossings: all
	$(PYTHON) -m sasilo.crossings crossings/sasilo.toml --jobs 3

# LOCKING RANGE AGAINST DRIVE AT TT, NOT RUN IN CI
# Equation (4.7) needs the pi network's loaded Q, which is given as LOADED_Q, with Q_FROM naming its source.
.PHONY: drive-sweep
drive-sweep: all
	@test -n "$(LOADED_Q)" || { echo "give the pi network's loaded Q: make drive-sweep LOADED_Q=... Q_FROM=..."; exit 1; }
	$(PYTHON) -m sasilo.drivesweep --q $(LOADED_Q) $(if $(Q_FROM),--q-from "$(Q_FROM)") --jobs 2
