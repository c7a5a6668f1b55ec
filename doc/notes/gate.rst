==================================
Gate and mode switch design notes
==================================

The gate sits between the splitter and the spine driver. Its enable
synchroniser passes the enable request through three transmission-gate
latches on alternate phases of the true input, so the enable reaches the
NAND pair just after a falling inp edge and settles while both outputs are
parked (outp low, outn high). The mode synchroniser passes the
regeneration request through two latches to regen_en, which moves just
after a falling inp edge as well. The latches and their transparent phases
are listed below.

========  ===============  ==================  ==================
latch     input            transparent while   output drives
========  ===============  ==================  ==================
Xen1      en_req           inp low             Xen2
Xen2      en1              inp high            Xen3
Xen3      en2              inp low             enable buffers
Xrg1      regen_req        inp high            Xrg2
Xrg2      rg1              inp low             regen_en
========  ===============  ==================  ==================

1 Gate bench
============

The gate bench runs the DCO at the band nearest 6.5 GHz (found by the
spine bench's band probes) into the spine bench's path: splitter, gate,
spine driver, both lines, far-end pair and receivers into 4 fF. The enable
and regeneration requests come from PWL sources with 20 ps edges through
1 kOhm. Six events are run at 16 request phases, one sixteenth of the DCO
period apart: enable on, regeneration on, regeneration off, enable off,
both on and both off. The requests are 4 DCO cycles apart, and the 96
events are split over two decks of 48 that run side by side. The decks
sweep the phases from opposite ends (0 to 7 and 15 to 8), so that
neighbouring phases run at the same time and drift of the ring does not
open a gap in the sweep.

A probe run of the same deck with the gate closed gives the DCO's edges
and period. Requests that fall inside the probe are placed on its edges,
and later ones at the period of its last nanosecond. The first request
comes at 2.5 ns.

Every far-end pulse at rx_p and rx_n, high and low, is measured between
interpolated crossings at vdd/2 and divided by the DCO period fitted in
the same run. A pulse longer than 125 % of the period is the parked state
only when it is at the parked level, spans an enable request and spans no
disable request. Any other long pulse has lost an edge and counts as
0 %, as does a pulse under 25 % (a runt), and a parked interval that no
pulse spans counts as a lost edge as well. gate.min_pulse_pct is the
smallest share left. The bench fails when the far end holds still for less
than 2 cycles between two gate events, or when the achieved request
phases leave a gap wider than 1.5 phase steps.

The results at the three corners are given in the following table (gate
bench, transistors, whole run of commit 0e1fdfe).

==============================================  ================  ================  ================
figure                                          tt_0p70v_25c      ss_0p665v_125c    ff_0p735v_m40c
==============================================  ================  ================  ================
band, DCO period in the run (ps)                49, 154.83        61, 156.11        25, 154.41
gate.min_pulse_pct                              48.88             48.56             48.79
narrowest and widest pulse (ps)                 75.67, 78.97      75.81, 80.00      75.34, 79.01
narrowest at (phase, event, output)             4, both off,      0, enable on,     8, both off,
                                                rx_n high         rx_n low          rx_n high
runts, lost edges                               0, 0              0, 0              0, 0
pulses counted, events                          960, 96           960, 96           960, 96
request to far-end change (cycles)              0.96 to 2.41      1.12 to 2.57      0.82 to 2.25
widest gap in the phase sweep (steps)           1.09              1.21              1.02
CPU seconds, each event deck                    126.2, 128.6      126.9, 122.9      149.1, 153.4
CPU seconds a simulated ns, event decks         3.87, 3.95        3.88, 3.75        4.60, 4.73
CPU seconds, corner with the probes             284.0             277.9             337.2
==============================================  ================  ================  ================

No runt, lost edge or missing parked state was found at any corner. At
tt_0p70v_25c and ff_0p735v_m40c the narrowest pulse is an rx_n high pulse
that follows a both-off request, before the far end parks. At
ss_0p665v_125c it is an rx_n low pulse after an enable, and the rx_n low
pulses that follow the enables span 48.56 to 49.73 % of the period.

The event decks run at a fixed 1 ps step, and nearly all of their CPU goes
into the device models (91 % in a scratch run at tt made for commit
e03c8c2). Their cost therefore follows the simulated time, which the 16
phases, six events and 4 cycles between events set. Section 7 gives the
reason the step is not coarser.

2 Requests drifted off their phases
===================================

The first version fitted the period of a probe run from 0.3 to 3.4 ns and
placed every request from there. In its tt_0p70v_25c run
(a development run made for commit 27546a7) the probe gave 154.16 ps and the event run
154.43 ps, so over 576 cycles the requests drifted by up to half a cycle
off their phases. The ring's period creeps up by about 0.3 % over the first
4 ns while the bias settles. The probe now runs to 4.5 ns, requests inside
it are placed on its own edges, and later ones use the period of its last
nanosecond. With the decks sweeping from opposite ends, the widest gap in
the sweep was 1.10 phase steps at tt_0p70v_25c against 1.42 with the
phases dealt out in turn (gate bench runs made for commit 27546a7).

3 Both clocks over the CPU budget
=================================

The same run held 96 events at 6.5 GHz and 96 at 5.0 GHz, 6 cycles apart,
in two decks of 89.7 and 115.1 ns. They took 524 and 601 CPU seconds, 1189
for the corner with the probes, against at most 300 a process and 600 a
corner. The pulse shares were 49.03 % at 6.5 GHz and 48.75 % at 5.0 GHz,
both from pulses of the running clock with the far-end pair on rather than
from a gated burst. Only 6.5 GHz is kept, because there the synchroniser
and the NAND pair have the shortest half period to settle in. The duty
rows of the spine bench cover both clocks. The requests were brought to 4
cycles apart. The latency from a request to the far end's change was then
0.92 to 2.37 cycles at tt_0p70v_25c (gate bench), which
leaves the far end steady for at least 2.5 cycles between two gate events.

4 Latency of the complement read at the wrong level
===================================================

The first bench read the far end's latency at the falling edges of both
receivers. rx_n parks high, so its last falling edge before parking is one
cycle early, and the bench stopped on a far end steady for only 1.55
cycles (gate bench run made for commit 27546a7). The latency now looks for the edge
into and out of each output's own parked level.

5 First event during the bias settling
======================================

With the first request at 0.7 ns the narrowest pulse at ss_0p665v_125c
was the first rx_n low pulse after the first enable of each deck, 47.22 %
against 48.2 to 48.6 % for the same pulse of later enables
(gate bench at ss, made for commit 27546a7). The ring's duty was then 50.5 % against
51.2 % once settled. The requests now start at 2.5 ns, where the ring's
period and duty are within 0.1 % of their settled values.

6 Planted fault
===============

The planted fault gate_enable_latch_phase swaps the clock pins of Xen3,
which makes it transparent while inp is high, like Xen2. The enable then
reaches the NAND pair a few latch delays after a rising inp edge, while
the true output is high. The gate bench was run on a patched copy of the
working tree of commit e03c8c2 at tt_0p70v_25c. The first far-end pulse
after each of the 32 enables was a runt at both receivers (64 runts), the
64 last pulses before parking were 25.1 to 27.2 % of the period, and
gate.min_pulse_pct was 0 against at least 40. The run took 182.1 CPU
seconds. In CI the fault runs the gate bench at tt alone, through
``signoff sim`` in the patched copy, once clean and once with the fault:
in the whole CI run of commit afd5f03 the clean copy read 48.88 % and the
patched copy 0 %, with 64 runts among 1088 pulses. The gate bench at tt
took 232.5 CPU seconds in that run.

7 Coarser time step loses the pulse read
========================================

A 2 ps step would halve the bench's CPU, but it reads the pulses about
seven times less accurately. The first 9 ns of the events_1 deck at
tt_0p70v_25c were run at several steps, and every far-end pulse share was
compared with a run at 0.5 ps, as the table below gives (scratch runs made
for commit e03c8c2). The tolerance does not limit the step. With trtol 1
or reltol 2e-4 the 2 ps run took the same time points.

=========  ===========  ===========  ====================  ===================
step (ps)  CPU seconds  time points  DCO period shift (%)  share error, rms
                                                           and largest (pp)
=========  ===========  ===========  ====================  ===================
0.5        40.1         18080        reference             reference
1.0        21.6         9079         +0.008                0.007, 0.016
1.5        17.9         6077         +0.024                0.020, 0.047
2.0        12.4         4582         +0.045                0.051, 0.105
3.0        10.5         3085         +0.107                0.134, 0.277
=========  ===========  ===========  ====================  ===================

Read from the 0.5 ps run at one point in four, the shares moved by at most
0.017 pp, so most of the error at 2 ps is the integration and not the
interpolation of the crossings. The whole bench at 2 ps (tt_0p70v_25c,
signoff sim on the working tree of commit e03c8c2) took 105.4 CPU seconds
against 187.5 at 1 ps on the same machine, with the event decks at 1.36 to
1.39 CPU seconds a simulated ns against 2.49 to 2.60. gate.min_pulse_pct
read 48.84 against 48.88, and the narrowest pulse moved from phase 4 to
phase 3. That move is more than twice the largest error of a 1 ps read, so
the bench keeps the 1 ps step.
