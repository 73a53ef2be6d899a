# Noalay flow. `make` installs, builds every cell and prints one line per cell; `make test` checks.
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1

.PHONY: all install build lock primitives geometry context hand fdccii nodesets views test signoff datasheet random-sizes clean

all: install build

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

install: $(VENV)/.installed

build primitives: install
	$(PY) -m noalay.build --out build

# Centroids and dummy counts of every matched cell, closure of every guard ring, read from GDS and SPICE
geometry: build
	matched=$$($(PY) -m noalay.build --list mirror ccpair quad array) || exit 1; \
	rings=$$($(PY) -m noalay.build --list ring) || exit 1; \
	$(PY) -m noalay.checks.geometry --gds build/gds --spice build/spice $$matched --ring $$rings

# Shift of each matched cell's figure from its drawn diffusion ends (sa, sb) at every corner; writes doc/context.md
context: build
	matched=$$($(PY) -m noalay.build --list mirror ccpair quad array) || exit 1; \
	$(PY) -m noalay.context --gds build/gds --spice build/spice --doc doc/context.md $$matched

# Hand analysis of the transconductor at the specification's 27 points, checked against simulation; writes doc/hand_analysis.md
hand: install
	$(PY) -m noalay.fdccii.hand --beta --composite --jobs 3 --work build/hand --doc doc/hand_analysis.md

# The specification's locked tables, copied unchanged; CI never runs this (signoff compares the lock).
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# pytest, the geometry checks, then every sign-off configuration, then the open items; fails when any fails.
test: build fdccii nodesets
	$(PY) -m pytest -q
	$(MAKE) --no-print-directory geometry
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

signoff:
	@status=0; signoff run signoff/primitives.toml || status=$$?; \
	signoff run signoff/fdccii.toml || status=$$?; exit $$status

# Random sizes through drc and lvs, a score for review: make random-sizes SEED=N [GENERATORS="mos quad array ring"]
GENERATORS ?= mos
random-sizes: install
	@test -n "$(SEED)" || { echo "make random-sizes: give SEED=N" >&2; exit 2; }
	$(PY) -m noalay.random_cells --seed $(SEED) --generators $(GENERATORS) --out build
	signoff run build/random_$(SEED).toml --only drc,lvs

# The conveyor's schematic netlist: the transconductor, the reference and the top cell
fdccii: install
	$(PY) -m noalay.fdccii.netlist --out build/spice/fdccii.spice

# Starting values for calibrate's ops: every node of benches/trim.sp at tt 1.5 V 27 C that does not follow the code,
# and at each of calibrate's cold points the nominal part's state after its power-up there
nodesets: fdccii
	$(PY) -m noalay.fdccii.calibrate --nodesets benches/trim_nodeset.spice --cold-nodesets

views datasheet:
	@echo "make $@: not built yet (release 0.2; see signoff/pending)" >&2; exit 1

clean:
	rm -rf build
