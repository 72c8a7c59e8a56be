# korclk: set-up and test targets. Every target checks PDK_ROOT and the tools it needs first.
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/korclk.toml

.PHONY: help check lock test rtl-test clean

help:
	@echo "make lock      transistor loop at tt (divide by 32), writes doc/plots/lock_tt.png"
	@echo "make test      signoff run of every bench and corner, then signoff/pending (prints wall time)"
	@echo "make rtl-test  the integral path's Icarus bench"

# check NAME...: fail with a clear message when PDK_ROOT or a tool is missing
define need
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT must point at a folder holding sky130A (now: '$$PDK_ROOT')" >&2; exit 2; }
	@for t in $(1); do command -v $$t >/dev/null 2>&1 || { echo "error: tool '$$t' is not on PATH" >&2; exit 2; }; done
endef

check:
	$(call need,signoff ngspice iverilog vvp $(PYTHON))
	@$(PYTHON) -c 'import numpy' || { echo "error: $(PYTHON) lacks numpy (pip install -r requirements.txt)" >&2; exit 2; }
	@echo "PDK_ROOT, signoff, ngspice, iverilog and $(PYTHON) with numpy are here"

rtl-test:
	$(call need,iverilog vvp)
	@$(MAKE) --no-print-directory -C tb

lock:
	$(call need,signoff ngspice iverilog vvp $(PYTHON))
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) model/plot_lock.py build/signoff/korclk.sim.loop/spec/loop/tt_ndiv_32/track doc/plots/lock_tt.png

test:
	$(call need,signoff ngspice iverilog vvp $(PYTHON))
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory rtl-test; rtl=$$?; \
	signoff run $(CONFIG); rc=$$?; \
	echo "---- signoff/pending (what is not met or not built yet) ----"; \
	grep -v '^\s*$$' signoff/pending; \
	echo "make test wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$(( rc != 0 ? rc : rtl ))

clean:
	rm -rf build
