=========
Crossings
=========

The CI corners move process, supply, temperature and passives together.
The slow corner (ss_0p665v_125c) has slow devices at 0.665 V and 125 C
with every resistor and capacitor at +20 %, and the fast corner
(ff_0p735v_m40c) has fast devices at 0.735 V and -40 C with the passives at
-20 %. A crossing keeps the devices of one CI corner and moves the other
conditions against them. Each block's shortest bench is run once at four
crossings, outside CI, and its figures are held to the same limits as at
the corners.

1 Crossings
===========

FinFETs at 0.665 V can be slower at -40 C than at 125 C, so the slow
corner may not be the slowest case, and a fast device at low supply and
high temperature has the least drive that fast silicon gives. The first two
crossings cover these cases, which the design review raised as R10. The
other two put the passives against the transistors, because the ring's
fixed capacitors, the spine wire and every local-net load follow cscale
and rscale while the device drive does not. The crossings are listed in
the following table, with the label that the tables below use.

=====  ======================  =======  ======  ======  ========  ================
label  crossing                devices  supply  temp    passives  from CI corner
=====  ======================  =======  ======  ======  ========  ================
X1     ss_0p665v_m40c_rc1p2    ss       0.665   -40 C   +20 %     ss_0p665v_125c
X2     ff_0p665v_125c_rc0p8    ff       0.665   125 C   -20 %     ff_0p735v_m40c
X3     ss_0p665v_125c_rc0p8    ss       0.665   125 C   -20 %     ss_0p665v_125c
X4     ff_0p735v_m40c_rc1p2    ff       0.735   -40 C   +20 %     ff_0p735v_m40c
=====  ======================  =======  ======  ======  ========  ================

Each run is ``signoff sim`` of one bench at the CI corner named in the
table, with ``--at`` for every condition that moves (rscale and cscale
always both), into ``build/crossings/<crossing>/<bench>``. ``make
crossings`` makes all eight runs and prints the table of section 3 with
``tools/crossings.py``, which exits 1 when a bench failed and 2 when a log
or the limits are missing or garbled.

2 Benches
=========

The model bench with ``MODEL_SCOPE=blocks`` makes the block measurements
that fit the behavioural loop and adds the DCO range figures from its
fitted curves, with no loop run. The spine bench runs the whole spine path
and, for its duty runs, the transistor bias and DCO. The benches that
serve each block are given in the following table.

==============================  ===========  ==================================================
block                           bench        measurement
==============================  ===========  ==================================================
bias, dco                       model        tuning curve of all 64 bands at fine codes 0, 512
                                             and 1023, proportional bank unit, range figures
tspc23 (divider)                model        delay from the DCO edge to FB, start count
bbpd                            model        balance point, history span, decision delay,
                                             metastable window
refbuf                          model        delay and duty cycle with 20 ps and 50 ps edges
splitter, gate, spine_driver,   spine        jitter amplification at 5.0 to 6.5 GHz in both
spine_line, farend_pair,                     modes, duty cycle over 20 mismatch seeds from the
farend_rx                                    transistor DCO, power at 6.5 GHz
==============================  ===========  ==================================================

The loop and the behavioural model's lock time, tracking bandwidth and
jitter rows are not run at the crossings. Their rows are judged at the CI
corners only.

3 Results
=========

Every figure is rounded to four digits. The crossing runs were made on the
tree of commit 95ed6c4 (``make crossings`` as section 1 gives it, the four
model runs again after the check-band names of the model bench were made
distinct), and the CI corners' figures come from the whole CI run of
commit f9f8e13, whose block netlists are the same: the range from its dco
bench, the other block figures from its model bench and the spine figures
from its spine bench (build/signoff/mamspineclock/spec/BENCH/CORNER).

3.1 DCO and bias
----------------

The range of the DCO is given in the following table. The least overlap
comes closest to its limit at X3, where it is still five times its limit.

==================  =========  ======  ======  ======  ======  ======  ======  =======
figure              limit      X1      X2      X3      X4      tt      ss      ff
==================  =========  ======  ======  ======  ======  ======  ======  =======
f_low (GHz)         max 5.0    1.586   3.396   2.087   2.987   2.447   1.413   4.394
f_high (GHz)        min 6.5    8.565   15.77   10.43   15.16   12.41   7.692   20.20
least overlap (%)   min 10     56.61   57.53   51.55   66.10   61.75   54.22   55.82
bands in use                   9       17      11      14      12      8       20
bank unit (LSB)                0.2081  0.1994  0.2003  0.2064  0.2050  0.2111  0.1930
==================  =========  ======  ======  ======  ======  ======  ======  =======

At ss and 0.665 V the ring is faster at -40 C than at 125 C (8.565 against
7.692 GHz at the top of the range), so the slow CI corner remains the
slowest case for the range.

3.2 Divider
-----------

The divider's delay and its start count after restart are given in the
following table.

===================  ======  ======  ======  ======  ======  ======  ======
figure               X1      X2      X3      X4      tt      ss      ff
===================  ======  ======  ======  ======  ======  ======  ======
delay (ps)           32.82   23.40   31.87   21.32   25.92   37.54   18.65
start count          15      15      15      15      15      15      15
===================  ======  ======  ======  ======  ======  ======  ======

3.3 Detector
------------

The detector's figures are given in the following table. The history
shift, the move of the threshold with the last decision, stays under 0.1 ps
at every crossing and corner.

======================  =======  ========  =======  =======  =======  =======  =======
figure                  X1       X2        X3       X4       tt       ss       ff
======================  =======  ========  =======  =======  =======  =======  =======
balance (ps)            -3.029   -2.526    -3.444   -2.136   -2.664   -4.173   -1.872
history shift (ps)      -0.0729  -0.0002   -0.0459  -0.0525  -0.0725  -0.0559  -0.0651
decision delay (ps)     23.61    17.67     23.84    15.46    19.12    27.38    13.79
metastable window (ps)  0.1035   0.0102    0.0618   0.0666   0.0831   0.0689   0.0939
======================  =======  ========  =======  =======  =======  =======  =======

The metastable window is the history shift plus twice the distance from
the threshold at which the decision takes twice its delay, so it shrank
with the history shift from about 1 ps.

3.4 Reference buffer
--------------------

The reference buffer's figures with 20 ps input edges are given in the
following table.

=================  ======  ======  ======  ======  ======  ======  ======
figure             X1      X2      X3      X4      tt      ss      ff
=================  ======  ======  ======  ======  ======  ======  ======
delay (ps)         12.83   10.44   12.85   9.348   10.93   13.72   8.859
duty cycle (%)     50.03   50.03   50.03   50.03   50.03   50.04   50.03
=================  ======  ======  ======  ======  ======  ======  ======

The divider, detector and reference buffer are slowest at the slow CI
corner, and X1 (cold) is faster than it in every delay.

3.5 Spine
---------

The spine's figures are given in the following table.

=======================  ==========  ======  ======  ======  ======  ======  ======  ======
figure                   limit       X1      X2      X3      X4      tt      ss      ff
=======================  ==========  ======  ======  ======  ======  ======  ======  ======
peak JA, pair on         max 1.15    1.035   1.001   1.005   1.015   1.007   1.057   1.004
peak JA, pair off        max 1.15 *  1.043   1.002   1.008   1.025   1.012   1.062   1.003
least duty cycle (%)     min 47      45.75   46.69   46.75   46.19   46.91   46.79   47.33
greatest duty cycle (%)  max 53      53.11   54.06   54.53   52.61   52.84   54.33   52.66
line duty, least (%)                 48.81   46.73   46.85   47.78   47.90   48.01   47.68
line duty, greatest (%)              53.57   51.04   52.01   51.33   51.85   53.48   50.89
spine power (mW)                     0.887   0.7712  0.7008  1.208   0.9247  0.8958  0.9144
=======================  ==========  ======  ======  ======  ======  ======  ======  ======

The least duty cycle misses its limit at every crossing and at tt and ss,
and the greatest at X1, X2, X3 and ss. The pair-off row is a stretch row
(marked \*). The stretch target of 1.0 for the peak JA with the pair on is
missed at all four crossings, while its limit of 1.15 is met with a margin
of at least 0.115. The duty rows are discussed in section 5.3.

4 Runs
======

The run that made each figure, and its CPU time from the cpu_seconds that
the bench prints, is given in the following table.

========  ================  ===================================================  =========  =====================
crossing  bench             run folder                                           CPU (min)  result
========  ================  ===================================================  =========  =====================
X1        model, blocks     build/crossings/ss_0p665v_m40c_rc1p2/model           4.4        finished
X1        spine             build/crossings/ss_0p665v_m40c_rc1p2/spine           4.1        both duty rows missed
X2        model, blocks     build/crossings/ff_0p665v_125c_rc0p8/model           3.9        finished
X2        spine             build/crossings/ff_0p665v_125c_rc0p8/spine           4.3        both duty rows missed
X3        model, blocks     build/crossings/ss_0p665v_125c_rc0p8/model           3.2        finished
X3        spine             build/crossings/ss_0p665v_125c_rc0p8/spine           4.2        both duty rows missed
X4        model, blocks     build/crossings/ff_0p735v_m40c_rc1p2/model           4.8        finished
X4        spine             build/crossings/ff_0p735v_m40c_rc1p2/spine           4.4        least duty missed
========  ================  ===================================================  =========  =====================

5 Failures and missed rows
==========================

5.1 Model bench at X4
---------------------

The model bench stopped at X4 with "band 0 fine 0 prop 0: 2 edges after
settling". The ring runs there. Band 0 at fine code 0 starts with a rising
edge at 205.5 ps and then runs at a period of 334.7 ps (2.988 GHz). The
curve runs take their stop time from a period that the dco bench
estimates from the process alone, 249.8 ps for band 0 at ff, so the run
stops at 1.499 ns with four rising edges, where the measurement needs five
(two to settle and three to time). The estimate holds at the fast CI
corner with its passives at -20 %, while at +20 % every band is about a
third slower than it. The smallest run that shows the failure is that one
curve run alone, in one ngspice process (3.8 CPU seconds, run folder
``build/crossings/ff_0p735v_m40c_rc1p2/smallest_curve_band0``).

The fault was in the bench, not in the circuit. The dco bench's period
estimate now scales with cscale against the CI corner's own passives, so
that it is unchanged at the three CI corners and half as long again at X4, and
the rerun at X4 finished with every range row met.

5.2 Spine jitter run at X4
--------------------------

A spine run at X4 made before the final DCO netlist stopped in its
6.0 GHz jitter run with the far-end pair on, at the first time point
("Timestep too small; initial timepoint: trouble with node dco"), and the
same deck repeats it on the final netlists. The deck solved a DC operating point
with its source close to the stand-in inverter's threshold, which leaves
every latch and cross-coupled pair of the spine near balance, and Newton's
iteration ran into NaN with fast devices at -40 C. The same deck converges
with the source held at a constant of the same value, so the circuit has a
valid operating point there. The smallest run that shows the failure is
that jitter deck alone, in one ngspice process (5 CPU seconds, run folder
``build/crossings/ff_0p735v_m40c_rc1p2/smallest_jitter_start``). The
jitter decks now ramp their supplies from zero and skip the operating
point, as the duty decks did already, and the spine run at X4 then
finished. The spine path design failures, section 8, give the details.

5.3 Duty cycle
--------------

The duty rows (at least 47 %, at most 53 %) are open at tt and ss as
well, from the DCO output stage and the receivers' offsets (spine path
design failures, section 5). The least duty cycle is missed at all four
crossings and the greatest at X1, X2 and X3. The three devices added to the
DCO's fine bank moved the mismatch draw of every device after them, so
the seeds now give another sample than in the runs below.

The share of the DCO was estimated from the spine runs at the crossings of
commit 44853f1, by measuring the
receiver outputs' mean duty cycle in the 5.0 and 6.5 GHz jitter runs with
the pair on (a 50 % source through the stand-in inverter, no mismatch) and
in the 40 duty runs (transistor DCO, 20 seeds at each frequency). The
difference is the DCO output's own offset. rx_p has the polarity of the
DCO output and rx_n its complement, so rx_p moves up and rx_n down with
the DCO's duty cycle. The estimate is given in the following table.

========  =====================  =====================  ====================
crossing  50 % source, rx_p/n    DCO and seeds, rx_p/n  DCO output offset
========  =====================  =====================  ====================
X1        48.72 / 50.45 %        50.23 / 48.67 %        +1.5 to +1.8 %
X2        49.27 / 50.63 %        52.75 / 47.05 %        +3.5 to +3.6 %
X3        49.53 / 51.11 %        52.92 / 47.58 %        +3.4 to +3.5 %
X4        48.70 / 49.93 %        51.11 / 47.29 %        +2.4 to +2.6 %
========  =====================  =====================  ====================

With the source at 50 % the spine path keeps both receivers within 48.3 to
51.3 % at every crossing. The DCO output adds 1.5 to 3.6 %, most at
0.665 V with the passives at -20 % (X2 and X3). The mismatch then spreads
each receiver by 0.6 to 1.1 % (one standard deviation over the seeds),
which takes the outer seeds past 47 % on rx_n at every crossing and past
53 % on rx_p at X2 and X3. The least duty cycle comes from rx_n and the
greatest from rx_p at every crossing. No change was made to the circuit
for these rows.

5.4 Model bench at X2 with the 10-bit fine bank
-----------------------------------------------

The model bench stopped at X2 with "code 1 of the staircase: 2 edges before
5.928e-10 s". The staircase of a curve run takes its change times from the
dco bench's period estimate, which follows the process and the passives
but not the supply or the temperature, and ff at 0.665 V and 125 C runs
about 1.4 times slower than the fast CI corner. The estimate now grows with
the supply and the temperature when a crossing is slower than its CI corner
and is unchanged at the CI corners and at the faster crossings, and the
rerun at X2 finished.

