# EUCOS: every flow runs from here.

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIG := signoff/eucos.toml
BENCHES := recovery offset conversion passband stability function noise

.PHONY: all setup typical test measure-test plots sizing sizing-test signoff layout model headroom crossings recovery-mismatch noise-estimate datasheet-plots model-steps model-two-tone model-held clean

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
plots: setup layout
	signoff sim $(CONFIG) passband --corner tt
	signoff sim $(CONFIG) recovery --corner tt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plots.py
	$(KLAYOUT) -rd gds=build/gds/eucos_core.gds -rd png=doc/plots/layout_core.png -r layout/png.py

# recorded runs at the corners and crossings, written to doc/
headroom: setup
	$(PYTHON) tools/records.py headroom

crossings: setup
	$(PYTHON) tools/records.py crossings

# drawn core from the script (given output=.../gilbert.gds, the script draws the Gilbert half alone)
layout:
	@mkdir -p build/gds
	$(KLAYOUT) -rd output=build/gds/eucos_core.gds -r layout/core.py

# behavioural model; the model bench compiles its own copy in its run folder
model: build/model/eucos.osdi

build/model/eucos.osdi: model/eucos.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# recovery over 30 mismatch samples at one corner, with a 15 us tail for each sample's settled output
CORNER ?= tt
recovery-mismatch: setup
	signoff sim $(CONFIG) recovery --corner $(CORNER) --samples 30 --at tail=15u --out build/recovery-mismatch/$(CORNER)
	$(PYTHON) -m eucos_meas.mismatch build/recovery-mismatch/$(CORNER)/spec/recovery

# baseband output noise referred to the input by the conversion gain, written to doc/noise.md
noise-estimate: setup layout
	$(PYTHON) tools/noise_estimate.py

# transistor-level curves of the datasheet into doc/plots/, with their runs in doc/datasheet-curves.md
datasheet-plots: setup layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/datasheet_plots.py

# records on the model fitted at each corner; a corner with no card in build/model-runs gets the model bench first
model-steps model-two-tone model-held: setup layout model
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m eucos_model.records $(@:model-%=%)

sizing:
	$(PYTHON) sizing/size.py

sizing-test:
	$(PYTHON) -m pytest -q tests/test_sizing.py

# every configuration in signoff/, whole and side by side, each with its time; the open items are printed either way
signoff: setup layout model
	@tools/signoff_all.sh

test: measure-test signoff

clean:
	rm -rf build
