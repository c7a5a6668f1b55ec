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
| SKIP_LAST_GASP | 1 | |
| NUM_CORES | 1 | more threads cost more CPU for the same layout (5.3) |
| SKIP_REPORT_METRICS | 1 | the bench reads only its own reports |
| PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES | empty | no IR-drop analysis in the final report |
| FILL_CELLS | empty | filler and decap cells move no figure (5.5) |

The bench runs every step with `glibc.malloc.hugetlb=1` added to
GLIBC_TUNABLES, so that the heap of detailed routing is kept on huge pages
(5.5).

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

The run below was made with `python3 benches/flow.py` on the working tree
of commit b01bffb, with one thread and the settings of section 1. Its
figures equal, to the last digit printed, those of the same bench with the
settings of commit b01bffb (filler cells placed, 4 kB heap pages), those of
a one-thread run on the working tree of commit e03c8c2 and those of the
whole CI run of commit 0e1fdfe, made on four threads. The typical power is
the 1.744 mW that `python3 benches/flow.py --record` wrote at commit
0e1fdfe.

| figure | value | limit |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_slow_ns | 0.03408 | at least 0 |
| hold_slack_slow_ns | 0.04211 | at least 0 |
| setup_slack_fast_ns | 0.5243 | at least 0 |
| hold_slack_fast_ns | 0.02521 | at least 0 |
| cell_count | 7606 | |
| area_um2 | 886 | |
| power_mw | 1.744 | within 10 % of the record |

The CPU time (user and system) of each step in both runs on the working
tree of commit b01bffb is given below, from the flow's own log of each
step. The rest of the bench's `cpu_seconds` is taken by the three corner
reports (4.7, 4.3 and 7.8 s in a separate run on the same layout) and by
make. Both runs shared the machine with other jobs, which moves the user
time of detailed routing by up to 15 % between runs, so the saving is
read from the system time and from the filler step.

| part | steps | CPU s, settings of b01bffb | CPU s, settings of section 1 |
|---|---|---|---|
| synthesis | 1_1 to 1_synth | 16.4 | 13.9 |
| floorplan | 2_1 to 2_4 | 17.6 | 16.4 |
| placement | 3_1 to 3_5 | 40.2 | 50.3 |
| clock tree | 4_1 | 17.0 | 17.0 |
| global route | 5_1 | 43.9 | 44.8 |
| detailed route, user | 5_2 | 991.1 | 944.1 |
| detailed route, system | 5_2 | 53.0 | 13.4 |
| filler cells | 5_3 | 4.4 | 0.3 |
| density fill (a copy) | 6_1 | 4.2 | 5.3 |
| final report and SPEF | 6_report | 11.8 | 13.5 |
| corner reports and make | | 32.1 | 35.2 |
| whole bench | | 1231.6 | 1154.0 |

The runs took 20.6 and 19.2 minutes of wall time. No GDS is merged in
either.

## 4 Synthesis check

`make flow-synth-check` runs only the flow's synthesis and times the
netlist in OpenROAD at the slow corner (SS Liberty) against `pll_logic.sdc`
with ideal clocks and no wire load. Yosys leaves rst_n and the falling-edge
decision flop driving hundreds of pins unbuffered, so the ports are
buffered and the netlist is repaired for slew and setup, with the flow's
20 ps margin, as the flow does at placement. The check prints
`synth_setup_slack_slow_ns`, the worst setup slack over all path groups,
and fails when it is negative or when a report is missing or garbled. The
work folder is `build/flow_synth`, cleared at every run.

The planted fault `tests/faults/flow_fb_period_in_ns.patch` writes the fb
period in ns (3.077) where the SDC is in ps. The check's results on the
working tree of commit e03c8c2 and on a copy with the patch applied are
given below.

| tree | synth_setup_slack_slow_ns | worst group | CPU s |
|---|---|---|---|
| clean | 0.03397 | clk | 14.8 |
| fb period in ns | -0.6604 | fb | 18.1 |

The whole flow catches the same fault in its row flow_setup_slow, at the
cost of a full layout run.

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

### 5.3 Threads cost CPU without shortening the run

In the whole CI run of commit 0e1fdfe the flow ran on four threads and took
1537 CPU seconds on a loaded machine. Every parallel step spent far more
CPU than the same step on one thread of a run on the working tree of commit
e03c8c2: global placement took 111 CPU seconds against 21, for the same
placement. The flow now runs on one thread and gave the same figures in
1015 CPU seconds.

### 5.4 Detailed routing sets the run time

Detailed routing took 836 of the 1015 CPU seconds of the one-thread run on
the working tree of commit e03c8c2, and 957 of 1154 in the run of section 3.
The passes of the first run are given below.

| pass | CPU s | violations left |
|---|---|---|
| 0, first routing | 281 | 1395 |
| 1, rip-up and reroute | 318 | 183 |
| 2, rip-up and reroute | 141 | 125 |
| 3, repair | 60 | 3 |
| 4, guides | 2 | 0 |

The violations after the first pass are spread over the whole die, most of
them M2 end-of-line keep-outs and spacing at cell pins, so the second pass
reroutes nearly every region. Two one-thread reruns of the first pass from
the placement of the CI run of commit 0e1fdfe, one with placement density
0.45 and one with detailed-placement padding of 2 sites, left 1290 and 1404
violations and were not kept.

### 5.5 Filler cells and heap pages cost CPU for no figure

In the run with the settings of commit b01bffb, detailed routing took 53 s
of system time, with 20 million minor page faults over the bench. Its
routing grids are built and freed all through the run on 4 kB pages. With
`glibc.malloc.hugetlb=1` the bench took 1.2 million faults and detailed
routing 13 s of system time. The user time is unchanged: two runs of the
first two routing passes from the same global route, one after the other,
took 632.4 and 633.0 user seconds and 36.4 and 10.6 system seconds, without
and with the setting. Every result file from synthesis to `5_2_route.odb`
has the same SHA-1 in both settings.

Filler placement took 4.4 CPU seconds and put 13416 filler and decap cells
into the layout. None of them has a Liberty entry or a signal net, so with
FILL_CELLS empty every timing, area and power report of the bench is
byte-identical, and report_cell_usage loses only its fill-cell row, which
the cell count leaves out. The SPEF loses only the fillers' names.
