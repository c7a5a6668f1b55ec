# ===========================================================================
# Makefile   build, test and the typical-corner loop run
# ===========================================================================
CONFIG  := signoff/mamspineclock.toml
TYPICAL := tt_0p70v_25c
SIM     := build/signoff
PYTHON  ?= python3

.PHONY: all figures build test pytest signoff loop dco-corners crossings wire-loads spine-modes repeater-study clean pair-sweep flow-synth-check dco-bank-check

# ---------------------------------------------------------------------------
# Main job: the transistor loop at typical and its plots
# ---------------------------------------------------------------------------

# signoff sim exits non-zero while a row of the bench is open, so every step
# runs and the first failing status is returned once the plots are drawn.
# The plots go to build/figures; make figures copies them into doc/figures.
FIGURES := build/figures
NOISE   := $(SIM)/mamspineclock.sim.model/spec/model/ss_0p665v_125c

all:
	@status=0; \
	signoff sim $(CONFIG) loop --corner $(TYPICAL) || status=$$?; \
	signoff sim $(CONFIG) dco --corner $(TYPICAL) || [ $$status -ne 0 ] || status=$$?; \
	noise=""; [ -f $(NOISE)/phase_noise.csv ] && noise="--noise $(NOISE)"; \
	$(PYTHON) tools/plots.py --dco $(SIM)/mamspineclock.sim.dco/spec/dco/$(TYPICAL) \
	    --loop $(SIM)/mamspineclock.sim.loop/spec/loop/$(TYPICAL) $$noise --out $(FIGURES) \
	    || [ $$status -ne 0 ] || status=$$?; \
	[ -f $(FIGURES)/spine_modes.png ] || \
	    echo "spine_modes.png not drawn: make spine-modes draws it from a whole run"; \
	exit $$status

figures:
	mkdir -p doc/figures
	cp $(FIGURES)/*.png doc/figures/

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

# The flow's synthesis, buffered and sized as at placement, timed at the
# slow corner against flow/pll_logic.sdc without a layout. It fails on a
# negative setup slack, which a clock period in the wrong unit gives.
flow-synth-check:
	$(PYTHON) benches/flow.py --synth-check --work build/flow_synth

# The proportional bank's full scale against its two lower bits, in one
# DCO run at the typical corner. It fails when an upper bit is dead.
dco-bank-check:
	$(PYTHON) -m benches.bank_check --work build/bank_check

# Every bench and corner starts at once (17 jobs). The benches share the
# machine's cores through mamspineclock/spice.py, which runs no more
# ngspice processes than there are cores and gives the loop bench's chain
# of transistor runs the first free core, so the longest chain starts
# first and never waits behind short runs.
JOBS := 17

signoff:
	signoff run -j $(JOBS) $(CONFIG)

# ---------------------------------------------------------------------------
# Runs outside CI, recorded in the datasheet
# ---------------------------------------------------------------------------

dco-corners:
	signoff sim $(CONFIG) dco --corner ss_0p665v_125c
	signoff sim $(CONFIG) dco --corner ff_0p735v_m40c

# Each crossing is a CI corner with its temperature, supply or passives
# moved. signoff sim also exits non-zero for a row that is open or missed,
# so every run is made and the table script decides the status: 1 when a
# bench failed, 2 when a log is missing or garbled, 0 with missed rows shown.
# Each bench's folder is cleared first, so a killed run leaves no old log
# for the table to read.
crossings:
	@names=""; \
	for crossing in \
	    "ss_0p665v_m40c_rc1p2  ss_0p665v_125c  temp=-40            rscale=1.2  cscale=1.2" \
	    "ff_0p665v_125c_rc0p8  ff_0p735v_m40c  vdd=0.665 temp=125  rscale=0.8  cscale=0.8" \
	    "ss_0p665v_125c_rc0p8  ss_0p665v_125c                      rscale=0.8  cscale=0.8" \
	    "ff_0p735v_m40c_rc1p2  ff_0p735v_m40c                      rscale=1.2  cscale=1.2"; do \
	    set -- $$crossing; name=$$1; base=$$2; shift 2; \
	    settings=""; for item in "$$@"; do settings="$$settings --at $$item"; done; \
	    mkdir -p build/crossings/$$name; \
	    for bench in model spine; do \
	        echo "crossing $$name: $$bench bench"; \
	        rm -rf build/crossings/$$name/$$bench; \
	        MODEL_SCOPE=blocks signoff sim $(CONFIG) $$bench --corner $$base $$settings \
	            --out build/crossings/$$name/$$bench > build/crossings/$$name/$$bench.log 2>&1 || true; \
	    done; \
	    names="$$names $$name"; \
	done; \
	$(PYTHON) tools/crossings.py --root build/crossings --out build/crossings/table.txt $$names

# Nothing analog is drawn on ASAP7, so the doubled wire-load study stands in
# for layout. Each bench with analog rows is rerun with wire=2 at typical and
# at the worst corner of each of its rows, which the script takes from the
# nominal whole run of the same commit before any run starts. The runs go
# side by side, as in signoff run, and every run is made even when one
# fails. The script then writes the note and exits 1 when
# a run is missing or garbled or the nominal run is of other block netlists,
# and 0 with missed rows listed.
NOMINAL   := $(SIM)/mamspineclock/spec/values.csv
WIRELOADS := build/wireloads

wire-loads:
	@runs=$$($(PYTHON) tools/wire_loads.py --nominal $(NOMINAL) corners) || exit 1; \
	mkdir -p $(WIRELOADS); \
	for run in $$runs; do \
	    bench=$${run%%/*}; corner=$${run#*/}; folder=$(WIRELOADS)/$${bench}_$$corner; \
	    echo "wire=2: $$bench bench at $$corner"; \
	    rm -rf $$folder; \
	    signoff sim $(CONFIG) $$bench --corner $$corner --at wire=2 --out $$folder \
	        < /dev/null > $$folder.log 2>&1 & \
	done; \
	wait; \
	$(PYTHON) tools/wire_loads.py --nominal $(NOMINAL) table --root $(WIRELOADS) \
	    --commit $$(git rev-parse --short HEAD) --out doc/notes/wire_loads.rst

clean:
	rm -rf build

# Both spine modes from 5.0 to 6.5 GHz. Jitter amplification is read from
# the spine bench of a whole run, and nominal decks of both modes, at the
# bands that the bench's own probe finds, give the far-end figures. The
# decks include that run's header and cells, so the script refuses a run
# whose spine blocks differ from the tree's. The run is taken to be of HEAD
# unless MODES_COMMIT names it.
MODES_RUN    := $(SIM)/mamspineclock
MODES_OUT    := build/spine_modes
MODES_COMMIT ?= $$(git rev-parse --short HEAD)

spine-modes:
	mkdir -p $(FIGURES)
	$(PYTHON) tools/spine_modes.py --run $(MODES_RUN) --commit $(MODES_COMMIT) --out $(MODES_OUT) \
	    --figure $(FIGURES)/spine_modes.png

# Far-end pair sizes against jitter amplification in both modes, at the
# three corners with nominal and doubled wire loads. The study prints none
# of the bench's rows, so signoff sim exits non-zero after every run, and
# the table script decides the status from the CSVs (1 when one is missing
# or garbled). The runs go one after another, each with three ngspice
# processes.
PAIR_SWEEP   := build/pair_sweep
PAIR_CORNERS := tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c

pair-sweep:
	@for corner in $(PAIR_CORNERS); do \
	    for wire in 1 2; do \
	        folder=$(PAIR_SWEEP)/$${corner}_wire$$wire; \
	        settings=""; [ $$wire -eq 1 ] || settings="--at wire=$$wire"; \
	        echo "pair sweep: $$corner, wire=$$wire"; \
	        rm -rf $$folder; mkdir -p $(PAIR_SWEEP); \
	        SPINE_PAIR_SWEEP=1 signoff sim $(CONFIG) spine --corner $$corner $$settings \
	            --out $$folder < /dev/null > $$folder.log 2>&1 || true; \
	    done; \
	done; \
	mkdir -p $(FIGURES); \
	$(PYTHON) tools/pair_sweep.py --root $(PAIR_SWEEP) --figure $(FIGURES)/far_end_pair_sweep.png

# Spine with mid-line repeaters beside the single span, both at nominal and
# doubled wire loads. signoff sim exits non-zero because the study prints
# none of the bench's rows, so every run is made and the table script
# decides the status. Each run folder is cleared first, so a killed run
# leaves no old log for the table to read.
REPEATER := build/repeater

repeater-study:
	@mkdir -p $(REPEATER); \
	for corner in tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c; do \
	    for wire in 1 2; do \
	        folder=$(REPEATER)/$${corner}_wire$$wire; \
	        settings=""; [ $$wire = 1 ] || settings="--at wire=$$wire"; \
	        echo "repeater study: $$corner, wire=$$wire"; \
	        rm -rf $$folder; \
	        SPINE_REPEATER=1 signoff sim $(CONFIG) spine --corner $$corner $$settings --out $$folder \
	            < /dev/null > $$folder.log 2>&1 || true; \
	    done; \
	done; \
	$(PYTHON) tools/repeater_study.py --root $(REPEATER) --out $(REPEATER)/table.txt
