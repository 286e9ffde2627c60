# Deskew DLL, SKY130. `make loop-tt` runs the main job (the closed loop in its two runs at
# typical); `make test` runs the tests; `make signoff` runs the project's sign-off.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/deskew.toml
export TMPDIR ?= /tmp

.PHONY: layout layout-png fine-tt netlists all deps test test-py test-rtl loop-tt line-tt model-tt logic logic-power logic-timing signoff sizing \
	plots clean flow settle-tt settle-check-tt settle-timing fine-sizing cellbench carry-check trun-check carry-sweep loop-long-ss loop-band retimer-timing ripple-tt noise-tt noise-png

all: test

# Python packages the benches and tests import (from PyPI).
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps test-py test-rtl

test-py:
	$(PYTHON) -m pytest -q tests

test-rtl:
	$(MAKE) -C tb test

loop-tt: deps layout
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

line-tt: deps layout
	$(SIGNOFF) sim $(CONFIG) line --corner tt

model-tt: deps layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# Deterministic jitter under 20 MHz supply ripple at the lock codes of benches/ripple_lock.txt
# (bench ripple; its rows stand at tt and, a stretch row, at ss).
ripple-tt: deps layout
	$(SIGNOFF) sim $(CONFIG) ripple --corner tt

# Random jitter at the far leaf, an estimate (bench noise, stretch row random_jitter), at tt; its
# plot of the jitter by source copied to doc/ (noise-png, after noise-tt).
noise-tt: deps layout
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --out build/noise_tt

noise-png:
	cp build/noise_tt/spec/noise/tt/noise_by_source.png doc/noise_by_source.png

# The fine line alone, drawn and extracted (bench fine, signoff/fine_line.toml) at typical.
fine-tt: deps layout
	$(SIGNOFF) sim signoff/fine_line.toml fine --corner tt

logic: deps
	$(SIGNOFF) sim $(CONFIG) logic

# The logic's power (Yosys, Icarus, OpenSTA) at the development activity, end to end.
logic-power:
	$(PYTHON) benches/logic_power.py --dev

# The logic's clock-to-output delays at tt, ss and ff (Yosys, OpenSTA; estimated clock tree and
# wires): the figures kept in benches/logic_timing.py's LOGIC_DELAY.
logic-timing:
	$(PYTHON) benches/logic_timing.py

# The loop's settling run (behavioural line and divider) from the typical corner's table in
# tests/cases, and its behavioural line against fixed delays: ngspice, minutes each, never in
# `make test`. benches/settle.py writes the configuration (the sign-off's and these benches).
SETTLE_CONFIG := build/settle.toml
$(SETTLE_CONFIG): benches/settle.py
	mkdir -p build
	$(PYTHON) benches/settle.py config > $@

settle-tt: deps layout $(SETTLE_CONFIG)
	$(SIGNOFF) sim $(SETTLE_CONFIG) settle --corner tt

settle-check-tt: deps layout $(SETTLE_CONFIG)
	$(SIGNOFF) sim $(SETTLE_CONFIG) settle_check --corner tt

# code_reg's update timing, the fine line's edge and the divider on the whole core, each corner
# (about 10 CPU-minutes each): the figures that benches/settle.py keeps in CODE_REG
settle-timing: deps layout $(SETTLE_CONFIG)
	for c in tt ss ff; do $(SIGNOFF) sim $(SETTLE_CONFIG) settle_timing --corner $$c || exit 1; done

# code_reg's cell bench (benches/cellbench.py): the whole core with bench sources on code_reg's
# inputs, sixteen updates at four phases each, every corner (about 25 CPU-minutes each): the
# figures in the block history, code_reg
CELL_CONFIG := build/cellbench.toml
$(CELL_CONFIG): benches/cellbench.py
	mkdir -p build
	$(PYTHON) benches/cellbench.py config > $@

cellbench: deps layout $(CELL_CONFIG)
	$(SIGNOFF) sim $(CELL_CONFIG) cell --corner tt,ss,ff -j 3

# The fine line's sizing deck (benches/fine_sizing.py: the fine line in dll_path at tap 0, one
# period a code at 800 MHz, the figures of its sizes), each corner (about 4 CPU-minutes each)
FINE_SIZING_CONFIG := build/fine_sizing.toml
$(FINE_SIZING_CONFIG): benches/fine_sizing.py
	mkdir -p build
	$(PYTHON) benches/fine_sizing.py config > $@

fine-sizing: deps layout $(FINE_SIZING_CONFIG)
	for c in tt ss ff; do $(SIGNOFF) sim $(FINE_SIZING_CONFIG) fine_sizing --corner $$c || exit 1; done

# The fine line's layout (layout/fine_line.py, gdstk): build/gds/fine_line.gds, which both
# sign-off configurations read; its picture for the README and datasheet.
layout:
	$(PYTHON) layout/fine_line.py build/gds/fine_line.gds

layout-png:
	$(PYTHON) layout/fine_line.py build/gds/fine_line.gds --png doc/fine_line_layout.png

# The sign-off: the drawn fine line alone (kind analog), then the whole DLL (kind models).
signoff: layout
	$(SIGNOFF) run signoff/fine_line.toml
	$(SIGNOFF) run -j 6 $(CONFIG)

sizing:
	$(PYTHON) sizing/sizing.py

plots:
	$(PYTHON) doc/plots/plots.py build/signoff/deskew

clean:
	rm -rf build

netlists:
	$(PYTHON) spice/gen/code_reg.py

# The logic through the OpenROAD flow (benches/flow.py, bench flow; FLOW_CORES threads, default 2),
# its picture of the routed block written to doc/logic_layout.png.
flow: deps
	$(PYTHON) benches/flow.py --out build/dev/flow/run --png doc/logic_layout.png

# The carry bench's development runs (benches/carry.py): the checked case at tt (the CI bench's
# first ten landings on dll_core whole and with code_reg's idle part tied off, two processes, their
# far-leaf edges compared);
# and the sweep at sixteen phases (every fine bit boundary, the logic's own carry and borrow, an
# override walk: six groups, each a run of 1-2 CPU-hours at ss) at CARRY_CORNERS.
CARRY_CONFIG := build/carry.toml
CARRY_CORNERS ?= tt,ss,ff
$(CARRY_CONFIG): benches/carry.py
	mkdir -p build
	$(PYTHON) benches/carry.py config > $@

carry-check: deps layout $(CARRY_CONFIG)
	$(SIGNOFF) sim $(CARRY_CONFIG) carry_check carry_check_tied --corner tt -j 2 --out build/dev/carry_check_tt
	$(PYTHON) benches/carry.py compare build/dev/carry_check_tt/spec/carry_check/tt \
		build/dev/carry_check_tt/spec/carry_check_tied/tt 1.8

carry-sweep: deps layout $(CARRY_CONFIG)
	$(SIGNOFF) sim $(CARRY_CONFIG) carry_low carry_mid carry_high carry_carry carry_borrow carry_walk \
		--corner $(CARRY_CORNERS) -j 6

# The loop bench's transistor run checked (benches/tieoff.py): bench loop_tied (the core's idle
# part tied off) and bench loop (at tt: dll_core whole) at tt, side by side, their far-leaf skews
# compared edge for edge.
TRUN_CHECK_CONFIG := build/trun_check.toml
$(TRUN_CHECK_CONFIG): benches/loop.py
	mkdir -p build
	$(PYTHON) benches/loop.py check config > $@

trun-check: deps layout $(TRUN_CHECK_CONFIG)
	$(SIGNOFF) sim $(TRUN_CHECK_CONFIG) loop_tied loop --corner tt -j 2 --out build/dev/trun_check_tt
	$(PYTHON) benches/loop.py compare build/dev/trun_check_tt/spec/loop_tied/tt \
		build/dev/trun_check_tt/spec/loop/tt

# The whole closed loop on transistors at ss, from the preset through lock, K = 1 until the lock
# flag and K = 4 after it (bench loop_long, benches/longloop.py): its own table and delta, the
# settling run, the model on its table (the gear's settling and dither period), then the whole
# core with the RTL for a length set by count: the earliest flag and three of the model's dither
# periods at K = 4 past it (918 reference cycles at ss, about 3.5 to 6.5 CPU-hours estimated;
# 286 cycles and 76 CPU-minutes with K = 1 throughout). One ngspice process at a time, 3.4 GB;
# never in `make test` or CI.
LONGLOOP_CONFIG := build/longloop.toml
$(LONGLOOP_CONFIG): benches/loop.py benches/longloop.py
	mkdir -p build
	$(PYTHON) benches/loop.py long config > $@

loop-long-ss: deps layout $(LONGLOOP_CONFIG)
	$(SIGNOFF) sim $(LONGLOOP_CONFIG) loop_long --corner ss --out build/dev/longloop_ss

# The loop bench's two runs at 600 MHz, the band's other end (bench loop600: its own table and
# delta, the settling run, the transistor run, the model's agreement), at tt, ss and ff: L and the
# dither at 600 MHz (the model bench's LATENCY[600]). About 25 CPU-minutes a corner; never in
# `make test` or CI; its results are recorded, failures too.
BAND_CONFIG := build/band.toml
$(BAND_CONFIG): benches/loop.py
	mkdir -p build
	$(PYTHON) benches/loop.py band config > $@

loop-band: deps layout $(BAND_CONFIG)
	$(SIGNOFF) sim $(BAND_CONFIG) loop600 --corner tt,ss,ff -j 3 --out build/dev/band600

# The detector's output against the retimer's clocks, the feeder's delay and edge, the second
# flop's clock-to-Q and the feeders' power (benches/retimer_timing.py), tt, ss, ff at 800 and
# 600 MHz, schematic: the figures in spice/retimer.spice and doc/failures/retimer-setup.md
RETIMER_CONFIG := build/retimer.toml
$(RETIMER_CONFIG): benches/retimer_timing.py
	mkdir -p build
	$(PYTHON) benches/retimer_timing.py config > $@

retimer-timing: deps layout $(RETIMER_CONFIG)
	for f in 800 600; do $(SIGNOFF) sim $(RETIMER_CONFIG) retimer_timing --corner tt,ss,ff -j 3 \
		-D freq=$$f --out build/dev/retimer_$$f || exit 1; done
