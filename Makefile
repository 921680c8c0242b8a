# bablna

PYTHON ?= python3
CONFIG := signoff/bablna.toml
CORNER ?= tt
BENCH ?= sparams

.PHONY: setup sizing test sim signoff plots crossings clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

sizing: setup
	$(PYTHON) -m bablna.sizing

test: setup
	$(PYTHON) -m pytest -v tests

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: setup
	signoff run $(CONFIG)

plots: setup
	$(PYTHON) -m bablna.plots

crossings: setup
	$(PYTHON) -m bablna.crossings $(if $(JOBS),--jobs $(JOBS))

clean:
	rm -rf build .pytest_cache
