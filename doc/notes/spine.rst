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
spine path was found at the time. Section 9 splits the spread by
device, and section 10 gives the fix that met the rows.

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

9 Duty budget by device
=======================

The far-end duty cycle under mismatch was split by device in a study run
of the spine bench that CI does not start. With ``SPINE_BUDGET=6p5`` set,
the bench builds the duty deck of the seed runs (bias, transistor DCO,
splitter, gate, driver, both lines, far-end pair on, receivers into 4 fF)
at the band nearest 6.5 GHz and gives one device at a time a delvtrand of
+10 mV, with no offset anywhere else. Each run is 1.912 ns long, and the
duty cycle is the mean over the whole cycles after 800 ps (six at
6.49 GHz). The run was made at tt_0p70v_25c on band 49 (6.491 GHz) before
any circuit change, for commit 1bd5fbe, and wrote budget.csv. Its 112 runs (one without offsets and 111 devices) took 10.2
to 14.8 CPU seconds each and 1403 CPU seconds in all. The 5.0 GHz half
of the study was not run.

Without offsets the DCO output was high for 51.20 % of the period, the
line differential for 48.60 %, and the receiver outputs rx_p and rx_n
for 51.08 % and 48.30 %.

The duty change in percent for +10 mV is given below for the 55 devices
that moved any of the four signals by 0.01 % or more. The other 56 (the
bias, the divider tap stage of the DCO, the gate's enable and mode
latches with their buffers, the far-end pair's enable devices, headers
and footers, and the gate's Nmp2 and Nmp6) moved none by more than
0.0015 %. The DCO's band, fine and proportional units were not run.

==================  ============  ==========  ==========  ==========  ==========
device              stage         DCO out     line        rx_p        rx_n
==================  ============  ==========  ==========  ==========  ==========
xdco.nhdr           ring          -0.035      +0.036      -0.026      +0.036
xdco.nmp1           ring          -0.240      +0.250      -0.239      +0.250
xdco.nmn1           ring          +0.352      -0.368      +0.379      -0.369
xdco.nmp2           ring          -0.363      +0.367      -0.356      +0.366
xdco.nmn2           ring          +0.392      -0.402      +0.412      -0.403
xdco.nmp3           ring          +0.433      -0.443      +0.454      -0.443
xdco.nmn3           ring          -0.349      +0.353      -0.343      +0.352
xdco.nop            dco output    +0.404      -0.426      +0.425      -0.426
xdco.non            dco output    -0.460      +0.486      -0.486      +0.486
xspl.nmp1           splitter      +0.005      +0.093      -0.114      +0.072
xspl.nmn1           splitter      -0.005      -0.077      +0.096      -0.056
xspl.nmp2           splitter      -0.000      -0.057      +0.072      -0.042
xspl.nmn2           splitter      +0.000      +0.061      -0.076      +0.047
xspl.nmp3           splitter      +0.004      -0.013      +0.009      -0.017
xspl.nmn3           splitter      +0.009      -0.010      +0.010      -0.011
xspl.nmp4           splitter      +0.000      +0.082      -0.057      +0.106
xspl.nmn4           splitter      -0.001      -0.091      +0.067      -0.115
xspl.nmp5           splitter      -0.000      +0.013      -0.009      +0.017
xspl.nmn5           splitter      +0.000      -0.013      +0.009      -0.018
xspl.nmp6           splitter      -0.000      -0.011      +0.014      -0.007
xspl.nmn6           splitter      +0.000      +0.012      -0.015      +0.008
xgate.nmp1          gate          +0.000      +0.062      -0.088      +0.037
xgate.nmn1          gate          +0.000      -0.047      +0.067      -0.027
xgate.nmn2          gate          +0.000      -0.009      +0.013      -0.005
xgate.nmp3          gate          +0.000      -0.072      +0.105      -0.037
xgate.nmn3          gate          +0.000      +0.064      -0.092      +0.036
xgate.nmp4          gate          +0.000      -0.064      +0.037      -0.091
xgate.nmn4          gate          -0.000      +0.054      -0.028      +0.079
xgate.nmp5          gate          -0.000      +0.067      -0.032      +0.100
xgate.nmn5          gate          +0.000      -0.067      +0.037      -0.096
xgate.nmn6          gate          +0.000      -0.009      +0.004      -0.014
xgate.nmp7          gate          -0.000      +0.013      -0.006      +0.020
xgate.nmn7          gate          +0.000      -0.013      +0.005      -0.020
xgate.nmp8          gate          +0.000      -0.012      +0.019      -0.006
xgate.nmn8          gate          -0.000      +0.012      -0.019      +0.006
xdrv.nmp1           driver        +0.000      +0.078      -0.138      +0.019
xdrv.nmn1           driver        +0.000      -0.069      +0.119      -0.017
xdrv.nmp2           driver        +0.000      -0.092      +0.159      -0.023
xdrv.nmn2           driver        +0.000      +0.086      -0.152      +0.021
xdrv.nmp3           driver        +0.000      +0.089      -0.166      +0.022
xdrv.nmn3           driver        +0.000      -0.085      +0.152      -0.021
xdrv.nmp4           driver        +0.000      -0.085      +0.020      -0.152
xdrv.nmn4           driver        -0.000      +0.071      -0.018      +0.124
xdrv.nmp5           driver        -0.000      +0.091      -0.023      +0.160
xdrv.nmn5           driver        +0.000      -0.086      +0.021      -0.153
xdrv.nmp6           driver        +0.000      -0.088      +0.021      -0.166
xdrv.nmn6           driver        -0.000      +0.084      -0.021      +0.153
xpair.nmp3          pair          +0.000      -0.015      +0.004      -0.037
xpair.nmn3          pair          +0.000      +0.018      -0.004      +0.046
xpair.nmp5          pair          -0.000      +0.015      -0.038      +0.004
xpair.nmn5          pair          +0.000      -0.018      +0.046      -0.004
xrxp.nmp1           receiver      +0.000      +0.001      +0.332      +0.000
xrxp.nmn1           receiver      +0.000      -0.001      -0.350      -0.000
xrxn.nmp1           receiver      -0.000      -0.001      +0.000      +0.334
xrxn.nmn1           receiver      -0.000      +0.001      -0.000      -0.350
==================  ============  ==========  ==========  ==========  ==========

The root-sum-square of each stage at 10 mV sigma is given below in
percent of duty cycle.

==============  ==========  ==========  ==========  ==========
stage           DCO out     line        rx_p        rx_n
==============  ==========  ==========  ==========  ==========
ring            0.882       0.904       0.907       0.904
DCO output      0.613       0.647       0.646       0.646
splitter        0.012       0.194       0.204       0.195
gate            0.000       0.179       0.193       0.199
driver          0.000       0.291       0.367       0.376
far-end pair    0.000       0.033       0.060       0.060
receivers       0.000       0.003       0.483       0.484
all             1.074       1.179       1.300       1.300
==============  ==========  ==========  ==========  ==========

The ring (header and the six ring devices) and the first row of the DCO
output stage (Nop and Non, whose gates sit on ring1) are the dominant
stages, 1.07 % of the 1.30 % at the receivers. Their sizes and their
load on the ring are fixed by the band table and the model cases, so
their share cannot be changed in this block. Each ring offset moves the
ratio of the ring's pull-up and pull-down delays, and each output-row
offset moves the threshold at which the slow ring1 edge is read, and both
carry through every later stage unchanged at typical. The driver of one
line moves that line's receiver by about twice as much as the line
differential, because the far-end pair shares only part of each edge
between the lines.

The 20 seeds of the spine bench at the same corner, before any change
(made for commit 1bd5fbe), spread by a standard deviation of
0.86 % at rx_p and 0.79 % at rx_n at 6.5 GHz, and 0.74 % and 0.67 % at
5.0 GHz, below the 1.30 % that the budget gives for an unbounded set of
draws. The sum of each seed's offsets weighted by the table predicts its
rx_p duty cycle at 6.5 GHz within 0.12 % for all 20 seeds (correlation
0.999), so the budget is linear at 10 mV and these 20 seeds happen to
spread less than the average draw. The rows were missed because the
systematic part (rx_p 1.08 % high and rx_n 1.70 % low) was added to a
random part of up to 2.1 % at tt.

The same one-device runs on the nine ring and output-row devices at
ss_0p665v_125c (scratch runs made for commit 1bd5fbe, bands 56 and 61) gave 0.24 to 0.64 % each (0.05 to 0.07 % for the
header), and about 15 % more at the line than at the DCO output at 6.5
GHz, because the slower stages at ss stretch a duty error on its way.
Weighted by the 20 seeds, the DCO's share alone moves rx_p between -1.03
and +2.36 % and rx_n between -2.37 and +0.97 % at 6.5 GHz. A far-end
duty within 47 to 53 % at ss therefore needs the systematic part within
about 0.6 % of 50 % there.

10 Duty fix
===========

The ring and the output row of the DCO cannot be changed, so the fix was
taken downstream on the part that does not depend on the seed. Without
offsets (scratch runs made for commit 1bd5fbe and the budget run
above) the DCO output was high for 50.8 to 51.7 % of the period at
the three corners, and the line differential reached the far end at 48.2
to 48.7 %. The receivers added their own part, which follows the corner:
the sum of the two receiver duty cycles was 99.4 % at tt_0p70v_25c and
ff_0p735v_m40c and 101.3 % at ss_0p665v_125c and 6.5 GHz, where the line
rises slower than it falls.

Attempt 1 skewed the splitter's output stages and the receivers. In the
splitter Nmn2 and Nmp4 went from 4 to 5 fins and Nmn4 from 4 to 3 fins,
which ends the high time of the true output and the low time of the
complement earlier. In the receiver the pmos went from 16 to 15 fins,
which shortens the receiver's high time most at ss_0p665v_125c. The
sizes were chosen from scratch runs without offsets at the three corners
and both bands (variants A to I, made for commit 1bd5fbe). A stronger
skew (Nmp2 also at 3 fins and Nmn4 at 3) put the line at 51.7 % at
ss_0p665v_125c and 6.5 GHz, and a far-end pair of 24 fins moved the
nominal duty cycles by less than 0.2 %.

The spine bench with 20 seeds at 5.0 and 6.5 GHz then met 47 to 53 % at
every corner. Its figures are given below, with those of the CI run of
commit 4b8062d before the change.

==============  ==============  ==============  ==============  ========  ========  ===========================
corner          duty, before    duty, after     line, after     JA regen  JA plain  run
==============  ==============  ==============  ==============  ========  ========  ===========================
tt_0p70v_25c    46.06 to 53.19  47.19 to 51.95  47.70 to 50.85  1.007     1.012     spine bench, 1bd5fbe
ss_0p665v_125c  46.11 to 55.15  47.49 to 52.82  47.78 to 52.27  1.057     1.062     spine bench, 1bd5fbe
ff_0p735v_m40c  46.04 to 53.16  47.11 to 52.23  47.50 to 49.96  1.004     1.003     spine bench, 1bd5fbe
==============  ==============  ==============  ==============  ========  ========  ===========================

The spine power at 6.5 GHz was 0.925, 0.896 and 0.914 mW at tt, ss and
ff, against 0.925 mW at tt before, and each bench took 705, 675 and 729
CPU seconds against 729 at tt before.
The bench's edge checks passed at every corner (one fall between each
pair of rises at both receivers, and the expected number of edges in
every jitter window), so the far-end pulses are clean. The margins are small:
0.18 % at ss_0p665v_125c (rx_n of seed 5 at 6.5 GHz, 52.82 %), 0.11 %
at ff_0p735v_m40c and 0.19 % at tt_0p70v_25c (rx_n of seed 16 at
5.0 GHz). The random part at ss_0p665v_125c is 1.32 % at rx_p and 6.5 GHz,
against 0.85 % at tt, so that corner leaves almost no room for a
systematic error.

At the crossing of slow devices, 0.665 V, -40 C and passives at +20 %
(ss_0p665v_125c with temp=-40, rscale and cscale at 1.2, made for commit
1bd5fbe) the far-end duty spanned 46.10 to
52.11 %, so the lower limit was missed by 0.90 %. There the splitter skew
put the line differential at 51.1 % on average at 6.5 GHz, and the two
receivers summed to 98.5 %, so both corrections pushed rx_p low
together. JA was 1.035 with the pair on and 1.043 with it off, and the
spine power 0.887 mW.

At the crossing of fast devices, 0.665 V, 125 C and passives at -20 %
(ff_0p735v_m40c with vdd=0.665, temp=125, rscale and cscale at 0.8, made
for commit 1bd5fbe) the far-end duty spanned 46.30
to 53.49 %, missing both limits by up to 0.70 %. The line differential
averaged 48.3 % at 5.0 GHz and 48.8 % at 6.5 GHz, so there the splitter
skew was too weak. JA was 1.001 with the pair on and 1.002 with it off,
and the spine power 0.771 mW.

The two crossings show the limit of a fixed skew. The splitter's skew is
a delay difference that grows with slow devices and cold, while the
DCO's duty error follows the ring's pull-up starvation, and the two do
not track across supply, temperature and process. Both crossings stay
listed as missed.

11 Self-biased splitter input (attempt 2)
=========================================

Attempt 2 put an AC-coupled, self-biased inverter in front of the
splitter, so that the correction would follow the DCO's duty error over
supply and temperature instead of adding a fixed skew. The DCO output is
coupled through Cc onto node x, which drives a 4-fin inverter, and Rf
feeds the splitter's true output back onto x. The coupling capacitor
blocks the DC path, so the mean of the true output settles at the bias of
x, which sits near the inverter's trip point. The two paths of the
splitter were then driven from the inverter's output, and attempt 1's skew
of the splitter's output stages was taken out (Nmn2, Nmp4 and Nmn4 back at
4 fins), because the new stage removes the DCO error that it was sized
against. The receivers kept their 15-fin pmos.

The parts of the input stage are listed below.

==========  ===============  ===========================================
part        value            role
==========  ===============  ===========================================
Cc          6 fF             DCO output to x
Cg          2 fF             x to ground, with Cc sets the swing at x
Rf          30 kOhm          true output to x, sets the bias of x
Rt          600 kOhm         x to ground, centres the duty cycle
Nip, Nin    4 and 4 fins     inverter on x, drives both splitter paths
==========  ===============  ===========================================

The swing at x was about 0.0 to 0.62 V at tt_0p70v_25c. Rf with the
capacitance on x gives a time constant of at least 0.24 ns. At
tt_0p70v_25c the mean of x over each period reached 0.187 V in the second
period of the 6.5 GHz duty deck, came within 5 mV of its final 0.325 V at
771 ps and settled at 1.2 ns (scratch run without offsets, band 49, made
for commit 4d2adfc). The start-up was not measured at the
other corners. With the new stage the DCO ran 0.1 to 0.2 % slower at
ss_0p665v_125c (5.068 and 6.451 GHz against 5.077 and 6.458 GHz in attempt
1) and within 0.04 % of attempt 1 at tt_0p70v_25c, so the stage loads the
DCO output slightly more than the 2 + 2 fins of attempt 1's splitter
input.

11.1 Sizing
-----------

The stage was sized in scratch runs of the duty deck without offsets at
the three corners and the two crossings of section 10, with bands taken
from attempt 1's bench runs (one run for each variant, made for commit
4d2adfc). The variants and what they showed are given below.

=======  ==========================================  ==============================================
variant  input stage                                 result
=======  ==========================================  ==============================================
v1       Cc 10 fF, Rf 100 kOhm to the stage output    line 50.2 to 51.9 %, a third of the DCO error
                                                     removed or less, bias still moving at 1.9 ns
v3, v5   Cc 3 fF, Cg 6 fF, Rf 100 kOhm                bias not settled in the deck, line 45.5 to
                                                     47.4 % at ss_0p665v_125c
v6       Cc 3 fF, Cg 6 fF, Rf 30 kOhm to outp         line 50.8 to 51.8 % with the window moved to
                                                     2.5 ns, almost independent of the DCO
v8, v9   v6 with Nip at 5 and 6 fins                  5 fins moved the line 1.4 % at ss and 0.7 % at ff
v10      Cc 6 fF, Cg 2 fF, Rf 30 kOhm to outp         line 50.7 to 52.0 %, 0.6 of the DCO's spread left
v11      v10 with Rt 600 kOhm, receivers at 15 fins   line 49.9 to 51.3 %, the design of the bench runs
=======  ==========================================  ==============================================

The figures of v11 at 6.5 GHz are given below. At 5.0 GHz each differs
from these by 0.4 % or less.

====================================  ==========  ==========  ==========  ==========
corner or crossing                    DCO out     line        rx_p        rx_n
====================================  ==========  ==========  ==========  ==========
tt_0p70v_25c                          51.36       50.67       48.70       50.07
ss_0p665v_125c                        50.98       49.87       50.33       49.98
ff_0p735v_m40c                        51.74       51.18       48.31       50.67
ss, 0.665 V, -40 C, passives +20 %    50.31       49.98       49.30       49.17
ff, 0.665 V, 125 C, passives -20 %    52.42       51.29       48.42       50.98
====================================  ==========  ==========  ==========  ==========

Over the five, the DCO output spans 2.1 % and the line 1.4 %, so the stage
follows the DCO's error in part. What is left follows the inverter's trip
point, which sits lower against vdd/2 at ss_0p665v_125c than at
ff_0p735v_m40c.

Scratch runs of 20 seeds at 6.5 GHz showed the random part. With the
strongest correction (v8) the standard
deviation of rx_p was 0.94 % at tt_0p70v_25c and 1.52 % at ss_0p665v_125c,
against 0.85 % and 1.32 % in attempt 1's bench runs. A fit of each seed's
line duty cycle to the offsets of Nip and Nin and to the DCO output's duty
cycle gave 0.4 to 0.7 % for 10 mV on Nip or Nin, and the two devices alone
spread the line by 0.61 % at tt_0p70v_25c and 0.91 % at ss_0p665v_125c,
while the DCO's share fell to almost nothing. With half the correction
(v10) rx_p spread by 1.37 % at
ss_0p665v_125c.

11.2 Results
------------

The spine bench with 20 seeds at 5.0 and 6.5 GHz gave the figures below
for v11. Attempt 1's figures from section 10 are given beside them.

==============  ==================  ==================  ==============  ========  ========  ========  ========  =============================
corner          duty, attempt 1     duty, attempt 2     line            JA regen  JA plain  power mW  CPU s     run
==============  ==================  ==================  ==============  ========  ========  ========  ========  =============================
tt_0p70v_25c    47.19 to 51.95      46.70 to 52.14      50.02 to 52.81  1.001     1.004     0.935     695       spine bench, 4d2adfc
ss_0p665v_125c  47.49 to 52.82      47.34 to 53.19      48.76 to 52.95  1.048     1.054     0.905     698       spine bench, 4d2adfc
ff_0p735v_m40c  47.11 to 52.23      46.65 to 52.05      50.73 to 52.84  1.001     1.001     0.927     720       spine bench, 4d2adfc
==============  ==================  ==================  ==============  ========  ========  ========  ========  =============================

Attempt 2 missed one row at each corner, by 0.30 % at tt_0p70v_25c (lower
limit), 0.19 % at ss_0p665v_125c (upper limit) and 0.35 % at
ff_0p735v_m40c (lower limit), where attempt 1 met all six. The bench's
edge checks passed at every corner, JA stayed at 1.054 or less, and the
spine power rose by 0.010 to 0.013 mW at tt_0p70v_25c and ff_0p735v_m40c
and by 0.009 mW at ss_0p665v_125c.

The random part was no smaller than in attempt 1. At tt_0p70v_25c and 6.5
GHz rx_p spread by 0.83 % (attempt 1: 0.85 %) and the line by 0.63 % (0.74
%), and at ss_0p665v_125c rx_p spread by 1.38 % (1.32 %) and the line by
0.95 % (1.09 %). The rows were missed on the centring instead. At
tt_0p70v_25c rx_p averaged 48.2 % and rx_n 50.4 to 50.6 %, because the
line sat at 51.0 % on average, 0.3 % above the run without offsets, and at
ff_0p735v_m40c rx_p averaged 47.9 to 48.1 % with the line at 51.4 %.

11.3 Cause and outcome
----------------------

A self-biased inverter holds the mean of the output that it feeds back at
its own trip point, so the duty cycle follows the trip point as a fraction
of the supply. At 10 mV sigma on every device, the trip point of its two
devices moves the duty cycle about as much as the ring and the DCO output
row whose error it removes. Its offset from vdd/2 also moves with process
and temperature (without offsets the line sat 1.3 % lower at
ss_0p665v_125c than at ff_0p735v_m40c), and a fixed centring has to split
that difference. The stage therefore trades the DCO's error for its own
and brings no margin at the far end, where the receivers' own spread adds
to both (about 1 % at ss_0p665v_125c, from the difference between the rx_p
and line spreads of v8).

Attempt 2 was worse than attempt 1 at all three corners, so attempt 1's
block files were restored unchanged and attempt 1 remains the design.
Attempt 2 was not adopted, and its block files were not committed. The two crossings were run for attempt 2
only without offsets (the table in 11.1), not with the bench's 20 seeds,
and they stay listed as missed.

12 Both modes across the range
==============================

The far-end pair is switched by regen_en, which the gate's mode
synchroniser takes from regen_req, so the spine runs either regenerating
(pair on) or as the plain tapered chain (pair off). Both modes were
compared at 5.0, 5.5, 6.0 and 6.5 GHz at the three corners.

Jitter amplification is that of the spine bench in the whole CI run of
commit f9f8e13 (equal to that of 9a3a5e8), in which eight sinusoidal tones of 0.5 ps are put on a
source behind the stand-in for the DCO output stage and the largest of the
eight gains is printed. The other figures come from nominal decks without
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
power          mean power delivered by the spine path's supply
=============  ==============================================================

The figures of both modes at each corner and clock are given below. The
clock is the target of the band probe, and measured is the frequency of
rx_p in the mode deck.

==============  =====  ====  ========  ====  =====  =========  =========  =========  =====  ========  =======  =====
corner          clock  band  measured  pair  JA     rx_p duty  rx_n duty  line duty  swing  high min  low min  power
                GHz          GHz             ps/ps  %          %          %          mV     %         %        mW
==============  =====  ====  ========  ====  =====  =========  =========  =========  =====  ========  =======  =====
tt_0p70v_25c    5.0    40    5.048     on    1.001  50.18      49.20      49.51      1409   49.17     49.80    0.723
tt_0p70v_25c    5.0    40    5.048     off   1.003  50.19      49.17      49.49      1404   49.14     49.80    0.710
tt_0p70v_25c    5.5    43    5.444     on    1.002  50.17      49.17      49.51      1407   49.14     49.82    0.779
tt_0p70v_25c    5.5    43    5.444     off   1.007  50.18      49.14      49.48      1400   49.11     49.80    0.764
tt_0p70v_25c    6.0    46    5.962     on    1.003  49.98      49.30      49.66      1402   49.27     50.00    0.851
tt_0p70v_25c    6.0    46    5.962     off   1.009  50.00      49.27      49.64      1391   49.23     49.98    0.833
tt_0p70v_25c    6.5    49    6.488     on    1.007  49.61      49.62      50.00      1396   49.46     50.21    0.923
tt_0p70v_25c    6.5    49    6.488     off   1.012  49.63      49.59      49.98      1379   49.47     50.24    0.902
ss_0p665v_125c  5.0    56    5.071     on    1.019  50.24      50.20      49.98      1294   49.90     49.27    0.730
ss_0p665v_125c  5.0    56    5.071     off   1.023  50.38      50.29      49.95      1271   50.04     49.33    0.710
ss_0p665v_125c  5.5    58    5.560     on    1.029  50.10      50.48      50.19      1271   49.73     49.12    0.791
ss_0p665v_125c  5.5    58    5.560     off   1.035  50.26      50.60      50.17      1243   49.89     48.84    0.766
ss_0p665v_125c  6.0    60    6.130     on    1.042  49.79      51.01      50.62      1240   49.45     48.64    0.857
ss_0p665v_125c  6.0    60    6.130     off   1.049  49.97      51.15      50.60      1206   49.63     48.34    0.828
ss_0p665v_125c  6.5    61    6.453     on    1.057  49.71      51.22      50.76      1220   49.36     48.41    0.892
ss_0p665v_125c  6.5    61    6.453     off   1.062  49.91      51.38      50.74      1183   49.55     48.09    0.860
ff_0p735v_m40c  5.0    8     4.992     on    1.001  50.61      48.82      49.10      1488   48.82     49.38    0.702
ff_0p735v_m40c  5.0    8     4.992     off   1.001  50.60      48.79      49.09      1489   48.78     49.39    0.692
ff_0p735v_m40c  5.5    15    5.500     on    1.002  50.62      48.76      49.07      1488   48.75     49.38    0.774
ff_0p735v_m40c  5.5    15    5.500     off   1.001  50.60      48.72      49.06      1489   48.72     49.39    0.762
ff_0p735v_m40c  6.0    20    5.977     on    1.003  50.38      48.95      49.28      1488   48.94     49.62    0.841
ff_0p735v_m40c  6.0    20    5.977     off   1.003  50.36      48.91      49.27      1488   48.90     49.63    0.828
ff_0p735v_m40c  6.5    25    6.489     on    1.004  50.27      49.00      49.36      1488   48.99     49.73    0.913
ff_0p735v_m40c  6.5    25    6.489     off   1.002  50.25      48.95      49.35      1487   48.95     49.74    0.898
==============  =====  ====  ========  ====  =====  =========  =========  =========  =====  ========  =======  =====

Jitter amplification is 0.002 to 0.007 lower with the pair on than with it
off at tt_0p70v_25c and ss_0p665v_125c. At ff_0p735v_m40c the two modes
agree within 0.002, which is close to the 0.001 that the bench prints,
and the pair off reads lower at 5.5 and 6.5 GHz. Both modes rise with the
clock and peak at ss_0p665v_125c and 6.5 GHz, at 1.057 with the pair on and
1.062 with it off, under the specification's 1.15 in both modes. Neither
mode meets the stretch limit of 1.0 at any corner or clock.

The pair keeps the far-end swing up where the line is slowest. At
ss_0p665v_125c the differential swing is 23 to 37 mV larger with the pair
on (1220 mV against 1183 mV at 6.5 GHz, 92 % and 89 % of twice the
supply), at tt_0p70v_25c 5 to 16 mV larger, and at ff_0p735v_m40c the
modes agree within 1 mV. At ff_0p735v_m40c the line ends pass each rail by
about 5 mV in both modes, so the swing is 1488 mV against a supply of
0.735 V. The cause of that overshoot was not examined.

The pair costs 0.011 to 0.032 mW of the spine supply (1.6 to 3.7 %), most
at ss_0p665v_125c and 6.5 GHz (0.892 mW against 0.860 mW). Duty cycle and
pulse width hardly depend on the mode. The receiver duty cycles of the two
modes differ by 0.20 % at most (rx_p at ss_0p665v_125c and 6.5 GHz) and
the line duty cycles by 0.03 % at most. The narrowest pulse in either mode
is 48.09 % of the period (low pulse of rx_n at ss_0p665v_125c and 6.5 GHz,
pair off), well above the 40 % of the specification. These are steady
clocks without mismatch. The far-end duty cycle under mismatch was run
with the pair on only (section 10), and the pulses at gating and mode
changes are not part of these runs.

The mode decks and band probes were run by ``make spine-modes`` in a clone
of commit f9f8e13 beside its whole CI run, into build/spine_modes/CORNER,
and the jitter amplification is read from that run's
build/signoff/mamspineclock/spec/spine/CORNER/command.log. The figures are
written with the command that made them to doc/notes/spine_modes.csv, and
doc/figures/spine_modes.png plots the jitter amplification of both modes
against the clock at the three corners. The figures are those of the
earlier run on the whole run of commit 9a3a5e8 to within 2 MHz of clock,
0.5 mV of swing and 0.01 points of duty, with the 10-bit fine bank. The 24
mode decks took 194 CPU seconds in all and the 18 band probes 63, on a
machine whose transistor loop deck ran at 4.3 to 5.7 CPU seconds a
simulated nanosecond.
