# bablna

PYTHON ?= python3
CONFIG := signoff/bablna.toml
CORNER ?= tt
BENCH ?= sparams

.PHONY: setup sizing test sim signoff plots crossings clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

sizing:
	$(PYTHON) -m bablna.sizing

test:
	$(PYTHON) -m pytest -v tests

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) -m bablna.plots

clean:
	rm -rf build .pytest_cache
