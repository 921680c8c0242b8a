# bablna

PYTHON ?= python3
CONFIG := signoff/bablna.toml
CORE_CONFIG := signoff/lna_core.toml
CORNER ?= tt
BENCH ?= sparams
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

JOBS ?= 2
PASSIVES := crossings/passives.toml
CROSSING_DIR := build/crossings

# supply and temperature against the sign-off corners
crossing.slow_cold_high := $(CONFIG) --corner slow_cold --at temp=-40 --at vdd=1.5
crossing.slow_hot_high := $(CONFIG) --corner slow_hot --at temp=85 --at vdd=1.5
crossing.fast_cold_low := $(CONFIG) --corner fast_cold --at temp=-40 --at vdd=1.3
crossing.fast_hot_low := $(CONFIG) --corner fast_cold --at temp=85 --at vdd=1.3
crossing.fast_hot_high := $(CONFIG) --corner fast_cold --at temp=85 --at vdd=1.5

# passives against transistors, at both supplies
crossing.slow_devices_fast_passives_hot := $(PASSIVES) --corner slow_devices_fast_passives_hot
crossing.slow_devices_fast_passives_cold := $(PASSIVES) --corner slow_devices_fast_passives_cold
crossing.slow_devices_fast_passives_hot_high := $(PASSIVES) --corner slow_devices_fast_passives_hot --at vdd=1.5
crossing.slow_devices_fast_passives_cold_high := $(PASSIVES) --corner slow_devices_fast_passives_cold --at vdd=1.5
crossing.fast_devices_slow_passives_cold := $(PASSIVES) --corner fast_devices_slow_passives_cold
crossing.fast_devices_slow_passives_hot := $(PASSIVES) --corner fast_devices_slow_passives_hot
crossing.fast_devices_slow_passives_cold_low := $(PASSIVES) --corner fast_devices_slow_passives_cold --at vdd=1.3
crossing.fast_devices_slow_passives_hot_low := $(PASSIVES) --corner fast_devices_slow_passives_hot --at vdd=1.3

CROSSINGS := slow_cold_high slow_hot_high fast_cold_low fast_hot_low fast_hot_high \
	slow_devices_fast_passives_hot slow_devices_fast_passives_cold \
	slow_devices_fast_passives_hot_high slow_devices_fast_passives_cold_high \
	fast_devices_slow_passives_cold fast_devices_slow_passives_hot \
	fast_devices_slow_passives_cold_low fast_devices_slow_passives_hot_low
BENCHES ?= $(shell $(PYTHON) -m bablna.gather benches $(CONFIG))
CROSSING_RUNS = $(foreach crossing,$(CROSSINGS),$(foreach bench,$(BENCHES),$(CROSSING_DIR)/$(crossing)/$(bench)))

# ground inductance shared by the IP, the source and an off-chip load
GROUND_CONFIG := crossings/ground_return.toml
GROUND_DIR ?= build/ground_return
GROUND_CORNERS := tt slow_cold slow_hot fast_cold
GROUND_STEPS := 0 5p 10p 15p 20p 30p 50p 100p 200p
GROUND_RUNS = $(foreach corner,$(GROUND_CORNERS),$(foreach step,$(GROUND_STEPS),$(GROUND_DIR)/$(corner)_lgnd_$(step)/ground_return))

.PHONY: setup sizing test sim signoff results plots crossings crossing-runs ground-return ground-return-runs layout layout-picture model linearity twotone-transistors clean FORCE

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

sizing: setup
	$(PYTHON) -m bablna.sizing

test: setup
	$(PYTHON) -m pytest -v tests

sim: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: setup layout model
	signoff run $(CORE_CONFIG); core=$$?; signoff run $(CONFIG); amplifier=$$?; exit $$((core > amplifier ? core : amplifier))

# one line a row and corner, and one a printed figure and corner, from the last make signoff,
# and the datasheet's tables from them
RUN ?= signoff run of signoff/bablna.toml and signoff/lna_core.toml, extracted core
results: setup
	$(PYTHON) -m bablna.gather results doc/results.csv build/signoff/bablna --config $(CONFIG) --run "$(RUN)"
	$(PYTHON) -m bablna.gather results doc/results_core.csv build/signoff/lna_core --config $(CORE_CONFIG) --run "$(RUN)"
	$(PYTHON) -m bablna.gather figures doc/figures.csv build/signoff/bablna --config $(CONFIG) --run "$(RUN)"
	$(PYTHON) -m bablna.gather results-rst doc/results_table.rst doc/results.csv doc/results_core.csv --config $(CONFIG)
	$(PYTHON) -m bablna.gather figures-rst doc/figures_table.rst doc/figures.csv --config $(CONFIG)
	$(PYTHON) -m bablna.gather figures-rst doc/model_table.rst doc/figures.csv --config $(CONFIG) --selection model

plots: setup
	$(PYTHON) -m bablna.plots

crossings: setup layout model
	$(MAKE) --no-print-directory -j $(JOBS) -O crossing-runs RUNS="$(CROSSING_RUNS)"
	$(PYTHON) -m bablna.gather table doc/crossings.csv $(CROSSING_RUNS)

crossing-runs: $(addsuffix .log,$(RUNS))

# Exit 1 from signoff sim means a missed row or a failed run, which the table records,
# so only a sim that could not start stops the sweep.
$(CROSSING_DIR)/%.log: FORCE
	@rm -rf $(CROSSING_DIR)/$* && mkdir -p $(@D)
	@echo "== $(subst /, ,$*)"
	@signoff sim $(crossing.$(patsubst %/,%,$(dir $*))) $(notdir $*) --samples 0 -j 1 --out $(CROSSING_DIR)/$* >$@ 2>&1; \
	status=$$?; grep '^row ' $@ || tail -n 5 $@; [ $$status -le 1 ]

ground-return: setup layout
	$(MAKE) --no-print-directory -j $(JOBS) -O ground-return-runs RUNS="$(GROUND_RUNS)"
	$(PYTHON) -m bablna.gather sweep doc/ground_return.csv lgnd $(GROUND_RUNS) --generator "make ground-return"

ground-return-runs: $(addsuffix .log,$(RUNS))

# As for the crossings, exit 1 is a missed row that the table records
$(GROUND_DIR)/%/ground_return.log: FORCE
	@rm -rf $(@D)/ground_return && mkdir -p $(@D)
	@echo "== $(subst _lgnd_, lgnd=,$*)"
	@signoff sim $(GROUND_CONFIG) ground_return --corner $(firstword $(subst _lgnd_, ,$*)) \
	--at lgnd=$(lastword $(subst _lgnd_, ,$*)) --samples 0 -j 1 --out $(@D)/ground_return >$@ 2>&1; \
	status=$$?; grep '^row ' $@ || tail -n 5 $@; [ $$status -le 1 ]

layout:
	$(KLAYOUT) -r layout/lna_core.py

model: build/bablna.osdi

# the stamp lets the model testbench refuse a build of another source
build/bablna.osdi: model/bablna.va
	@mkdir -p build
	openvaf $< -o $@
	sha256sum $< > build/bablna.va.sha256

# Records too long for CI, each written to doc/ with its failures
linearity: setup layout model
	$(PYTHON) -m bablna.records linearity; status=$$?; $(PYTHON) -m bablna.records rst && exit $$status

twotone-transistors: setup layout model
	$(PYTHON) -m bablna.records twotone; status=$$?; $(PYTHON) -m bablna.records rst && exit $$status

layout-picture: setup layout
	$(KLAYOUT) -r layout/picture.py
	$(PYTHON) layout/picture_names.py

clean:
	rm -rf build .pytest_cache
