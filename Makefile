# The Python packages live in a virtual environment under build/, because a distribution's own python3
# may refuse pip installs. Its bin folder goes first on PATH, so the benches' python3 is the environment's.
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Every layout/NAME.py but the shared modules draws the leaf sasilo_NAME.
SHARED_LAYOUT := layout/devices.py layout/plot.py layout/estimates.py
DRAWN := $(patsubst layout/%.py,sasilo_%,$(filter-out $(SHARED_LAYOUT),$(wildcard layout/*.py)))

.PHONY: all deps tables layout extract model layout-plot main test pytest signoff readme clean
.SECONDARY:

all: deps tables layout extract model

# PYTHON PACKAGES
deps: build/deps.stamp

# The environment's python is a link, whose time is its target's, so its pyvenv.cfg stands for it.
$(VENV)/pyvenv.cfg:
	mkdir -p build
	python3 -m venv $(VENV)

build/deps.stamp: requirements.txt $(VENV)/pyvenv.cfg
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# GM/ID TABLES
tables: build/gmid/nfet_01v8_tt_l0.15.csv

build/gmid/nfet_01v8_tt_l0.15.csv: python/sasilo/gmid.py
	$(PYTHON) -m sasilo.gmid --out build/gmid --jobs 4

# LAYOUT OF THE DRAWN LEAVES
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/sasilo_%.gds: layout/%.py layout/devices.py cells/sasilo_%.spice build/deps.stamp
	$(PYTHON) $< --netlist cells/sasilo_$*.spice --out $@

# EXTRACTED LEAVES
# Magic writes one transistor a finger, which made each transient about 15 times slower, so the
# fingers of each device are merged back into one multi-finger transistor with every parasitic kept.
extract: $(DRAWN:%=build/extracted/%.merged.spice)

build/extracted/sasilo_%.spice: build/layout/sasilo_%.gds layout/extract.toml
	signoff extract layout/extract.toml sasilo_$*

build/extracted/%.merged.spice: build/extracted/%.spice python/sasilo/merge.py build/deps.stamp
	$(PYTHON) -m sasilo.merge $< $@

# ESTIMATES OF WHAT THE EXTRACTION CANNOT SEE
# Series resistance and well junctions, computed by the leaves' scripts and written into cells/sasilo.spice.
.PHONY: estimates
estimates: build/deps.stamp
	$(PYTHON) layout/estimates.py

layout-plot: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: layout/plot.py build/layout/%.gds
	$(PYTHON) layout/plot.py build/layout/$*.gds $@

# BEHAVIOURAL MODEL
model: build/model/sasilo.osdi

build/model/sasilo.osdi: model/sasilo.va
	mkdir -p build/model
	openvaf $< -o $@

# MODEL RECORDS FROM A SIGN-OFF RUN, NOT RUN IN CI
MODEL_RUN ?= build/signoff/sasilo
MODEL_RUN_NAME ?= signoff run signoff/sasilo.toml
.PHONY: model-records
model-records: model deps
	$(PYTHON) -m sasilo.records $(MODEL_RUN) --name "$(MODEL_RUN_NAME)" --jobs 2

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

# RUNS holds the sign-off runs' folders, one for each configuration, and README_RUN names them in the README.
# The row and corner tables read the run of signoff/sasilo.toml, RUN.
RUNS ?= build/signoff
README_RUN ?= make test in build/signoff
readme: deps
	$(PYTHON) -m sasilo.results $(RUN)/spec/values.csv README.md \
		--cpu $(addprefix $(RUNS)/,$(notdir $(basename $(CONFIGS)))) --corners $(RUN) --run "$(README_RUN)"

clean:
	rm -rf build spec

# CORNER CROSSINGS, NOT RUN IN CI
.PHONY: crossings
crossings: all
	$(PYTHON) -m sasilo.crossings crossings/sasilo.toml --jobs 3

# SIGN-OFF BENCHES AT THE SIGN-OFF CORNERS WITH A FLAT Q, NOT RUN IN CI
# Every bench of signoff/sasilo.toml at four corners that set inductor_tc1 = 0, an estimated 64 CPU-minutes
# from the bench times of the CI run of 2bc0da6 (README).
FLAT_Q_JOBS ?= 2
.PHONY: flat-q
flat-q: all
	$(PYTHON) -m sasilo.crossings crossings/flat_q.toml --jobs $(FLAT_Q_JOBS)

# DATASHEET TABLES AND CURVES
# RUN is the sign-off run's folder and SWING the swing sweep's; RUN_NAME and SWING_NAME name them in the datasheet.
# SWING_KEPT, where set, names the swing curve that stands, which is kept, and no swing sweep is read.
.PHONY: plots swing-sweep
RUN ?= build/signoff/sasilo
RUN_NAME ?= signoff run signoff/sasilo.toml in $(RUN)
SWING ?= build/signoff/swing
SWING_NAME ?= make swing-sweep in $(SWING)
SWING_KEPT ?=
SWING_CORNERS := tt ss_cold ss_hot ff_hot

plots: deps layout-plot
	$(PYTHON) -m sasilo.datasheet $(RUN) --run "$(RUN_NAME)" \
		$(if $(SWING_KEPT),--swing-kept "$(SWING_KEPT)",--swing $(SWING) --swing-corners $(SWING_CORNERS) --swing-run "$(SWING_NAME)")

# OUTPUT SWING ACROSS THE BAND, NOT RUN IN CI
# About 6 minutes a corner on one thread, two corners at a time.
swing-sweep: all
	printf '%s\n' $(SWING_CORNERS) | xargs -P 2 -I CORNER \
		signoff sim sweeps/swing.toml swing --corner CORNER --samples 0 -j 1 --out $(SWING)/CORNER

# PI NETWORK AND PHASE-NOISE ESTIMATE, NOT RUN IN CI
# Each runs one bench of sweeps/tank.toml at tt and writes its figures into its datasheet section.
TANK_SIM = signoff sim sweeps/tank.toml $(1) --corner tt --samples 0 -j 1 --out build/signoff/tank/$(1)
TANK_RUN = build/signoff/tank/$(1)/spec/$(1)/tt

.PHONY: pi-network phase-noise
pi-network: all
	$(call TANK_SIM,pi_network)
	$(PYTHON) -m sasilo.pinet report $(call TANK_RUN,pi_network) doc/plots/pi_network.png doc/datasheet/tank.rst \
		--command "$(call TANK_SIM,pi_network)"

phase-noise: all
	$(call TANK_SIM,phase_noise)
	$(PYTHON) -m sasilo.noise report $(call TANK_RUN,phase_noise) doc/datasheet/noise.rst \
		--command "$(call TANK_SIM,phase_noise)"

# LOCKING RANGE AGAINST DRIVE AT THE SIGN-OFF CORNERS, NOT RUN IN CI
# Each corner's loaded Q comes from its own pi_network run of sweeps/tank.toml, made by the sweep.
.PHONY: drive-sweep
drive-sweep: all
	$(PYTHON) -m sasilo.drivesweep --jobs 3

# WHAT ENDS EACH LOCK EDGE, NOT RUN IN CI
# One run a search step beyond each edge that the lock bench of EDGES_RUN found, two runs at a time.
# EDGES_RUN may list several run folders, as long as exactly one holds each corner's lock bench.
.PHONY: edges
EDGES_RUN ?= build/signoff/sasilo
EDGES_RUN_NAME ?= signoff run signoff/sasilo.toml in $(EDGES_RUN)
EDGES_CORNERS ?= tt ss_cold ss_hot ff_hot
edges: all
	$(PYTHON) -m sasilo.edges sweep $(EDGES_RUN) --run "$(EDGES_RUN_NAME)" --corners $(EDGES_CORNERS) --jobs 2

# ENVELOPE MODE OF M1'S SOURCE NODE, NOT RUN IN CI
# A 50 uA step out of s1 in a free run of every code at the four corners, two codes at a time.
.PHONY: envelope
envelope: all
	printf '%s\n' 0 1 2 3 | xargs -P 2 -I CODE \
		signoff sim sweeps/envelope.toml step -D code=CODE --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 1 \
		--out build/signoff/envelope/code_CODE
	grep -H -E "^(ring_mhz|damping) = " build/signoff/envelope/code_*/spec/step/*/command.log
