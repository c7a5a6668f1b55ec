# mamspineclock

mamspineclock is the clock source of a wide stacked-memory PHY. A bang-bang
digital PLL synthesises 5.0 to 6.5 GHz from a 250 MHz reference (N = 20 to 26)
with a three-stage ring DCO, and a 500 um differential spine carries the clock
across the PHY. A back-to-back inverter pair across the far ends of the two
spine lines regenerates the edges, and a register bit turns it off so that the
spine runs as a plain tapered chain. The design is pre-layout on the ASAP7
predictive models at 0.70 V ±5 % from -40 to 125 C. Every analog block is a
hand-written SPICE subcircuit, and the loop logic is synthesisable
SystemVerilog that ngspice co-simulates through d_cosim.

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

The table below holds the figures of the last whole sign-off run, at the
typical corner unless a corner is named. Each figure names the bench that
made it and whether it comes from transistors or from the behavioural model.
Rows that are not met, or not yet measured, are listed in signoff/pending.
The dco and spine figures come from one whole `signoff run` of the project at
the three corners, and the loop figures from `signoff sim` of the loop bench
at the three corners after the last change to the loop.

The loop bench takes the specification's two-run form, because a 60-cycle
run of the whole transistor deck needs about 90 CPU minutes at the bench's
tolerances. The settling run starts 10 ps from lock on the behavioural DCO
and divider, fitted to the DCO runs of the same corner, with the logic
co-simulated. The transistor runs start in lock from codes that a frozen
five-cycle run of the whole deck has measured, one for 40 cycles that gives
the count, the sign of the correction and the limit cycle, and one with a
2-LSB step at cycle 10. Every analog block, the spine with its far-end pair,
and the logic through d_cosim are in the transistor runs.

| figure | value | limit | bench, run |
|---|---|---|---|
| dco.f_low_ghz, lowest band at its slowest code | 2.461 / 1.421 / 4.420 | at most 5.0 | dco bench, transistors, tt / ss / ff |
| dco.f_high_ghz, highest band at its fastest code | 12.54 / 7.751 / 20.42 | at least 6.5 | dco bench, transistors, tt / ss / ff |
| dco.overlap_min_pct, bands that reach 5.0 to 6.5 GHz | 58.8 / 53.1 / 51.0 | at least 10 | dco bench, transistors, tt / ss / ff |
| fine LSB over the bands in use (MHz) | 0.65 to 1.17 / 0.98 to 1.60 / 0.41 to 0.71 | | dco bench, transistors, tt / ss / ff |
| proportional cell step over the bands in use (MHz) | 0.53 to 0.94 / 0.78 to 1.21 / 0.31 to 0.56 | | dco bench, transistors, tt / ss / ff |
| DCO and bias power near 6.5 GHz (mW) | 1.26 / 0.79 / 2.00 | | dco bench, transistors, tt / ss / ff |
| spine.ja_peak_regen, far-end pair on | 1.006 / 1.056 / 1.004 | at most 1.15 (stretch 1.0) | spine bench, transistors, tt / ss / ff |
| spine.ja_peak_plain, far-end pair off | 1.012 / 1.062 / 1.001 | printed beside it | spine bench, transistors, tt / ss / ff |
| spine.duty_min_pct, 20 mismatch seeds, DCO to receivers | 46.45 / 46.32 / 46.50 | at least 47, not met | spine bench, transistors, tt / ss / ff |
| spine.duty_max_pct, 20 mismatch seeds, DCO to receivers | 53.55 / 55.50 / 53.16 | at most 53, not met | spine bench, transistors, tt / ss / ff |
| spine path power at 6.5 GHz (mW) | 0.93 | | spine bench, transistors, tt |
| loop.locked, settling and holding at N = 26 | 1 | at least 1 | loop bench, tt: fitted-model settling run and transistor run in lock |
| settle cycle from a 10 ps start | cycle 25 (start 10 ps from balance) | within 30 | loop bench, tt, settling run on the fitted model DCO and divider |
| settle cycle and longest run, run in lock | cycle 11, longest run 6 after it | within 30, run of at most 16 | loop bench, tt, transistors |
| loop.dj_pp_ps, limit cycle in tracking gear | 2.52 (ss 2.66, ff 1.96 from the same bench) | at most 10 | loop bench, tt, transistors |
| loop.power_mw, PLL and spine at 6.5 GHz | 1.77 | at most 36 | loop bench, tt, transistors, with 0.5 mW for the logic as an estimate; the gate stays closed in this run, so the spine's 0.93 mW from the spine bench is not in it |
| correction of a 2-LSB step after 20 cycles (open-loop ramp) | 7.1 ps of a 24.5 ps ramp corrected | | loop bench, tt, transistors |
| CPU seconds a simulated ns, whole transistor deck | 24.5 at tt, 28.4 at ff | | loop bench, tt and ff, transistors, other benches sharing the machine |

## 3 Building and testing

The project needs the `signoff` command, which is installed on the machine and
is the sign-off of this design. Only `SIGNOFF PASS` on the last line of its
output is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list, and the design is not signed off while one is.

The test command is

```
make test
```

which runs the pytest suite and then `signoff run signoff/mamspineclock.toml`.
`.ci/run` installs the packages first, builds the Verilog-A model and lints the
RTL (`make build`), prints signoff/pending and calls `make test`. `make` runs
the transistor loop at the typical corner and redraws the plots in
doc/figures. `make dco-corners` runs the dco bench at the slow and fast
corners.

On the 8-core machine of the last whole run, the dco and spine benches of all
three corners finished within 30 minutes, while the loop benches ran beside
them. The loop bench of one corner took about 50 minutes of wall time with
the three corners running together, most of it in the 40-cycle transistor
run. The wall time of a whole `.ci/run` with the final loop bench has not
been measured yet.

| tool | use |
|---|---|
| signoff | sign-off, runs every bench at every corner |
| ngspice 45 | all circuit simulation, with the kit's BSIM-CMG model through OSDI |
| Icarus Verilog | the loop logic inside ngspice (d_cosim) and the RTL testbench |
| OpenVAF | the behavioural DCO of the model runs |
| Verilator | RTL lint |
| Python 3 with numpy and scipy | benches and the measurement library |

## 4 Layout of the project

| folder | content |
|---|---|
| blocks/ | one SPICE subcircuit a block |
| rtl/ | loop logic, one module a file |
| models/ | behavioural DCO in Verilog-A |
| benches/ | bench scripts (dco, spine, loop) and the closed-loop deck writer |
| mamspineclock/ | measurement library, DCO fit and ngspice runner |
| sizing/ | gm/ID and inverter delay tables of the kit, and their generator |
| tests/ | pytest suite and the RTL testbench |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review record, design notes and figures |
