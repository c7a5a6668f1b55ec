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
LOOP_ROWS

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
