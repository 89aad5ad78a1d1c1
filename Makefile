PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tables main test pytest signoff readme clean

all: deps tables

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
	$(PYTHON) -m sasilo.crossings crossings/sasilo.toml --jobs 2
