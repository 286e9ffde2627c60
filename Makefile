# Deskew DLL, SKY130. `make loop-tt` runs the main job (the closed loop on transistors at
# typical); `make test` runs the tests; `make signoff` runs the project's sign-off.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/deskew.toml
export TMPDIR ?= /tmp

.PHONY: netlists all deps test test-py test-rtl loop-tt line-tt model-tt logic logic-power signoff sizing plots clean

all: test

# Python packages the benches and tests import (from PyPI).
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps test-py test-rtl

test-py:
	$(PYTHON) -m pytest -q tests

test-rtl:
	$(MAKE) -C tb test

loop-tt: deps
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

line-tt: deps
	$(SIGNOFF) sim $(CONFIG) line --corner tt

model-tt: deps
	$(SIGNOFF) sim $(CONFIG) model --corner tt

logic: deps
	$(SIGNOFF) sim $(CONFIG) logic

# The logic's power (Yosys, Icarus, OpenSTA) at the development activity, end to end.
logic-power:
	$(PYTHON) benches/logic_power.py --dev

signoff:
	$(SIGNOFF) run -j 6 $(CONFIG)

sizing:
	$(PYTHON) sizing/sizing.py

plots:
	$(PYTHON) doc/plots/plots.py build/signoff/deskew

clean:
	rm -rf build

netlists:
	$(PYTHON) spice/gen/code_reg.py
