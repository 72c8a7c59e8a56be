# tb: the integral path's benches. Run from anywhere; outputs go to build/ at the project root.
#   make -C tb               Icarus bench of rtl/integral.sv (self-checking, "N passed, N failed")
#   make -C tb cosim-demo    the RTL inside ngspice through d_cosim (tb/cosim_demo.sp), about 2 min
ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD  := $(ROOT)/build/tb
PYTHON ?= python3

.PHONY: integral cosim-demo

integral:
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $(BUILD)/integral_tb.vvp $(ROOT)/rtl/integral.sv $(ROOT)/tb/integral_tb.sv
	vvp -n $(BUILD)/integral_tb.vvp

cosim-demo:
	cd $(ROOT) && $(PYTHON) model/cosim.py build/cosim_demo --preset 100.25 --ki 2 --gear 1 --f-bits 10
	cd $(ROOT) && ngspice -b tb/cosim_demo.sp > build/cosim_demo/cosim_demo.log 2>&1; rc=$$?; \
	  grep -E '^[a-z_0-9]+ = |^cosim_demo: ' build/cosim_demo/cosim_demo.log; \
	  test $$rc -eq 0 || { echo "error: ngspice failed (exit $$rc), log build/cosim_demo/cosim_demo.log" >&2; exit 1; }
	cd $(ROOT) && $(PYTHON) model/cosim.py build/cosim_demo --f-bits 10 --trace
