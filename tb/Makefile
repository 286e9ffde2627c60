# Logic tests in Icarus. `make test` builds and runs the self-checking bench; the last line it
# prints is "N passed, N failed", and vvp -N makes a failure exit non-zero.
ROOT := ..
OUT  := $(ROOT)/build/tb
SRC  := test_dll_ctrl.sv dll_cosim.sv $(sort $(wildcard $(ROOT)/rtl/*.sv))

.PHONY: test
test: $(OUT)/test_dll_ctrl.vvp
	cd $(OUT) && vvp -N test_dll_ctrl.vvp

$(OUT)/test_dll_ctrl.vvp: $(SRC)
	mkdir -p $(OUT)
	iverilog -g2012 -Wall -o $@ $(SRC)
