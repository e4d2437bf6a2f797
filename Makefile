# EUCOS: every flow runs from here.

PYTHON ?= python3
CONFIG := signoff/eucos.toml
BENCHES := recovery offset conversion passband stability function noise

.PHONY: all typical test measure-test sizing sizing-test signoff pending clean

all: typical

# whole circuit at the typical corner, every bench, then the table
typical: $(addprefix build/typical/,$(addsuffix .log,$(BENCHES)))
	@$(PYTHON) tools/typical_table.py $^

build/typical/%.log: cells/*.sp benches/%.sp
	@mkdir -p $(@D)
	signoff sim $(CONFIG) $* --corner tt > $@ 2>&1 || (cat $@; exit 1)

measure-test:
	$(PYTHON) -m pytest -q tests

sizing:
	$(PYTHON) sizing/size.py

sizing-test:
	$(PYTHON) -m pytest -q tests/test_sizing.py

# every configuration in signoff/, whole, with its time
signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: measure-test signoff pending

clean:
	rm -rf build
