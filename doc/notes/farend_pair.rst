===========================
Far-end pair sizing
===========================

The far-end pair (blocks/farend_pair.sp) is a pair of back-to-back
inverters across the far ends of the two spine lines. regen_en switches it
through a pmos header and an nmos footer on each inverter, so with the
pair off its inverter devices still load the lines but carry no current.
The pair stays at 8 fins per inverter device with 16-fin headers and
footers, the size it had before this study. Its devices are listed below.

=======  ===========  ====  =================================================
device   role         fins  reason for the size
=======  ===========  ====  =================================================
Nmp1     enable inv.  1     static control
Nmn1     enable inv.  1     static control
Nmp3     inverter     8     least JA rise with doubled wire loads (section 3)
Nmn3     inverter     8     equal to Nmp3
Nmp2     header       16    twice the inverter, small series drop
Nmn2     footer       16    twice the inverter, small series drop
Nmp4-5   mirror       16/8  mirror of Nmp2 and Nmp3
Nmn4-5   mirror       16/8  mirror of Nmn2 and Nmn3
=======  ===========  ====  =================================================

A back-to-back pair at the line output is reported in the thesis "Study
and comparison of high-speed clock distribution techniques" (section
3.4.3) to help within a moderate size range and to hurt when too large,
because it then holds the old state against the next transition. The
sweep below shows both ranges on this spine.

1 Sweep method
==============

The study runs inside the spine bench when SPINE_PAIR_SWEEP is set
(mamspineclock/pairsweep.py, started by ``make pair-sweep``). For each
pair size it writes a copy of the corner's cells with the farend_pair
subcircuit resized and runs the bench's jitter deck on that copy, in its
own run folder. The sizes are 0 (the subcircuit keeps its ports and holds
no device), 8, 16, 24, 32, 48, 64 and 96 inverter fins per device, with
header and footer at twice that and the enable inverter unchanged. Each
size is run at 5.0, 5.5, 6.0 and 6.5 GHz with regen_req high (pair on) and
low (pair off). The deck is the bench's own (eight 0.5 ps tones, 32-cycle
window after 6 warm-up cycles, 1 ps step), with v(far_p) and v(far_n)
written as well. The sweep was run at the three corners with nominal loads
and with every wire load doubled (``--at wire=2``), which gives 384 runs,
three ngspice processes at a time.

The figures of each run are defined below.

===============  ============================================================
figure           definition
===============  ============================================================
JA               largest gain of the eight tones from the source to rx_p or
                 rx_n (spinebench.jitter_result)
rise, fall       mean 20-80 % time of the rising and falling edges of
                 far_p - far_n in the JA window, the levels being the
                 medians of the half-cycle extremes
swing            difference of those two levels
power            mean power of the spine supply (splitter to receivers)
                 in the JA window
far end stuck    rx_p or rx_n gives fewer rising edges than cycles in the
                 window. Such a run has no JA
===============  ============================================================

Runs of the pair-omitted netlist in the two modes are the same circuit
apart from the state of the gate's mode latches, and their JA differs by
up to 0.0017 (tt_0p70v_25c, 5.0 GHz). Differences of that size are not
resolved by the deck.

2 Results
=========

The peak JA over the four clocks in both modes, the worst difference
between the modes over the clocks (pair on less pair off, clock in GHz),
and the far-end figures at 6.5 GHz are given below. A stuck entry gives
the number of clocks at which the far end stuck.

==============  =======  ====  =======  =======  =============  ===========  ===========  =============
corner          loads    fins  JA on    JA off   worst on-off   rise ps      swing mV     power mW
                                                                on / off     on / off     on / off
==============  =======  ====  =======  =======  =============  ===========  ===========  =============
tt_0p70v_25c    nominal     0  1.0116   1.0107   +0.0017 (5.0)  22.3 / 22.3  1384 / 1384  0.893 / 0.893
tt_0p70v_25c    nominal     8  1.0068   1.0119   -0.0016 (5.0)  21.4 / 22.7  1394 / 1378  0.925 / 0.903
tt_0p70v_25c    nominal    16  1.0051   1.0123   -0.0026 (6.0)  20.8 / 23.0  1400 / 1371  0.956 / 0.913
tt_0p70v_25c    nominal    24  1.0042   1.0152   -0.0040 (5.0)  20.4 / 23.4  1402 / 1364  0.989 / 0.922
tt_0p70v_25c    nominal    32  1.0036   1.0178   -0.0056 (5.0)  20.1 / 23.7  1404 / 1356  1.023 / 0.930
tt_0p70v_25c    nominal    48  1.0026   1.0219   -0.0044 (5.0)  20.2 / 24.4  1404 / 1341  1.100 / 0.947
tt_0p70v_25c    nominal    64  1.0032   1.0278   -0.0085 (5.0)  20.9 / 25.0  1404 / 1324  1.191 / 0.962
tt_0p70v_25c    nominal    96  1.0954   1.0381   +0.0573 (6.5)  24.8 / 26.0  1402 / 1289  1.457 / 0.990
tt_0p70v_25c    doubled     0  1.1864   1.1864   +0.0001 (6.0)  39.6 / 39.6  796 / 796    1.102 / 1.102
tt_0p70v_25c    doubled     8  1.2205   1.1886   +0.0319 (6.5)  39.5 / 39.3  859 / 785    1.173 / 1.101
tt_0p70v_25c    doubled    16  1.2510   1.1918   +0.0592 (6.5)  38.7 / 39.2  902 / 776    1.242 / 1.101
tt_0p70v_25c    doubled    24  1.2858   1.1941   +0.0917 (6.5)  37.4 / 39.0  925 / 767    1.307 / 1.101
tt_0p70v_25c    doubled    32  1.3361   1.1967   +0.1395 (6.5)  35.3 / 38.8  925 / 758    1.365 / 1.100
tt_0p70v_25c    doubled    48  stuck 1  1.2012   stuck          - / 38.5     - / 741      1.338 / 1.100
tt_0p70v_25c    doubled    64  stuck 4  1.2067   stuck          - / 38.2     - / 726      1.279 / 1.099
tt_0p70v_25c    doubled    96  stuck 4  1.2145   stuck          - / 37.7     - / 698      1.363 / 1.098
ss_0p665v_125c  nominal     0  1.0583   1.0583   +0.0006 (6.0)  30.8 / 30.8  1187 / 1187  0.859 / 0.859
ss_0p665v_125c  nominal     8  1.0568   1.0616   -0.0046 (5.0)  30.4 / 31.0  1212 / 1175  0.896 / 0.863
ss_0p665v_125c  nominal    16  1.0553   1.0647   -0.0094 (6.5)  29.9 / 31.2  1231 / 1164  0.931 / 0.867
ss_0p665v_125c  nominal    24  1.0540   1.0689   -0.0145 (5.0)  29.5 / 31.4  1245 / 1154  0.965 / 0.871
ss_0p665v_125c  nominal    32  1.0525   1.0716   -0.0187 (5.0)  29.3 / 31.6  1255 / 1143  1.000 / 0.875
ss_0p665v_125c  nominal    48  1.0523   1.0780   -0.0247 (5.0)  29.1 / 31.9  1267 / 1122  1.070 / 0.881
ss_0p665v_125c  nominal    64  1.0573   1.0843   -0.0270 (6.5)  29.3 / 32.2  1272 / 1102  1.146 / 0.887
ss_0p665v_125c  nominal    96  1.5898   1.0980   +0.4918 (6.5)  31.0 / 32.6  1262 / 1062  1.326 / 0.897
ss_0p665v_125c  doubled     0  1.2734   1.2732   +0.0002 (6.5)  40.0 / 40.0  500 / 500    0.915 / 0.915
ss_0p665v_125c  doubled     8  1.3061   1.2744   +0.0317 (6.5)  39.8 / 39.8  526 / 494    0.954 / 0.915
ss_0p665v_125c  doubled    16  1.3635   1.2757   +0.0877 (6.5)  39.2 / 39.7  547 / 490    0.990 / 0.915
ss_0p665v_125c  doubled    24  8.4062   1.2776   +7.1286 (6.5)  37.6 / 39.6  553 / 485    1.020 / 0.914
ss_0p665v_125c  doubled    32  stuck 1  1.2800   stuck          - / 39.5     - / 480      1.027 / 0.914
ss_0p665v_125c  doubled    48  stuck 4  1.2849   stuck          - / 39.3     - / 472      1.028 / 0.914
ss_0p665v_125c  doubled    64  stuck 4  1.2898   stuck          - / 39.1     - / 463      1.035 / 0.913
ss_0p665v_125c  doubled    96  stuck 4  1.3003   stuck          - / 38.8     - / 448      1.047 / 0.913
ff_0p735v_m40c  nominal     0  1.0041   1.0036   +0.0008 (5.0)  14.5 / 14.5  1489 / 1489  0.884 / 0.884
ff_0p735v_m40c  nominal     8  1.0036   1.0033   +0.0021 (6.5)  13.8 / 14.9  1488 / 1486  0.914 / 0.900
ff_0p735v_m40c  nominal    16  1.0043   1.0060   +0.0024 (6.0)  13.4 / 15.3  1486 / 1484  0.947 / 0.915
ff_0p735v_m40c  nominal    24  1.0054   1.0041   +0.0013 (6.5)  13.1 / 15.7  1484 / 1481  0.982 / 0.930
ff_0p735v_m40c  nominal    32  1.0034   1.0032   +0.0003 (6.5)  13.1 / 16.1  1483 / 1477  1.021 / 0.945
ff_0p735v_m40c  nominal    48  1.0051   1.0055   +0.0023 (6.0)  13.5 / 17.0  1481 / 1470  1.110 / 0.974
ff_0p735v_m40c  nominal    64  1.0047   1.0083   -0.0005 (6.0)  14.5 / 17.8  1480 / 1461  1.224 / 1.001
ff_0p735v_m40c  nominal    96  1.0117   1.0115   +0.0002 (6.5)  19.9 / 19.3  1478 / 1439  1.613 / 1.053
ff_0p735v_m40c  doubled     0  1.0872   1.0876   -0.0000 (5.0)  35.3 / 35.3  1162 / 1162  1.268 / 1.268
ff_0p735v_m40c  doubled     8  1.0899   1.0930   -0.0030 (6.5)  34.5 / 35.2  1249 / 1145  1.376 / 1.271
ff_0p735v_m40c  doubled    16  1.0897   1.0968   -0.0071 (6.5)  33.8 / 35.1  1298 / 1129  1.475 / 1.273
ff_0p735v_m40c  doubled    24  1.0936   1.1027   -0.0091 (6.5)  33.4 / 35.0  1322 / 1113  1.576 / 1.274
ff_0p735v_m40c  doubled    32  1.1073   1.1067   +0.0006 (6.5)  33.8 / 35.0  1328 / 1098  1.684 / 1.276
ff_0p735v_m40c  doubled    48  1.2168   1.1139   +0.1028 (6.5)  34.6 / 34.8  1251 / 1070  1.939 / 1.278
ff_0p735v_m40c  doubled    64  stuck 4  1.1220   stuck          - / 34.6     - / 1044     1.566 / 1.281
ff_0p735v_m40c  doubled    96  stuck 4  1.1361   stuck          - / 34.1     - / 995      1.612 / 1.284
==============  =======  ====  =======  =======  =============  ===========  ===========  =============

doc/figures/far_end_pair_sweep.png plots the two JA columns against the
pair size, one panel per corner. With nominal loads the pair on lowers
JA against the pair off at tt_0p70v_25c and ss_0p665v_125c for every size
from 8 to 64 fins, by more as the size grows, and 96 fins raises it. At
ff_0p735v_m40c the two modes agree within 0.0024 at every size, which is
about the resolution of the deck. With doubled loads the line ends reach
only 57 % (tt_0p70v_25c), 38 % (ss_0p665v_125c) and 79 % (ff_0p735v_m40c)
of the full differential swing at 6.5 GHz. There the pair on raises JA at
tt_0p70v_25c and ss_0p665v_125c at every size, by more as it grows, and
lowers it at ff_0p735v_m40c up to 24 fins. From 32 fins at
ss_0p665v_125c, 48 fins at tt_0p70v_25c and 64 fins at ff_0p735v_m40c the
pair holds the far end against the driver, and at 24 fins at
ss_0p665v_125c and 6.5 GHz the far end toggles with a JA of 8.4.

3 Choice of size
================

The size was chosen by the following rule, which tools/pair_sweep.py
applies to the six CSVs.

1. A size is usable only when the far end toggles in both modes at every
   corner, clock and load.
2. A usable size qualifies when JA with the pair on is at or below JA with
   it off at nominal loads, clock by clock, at every corner.
3. Of the qualifying sizes, the one whose worst difference (on less off)
   with doubled loads is lowest is taken. With none qualifying, the usable
   size lowest in that difference is taken.

Only 64 fins meets step 2, and it sticks with doubled loads at all three
corners, so it is not usable. No usable size meets the nominal condition
everywhere. Every usable size (8, 16 and 24 fins) misses it only at
ff_0p735v_m40c, by at most +0.0021 (8 fins, 6.5 GHz), +0.0024 (16 fins,
6.0 GHz) and +0.0013 (24 fins, 6.5 GHz). Step 3 then gives 8 fins, with
a worst doubled-load difference of +0.0319 (tt_0p70v_25c, 6.5 GHz)
against +0.0877 for 16 fins and +7.13 for 24 fins.

The ff_0p735v_m40c misses of 8 fins were rerun at a 0.5 ps step in a
scratch run (same netlists, both modes, the four clocks). JA with the pair
on was then 1.0001, 1.0003, 1.0004 and 1.0003 against 1.0005, 1.0006,
1.0006 and 1.0005 off at 5.0, 5.5, 6.0 and 6.5 GHz, so the nominal
condition is met there at the finer step. Of the pair-omitted runs only
6.5 GHz was rerun at that step (1.0006 in both modes). The other corners
were not rerun at 0.5 ps.

The peak JA of the chosen size in both modes is given below for each
corner, beside the pair-omitted spine (regen_req high) and with the
difference of the two peaks in the last column. The worst clock is
6.5 GHz in every case but ff_0p735v_m40c with nominal loads and the pair
off (6.0 GHz).

==============  =======  ==========  ==========  ==========  =============
corner          loads    no pair     8 fins on   8 fins off  on less off
==============  =======  ==========  ==========  ==========  =============
tt_0p70v_25c    nominal  1.0116      1.0068      1.0119      -0.0051
tt_0p70v_25c    doubled  1.1864      1.2205      1.1886      +0.0319
ss_0p665v_125c  nominal  1.0583      1.0568      1.0616      -0.0048
ss_0p665v_125c  doubled  1.2734      1.3061      1.2744      +0.0317
ff_0p735v_m40c  nominal  1.0041      1.0036      1.0033      +0.0003
ff_0p735v_m40c  doubled  1.0872      1.0899      1.0930      -0.0031
==============  =======  ==========  ==========  ==========  =============

4 What the pair buys
====================

With nominal loads the 8-fin pair lowers the peak JA by 0.005 at
tt_0p70v_25c and ss_0p665v_125c against the pair off, and by 0.005 and
0.0015 against the spine without a pair. It shortens the far-end 20-80 %
rise at 6.5 GHz from 22.7 to 21.4 ps (tt_0p70v_25c), 31.0 to 30.4 ps
(ss_0p665v_125c) and 14.9 to 13.8 ps (ff_0p735v_m40c), and raises the
differential swing by 16, 37 and 2 mV. It costs 0.014 to 0.033 mW of the
spine supply at 6.5 GHz. With doubled loads it raises the peak JA by 0.032
at tt_0p70v_25c and ss_0p665v_125c and lowers it by 0.003 at
ff_0p735v_m40c, so it brings no layout margin at the slow and typical
corners, and the pair off is the better mode there.

The far-end duty cycle and the receivers' offset sensitivity were run
with the pair of the tree (8 fins) and ``SPINE_PAIR_SWEEP=receiver``. The
study uses the bench's duty deck (transistor DCO at fine code 512 in the
band nearest 6.5 GHz, duty cycle over the whole cycles after 800 ps) with
regen_req high or low, once without offsets and once with +10 mV of
delvtrand on xrxp.nmn1 alone. The duty cycles are given below in percent.

==============  ====  =========  ====  ==========  ==========  ==========  =============
corner          band  clock GHz  pair  rx_p        rx_n        line        rx_p, +10 mV
==============  ====  =========  ====  ==========  ==========  ==========  =============
tt_0p70v_25c    49    6.489      on    49.551      49.659      50.043      49.201
tt_0p70v_25c    49    6.489      off   49.566      49.636      50.023      49.192
ss_0p665v_125c  61    6.457      on    49.565      51.376      50.884      48.962
ss_0p665v_125c  61    6.457      off   49.765      51.536      50.865      49.121
==============  ====  =========  ====  ==========  ==========  ==========  =============

The offset moves rx_p by -0.350 % with the pair on and -0.375 % with it
off at tt_0p70v_25c, and by -0.603 % and -0.644 % at ss_0p665v_125c, so
the pair lowers the receiver's offset sensitivity by 7 % and 6 %. rx_n
and the line moved by 0.0013 % or less. Without offsets the two modes
differ by 0.20 % at most (rx_p at ss_0p665v_125c).

5 Design failures
=================

**Far end held by the pair.** The first doubled-load sweep at
tt_0p70v_25c stopped with "3 rises and 3 falls in a window of 32 cycles"
(48 fins, pair on, 6.5 GHz). With doubled loads the line ends no longer
reach the rails within a half period, and a pair that can hold that state
against the 148/128-fin driver through the doubled line latches. The sweep
now checks that both receivers toggle in every cycle, records a run that
does not as stuck, and the rule of section 3 excludes any size that
sticks.

6 Runs
======

The sweep ran on commit 5a9cfb5 with uncommitted changes in the work
tree. The tt_0p70v_25c nominal and the ss_0p665v_125c nominal and doubled
runs were made in the work tree by ``make pair-sweep``, with the blocks
and spine bench of 5a9cfb5 plus the study hook of the bench. During that
target the bench's jitter deck gained a rail argument in the work tree,
and the ff_0p735v_m40c runs of the target failed before any simulation
with "jitter_deck() missing 1 required positional argument: 'rail'". The
ff_0p735v_m40c runs, the tt_0p70v_25c doubled-load rerun and the receiver
study were then made with the same signoff commands in a clone of
5a9cfb5 carrying the study hook and pairsweep.py, into the same build
folders. The CSVs record a hash of the cells outside the pair, which is
the same (655e21a48b) in all six. The first two CSVs (tt_0p70v_25c and
ss_0p665v_125c, nominal) were written before the far-end column existed,
and it was added afterwards from their saved waveforms with the same
toggle check (all runs toggled). Those cells hold the earlier splitter
on vdd and the DCO output row on vdd. From the gate on, the path is that
of commit ef66e89, whose spine bench gives the pair's figures on the
present splitter (design notes Spine, section 3).

The CPU time of the runs, each measured by wait4 on its own ngspice
process, is given below.

=============================================  =====  ==========
runs                                           count  CPU s
=============================================  =====  ==========
size sweep, 6 corner and load sets             384    3676
doubled-load tt_0p70v_25c sweep that failed    64     about 660
receiver study with band probes                8      48
0.5 ps scratch check at ff_0p735v_m40c         10     152
=============================================  =====  ==========

The sweep simulated 2697 ns at 1.36 CPU seconds a simulated nanosecond
(6.4 to 14.3 CPU seconds a run). The failed sweep's CPU time was not
recorded and is taken from its rerun. Sizes between 0 and 8 fins, a
header ratio other than 2 and the offset study at ff_0p735v_m40c were
not run.
