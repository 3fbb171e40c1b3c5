CONFIG   := signoff/autia.toml
BENCHES  := link offset model startup thd ac loop zin noise
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the benches' data: the link's and each mode bench's own
MODE_DATA := $(patsubst %,benches/prbs7_%.inc,wakeup wakeup_adaptive adaptive_small adaptive_large light_back swing)
INCLUDES := benches/prbs7.inc $(MODE_DATA)

# PYTHON ENVIRONMENT
# Every Python step, the sign-off's post scripts and command benches included, runs in this
# environment, so a package missing from requirements.txt fails on any machine.
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps tt check test signoff clean model

all: tt

# SET-UP
deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# TYPICAL CORNER TABLE
# The benches run side by side, two cores each so that a bench's variants and samples share
# them; the longest benches are listed first so that they start first.
CORES    ?= $(shell nproc)
TT_SLOTS := $(shell n=$$(( $(CORES) / 2 )); echo $$(( n > 0 ? n : 1 )))

tt: deps $(INCLUDES) layout model
	rm -rf build/tt
	$(MAKE) --no-print-directory -j$(TT_SLOTS) $(BENCHES:%=build/tt/%.log)
	$(PYTHON) -m autia.table build/tt doc/results.md

# each bench writes its own run folder, so that none empties another's
build/tt/%.log: FORCE
	@mkdir -p build/tt
	@start=$$(date +%s); \
	signoff sim $(CONFIG) $* --corner tt -j 2 --out build/tt/$* > $@.part 2>&1 \
	  || { cat $@.part; echo "tt: $* failed"; exit 1; }; \
	mv $@.part $@; \
	{ cat $@; echo "tt: $* finished in $$(( $$(date +%s) - start )) s"; }

benches/prbs7.inc: autia/prbs.py autia/design.py | deps
	$(PYTHON) -m autia.prbs > $@

benches/prbs7_%.inc: autia/prbs.py autia/design.py | deps
	$(PYTHON) -m autia.prbs $* > $@

# VERILOG-A MODEL
MODEL := build/model/autia.osdi

model: $(MODEL)

$(MODEL): model/autia.va
	mkdir -p build/model
	openvaf $< -o $@

# TESTS AND SIGN-OFF
check: test signoff

# Each step prints its wall time, so that the CI log shows where the time goes.
test: deps $(MODEL)
	start=$$(date +%s); status=0; $(PYTHON) -m pytest -q tests || status=$$?; \
	echo "pytest: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: deps $(INCLUDES) layout model
	set -e; for c in $(CONFIGS); do \
	  start=$$(date +%s); status=0; signoff run $$c || status=$$?; \
	  echo "signoff run $$c: $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

clean:
	rm -rf build

# LAYOUT
# Every block's GDS is rebuilt on every call: each takes seconds and follows its script exactly.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS  := autia_core autia_bias autia_post autia_sf autia_ctrl autia_dl
DRAWN   := $(foreach b,$(BLOCKS),$(if $(wildcard layout/$(b).tcl),$(b)))

.PHONY: layout layout-png

layout: $(DRAWN:%=build/layout/%.gds) build/layout/autia_rx.gds build/layout/autia_rx.sp

# the macro places the blocks' GDS and writes its LEF abstract beside its own
build/layout/autia_rx.gds: $(DRAWN:%=build/layout/%.gds)

# the macro's schematic for its LVS: the top with every block it instantiates
build/layout/autia_rx.sp: cells/autia_rx.sp $(BLOCKS:%=cells/%.sp)
	mkdir -p build/layout
	cat $(BLOCKS:%=cells/%.sp) cells/autia_rx.sp > $@

build/layout/%.gds: FORCE
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@
	$(PYTHON_EXE) layout/extblock.py $@ >> build/layout/$*.log

# KLayout's Python (PYTHON_EXE) draws the pictures with the kit's layer colours
layout-png: layout
	set -e; for cell in autia_core autia_rx; do \
	  $${PYTHON_EXE:-python3} layout/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png; \
	done

# RECORDS OUTSIDE CI
# Both write their figures into doc/, failures too, with one sign-off run a corner so that each
# corner's result is the sign-off's own. `make -j2 crossings JOBS=4` runs two corners at a time.
JOBS ?= 2
CROSSINGS := crossings/autia_crossings.toml
CROSSING_CORNERS := ss_cold_high ss_hot_high ff_cold_low ss_bcs_cold_low ss_bcs_hot_low ss_bcs_hot_high \
  ff_wcs_cold_low ff_wcs_cold_high ff_wcs_hot_low ff_wcs_hot_high sf_cold_low sf_hot_high fs_cold_low fs_hot_high
OFFSET_CROSSINGS := ss_hot_high ss_bcs_hot_high ff_wcs_hot_high ss_cold_high
CROSSING_RUN = signoff sim $(CROSSINGS) BENCHES --corner CORNER -j $(JOBS) --out build/crossings/CORNER
POPULATION := crossings/autia_population.toml
POPULATION_CORNERS := ss_hot ff_hot_high
POPULATION_RUN = signoff sim $(POPULATION) offset --seed 1000 --corner CORNER -j $(JOBS) --out build/population/CORNER

.PHONY: crossings offset-population FORCE

crossings: deps $(INCLUDES) layout
	rm -rf build/crossings
	$(MAKE) $(CROSSING_CORNERS:%=build/crossings/%.log)
	$(PYTHON) -m autia.crossings $(CROSSINGS) build/crossings doc/crossings.md "$(CROSSING_RUN)"

# a corner that misses a row still writes its table; the report reads every result
build/crossings/%.log: FORCE
	mkdir -p build/crossings
	-$(subst BENCHES,startup zin loop ac $(if $(filter $*,$(OFFSET_CROSSINGS)),offset),$(subst CORNER,$*,$(CROSSING_RUN))) > $@ 2>&1

offset-population: deps layout
	rm -rf build/population
	$(MAKE) $(POPULATION_CORNERS:%=build/population/%.log)
	$(PYTHON) -m autia.population $(POPULATION) build/population doc/offset_population.md "$(POPULATION_RUN)"

build/population/%.log: FORCE
	mkdir -p build/population
	-$(subst CORNER,$*,$(POPULATION_RUN)) > $@ 2>&1

# ADAPTIVE SWING SWEEP
# PRBS7 in adaptive mode at every swing of crossings/autia_swing.toml, at tt and ff_cold, one
# sign-off run a corner; doc/adaptive_swing.md records every swing's figures, failures too.
SWING := crossings/autia_swing.toml
SWING_CORNERS := tt ff_cold
SWING_RUN = signoff sim $(SWING) swing --corner CORNER -j $(JOBS) --out build/swing/CORNER

.PHONY: adaptive-swing

adaptive-swing: deps $(INCLUDES) layout
	rm -rf build/swing
	$(MAKE) $(SWING_CORNERS:%=build/swing/%.log)
	$(PYTHON) -m autia.swing $(SWING) build/swing doc/adaptive_swing.md "$(SWING_RUN)"

build/swing/%.log: FORCE
	mkdir -p build/swing
	-$(subst CORNER,$*,$(SWING_RUN)) > $@ 2>&1

# MODEL RECORDS
# The model bench fits the model at each corner on the transistors; the records then run the
# fitted model alone: long PRBS eyes with its input noise, and THD against amplitude.
RECORD_CORNERS := tt ff_cold
RECORD_RUN = signoff sim $(CONFIG) model --corner CORNER -j 1 --out build/records/CORNER

.PHONY: model-records datasheet

model-records: deps $(INCLUDES) layout $(MODEL)
	rm -rf build/records
	$(MAKE) -j$(JOBS) $(RECORD_CORNERS:%=build/records/%.log)
	$(PYTHON) -m autia.records build/records doc "$(RECORD_RUN)" $(RECORD_CORNERS)

# a corner whose model bench fails is still reported: the records write its failure down
build/records/%.log: FORCE
	mkdir -p build/records
	-$(subst CORNER,$*,$(RECORD_RUN)) > $@ 2>&1

# DATASHEET
# From the last `make signoff` (build/signoff/autia) and the model records in doc/; it fails on
# any missing or unread input rather than leave a figure out.
datasheet: deps layout-png
	$(PYTHON) -m autia.datasheet build/signoff/autia doc $(CONFIG)
