# korclk: set-up and test targets. Every target checks PDK_ROOT and the tools it needs first.
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/korclk.toml
# the second, small configuration: the crossings with passives against the transistors (R-29)
CROSSINGS := signoff/crossings.toml
# the drawn prescaler and div2, with a configuration of their own
PRESCALER := signoff/prescaler.toml
LAYOUTS := prescaler23 div2

.PHONY: help check layout lock test flow rtl-test unit-test model-sweep pre-sweep bias-start block-power clean

help:
	@echo "make lock         the whole transistor loop at tt, divide by 32 (over an hour), writes doc/plots/lock_tt.png"
	@echo "make test         the layouts, unit tests, RTL benches, signoff run of every bench and corner, then"
	@echo "                  of the crossings and prescaler configurations, signoff/pending, then wall and"
	@echo "                  CPU time per bench"
	@echo "make layout       build/layout/prescaler23.gds and div2.gds from the Magic scripts in layout/"
	@echo "make flow         korclk_logic through OpenROAD-flow-scripts into build/flow (flow/run.sh)"
	@echo "make rtl-test     the integral path's bench and the reset test in Icarus"
	@echo "make unit-test    the Python tests of every measurement the project writes"
	@echo "make model-sweep  the model's VCO table shifted across two band steps in 1 MHz steps, both ratios"
	@echo "make pre-sweep    the pre bench at every corner with divide by 32 beside the row's divide by 33"
	@echo "make bias-start   the bias block's start-up from a supply ramp and from en, at the sign-off corners"
	@echo "                  and the eight crossings"
	@echo "make block-power  each analog block's supply current in lock at both ratios, CORNER=tt by default"

# check NAME...: fail with a clear message when PDK_ROOT or a tool is missing
define need
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT must point at a folder holding sky130A (now: '$$PDK_ROOT')" >&2; exit 2; }
	@for t in $(1); do command -v $$t >/dev/null 2>&1 || { echo "error: tool '$$t' is not on PATH" >&2; exit 2; }; done
endef

define need_flow
	@test -n "$$FLOW_HOME" -a -f "$$FLOW_HOME/Makefile" || { echo "error: FLOW_HOME must point at OpenROAD-flow-scripts' flow folder (now: '$$FLOW_HOME')" >&2; exit 2; }
endef

check:
	$(call need,signoff ngspice iverilog vvp $(PYTHON))
	@$(PYTHON) -c 'import numpy' || { echo "error: $(PYTHON) lacks numpy (pip install -r requirements.txt)" >&2; exit 2; }
	@echo "PDK_ROOT, signoff, ngspice, iverilog and $(PYTHON) with numpy are here"

layout:
	$(call need,magic)
	@mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile "$$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" layout/$$cell.tcl \
	    > build/layout/$$cell.log 2>&1 </dev/null; \
	  test -s build/layout/$$cell.gds || { echo "error: layout/$$cell.tcl wrote no build/layout/$$cell.gds (see build/layout/$$cell.log)" >&2; exit 1; }; \
	  echo "build/layout/$$cell.gds"; \
	done

flow:
	$(call need,make yosys openroad klayout)
	$(call need_flow)
	flow/run.sh

rtl-test:
	$(call need,iverilog vvp $(PYTHON))
	@$(MAKE) --no-print-directory -C tb integral
	@$(MAKE) --no-print-directory -C tb reset

unit-test:
	$(call need,iverilog vvp $(PYTHON))
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

model-sweep:
	$(call need,iverilog vvp $(PYTHON))
	$(PYTHON) model/rnm.py sweep --full --ndiv 32
	$(PYTHON) model/rnm.py sweep --full --ndiv 33

pre-sweep: layout
	$(call need,signoff ngspice $(PYTHON))
	KORCLK_PRE_RATIOS=33,32 signoff sim $(PRESCALER) pre

bias-start:
	$(call need,ngspice $(PYTHON))
	$(PYTHON) benches/bias_start.py

block-power: layout
	$(call need,ngspice magic $(PYTHON))
	$(PYTHON) benches/block_power.py $(or $(CORNER),tt)

lock: layout
	$(call need,signoff ngspice iverilog vvp $(PYTHON))
	@# signoff judges every row of the run; the plot is drawn whenever the loop locked by the strict
	@# test, and the target then ends with signoff's status
	@start=$$(date +%s); \
	KORCLK_FULL_LOOP=tt signoff sim signoff/lock.toml loop --corner tt --at ndiv=32; rc=$$?; \
	echo "make lock: $$(( ($$(date +%s) - start) / 60 )) minutes"; \
	dir=$$(ls -d build/signoff/korclk.sim.loop/spec/loop/tt_ndiv_32* 2>/dev/null | head -n 1); \
	if [ -n "$$dir" ] && grep -q '^locked = 1$$' "$$dir/command.log"; then \
	  echo "make lock: the transistor loop locked (folder $$dir)"; \
	  $(PYTHON) model/plot_lock.py "$$dir" doc/plots/lock_tt.png || exit 1; \
	else echo "make lock: the transistor loop did not lock; see $$dir/command.log" >&2; [ $$rc -ne 0 ] || rc=1; fi; \
	[ $$rc -eq 0 ] || echo "make lock: status $$rc (see the lines above)" >&2; \
	exit $$rc

test: layout
	$(call need,signoff ngspice iverilog vvp $(PYTHON) yosys openroad klayout)
	$(call need_flow)
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory unit-test; unit=$$?; \
	$(MAKE) --no-print-directory rtl-test; rtl=$$?; \
	signoff run $(CONFIG); rc=$$?; \
	echo "---- $(CROSSINGS): the crossings with passives against the transistors ----"; \
	signoff run $(CROSSINGS); rc2=$$?; [ $$rc -ne 0 ] || rc=$$rc2; \
	echo "---- $(PRESCALER): the drawn prescaler and div2 ----"; \
	signoff run $(PRESCALER); rc3=$$?; [ $$rc -ne 0 ] || rc=$$rc3; \
	echo "---- signoff/pending (what is not met or not built yet) ----"; \
	grep -v '^\s*$$' signoff/pending; \
	echo "---- wall and CPU time per bench ----"; \
	$(PYTHON) benches/bench_times.py build/signoff/korclk build/signoff/crossings build/signoff/prescaler || rc=1; \
	echo "make test wall time: $$(( $$(date +%s) - start )) s"; \
	echo "make test CPU time (this shell, then every process it ran, user and system):"; times; \
	exit $$(( rc != 0 ? rc : (rtl != 0 ? rtl : unit) ))

clean:
	rm -rf build
