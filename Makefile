# Deskew DLL, SKY130. `make loop-tt` runs the main job (the closed loop on transistors at
# typical); `make test` runs the tests; `make signoff` runs the project's sign-off.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/deskew.toml
export TMPDIR ?= /tmp

.PHONY: netlists all test test-py test-rtl test-blocks loop-tt line-tt signoff sizing plots clean

all: test

test: test-py test-rtl

test-py:
	$(PYTHON) -m pytest -q tests

test-rtl:
	$(MAKE) -C tb test

loop-tt:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

line-tt:
	$(SIGNOFF) sim $(CONFIG) line --corner tt

signoff:
	$(SIGNOFF) run $(CONFIG)

sizing:
	$(PYTHON) sizing/sizing.py

plots:
	$(PYTHON) doc/plots/plots.py

clean:
	rm -rf build

netlists:
	$(PYTHON) spice/gen/code_reg.py
