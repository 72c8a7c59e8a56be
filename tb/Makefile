ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD  := $(ROOT)/build/tb
PYTHON ?= python3
MODEL  := $(ROOT)/model/rn_pkg.sv $(sort $(wildcard $(ROOT)/model/*_rn.sv))
RTL    := $(sort $(wildcard $(ROOT)/rtl/*.sv))
# the integral bench runs at the design's fraction width
F_BITS := $(shell sed -n 's/^ *localparam int F = \([0-9]*\);.*/\1/p' $(ROOT)/rtl/korclk_logic.sv)

.PHONY: integral reset logic cosim-demo

# the integral path's own bench
integral:
	@test -n "$(F_BITS)" || { echo "error: no 'localparam int F = N;' in rtl/korclk_logic.sv" >&2; exit 1; }
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Pintegral_tb.F=$(F_BITS) -o $(BUILD)/integral_tb.vvp $(ROOT)/rtl/integral.sv $(ROOT)/tb/integral_tb.sv
	vvp -n $(BUILD)/integral_tb.vvp | tee $(BUILD)/integral_tb.log
	@grep -q '^failures = 0$$' $(BUILD)/integral_tb.log

# every output known after reset, around the real-number model
reset:
	@mkdir -p $(BUILD)
	iverilog -g2012 -s reset_tb -o $(BUILD)/reset_tb.vvp $(MODEL) $(RTL) $(ROOT)/tb/reset_tb.sv
	cd $(BUILD) && vvp -n reset_tb.vvp +params=$(ROOT)/model/nominal_params.txt | tee reset_tb.log
	@grep -q '^failures = 0$$' $(BUILD)/reset_tb.log

# the whole logic bench as signoff runs it, about 30 s
logic:
	@mkdir -p $(BUILD)/logic
	SIGNOFF_DIR=$(BUILD)/logic $(PYTHON) $(ROOT)/tb/logic_bench.py

# the integral path inside ngspice through d_cosim, about 2 min
cosim-demo:
	cd $(ROOT) && $(PYTHON) model/cosim.py build/cosim_demo --preset 100.25 --ki 2 --gear 1 --f-bits 10
	cd $(ROOT) && ngspice -b tb/cosim_demo.sp > build/cosim_demo/cosim_demo.log 2>&1; rc=$$?; \
	  grep -E '^[a-z_0-9]+ = |^cosim_demo: ' build/cosim_demo/cosim_demo.log; \
	  test $$rc -eq 0 || { echo "error: ngspice failed (exit $$rc), log build/cosim_demo/cosim_demo.log" >&2; exit 1; }
	cd $(ROOT) && $(PYTHON) model/cosim.py build/cosim_demo --f-bits 10 --trace
