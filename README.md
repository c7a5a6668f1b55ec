# mamspineclock

mamspineclock is the clock source of a wide stacked-memory PHY. A bang-bang
digital PLL synthesises 5.0 to 6.5 GHz from a 250 MHz reference (N = 20 to 26)
with a three-stage ring DCO, and a 500 um differential spine carries the clock
across the PHY. A back-to-back inverter pair across the far ends of the two
spine lines regenerates the edges, and a register bit turns it off so that the
spine runs as a plain tapered chain. The DCO's output swings on the ring's
own rail, and the splitter makes the complementary pair on that rail and
lifts it to vdd through a cross-coupled level shifter, so that the duty
cycle is set without fixed skews. The design is pre-layout on the ASAP7
predictive models at 0.70 V ±5 % from -40 to 125 C. Every analog block is a
hand-written SPICE subcircuit, and the loop logic is synthesisable
SystemVerilog that ngspice co-simulates through d_cosim.

After lock the logic counts FB against REF edges. A cycle slip or a
64-cycle count off by two drops lock and starts a pull-in in the middle
gear from the present band, without a divider restart, and only a railed
fine code or a second failed pull-in starts a new band search. A run of 72
equal decisions in lock does not drop lock: it raises the loop to the
middle gear's steps with the gate open, loads the integrator with the
midpoint of its ramp when the decision turns, and returns to the tracking
gear after 64 alternating decisions, so that frequency steps of up to
±40 fine LSB (0.33 %) are worked off in lock. A fine code within 128 codes
of a rail moves the band by one in the raised gear, with the fine code
offset by that band's step from the band table corrected by the step that
an earlier move between the same bands measured, so a drift is followed in
lock if it is no faster than the tracking gear follows, about 0.10 mV a
microsecond of supply at typical; a faster supply move drops lock and closes
the gate until the loop pulls in again (datasheet section 4, supply row).
Registers 9 to 15 count the slips, pull-ins, band moves and raises and give
the longest run since lock and the learned steps (datasheet section 3).

The datasheet (doc/datasheet.rst) gives the ports, registers, operating
conditions and every row of the specification with its margin, worst
corner and the kind of run that made it. Section 2 below keeps the main
figures in a short table of its own.

## 1 Block diagram

```
 REF 250 MHz ─► refbuf ──┬──────────────────────────────► logic clock
                         │ d
                    ┌────▼────┐ early/late ┌───────────────────────────────┐
             fb ───►│  bbpd   ├───────────►│ loop logic (rtl/)             │
                    │  SAFF   │            │ loop filter, gears, sequencer,│
                    └─────────┘            │ lock detect, registers        │
                         ▲ fb              └──┬──────┬──────┬──────┬──────┘
                    ┌────┴─────┐  p, restart  │ band │ fine │ prop │ en_req, regen_req
                    │ divider  │◄─────────────┘      ▼      ▼      ▼      │
                    │ 4 x 2/3  │   ┌──────┐  ┌─────────────────────┐      │
                    └────▲─────┘   │ bias ├─►│ dco (3-stage ring)  │      │
                         └── tap ◄─┴──────┘  └─────────┬───────────┘      │
                                                 out   ▼                  ▼
                         ┌──────────┐   ┌───────────────────┐   ┌──────────────┐
                         │ splitter ├──►│ gate, mode switch ├──►│ spine driver │
                         └──────────┘   └───────────────────┘   └──────┬───────┘
                                       2 x 20-segment RC line, 500 um  │
                                                                       ▼
                                       far-end pair (regen_en), receivers, 4 fF taps
```

## 2 Results

The table below holds the figures of the whole `.ci/run` of commit afd5f03
on a clean clone, run folders build/signoff/mamspineclock/spec/BENCH/CORNER.
Its benches met every row of the specification but the far-end duty (the
lower limit at every corner and the upper one at ss, over 40 mismatch
seeds), and of the project's own rows all but the four drift cases of the
logic bench at ss with the bank's gain at ×0.8 and ×1.25, all of which are
on the pending list, and section 3 gives the verdict and time of the
whole run. The far-end duty is limited by the
DCO itself: the ring and its output row alone move a receiver by up to
2.70 % at tt and 3.54 % at ss over those seeds (design notes Spine,
section 4).
Each figure names the bench that made it and whether it comes from
transistors, from the behavioural model fitted to the corner's own blocks
or from the logic's flow, and the three values are those of tt_0p70v_25c,
ss_0p665v_125c and ff_0p735v_m40c. Rows that are not met are listed in
signoff/pending, which CI prints.

The loop bench takes the specification's two-run form. Lock is judged by
the logic's own lock output in a 260-cycle settling run whose reference
buffer and detector are transistors and whose DCO and divider are the
models fitted at the corner, with the logic co-simulated and the corner's
own ring-noise estimate. Transistor runs of the whole deck start from
codes that two frozen six-cycle runs have measured (the second at the
corrected code with the cell held on), with lock preset through a
control bit, so that the gate opens and the spine switches from the first
cycles, and in the state of the fitted model's own limit cycle
(integrator, sigma-delta and cell). One 56-cycle transistor run holds
the limit cycle for 36 cycles, which give the count, the sign of the
correction, the limit cycle, the power of PLL and spine, and the far-end
clock's period jitter, duty and delay. From cycle 37 on its reference
comes later by three times the model's limit-cycle peak-to-peak (2.1 to
4.5 ps), and its response is compared with the model started from the
transistors' state three cycles before the step, on three figures read
at every cycle: the interpolated cycle at which the phase crosses
the detector's balance again, the phase summed from the step to that
crossing, and the integrator's excursion in fractions of an LSB. Every analog block, the spine with its far-end pair, and the
logic through d_cosim are in the transistor runs. The loop's decks are
plain ngspice decks in benches/decks. The random jitter is an estimate
from the ring's impulse sensitivity and .noise of every block at its bias
points, closed around the linearised loop by the model bench (design
notes Random-jitter estimate).

| figure | value, tt / ss / ff | limit | bench and run |
|---|---|---|---|
| dco.f_low_ghz, lowest band at its slowest code | 2.446 / 1.413 / 4.392 | at most 5.0 | dco bench, transistors |
| dco.f_high_ghz, highest band at its fastest code | 12.40 / 7.683 / 20.17 | at least 6.5 | dco bench, transistors |
| dco.overlap_min_pct, bands that reach 5.0 to 6.5 GHz | 61.73 / 54.21 / 55.74 | at least 10 | dco bench, transistors |
| bank setting and its step over the bands in use (MHz) | 5 to 6, 0.44 to 0.63 / 5 to 5, 0.52 to 0.83 / 6 to 8, 0.35 to 0.49 |  | dco bench, transistors |
| edge step of the bank setting, every band in use and N (ps a cycle) | 0.329 to 0.413 / 0.407 to 0.465 / 0.265 to 0.314 | within ±15 % of the band's target, 0.37 / 0.47 / 0.29 | dco bench, transistors |
| fine LSB as an edge step, every band in use and N (ps a cycle); kp/ki in edge terms | 0.299 to 0.364, 37.0 to 37.4 / 0.415 to 0.474, 36.5 / 0.183 to 0.229, 36.6 to 36.7 | kp/ki 32 to 64 | dco bench, transistors |
| frequency drift 60 ns after the 511 to 512 carry (LSB) | 0.023 / -0.031 / -0.003 | under 0.1 | dco bench, transistors |
| largest single-code step of the fine bank (LSB) | 1.04 / 1.17 / 1.07 |  | dco bench, transistors |
| DCO and bias power near 6.5 GHz (mW) | 1.29 / 0.81 / 2.05 |  | dco bench, transistors |
| model.lock_time_us, cold start with band search, worst of N = 20 to 26 and 3 start phases; margin to the limit (%) | 3.02, 24.6 / 3.59, 10.2 / 3.46, 13.5 | at most 4.0 | model bench, fitted behavioural loop with the logic and the estimate's ring noise |
| raises of the logic's gear: cold starts; loop hold, step and settling runs | 0; 0, 0, 0 at every corner |  | model and loop benches |
| model.track_bw_mhz, tracking gear at the loop's own jitter, worst of N = 20, 23, 26 | 15.66 / 7.81 / 14.96 | at most 25 | model bench, fitted behavioural loop, tones of half the quiet rms jitter (0.68 to 0.73 / 1.16 to 1.33 / 0.47 to 0.51 ps) |
| model.rj_rms_ps, random jitter at 6.0 GHz, 1 to 100 MHz, an estimate that leaves out the supply, the reference's own phase noise and the divider | 0.617 / 1.097 / 0.407 | at most 5 (stretch 4) | model bench, impulse sensitivity and .noise of the transistor blocks, linearised loop |
| band rule of the model's curves, worst error at its two check bands (fine LSB, slope %) | 73.2, 1.00 / 35.1, 0.50 / 32.0, 0.09 | at most 128 LSB, 4 % | model bench, transistors |
| detector's threshold shift with its last decision (ps) | -0.073 / -0.056 / -0.065 | under 0.1 | model bench, transistors |
| logic.failures and logic.cases | 0 of 260 | 0 failures, at least 6 cases | logic bench, model case files of the three corners |
| logic.drift_misses, drift cases at the bank's gain ×0.8 and ×1.25 that lose lock | 4 (the four at ss, listed) | 0 (project's row) | logic bench; moves land 83 to 115 codes off at ss, slip, and are pulled in again to end locked within 1.5 ppm; tt and ff hold lock with moves up to 108 codes off |
| logic.false_locks, runs that end locked over 100 ppm off | 0 of 590 runs | 0 (project's row) | logic bench, with frequency steps of 1 to 200 fine LSB, drifts of the whole fine range at five gains of the bank, a drift across one band pair and back, holds at twice the ring noise and injected slips after lock |
| frequency steps of ±1 to ±40 fine LSB after lock, every corner and N = 20, 23, 26: held in lock with the gate open, worst peak phase, return to tracking | 90 of 90, 1.68 ns, 1.25 us | no slip, back within 2 us | logic bench |
| logic.reset_unknown_outputs | 0 | 0 | logic bench, Icarus reset test |
| spine.ja_peak_regen, far-end pair on | 1.007 / 1.056 / 1.001 | at most 1.15 (stretch 1.0) | spine bench, transistors |
| spine.ja_peak_plain, far-end pair off | 1.011 / 1.061 / 1.001 | printed beside it | spine bench, transistors |
| largest JA of the pair on less off at any of the four clocks | -0.0017 / -0.0053 / +0.0002 | at or below 0 | spine bench, transistors, 0.5 ps step |
| spine.duty_min_pct, 40 mismatch seeds at 5.0 and 6.5 GHz, DCO to receivers | 46.72 / 46.42 / 46.72 | at least 47 (listed) | spine bench, transistors |
| spine.duty_max_pct, 40 mismatch seeds at 5.0 and 6.5 GHz, DCO to receivers | 52.75 / 54.75 / 52.70 | at most 53 (ss listed) | spine bench, transistors |
| spine path power at 6.5 GHz (mW) | 0.959 / 0.926 / 0.956 |  | spine bench, transistors |
| gate.min_pulse_pct, narrowest far-end pulse under gating and mode switching, 96 events at 16 phases, 6.5 GHz | 48.88 / 48.56 / 48.79 | at least 40 | gate bench, transistors |
| loop.locked: the logic's own lock in the settling run, count and sign in the transistor run's first 36 cycles | 1 / 1 / 1 | at least 1 | loop bench, settling run on the transistor reference buffer and detector with the fitted DCO and divider and the corner's ring noise (0.345 / 0.530 / 0.245 ps a cycle), transistor run |
| loop.dj_pp_ps, limit cycle in tracking gear, loop.limit_cycle_period (cycles) and periods | 0.948, 7.33, 4 / 1.652, 8.5, 3 / 0.696, 7.25, 5 | at most 10 ps | loop bench, first 36 cycles of the transistor run from the model's limit-cycle state |
| loop.model_step_error_pct, reference phase step at cycle 37 of three times the model's limit-cycle pp (3.37 / 4.52 / 2.08 ps), worst of the crossing, the summed phase and the excursion | 1.73 / 9.36 / 10.59 | at most 20 | loop bench, the transistor run to cycle 56 against the fitted model on the DCO of its first 36 cycles, started from the transistors' state in cycle 35; 1.96 / 8.33 / 3.14 in the whole run of commit a6e5080 with the step at cycle 4 of a run of its own |
| cycles from the step to the crossing; phase summed to it (ps cycles); integrator excursion (LSB), transistors and model | 15.84 and 15.65, -28.46 and -27.96, -0.201 and -0.201 / 14.82 and 15.42, -34.65 and -37.90, -0.215 and -0.228 / 14.65 and 13.42, -17.21 and -15.39, -0.258 and -0.242 |  | loop bench, transistors and fitted model; longest run of equal decisions 15 to 19 against the integral boost at 24 |
| loop.power_mw, PLL and spine at 6.5 GHz with the spine switching | 4.00 / 3.49 / 4.76 | at most 36 at tt | loop bench, transistor run from the gate's opening to cycle 36, with the logic's 1.744 mW from the flow bench's record |
| far-end clock in the transistor run to cycle 36, no mismatch: period rms and peak-to-peak (deterministic, ps), duty (%), delay from the DCO edge (ps) | 0.013, 0.060, 49.55, 73.4 / 0.013, 0.045, 49.52, 100.9 / 0.021, 0.135, 49.37, 54.9 |  | loop bench, transistor run |
| flow.route_violations; setup and hold slack, slow and fast corner (ns) | 0; 0.03408 and 0.04211, 0.5243 and 0.02521 | 0; at least 0 | flow bench, OpenROAD flow on asap7 |
| logic cells, area (um2) and power at 250 MHz, typical (mW) | 7606, 886, 1.744 |  | flow bench, OpenROAD flow on asap7 |

The random-jitter estimate carries the ring, its output stage, the
reference buffer and the detector. It leaves out the supply, which is an
ideal source in every run, the reference's own phase noise, since the
250 MHz source is ideal, and the divider, whose operating point for
.noise has not converged (pending jitter_budget_divider), so rj_rms_ps is
a lower bound for the PLL. The kit's ngspice model cards
($PDK_ROOT/asap7/models/ngspice/7nm_*.pm) leave their noise section empty,
so the flicker noise in the estimate is the BSIM-CMG model's default (EF
1.0, EM 4.1e7 V/m, NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, from
$PDK_ROOT/asap7/bsimcmg/bsimcmg_parameters.include), not a fitted figure
of the process.

The tuning curves (doc/figures/dco_tuning.png), the lock transient with
the spine switching (doc/figures/lock_transient.png) and the phase noise
by source (doc/figures/phase_noise.png) are drawn by tools/plots.py from
the dco bench at tt, the loop bench at tt and the model bench at ss of the
whole CI run of commit afd5f03, and each figure names its run folder. The doubled
wire-load study is in the design notes Doubled wire loads.

## 3 Building and testing

The project needs the `signoff` command, which is installed on the machine
and is the sign-off of this design. Only `SIGNOFF PASS` on the last line of
its output is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list, and the design is not signed off while one is.

The test command is

```
make test
```

which runs the pytest suite and then `signoff run -j 17
signoff/mamspineclock.toml`. `.ci/run` installs the packages first (the
Python packages at the versions pinned in requirements.txt), builds the
Verilog-A model and lints the RTL (`make build`), prints signoff/pending
and calls `make test`. After those installs, `make` and `make test` are
all that a fresh clone needs.

`make` runs the transistor loop and the dco bench at the typical corner,
draws the plots into build/figures (and says which of the four it cannot
draw, since the phase noise needs a model bench run at ss and the spine
modes `make spine-modes`), prints every figure, and only then exits
non-zero if a bench failed or a row that it prints was missed, so a clone
stays clean. `make figures` copies the plots into doc/figures. `make` has
not been run on this commit; the tuning, lock and phase-noise plots in
doc/figures were drawn from the whole run of commit afd5f03 by the same
script, and the spine-modes plot from the run of commit f132a27 by
tools/spine_modes.py.
`make dco-corners` runs the dco bench at the slow and fast corners,
`make crossings` runs the block benches once at the four crossings of
supply, temperature and passives (design notes Crossings), and
`make wire-loads` reruns the dco, spine, gate, model and loop benches with every
wire load doubled and writes the table of the design notes Doubled wire
loads from them and a whole run's figures, `make pair-sweep` sweeps the
far-end pair's size at nominal and doubled loads (design notes Far-end
pair sizing) and `make repeater-study` runs the spine with mid-line
repeaters beside the single span (design notes Spine with mid-line
repeaters), all outside CI.

The benches share the machine's cores: every ngspice run, of any bench,
holds one of as many slot files as there are cores (mamspineclock/spice.py),
so no more simulations run at once than there are cores, and the loop
bench's chain of transistor runs takes each free core before the others.
`make test` starts every bench and corner at once (17 jobs). The planted
faults run after the benches. The DCO and gate faults run the model bench
and the gate bench at tt through `signoff sim`, the flow fault a short
synthesis check (`make flow-synth-check`), each once on a clean copy and
once with the fault, and the logic fault reruns the logic bench.

The whole `.ci/run` of commit afd5f03 on a clean clone with an empty HOME
took 48 minutes (2893 s) and 262 CPU minutes (251 of user time and 12 of
system time) on an 8-core machine whose transistor loop deck ran at 4.8 to
6.2 CPU seconds a simulated nanosecond, measured in each ngspice process,
and it exited 0 with SIGNOFF OPEN and 839 tests passed. Its benches took
2154 s, the four planted faults 722 s after them, all four caught. The
longest chain was the loop bench's at each corner, 31 to 36 minutes of
wall time: its fit, two frozen six-cycle runs one after the other, and
the 56-cycle run of the limit cycle and the phase step. The model fault
runs the model bench twice, clean and patched, one after the other, about
12 minutes of wall time after the benches. Neither the 45 minutes aimed at
on an idle 8-core machine nor the 200 CPU minutes of a whole run are met,
and both stay listed in signoff/pending (ci_run_time). At 262 CPU minutes
a 2-core machine needs at least 131 minutes for the whole run, past the
120 in which a run lands, so the run does not land on a 2-core machine
(the run of commit b01bffb, 238 CPU minutes, took 127 minutes pinned to 2
cores and a bench passed its own 120-minute time-out behind the loop
chain). The best whole run so far is that of commit a6e5080, 232 CPU
minutes. The same frozen
decks ran at 4.4 to 4.9 CPU seconds a nanosecond in the whole run of
commit a6e5080 (232 CPU minutes, 31 minutes), against 4.8 to 5.6 in this
run and 5.5 for one of them rerun alone on the idle machine, so the
machine ran about 10 to 15 % slower than for that run. The one run of the limit cycle and the step saves about 7
CPU minutes a corner against the hold and step runs (design notes Loop
bench, section 5), and the flow bench's heap on huge pages and its
skipped filler placement about 1; the model-row fault adds about 19, and
the gate fault at one corner saves about 3.

The CPU minutes of each bench and corner, and of each fault, in the run of
commit afd5f03 are given below, with the deck at 4.8 to 6.2 CPU seconds a
simulated nanosecond. The benches print their own CPU. The run does not
print the faults' CPU, so each fault is given as twice its bench at tt in
the same run (a clean copy and a patched one; a patched model bench at
tt took 10.1 CPU minutes in a run of its own for commit b01bffb, against
10.1 for the clean bench here), and the rest of the run's 262 minutes, about
5, is signoff, the installs, the build and the pytest suite.

| bench | tt | ss | ff |
|---|---|---|---|
| dco | 7.4 | 6.1 | 8.7 |
| model | 10.1 | 11.4 | 11.9 |
| spine | 10.0 | 9.4 | 10.5 |
| gate | 3.9 | 3.5 | 3.6 |
| loop | 37.9 | 34.9 | 40.6 |
| logic (no corner) | 0.3 | | |
| flow (no corner) | 18.0 | | |

| fault | runs | CPU minutes |
|---|---|---|
| dco_prop_upper_bits_gate | model bench at tt, clean and patched | about 20.3 |
| gate_enable_latch_phase | gate bench at tt, clean and patched | about 7.8 |
| logic_long_count_scale | logic bench, patched | 0.3 |
| flow_fb_period_in_ns | `make flow-synth-check`, clean and patched | 0.6 |

| tool | use |
|---|---|
| signoff | sign-off, runs every bench at every corner |
| ngspice 45 | all circuit simulation, with the kit's BSIM-CMG model through OSDI |
| Icarus Verilog | the loop logic inside ngspice (d_cosim) and the reset test |
| OpenVAF | the behavioural DCO of the model runs |
| Verilator with g++ | RTL lint and the logic bench's closed-loop harness |
| Yosys with read_slang, OpenROAD-flow-scripts | the loop logic's flow on the asap7 platform (flow bench) |
| Python 3 with numpy, scipy and matplotlib | benches, tools, plots and the measurement library (versions pinned in requirements.txt) |

## 4 Layout of the project

| folder | content |
|---|---|
| blocks/ | one SPICE subcircuit a block |
| rtl/ | loop logic, one module a file |
| models/ | behavioural DCO in Verilog-A |
| benches/ | bench entry points (dco, spine, gate, model, logic, flow, loop), run by signoff as modules, the logic bench's harness and reset testbench, and in benches/decks the closed-loop ngspice decks and their co-simulation wrapper |
| mamspineclock/ | measurement library, DCO fit, ngspice runner, block fits, closed-loop run files and logic build, jitter estimate, and the dco, spine and model benches |
| sizing/ | gm/ID and inverter delay tables of the kit, and their generator |
| flow/ | OpenROAD flow settings and constraints of the loop logic on the asap7 platform, and the logic power that the flow bench records |
| tools/ | generators of the band table and the model case files, the crossing and wire-load tables, the datasheet's performance table, the plots |
| tests/ | pytest suite; tests/cases holds the inputs that the project writes for its tests and the model case files that the logic bench reads; tests/faults holds the planted faults |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet, design review record, design notes and figures |
