CONFIG   := signoff/autia.toml
BENCHES  := ac zin loop noise link thd offset startup
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tt check test signoff clean

all: tt

# SET-UP
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# TYPICAL CORNER TABLE
tt: deps benches/prbs7.inc
	mkdir -p build/tt
	set -e; for b in $(BENCHES); do \
	  signoff sim $(CONFIG) $$b --corner tt > build/tt/$$b.log 2>&1 || { cat build/tt/$$b.log; exit 1; }; \
	  cat build/tt/$$b.log; \
	done
	$(PYTHON) -m autia.table build/tt docs/results.md

benches/prbs7.inc: autia/prbs.py autia/design.py
	$(PYTHON) -m autia.prbs > $@

# TESTS AND SIGN-OFF
check: test signoff

test: deps
	$(PYTHON) -m pytest -q tests

signoff: benches/prbs7.inc
	set -e; for c in $(CONFIGS); do signoff run $$c; done

clean:
	rm -rf build
