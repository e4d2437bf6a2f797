# EUCOS: every flow runs from here.

PYTHON ?= python3
CONFIG := signoff/eucos.toml
BENCHES := recovery offset conversion passband stability function noise

.PHONY: all setup typical test measure-test plots sizing sizing-test signoff headroom crossings clean

all: typical

setup:
	@tools/setup.sh

# whole circuit at the typical corner, every bench, then signoff's row lines as the table
typical: setup $(addprefix build/typical/,$(addsuffix .log,$(BENCHES)))
	@grep -h "^row " $(filter %.log,$^)

build/typical/%.log: cells/*.sp benches/%.sp
	@mkdir -p $(@D)
	signoff sim $(CONFIG) $* --corner tt > $@ 2>&1 || (cat $@; exit 1)

measure-test: setup
	$(PYTHON) -m pytest -q tests

# main curves at typical into doc/plots/
plots: setup
	signoff sim $(CONFIG) passband --corner tt
	signoff sim $(CONFIG) recovery --corner tt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plots.py

# recorded runs at the corners and crossings, written to doc/
headroom: setup
	$(PYTHON) tools/records.py headroom

crossings: setup
	$(PYTHON) tools/records.py crossings

sizing:
	$(PYTHON) sizing/size.py

sizing-test:
	$(PYTHON) -m pytest -q tests/test_sizing.py

# every configuration in signoff/, whole and side by side, each with its time; the open items are printed either way
signoff: setup
	@tools/signoff_all.sh

test: measure-test signoff

clean:
	rm -rf build
