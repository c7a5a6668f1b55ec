============================
Spine path design failures
============================

Each entry gives what failed, why, and what was changed. Unless another
source is named, the figures come from scratch runs of the spine chain
(splitter, gate, spine driver, two lines, far-end pair, receivers into
4 fF) fed by a sinusoidally phase-modulated source through an inverter of
the DCO output stage's size.

1 Jitter amplification at the slow corner
=========================================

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

2 Mismatch seeds gave identical duty cycles
===========================================

Six seeds of the duty run returned the same duty cycle to four digits.
The delvtrand alter commands had been written after ``run`` in the control
block, so they reached the devices only after the transient. They now come
before ``run``, and the bench fails when every seed gives the same duty
cycle.

3 Finished transient rejected as stopped early
==============================================

A jitter run that had finished was rejected with "transient stopped at
1.10769e-08 of 1.10769e-08 s". The echoed ``tran_end`` has six significant
digits, and a stop time of a whole number of clock periods needs more, so
the echoed value fell short of the stop time by 2e-6 of it. Every stop
time in the bench is now rounded up to a whole picosecond.

4 Systematic duty error in the gate and the driver
==================================================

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

5 Far-end duty cycle under mismatch
===================================

With the transistor DCO and 20 seeds at 5.0 and 6.5 GHz the receiver
outputs missed 47 to 53 % at every corner. The duty cycle of the line
differential, which leaves out the receivers, is given beside them.

==================  ====================  ==================
corner              receiver outputs      line differential
==================  ====================  ==================
tt_0p70v_25c        46.62 to 53.33 %      47.15 to 50.76 %
ss_0p665v_125c      46.68 to 54.96 %      46.84 to 51.76 %
ff_0p735v_m40c      46.69 to 53.01 %      47.15 to 50.33 %
==================  ====================  ==================

At ss_0p665v_125c the two receiver duty cycles also add to 100.9 % (5.0 GHz)
and 101.6 % (6.5 GHz) on average, so the driver's pmos margin is not yet
enough at that corner.

Runs with the offsets applied to one group of devices at a time (typical,
6 seeds at 5.0 GHz and 10 seeds at 6.5 GHz) split the spread as follows.

============================  ==========================  ==================
devices with offsets          effect on duty cycle        standard deviation
============================  ==========================  ==================
bias and DCO                  DCO output, both lines      0.8 to 1.0 %
splitter and gate             both lines                  0.2 %
spine driver                  each line                   0.2 to 0.3 %
receivers                     each receiver output        0.45 to 0.6 %
far-end pair                  each receiver output        below 0.05 %
============================  ==========================  ==================

The DCO output also carries a systematic +1.4 % at every corner, because
the ring's starved pull-up keeps its nodes high for less than half the
period and the output inverter has equal fins. A copy of the DCO with the
output inverter at 3 pmos and 4 nmos fins ran at 50.1 % (typical, band 40),
49.5 % (ss, band 56) and 50.5 % (ff, band 8). With that copy the receiver
outputs still spanned 46.37 to 53.38 % over the same 20 seeds at typical,
because the random part alone reaches ±3.4 %.

The receivers see the line's far-end slope of about 22 mV/ps, which a
far-end pair of 24 or 48 fins raised only to 23 or 24 mV/ps, so their
threshold offsets cannot be made smaller by sizing. No fix inside the
spine path was found, and the miss stands.

6 Band probe with too few edges
===============================

The first ss_0p665v_125c run of the bench stopped with "need at least 2
points, got 1". The band probe at code 24 ran near 1.4 GHz at that corner,
so it left one rising edge in its window, and a straight line through two
probes could not have found the bands anyway, because the period is far
from linear in the code at the low end. The probes now start at codes 32
and 56, run for 2 ns, and are followed by secant steps between the two
nearest probed bands. At ss_0p665v_125c they settle on bands 56 and 62
after four probes.

7 Model not found in a parallel run
===================================

One jitter run at ss_0p665v_125c failed with "Unknown model type
bsimcmg_va". All runs shared one folder, and run_deck rewrites .spiceinit
there before each run, so an ngspice that started at that moment read an
empty file and never loaded the OSDI library. Each run now has its own
folder.

8 Jitter run with no operating point at a crossing
==================================================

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
operating point is solved. The six warm-up cycles before the window cover
the power-up. The failing deck then finished at the crossing with a peak
gain of 1.010. At tt_0p70v_25c the 6.0 GHz and 6.5 GHz runs with the pair
on gave peak gains of 1.0041 and 1.0065 against 1.0043 and 1.0064 before,
and a spine power of 0.9253 mW at 6.5 GHz in both, which is the same to
the four digits that the bench prints.
