# Layout flow of the loop logic

The loop logic (top `pll_logic`) is placed and routed on ASAP7 by the kit's
stock OpenROAD flow in `$FLOW_HOME`. `python3 benches/flow.py` runs the flow
once in its run folder (`$SIGNOFF_DIR`, or a folder in /tmp), loads the final
layout with its extracted SPEF into OpenSTA one corner at a time, and prints
its figures for sign-off. No layout file is kept in the repository, and the
flow stops at its final report, without a GDS.

## 1 Flow settings

The settings that differ from the platform's defaults are listed below
(`config.mk`).

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ABC_AREA | 1 | the 4000 ps period leaves wide slack |
| CORNER | WC | synthesis maps to the slow Liberty |
| CORNERS | slow fast | repair sees both ends, SS and FF Liberty |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | |
| cell padding, global and detailed placement | 1 site each side | fewer pin-access violations in the first routing pass |
| MAX_ROUTING_LAYER | M5 | global routing put nothing on M6 and M7 |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 20 ps | |
| NUM_CORES | 4 | detailed routing takes most of the run and shares it among threads |

## 2 Constraints

The SDC (`pll_logic.sdc`) is in ps and fF, the units of the ASAP7 Liberty.
Its clocks and exceptions are given below.

| item | value |
|---|---|
| clk, the buffered reference | 4000 ps (250 MHz) |
| fb, the divided DCO, clocks the Gray counter | 3077 ps (325 MHz, 6.5 GHz / 20) |
| clock uncertainty, setup and hold | 50 ps, 10 ps |
| Gray count, fb to the falling-edge synchroniser stage | max delay 1000 ps without clock latency, no hold check |
| rst_n release into the fb domain | max delay 1500 ps without clock latency, no removal check |
| data inputs, against clk | 800 ps max, 50 ps min, driven by BUFx2 |
| outputs, against clk | 800 ps max, 0 ps min, 4 fF load |
| derate on cells and nets | 0.95 early, 1.05 late |

The Gray count is bounded at a third of an fb period so that its bits
arrive well within one period of each other. The divider is held in restart
while rst_n is low, so the first fb edge comes at least one fb period after
the release.

## 3 Figures

The bench prints the figures below. Slacks come from OpenSTA on
`6_final.odb` with the flow's `6_final.spef`, with one Liberty corner loaded
at a time. Power is taken at the typical corner (TT Liberty, 0.70 V, 25 C)
with clk and fb both at 250 MHz, since fb runs at the reference rate in lock,
and with data inputs toggling 0.1 a cycle.

| figure | meaning |
|---|---|
| route_violations | violations of the last detailed-route iteration |
| setup_slack_slow_ns, hold_slack_slow_ns | worst over all path groups, SS Liberty |
| setup_slack_fast_ns, hold_slack_fast_ns | worst over all path groups, FF Liberty |
| cell_count | cells less fill, tap and endcap cells |
| area_um2 | design area of the placed cells |
| power_mw | total of report_power at the typical corner |

`python3 benches/flow.py --record` writes the typical power into
`logic_power.txt`, which the loop bench reads in place of an estimate. A
normal run fails when its fresh power differs from the recorded one by more
than 10 %.

The figures of the bench's run that wrote the present record (``python3
benches/flow.py --record``, with the 10-bit fine code and the 22-bit
integrator in the logic, and `MAKEFLAGS=NUM_CORES=2` in place of the
four threads of `config.mk`) are given below.

| figure | value | limit |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_slow_ns | 0.095 | at least 0 |
| hold_slack_slow_ns | 0.040 | at least 0 |
| setup_slack_fast_ns | 0.539 | at least 0 |
| hold_slack_fast_ns | 0.025 | at least 0 |
| cell_count | 4556 | |
| area_um2 | 517 | |
| power_mw | 1.113 | |

The 1.113 mW stands in the loop's power in place of the
0.5 mW that the architecture, section 5, estimates for the logic. The run
took 8.0 minutes of wall time and 762 CPU seconds.

## 4 Planted fault

The fault `tests/faults/flow_fb_period_in_ns.patch` writes the fb period in
ns (3.077) where the SDC is in ps. It is caught by the row flow_setup_slow.
Applied in a copy of the repository and run with signoff sim in
/tmp/mamspine/s7/flow/fault1, it gave setup slacks of -0.626 ns slow and
-0.334 ns fast, with 0 route violations and hold slacks of 0.041 ns and
0.025 ns. That run took 20.5 minutes of wall time and 1469 CPU seconds.

## 5 Design failures

### 5.1 Synthesis had no mapping target

The flow reads its mapping target from the first `-period` of the SDC as
text, and a period given through a Tcl variable left it empty. The period
variable is now named `clk_period`, which the flow reads.

### 5.2 report_units could not be redirected

OpenSTA refused `report_units > file` (STA-0564), and the bench stopped after
a full flow run. The units, the design area and the cell usage are now
captured with `sta::with_output_to_variable` and written by the report
script.

### 5.3 Detailed routing sets the run time

The bench takes longer than the 10 minutes that CI allows it on two cores,
and the detailed router takes most of that. Its first two passes reroute
every net and take over 3 minutes each on two threads, whatever the
violation count. The runs that were tried are listed below. Each stopped
run was ended after its first passes.

| run | settings | first passes (min:s, violations left) | bench |
|---|---|---|---|
| try1 | 40 %, no padding, routing to M7 | 2:57 (836), 3:33 (66) | stopped |
| try2 | 30 %, density 0.45, padding 2 and 1 | 3:44 (723) | stopped |
| try3 | 40 %, padding 1 and 1, area mapping | 3:24 (482), 3:27 (44) | stopped |
| record1 | as try3, routing to M5 | 3:17 (584), 3:25 (60), 0 after three more | 14 min 32 s wall, 1393 CPU s |
| sim1 | as record1, under signoff sim | 4:07 (584), 5:15 (60), 0 after three more | ended at 20 minutes in the final report |

The flow steps before routing take 4.6 minutes in record1, about 9 s of
each for reading the two corners' Liberty. The sim1 run met a loaded
machine (load average above 6 on 8 cores) and got 0.9 to 1.5 cores. The
10-minute wall time is not met. The flow now runs detailed routing on four
threads (NUM_CORES). In the whole run of commit 93fa2bb the bench ran at
the lowest priority behind the loop bench's transistor runs, reached
detailed routing only after 53 minutes and passed its 60-minute bound
there, so it now keeps the normal priority.
