# ===========================================================================
# Makefile   build, test and the typical-corner loop run
# ===========================================================================
CONFIG  := signoff/mamspineclock.toml
TYPICAL := tt_0p70v_25c
SIM     := build/signoff
PYTHON  ?= python3

.PHONY: all build test pytest signoff loop dco-corners crossings clean

# ---------------------------------------------------------------------------
# Main job: the transistor loop at typical and its plots
# ---------------------------------------------------------------------------

# signoff sim exits non-zero while a row of the bench is open, so every step
# runs and the first failing status is returned once the plots are drawn.
all:
	@status=0; \
	signoff sim $(CONFIG) loop --corner $(TYPICAL) || status=$$?; \
	signoff sim $(CONFIG) dco --corner $(TYPICAL) || [ $$status -ne 0 ] || status=$$?; \
	$(PYTHON) tools/plots.py --dco $(SIM)/mamspineclock.sim.dco/spec/dco/$(TYPICAL) \
	    --loop $(SIM)/mamspineclock.sim.loop/spec/loop/$(TYPICAL) --out doc/figures \
	    || [ $$status -ne 0 ] || status=$$?; \
	exit $$status

loop:
	signoff sim $(CONFIG) loop --corner $(TYPICAL)

# ---------------------------------------------------------------------------
# Build from source
# ---------------------------------------------------------------------------

build:
	mkdir -p build/models
	for source in models/*.va; do \
	    openvaf "$$source" -o build/models/$$(basename "$$source" .va).osdi || exit 1; \
	done
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL rtl/*.sv --top-module pll_logic

# ---------------------------------------------------------------------------
# Tests: what CI runs
# ---------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Runs outside CI, recorded in the datasheet
# ---------------------------------------------------------------------------

dco-corners:
	signoff sim $(CONFIG) dco --corner ss_0p665v_125c
	signoff sim $(CONFIG) dco --corner ff_0p735v_m40c

clean:
	rm -rf build
