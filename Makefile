CONFIG   := signoff/autia.toml
BENCHES  := ac zin loop noise link thd offset startup
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# PYTHON ENVIRONMENT
# Every Python step, the sign-off's post scripts and command benches included, runs in this
# environment, so a package missing from requirements.txt fails on any machine.
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps tt check test signoff clean

all: tt

# SET-UP
deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# TYPICAL CORNER TABLE
tt: deps benches/prbs7.inc
	mkdir -p build/tt
	set -e; for b in $(BENCHES); do \
	  signoff sim $(CONFIG) $$b --corner tt > build/tt/$$b.log 2>&1 || { cat build/tt/$$b.log; exit 1; }; \
	  cat build/tt/$$b.log; \
	done
	$(PYTHON) -m autia.table build/tt doc/results.md

benches/prbs7.inc: autia/prbs.py autia/design.py | deps
	$(PYTHON) -m autia.prbs > $@

# TESTS AND SIGN-OFF
check: test signoff

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps benches/prbs7.inc
	set -e; for c in $(CONFIGS); do signoff run $$c; done

clean:
	rm -rf build
