# Deskew DLL, SKY130. `make loop-tt` runs the main job (the closed loop in its two runs at
# typical); `make test` runs the tests; `make signoff` runs the project's sign-off.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/deskew.toml
export TMPDIR ?= /tmp

.PHONY: netlists all deps test test-py test-rtl loop-tt line-tt model-tt logic logic-power signoff sizing \
	plots clean settle-tt settle-check-tt settle-timing fine-sizing cellbench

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

# The loop's settling run (behavioural line and divider) from the typical corner's table in
# tests/cases, and its behavioural line against fixed delays: ngspice, minutes each, never in
# `make test`. benches/settle.py writes the configuration (the sign-off's and these benches).
SETTLE_CONFIG := build/settle.toml
$(SETTLE_CONFIG): benches/settle.py
	mkdir -p build
	$(PYTHON) benches/settle.py config > $@

settle-tt: deps $(SETTLE_CONFIG)
	$(SIGNOFF) sim $(SETTLE_CONFIG) settle --corner tt

settle-check-tt: deps $(SETTLE_CONFIG)
	$(SIGNOFF) sim $(SETTLE_CONFIG) settle_check --corner tt

# code_reg's update timing, the fine line's edge and the divider on the whole core, each corner
# (about 10 CPU-minutes each): the figures that benches/settle.py keeps in CODE_REG
settle-timing: deps $(SETTLE_CONFIG)
	for c in tt ss ff; do $(SIGNOFF) sim $(SETTLE_CONFIG) settle_timing --corner $$c || exit 1; done

# code_reg's cell bench (benches/cellbench.py): the whole core with bench sources on code_reg's
# inputs, sixteen updates at four phases each, every corner (about 25 CPU-minutes each): the
# figures in code_reg's header
CELL_CONFIG := build/cellbench.toml
$(CELL_CONFIG): benches/cellbench.py
	mkdir -p build
	$(PYTHON) benches/cellbench.py config > $@

cellbench: deps $(CELL_CONFIG)
	$(SIGNOFF) sim $(CELL_CONFIG) cell --corner tt,ss,ff -j 3

# The fine line's sizing deck (benches/fine_sizing.py: the fine line in dll_path at tap 0, one
# period a code at 800 MHz, the figures of its sizes), each corner (about 4 CPU-minutes each)
FINE_SIZING_CONFIG := build/fine_sizing.toml
$(FINE_SIZING_CONFIG): benches/fine_sizing.py
	mkdir -p build
	$(PYTHON) benches/fine_sizing.py config > $@

fine-sizing: deps $(FINE_SIZING_CONFIG)
	for c in tt ss ff; do $(SIGNOFF) sim $(FINE_SIZING_CONFIG) fine_sizing --corner $$c || exit 1; done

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
