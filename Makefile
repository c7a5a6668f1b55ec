# ===========================================================================
# Makefile   build, test and the typical-corner loop run
# ===========================================================================
CONFIG  := signoff/mamspineclock.toml
TYPICAL := tt_0p70v_25c
PYTHON  ?= python3

.PHONY: all build test pytest signoff loop plots dco-corners crossings clean

# ---------------------------------------------------------------------------
# Main job: the transistor loop at typical and its plots
# ---------------------------------------------------------------------------

all: loop plots

loop:
	signoff sim $(CONFIG) loop --corner $(TYPICAL)

plots:
	signoff sim $(CONFIG) dco --corner $(TYPICAL)
	$(PYTHON) tools/plots.py --dco build/signoff/mamspineclock.sim.dco/spec/dco/$(TYPICAL) \
	    --loop build/signoff/mamspineclock.sim.loop/spec/loop/$(TYPICAL) --out doc/figures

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
