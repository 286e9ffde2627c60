# dll_ctrl: OpenROAD flow (ORFS) design configuration of the deskew DLL's logic, sky130hd.
# Run by benches/flow.py, which sets WORK_HOME to its run folder and passes
# VERILOG_FILES and NUM_CORES; by hand, from the project's root:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/dev/flow/hand
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = dll_ctrl
export PLATFORM    = sky130hd

# ---- RTL: rtl/*.sv but the simulation-only checker (dll_kind_chk.sv; dll_ctrl instantiates it
# only outside SYNTHESIS), read by the slang frontend (SystemVerilog, -D SYNTHESIS).
export VERILOG_FILES ?= $(filter-out %/dll_kind_chk.sv,$(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
# Mapping, chosen on the synthesised netlist (development runs of this flow's synthesis on the
# tree of commit aed42b9; OpenSTA at ss_100C_1v60 with flow/dll_ctrl.sdc, ideal clock, no wires,
# unsized): the latest arrival at a flop's D of clk_log, 15.11 ns with the kit's half- and
# full-adder cells (dll_lock's chains of sums through ha cells; the whole flow with them ended
# at -2.99 ns of setup slack at slow), 11.62 ns without them but with Yosys's generic abc pass,
# 9.92 ns without both, 7.39 ns with ABC's area script on top (the speed script reads the SDC's
# 10 ns as a 10 ps delay target).
export SYNTH_ARGS = -noabc
export ADDER_MAP_FILE :=
export ABC_AREA = 1

# ---- constraints: clk_log 10 ns and the ports (flow/dll_ctrl.sdc, with the 5 % timing derate,
# early and late, on cells and nets). DLL_CTRL_SDC is the same file under a name that the flow
# does not erase: post_cts.tcl reads it again once the clock tree is built.
export SDC_FILE     = $(FLOW_DIR)/dll_ctrl.sdc
export DLL_CTRL_SDC = $(FLOW_DIR)/dll_ctrl.sdc

# ---- corners: repair at both ends of the sign-off's range (the Liberty files that
# benches/logic_timing.py takes for ss and ff). Synthesis maps at the platform's typical.
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- timing repair: the stock repair after the tree is skipped and done in post_cts.tcl, after
# the SDC is read again with the tree built; hold repaired 50 ps beyond zero at both corners.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100

# ---- floorplan and placement. Development runs of the whole flow (tree of commit aed42b9, two
# threads) all met timing with no routing violation: at 30 % core utilisation 1,100 CPU s and
# 58,136 um2 of core, at 40 % 1,166 CPU s and 43,457 um2, at 55 % 1,624 CPU s (the router's
# iterations) and 31,637 um2.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

# ---- clock tree: the kit's clkbuf_2 and clkbuf_4 only (row power). Left to choose, the tree
# builder took 42 clkbuf_16 for the 299 flops and 4 clock gates: 0.647 mW of the logic's
# 1.690 mW at the loop bench's activity at tt, the power row at 10.116 mW against 10; with
# clkbuf_2 to clkbuf_8, 0.470 of 1.511 mW (9.938 mW); with these two, 0.372 of 1.420 mW
# (9.847 mW), setup still 0.290 ns at slow (development runs: failure note power-routed-logic).
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# ---- routing: fixed seed for the detailed router
export OR_SEED = 7

# ---- threads: from the caller (benches/flow.py takes FLOW_CORES, default 2)
export NUM_CORES ?= 2
