==========
Spine path
==========

The spine path takes the DCO's single-ended output to the far-end taps:
splitter, gate and mode switch, spine driver, two 500 um lines, the
far-end pair and the two receivers into 4 fF. This note gives the duty
path as it is, its duty budget by stage, the far-end duty over the spine
bench's 40 mismatch seeds, the limit that the DCO sets on it, the attempts
at the duty rows, both spine modes and the design failures met on the
way. The far-end pair's size comes from the sweep of the design notes
Far-end pair sizing, and the mid-line repeater is the study of the design
notes Spine with mid-line repeaters.

1 Duty path
===========

The DCO's output row (Nop and Non in blocks/dco.sp) runs from the ring
rail vring, which is a port of the dco block, so its trip point sits at
the centre of the ring's swing at every corner. The pmos has 6 fins
against 4 of the nmos, because an inverter of equal fins on the 0.59 to
0.66 V rail trips below half the rail (the DCO output ran at 47.6 to
49.0 % with 4 and 4 fins, and 49.9 to 50.3 % with 6 and 4, scratch runs
without offsets at the three corners).

The splitter (blocks/splitter.sp) works in three steps, all with matched
sizes and no skew.

* On the ring rail, the true path is two inverters (2 and 4 fins) and the
  complement path an always-on pass gate and one inverter of the same
  sizes. A cross-coupled pair of half their drive between a and ab makes
  the two switch together, so a delay difference between the paths moves
  both edges alike and leaves the duty cycle alone.
* A cross-coupled level shifter lifts a and ab to vdd. x falls when a
  rises and rises after ab rises, so both edges of x start from a rising
  input and the rail-side swing is read by the same kind of device on
  every edge. Its nmos have 12 fins against 4 of the pmos.
* x rises one pull-up later than y falls, so an inverter on x alone would
  be high for too long. The output inverters (4 fins) carry a
  cross-coupled pair as strong as themselves, so the early falling edge of
  either side sets both outputs.

The receivers (blocks/farend_rx.sp) are inverters of 16 and 16 fins. The
spine driver keeps the 1.12 to 1.15 times wider pmos of section 8.4, which
balances its rise and fall at ss. The far-end pair keeps 8 fins per
inverter device (design notes Far-end pair sizing).

Without offsets, in scratch runs of the bench's duty deck at the bands of
5.0 and 6.5 GHz, the receivers ran at 49.0 to 50.7 % at the three corners
and at 48.5 to 51.5 % at the four crossings of the design notes
Crossings (there with the corner's bands, so at 3.4 to 8.8 GHz). What is
left follows the DCO, which runs at 49.3 to 51.2 % over the crossings
because the ring's own duty cycle moves with them.

The spine bench (mamspineclock/spinebench.py) measures the duty cycle of
both receivers over 40 fixed seeds at the bands nearest 5.0 and 6.5 GHz,
each seed drawing a delvtrand of 10 mV sigma for every one of the path's
195 devices, and prints the seed count (duty_seeds). Its jitter runs feed
the splitter from a stand-in of the DCO output row on a source at the ring
rail's level, which the bench's DCO probes measure at the 6.5 GHz band
(ring_rail_v), and they run at a 0.5 ps step, which resolves 0.001 of
jitter amplification near unity. The spine power counts the splitter's
rail side. The bench's runs and their CPU time are given in section 9.

2 Duty budget by stage
======================

With ``SPINE_BUDGET=6p5`` the spine bench runs its duty deck once without
offsets and once for each device with a delvtrand of +10 mV alone, and
writes the change of each duty cycle to budget.csv. The DCO's band, fine
and proportional units are left out. The standard deviation of each stage
at 10 mV sigma, as the root-sum-square of its devices, is given below at
rx_p and 6.5 GHz. The first column is the design before this path (run
for commit 1bd5fbe), the second the first cut of this path in scratch runs
of the same deck (level shifter at 4 and 2 fins, output latch at 3 fins),
and the last two the study runs of the bench for commit ef66e89 (124 runs
each, 645 and 638 CPU seconds).

==============  ===========  ===========  ==============  ==============
stage           before, tt   first cut,   ef66e89, tt     ef66e89, ss
                (%)          tt (%)       (%)             (%)
==============  ===========  ===========  ==============  ==============
ring            0.907        0.885        0.887           1.182
DCO output      0.646        0.633        0.635           0.834
splitter        0.204        0.587        0.443           0.711
gate            0.193        0.200        0.196           0.324
driver          0.367        0.368        0.366           0.615
far-end pair    0.060        0.059        0.059           0.089
receivers       0.483        0.484        0.483           0.794
all             1.300        1.393        1.340           1.929
==============  ===========  ===========  ==============  ==============

The splitter's share is twice that of the earlier splitter, because the
path now has four stages (two on the rail, the level shifter and the
outputs) where it had two, and each of its devices moves the duty cycle
by up to 0.16 % for 10 mV at tt. The level shifter's pmos were the largest single
terms in the first cut (0.29 % each). With its nmos at 12 fins instead of
4 they are 0.16 %. At ss every stage's share is 1.3 to 1.7 times that at
tt, because the slower stages stretch a duty error on its way, and the
ring and the DCO output row alone give 1.44 %.

The budget is linear at 10 mV. Each seed's offsets weighted by the
table predict its rx_p and rx_n at 6.5 GHz within 0.11 % at tt and 0.16 %
at ss for all 40 seeds (residual standard deviation 0.04 and 0.06 %).

3 Far-end duty over 40 seeds
============================

The spine bench gave the figures below for commit ef66e89. Duty is the
lowest and highest receiver duty cycle of the 40 seeds at both clocks,
line the same for the line differential, JA the peak jitter amplification
over 5.0 to 6.5 GHz with the pair on and off, and regen - plain the
largest difference between the two modes at any of the four clocks.

==============  =============  =============  ===============  ==============  ========  ========
corner          duty (%)       line (%)       JA on / off      regen - plain   power mW  CPU s
==============  =============  =============  ===============  ==============  ========  ========
tt_0p70v_25c    46.72 - 52.75  47.06 - 52.54  1.007 / 1.011    -0.0017         0.959     598
ss_0p665v_125c  46.42 - 54.75  46.96 - 54.34  1.056 / 1.061    -0.0053         0.926     591
ff_0p735v_m40c  46.72 - 52.70  47.09 - 51.60  1.001 / 1.001    +0.0005         0.956     596
==============  =============  =============  ===============  ==============  ========  ========

The same bench at the four crossings of the design notes Crossings,
each a corner with its temperature, supply or passives moved (``signoff
sim`` with ``--at``, commit ef66e89), gave the figures below. The bench
probes its own bands there, so the clocks are again near 5.0 and 6.5 GHz.

======================================  =============  =============  ===============  ========
crossing                                duty (%)       line (%)       JA on / off      power mW
======================================  =============  =============  ===============  ========
ss, 0.665 V, -40 C, passives +20 %      45.39 - 53.91  47.72 - 54.28  1.035 / 1.042    0.916
ff, 0.665 V, 125 C, passives -20 %      45.78 - 54.06  45.91 - 51.82  1.000 / 1.001    0.805
ss, 0.665 V, 125 C, passives -20 %      45.94 - 54.32  45.88 - 52.80  1.005 / 1.007    0.729
ff, 0.735 V, -40 C, passives +20 %      46.46 - 52.25  47.29 - 52.17  1.014 / 1.023    1.251
======================================  =============  =============  ===============  ========

Each run took 602 to 638 CPU seconds. The regenerating mode reads lower
than the plain mode at every clock of every crossing, at the closest
clock by 0.0006 to 0.0055.

With every wire load doubled (``--at wire=2``, commit ef66e89) the bench
gave the figures below. The line's slower edges stretch every duty error
on its way, most at ss_0p665v_125c, where the line differential alone
spans 42.0 to 62.8 %.

==============  =============  =============  ===============  ========
corner          duty (%)       line (%)       JA on / off      power mW
==============  =============  =============  ===============  ========
tt_0p70v_25c    42.87 - 55.26  45.20 - 55.54  1.218 / 1.188    1.213
ss_0p665v_125c  39.92 - 64.65  42.02 - 62.79  1.312 / 1.275    0.991
ff_0p735v_m40c  44.69 - 52.63  46.61 - 52.32  1.089 / 1.092    1.421
==============  =============  =============  ===============  ========

4 Limit set by the DCO
======================

The ring and the DCO output row put a duty error on the DCO output that
every later stage carries to the far end, and no stage after them can
tell it from the clock. Their offsets are the largest terms of the budget
(0.89 and 0.64 % at tt, 1.18 and 0.83 % at ss), and their sizes and their
load on the ring are fixed by the band table and the model's case files.

Weighted by the budget, the ring and output row alone move the receivers
of the bench's 40 seeds by -1.81 to +2.70 % at tt and by -3.51 to +3.54 %
at ss, both worst for seed 22 (the ring alone: 2.29 and 2.99 %). A margin
of a point (48 to 52 %) over 40 seeds is therefore out of reach at tt for
any spine path, and at ss even the specification's 47 to 53 % is, unless
the rest of the path happens to cancel the DCO's error for the seeds that
set the extremes. Closing the rows needs a change at the DCO: a ring at
twice the frequency with a divide-by-two, or the duty-cycle corrector of
its own register bit, which the specification's rows are judged without.

5 Attempts at the duty rows
===========================

Three designs were run against the duty rows. Attempt 1 skewed the
splitter's output stages (one fin each on three devices) and the
receivers' pmos (15 against 16 fins), sized from runs without offsets at
the three corners. Attempt 2 put an AC-coupled, self-biased inverter in
front of the splitter, whose own trip point moved the duty cycle as much
as the DCO error it removed (0.4 to 0.7 % for 10 mV on either device),
and was not adopted. Attempt 3 is the path of section 1. The figures of
each are given below, with the seeds and the commit they were run for.

=======  ======================  ==============  ==============  ==============  =====================
attempt  seeds                   tt (%)          ss (%)          ff (%)          run
=======  ======================  ==============  ==============  ==============  =====================
1        1 to 20                 47.19 - 51.95   47.49 - 52.82   47.11 - 52.23   spine bench, 1bd5fbe
1        21 to 40                46.66 (low)     54.58 (high)    46.54 (low)     spine bench, seeds only
2        1 to 20                 46.70 - 52.14   47.34 - 53.19   46.65 - 52.05   spine bench, 4d2adfc
3        1 to 40                 46.72 - 52.75   46.42 - 54.75   46.72 - 52.70   spine bench, ef66e89
=======  ======================  ==============  ==============  ==============  =====================

Over 40 seeds attempt 3 misses the lower limit by 0.28 % at tt and ff and
both limits at ss, by 0.58 and 1.75 %. Attempt 1 misses by 0.34 % at tt,
0.46 % at ff and 1.58 % at ss over the same 40 seeds. Attempt 3 holds
without a fixed skew at every corner and crossing and centres the
receivers within a point at the corners and 1.5 points at the
crossings, but its four-stage splitter
adds spread. The rows stay listed with the figures of attempt 3, whose
spread section 4 shows is set by the DCO.

6 Jitter amplification and the far-end pair
===========================================

With nominal loads the pair lowers the peak jitter amplification by
0.004 at tt and 0.005 at ss, and at ff the two modes agree within 0.0005
at every clock, which is the resolution of the 0.5 ps deck there. A
larger pair widens the difference between the modes at tt and ss (0.025
at 48 fins at ss), but
with every wire load doubled the pair raises it at tt and ss at every size
and holds the far end against the driver from 32 fins at ss, so the
sweep's rule keeps 8 fins (design notes Far-end pair sizing). With
doubled loads no single-span driver reaches 1.15 at ss. A repeater pair at
the middle of each line does, at 1.103 with the pairs on and 1.110 with
them off (design notes Spine with mid-line repeaters).

7 Both modes across the range
=============================

The figures of this section come from the whole run of commit f132a27,
with the duty path of section 1.

The far-end pair is switched by regen_en, which the gate's mode
synchroniser takes from regen_req, so the spine runs either regenerating
(pair on) or as the plain tapered chain (pair off). Both modes were
compared at 5.0, 5.5, 6.0 and 6.5 GHz at the three corners.

Jitter amplification is that of the spine bench in the whole CI run of
commit f132a27, in which eight sinusoidal tones of 0.5 ps are put on a
source behind the stand-in for the DCO output row, at a 0.5 ps step, and
the largest of the eight gains is printed. The other figures come from nominal decks without
mismatch that ``make spine-modes`` builds from the spine bench's own duty
deck. These run the transistor DCO at fine code 512 in the band that the
bench's probe finds nearest each clock, and give the spine path (splitter
to receivers and taps) a supply of its own. regen_req is tied to the spine
supply or to ground through 1 kOhm. The decks include the header and cells
of the whole run, copied from its run folders, and the script checked that
the run's spine blocks are those of the tree. At 5.0 and 6.5 GHz the probe
found the bands of the whole run's duty runs at every corner. The figures
are taken over the ten whole cycles of rx_p that follow its first rising
edge after 800 ps, and each duty cycle over the whole cycles of its own
signal from that edge on.

The figures of the mode decks are defined below.

=============  ==============================================================
figure         definition
=============  ==============================================================
duty           mean high time of each receiver output at vdd/2, or of
               far_p - far_n at 0 V (line), in percent of the period
swing          peak-to-peak of far_p - far_n
high min       narrowest high pulse of rx_p and rx_n at vdd/2, in percent
               of the output's own period
low min        narrowest low pulse, in the same way
power          mean power delivered by the spine path's vdd supply (the
               splitter's rail side runs from the DCO's ring rail)
=============  ==============================================================

The figures of both modes at each corner and clock are given below. The
clock is the target of the band probe, and measured is the frequency of
rx_p in the mode deck.

==============  =====  ====  ========  ====  =====  =========  =========  =========  =====  ========  =======  =====
corner          clock  band  measured  pair  JA     rx_p duty  rx_n duty  line duty  swing  high min  low min  power
                GHz          GHz             ps/ps  %          %          %          mV     %         %        mW
==============  =====  ====  ========  ====  =====  =========  =========  =========  =====  ========  =======  =====
tt_0p70v_25c    5.0    40    5.038     on    1.001  50.29      49.20      49.45      1410   49.19     49.70    0.740
tt_0p70v_25c    5.0    40    5.038     off   1.003  50.22      49.12      49.44      1405   49.10     49.77    0.727
tt_0p70v_25c    5.5    43    5.433     on    1.002  50.27      49.18      49.45      1407   49.17     49.72    0.797
tt_0p70v_25c    5.5    43    5.433     off   1.004  50.20      49.09      49.44      1400   49.09     49.79    0.782
tt_0p70v_25c    6.0    46    5.948     on    1.004  50.17      49.25      49.54      1403   49.23     49.82    0.871
tt_0p70v_25c    6.0    46    5.948     off   1.008  50.10      49.15      49.53      1391   49.13     49.90    0.853
tt_0p70v_25c    6.5    49    6.471     on    1.007  49.96      49.43      49.73      1396   49.41     50.03    0.945
tt_0p70v_25c    6.5    49    6.471     off   1.011  49.87      49.32      49.72      1380   49.30     50.11    0.923
ss_0p665v_125c  5.0    56    5.055     on    1.019  50.63      50.03      49.69      1294   49.99     49.35    0.743
ss_0p665v_125c  5.0    56    5.055     off   1.025  50.66      50.05      49.68      1272   50.01     49.32    0.723
ss_0p665v_125c  5.5    58    5.542     on    1.029  50.60      50.20      49.79      1272   50.15     49.32    0.806
ss_0p665v_125c  5.5    58    5.542     off   1.035  50.64      50.22      49.79      1244   50.18     49.29    0.781
ss_0p665v_125c  6.0    60    6.111     on    1.041  50.46      50.55      50.05      1242   50.09     48.89    0.874
ss_0p665v_125c  6.0    60    6.111     off   1.047  50.51      50.59      50.05      1208   50.13     48.84    0.844
ss_0p665v_125c  6.5    61    6.431     on    1.056  50.50      50.62      50.05      1221   50.23     48.94    0.910
ss_0p665v_125c  6.5    61    6.431     off   1.061  50.55      50.67      50.05      1185   50.27     48.88    0.878
ff_0p735v_m40c  5.0    8     4.985     on    1.001  50.46      49.03      49.28      1488   49.02     49.52    0.724
ff_0p735v_m40c  5.0    8     4.986     off   1.001  50.39      48.95      49.28      1489   48.93     49.59    0.713
ff_0p735v_m40c  5.5    15    5.492     on    1.001  50.45      48.99      49.27      1488   48.98     49.54    0.797
ff_0p735v_m40c  5.5    15    5.492     off   1.000  50.37      48.90      49.27      1489   48.89     49.62    0.785
ff_0p735v_m40c  6.0    20    5.968     on    1.000  50.34      49.05      49.35      1488   49.04     49.65    0.866
ff_0p735v_m40c  6.0    20    5.968     off   1.000  50.26      48.95      49.35      1488   48.94     49.73    0.853
ff_0p735v_m40c  6.5    25    6.478     on    1.000  50.28      49.06      49.39      1488   49.05     49.70    0.940
ff_0p735v_m40c  6.5    25    6.478     off   1.001  50.19      48.95      49.38      1487   48.94     49.80    0.926
==============  =====  ====  ========  ====  =====  =========  =========  =========  =====  ========  =======  =====

Jitter amplification is 0.002 to 0.004 lower with the pair on than with it
off at tt_0p70v_25c and 0.005 to 0.006 lower at ss_0p665v_125c, at every
clock. At ff_0p735v_m40c the two modes agree within 0.001, the last digit
that the bench prints. Both modes rise with the clock and peak at
ss_0p665v_125c and 6.5 GHz, at 1.056 with the pair on and 1.061 with it
off, under the specification's 1.15 in both modes. Neither mode meets the
stretch limit of 1.0 at tt_0p70v_25c or ss_0p665v_125c.

The pair keeps the far-end swing up where the line is slowest: at
ss_0p665v_125c the differential swing is 23 to 36 mV larger with the pair
on, at tt_0p70v_25c 5 to 16 mV larger, and at ff_0p735v_m40c the modes
agree within 1 mV. The pair costs 0.011 to 0.032 mW of the spine supply
(1.5 to 3.6 %). The receiver duty cycles of the two modes differ by
0.11 % at most and the line duty cycles by 0.01 % at most. The narrowest
pulse in either mode is 48.84 % of the period, well above the 40 % of the
specification. These are steady clocks without mismatch. The far-end duty
cycle under mismatch is run with the pair on only (section 3), and the
pulses at gating and mode changes are not part of these runs.

The mode decks and band probes were run by tools/spine_modes.py (the
script of ``make spine-modes``) in a clone of commit f132a27 beside its
whole CI run, into build/spine_modes/CORNER, and the jitter amplification
is read from that run's build/signoff/mamspineclock/spec/spine/CORNER/
command.log. The figures are written with the command that made them to
doc/notes/spine_modes.csv, and doc/figures/spine_modes.png plots the
jitter amplification of both modes against the clock at the three
corners. The 24 mode decks took 221 CPU seconds in all and the 18 band
probes 65, on a machine whose transistor loop deck ran at 5.5 to 6.6 CPU
seconds a simulated nanosecond.

8 Design failures
=================

Each entry gives what failed, why, and what was changed. Unless another
source is named, the figures of 8.1 to 8.7 come from scratch runs of the
spine chain fed by a sinusoidally phase-modulated source through an
inverter of the DCO output stage's size, and those of 8.8 and 8.9 from
scratch runs of the bench's duty deck without offsets at the bands of
5.0 and 6.5 GHz.

8.1 Jitter amplification at the slow corner
-------------------------------------------

The first cut (driver chain of 6, 20 and 72 fins, receiver of 4 fins)
gave a peak jitter amplification of 1.34 with the far-end pair on and 1.37
with it off at ss_0p665v_125c and 6.5 GHz. At typical it gave 1.03 and
1.04.

The receiver drove its 4 fF at a fanout near 10 and swung only from 0.04
to 0.62 V at 0.665 V, so every edge started from a level left by the one
before. The 72-fin driver also stopped 20 to 50 mV short of the rails at
the line's near end.

The receiver was raised to 16 fins and the driver chain to 8, 32 and 128
fins, which gave 1.062 (pair on) and 1.067 (pair off) in the same run.

8.2 Mismatch seeds gave identical duty cycles
---------------------------------------------

Six seeds of the duty run returned the same duty cycle to four digits.
The delvtrand alter commands had been written after ``run`` in the control
block, so they reached the devices only after the transient. They now come
before ``run``, and the bench fails when every seed gives the same duty
cycle.

8.3 Finished transient rejected as stopped early
------------------------------------------------

A jitter run that had finished was rejected with "transient stopped at
1.10769e-08 of 1.10769e-08 s". The echoed ``tran_end`` has six significant
digits, and a stop time of a whole number of clock periods needs more, so
the echoed value fell short of the stop time by 2e-6 of it. Every stop
time in the bench is now rounded up to a whole picosecond.

8.4 Systematic duty error in the gate and the driver
----------------------------------------------------

From a 50 % source the gate added 0.6 % to the differential duty cycle at
all three corners. At ss_0p665v_125c and 6.5 GHz both lines also reached
the receivers with their high time 1.3 % short, so the receiver outputs
sat at 51.9 % and 50.7 %.

In the gate the rising input edge passes the NAND pull-down stack on both
outputs, and those stacks were faster than the single pull-up device that
the falling edge passes. In the driver the pmos loses more drive than the
nmos at the slow corner, so the lines rise slower than they fall.

The NAND stacks were cut from 4 to 3 fins (true output) and from 8 to
6 fins (complement), which leaves the gate's differential skew at -0.1 %.
The driver pmos were raised to 36 and 148 fins against nmos of 32 and 128,
which holds the sum of the two receiver duty cycles within 100 ± 0.7 % at
all three corners.

8.5 Band probe with too few edges
---------------------------------

The first ss_0p665v_125c run of the bench stopped with "need at least 2
points, got 1". The band probe at code 24 ran near 1.4 GHz at that corner,
so it left one rising edge in its window, and a straight line through two
probes could not have found the bands anyway, because the period is far
from linear in the code at the low end. The probes now start at codes 32
and 56, run for 2 ns, and are followed by secant steps between the two
nearest probed bands. At ss_0p665v_125c they settle on bands 56 and 62
after four probes.

8.6 Model not found in a parallel run
-------------------------------------

One jitter run at ss_0p665v_125c failed with "Unknown model type
bsimcmg_va". All runs shared one folder, and run_deck rewrites .spiceinit
there before each run, so an ngspice that started at that moment read an
empty file and never loaded the OSDI library. Each run now has its own
folder.

8.7 Jitter run with no operating point at a crossing
----------------------------------------------------

At the crossing of fast devices, 0.735 V, -40 C and passives at +20 %
(ff_0p735v_m40c with rscale and cscale at 1.2), the 6.0 GHz jitter run with
the far-end pair on stopped at its first time point with "Timestep too
small; initial timepoint: trouble with node dco". Dynamic gmin stepping,
true gmin stepping and source stepping had all failed before it, and the
other seven jitter runs of that crossing needed gmin stepping. The jitter
deck alone, run in one ngspice process, repeats the failure in 5 CPU
seconds, and its operating point ends with every node but the source
nodes at NaN.

The jitter runs started from a DC operating point taken with the source
at its value at t = 0, which is 0.385 V at 6.0 GHz and 0.735 V, close to
the stand-in inverter's threshold. Every latch and cross-coupled pair of
the splitter, the gate and the far-end pair is then near balance, and with
the gain of fast devices at -40 C Newton's iteration ran into NaN. The
circuit has a valid operating point there: the same deck converges at once
with the source replaced by a constant of the same value, or with its
expression written out to the same value, and with the source at either
rail. A part on silicon never sits there, because its supply comes up from
zero.

The jitter decks now ramp both supplies from zero in 20 ps and start the
transient with ``uic``, as the duty and probe decks already did, so no
operating point is solved. The warm-up cycles before the window (six
then, four now, section 9) cover the power-up. The failing deck then finished at the crossing with a peak
gain of 1.010. At tt_0p70v_25c the 6.0 GHz and 6.5 GHz runs with the pair
on gave peak gains of 1.0041 and 1.0065 against 1.0043 and 1.0064 before,
and a spine power of 0.9253 mW at 6.5 GHz in both, which is the same to
the four digits that the bench prints.

8.8 Level shifter outputs high for too long
-------------------------------------------

In the first cut of the level shifter (nmos 4 fins, pmos 2) with an output
latch of 1 fin, the splitter's true output ran at 50.3 to 50.9 % and the
complement at 52.6 to 57.6 % over the three corners, while the DCO sat at
47.6 to 49.0 % (scratch runs of the duty deck without offsets). x rises
only after y has fallen and the pmos has pulled it up, so both x and y
were low for 4 to 8 % longer than the rail-side clocks, and each output
inverter stretched its high time by that much.

The output latch went to 4 fins, as strong as the output inverters, so
that the early falling edge of x or y sets both outputs. The two outputs
then add to 99.0 to 99.8 % at every corner.

8.9 Rail-side paths read apart
------------------------------

With the pass-gate path and the two-inverter path on the rail joined only
by a 1-fin pair (rail inverters of 3 and 2 fins), the complement ab was
high for 51.5 % and the true clock a for 49.9 % at ss_0p665v_125c and
6.5 GHz, and the line differential reached 52.8 % there (scratch runs
without offsets). The level shifter reads the
rising edge of a for one edge of x and the rising edge of ab for the
other, so the delay difference between the two paths went straight into
the duty cycle, and a pass gate matches an inverter at one corner only.

The rail latch went to 2 fins, half the inverters that drive a and ab, so
the two switch together. a and ab then add to 100.2 to 100.5 % at every
corner and the line differential sits at 49.3 to 50.2 %.

9 Bench runs and CPU time
=========================

At each corner the spine bench runs three groups of ngspice decks, two
at a time (WORKERS), each in its own folder and on one thread.

* The DCO probes run the DCO and the splitter for 2 ns at a 1 ps step,
  first at band codes 32 and 56 and then at the secant estimates, until
  the bands nearest 5.0 and 6.5 GHz have been probed. This takes four
  probes at tt_0p70v_25c and ff_0p735v_m40c and three at
  ss_0p665v_125c.
* The eight jitter runs (four clocks, both modes) run at a 0.5 ps step
  over four warm-up cycles, the 32-cycle window and one more cycle and
  10 ps. The receivers' window is the source's, moved to the first
  receiver edge after its start, so it lags by up to a cycle. A run whose
  last sample does not reach the end of that window fails.
* The 80 duty runs (40 seeds at two clocks) run to 1.912 ns at a 1 ps
  step and read every whole cycle after 800 ps.

The bench prints the CPU time of each group (cpu_seconds_probes,
cpu_seconds_jitter, cpu_seconds_duty) and the deck speed of the jitter
and duty runs (cpu_s_per_ns_jitter, cpu_s_per_ns_duty), each taken from
the ngspice processes' own rusage. The groups are given below for the
runs at two corners on the working tree of commit e03c8c2, which took
552.9 CPU seconds at tt_0p70v_25c and 490.3 at ss_0p665v_125c in all.

==============  ======  ============  ==============  ==============
group           runs    simulated     tt_0p70v_25c    ss_0p665v_125c
                        (ns)          CPU s (s/ns)    CPU s (s/ns)
==============  ======  ============  ==============  ==============
DCO probes      4 / 3   8.0 / 6.0     13.6            7.6
jitter          8       52.06         152.0 (2.92)    134.9 (2.59)
duty            80      152.96        387.3 (2.53)    347.7 (2.27)
==============  ======  ============  ==============  ==============

The machine was shared with other runs, so the deck speed of the same
deck varies from run to run. The whole run of commit 0e1fdfe, whose duty
and probe runs are bit for bit those above, took 864 CPU seconds at
tt_0p70v_25c.

9.1 Jitter runs
---------------

The jitter runs had six warm-up cycles and two cycles after the window,
56.19 ns in all. Four warm-up cycles and one cycle with 10 ps after the
window cut this to 52.06 ns, 7 % less. A shorter run repeats the samples
of the longer one up to its stop time, so the cut was first read from the
waveforms of the whole run of commit 0e1fdfe at all three corners. The
jitter amplification at any clock and mode moved by at most 0.00016 at
tt_0p70v_25c, 0.00008 at ss_0p665v_125c and 0.00023 at ff_0p735v_m40c,
below the 0.001 that the 0.5 ps step resolves. Two warm-up cycles are
too few, as they raise the figures at ss_0p665v_125c by up to 0.036.

The printed figures that changed between the whole run of commit 0e1fdfe
and the runs on the working tree of commit e03c8c2 are given below.
Every other figure, the duty and power figures included, is the same to
the digits printed, and the 80 duty waveforms and the probe waveforms are
identical bit for bit.

========================  ==============  ==========  ==========
figure                    corner          0e1fdfe     e03c8c2
========================  ==============  ==========  ==========
ja_plain_6p0              tt_0p70v_25c    1.008       1.007
ja_regen_over_plain_max   tt_0p70v_25c    -0.001729   -0.001684
ja_regen_over_plain_max   ss_0p665v_125c  -0.005303   -0.005326
========================  ==============  ==========  ==========

ja_plain_6p0 at tt_0p70v_25c went from 1.00753 to 1.00737, across the
rounding of its last digit. The spine power moved by 0.004 % at
tt_0p70v_25c and 0.002 % at ss_0p665v_125c.

9.2 Duty runs
-------------

The duty runs take about 70 % of the bench's CPU time and keep their
length and step, because the open duty rows move with either. Between
800 ps and 1.9 ns a receiver's duty cycle still changes from one cycle
to the next, by a median of 0.022 % at tt_0p70v_25c, 0.065 % at
ss_0p665v_125c and 0.007 % at ff_0p735v_m40c, so every cycle read
counts. Over the 80 duty runs of
the whole run of commit 0e1fdfe, reading only the first four whole
cycles after 800 ps would move a seed's duty cycle by up to 0.034 % at
tt_0p70v_25c, 0.094 % at ss_0p665v_125c and 0.017 % at ff_0p735v_m40c.
At each corner some run has its last read rising edge within 1 ps of the
stop time, so no shorter common stop time reads the same cycles.

The simulator settings are no tighter than the 0.01 % read needs. In
scratch runs of the duty deck of seed 1 at 5.0 GHz and tt_0p70v_25c, a
largest step of 1.5 ps moved rx_p by 0.014 % and one of 2 ps by 0.037 %,
and vntol at 0.1 mV moved it by 0.022 %. reltol at 2e-3 moved it by
0.0001 % but saved only 1.3 % of the Newton iterations. Device
evaluation takes 92 % of a duty run's CPU time, at 3.0 Newton
iterations a time point, and neither the KLU solver nor saving only the
written vectors shortened the run.
