# bablna

PYTHON ?= python3
CONFIG := signoff/bablna.toml
CORNER ?= tt
BENCH ?= sparams
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: setup sizing test sim signoff plots crossings layout layout-picture clean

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

layout:
	$(KLAYOUT) -r layout/lna_core.py

layout-picture: layout
	$(KLAYOUT) -r layout/picture.py

clean:
	rm -rf build .pytest_cache
