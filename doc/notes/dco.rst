DCO and bias design notes
=========================

Each entry gives what failed while the ring DCO, its bias and the dco bench
were brought up, the cause and the fix. The figures come from scratch runs
at typical (tt, 0.70 V, 25 C) unless a corner is named.

1 Range of the planned band bank misses the corners
---------------------------------------------------

A first ring was sized for 3.3 to 9.5 GHz at typical. The same ring with its
capacitors scaled by the corner's passive spread ran 0.59 times as fast at
ss_0p665v_125c and 1.79 times as fast at ff_0p735v_m40c. The top of the range
then falls to about 5.6 GHz at the slow corner and the bottom rises to about
5.9 GHz at the fast corner, so N = 26 and N = 20 have no band. The cause is
that the ideal capacitors, which set most of the node load, move with the
devices at both corners. The bank was widened to about 2.5 to 12.3 GHz at
typical. The slow corner is the hot one: the same ring at ss, 0.665 V and
-40 C ran 14 % faster than at 125 C.

2 Open band switches make the frequency drift
---------------------------------------------

With the node between a band capacitor and its open switch left floating,
the period at band 46 crept from 169.5 ps to 170.1 ps over 25 cycles after
start. The edge-fit resolution was 0.12 MHz and a prop step of 0.25 MHz could
not be resolved. The node follows the ring swing through the capacitor, and
on the ring node that starts high it goes about 0.6 V below ground, which
turns the open switch on until the node has been pumped up. The fix is a
100 kOhm resistor from each switched node to its band pin, which holds the
open node at vdd. The period then settles within two cycles and the
resolution at 16 cycles is 0.02 MHz.

3 Transient aborts at the default tolerances
--------------------------------------------

At reltol 1e-3, with or without abstol 1e-10 and chgtol 1e-16, with gear
integration or with gmin 1e-15, runs stopped with "Timestep too small" at
random times, always naming the band5 pin. The cause was not found. Runs
complete at reltol 1e-4 with abstol 1e-10 and chgtol 1e-16, which the bench
uses, and the code pins carry 2 fF of line capacitance so that the 1 kOhm
source does not leave a node with only gate capacitance.

4 Prop step wrong at reltol 3e-4
--------------------------------

At band 46 the prop step read 0.034 +- 0.018 MHz at reltol 3e-4 and
0.261 +- 0.028 MHz at reltol 1e-4. The integration error does not cancel
between the two codes at the looser tolerance. The bench uses 1e-4.

5 Supply drift exceeds the fine bank (open)
-------------------------------------------

With the header fully on, band 46 at mid-scale of the fine bank ran at
5.423 GHz at 0.665 V and 6.328 GHz at 0.735 V, a change of 905 MHz or 15 %.
At the present fine LSB of band 46 at typical, about 0.51 MHz at mid-scale
(the dco bench's curves in the model case file of the run of commit
75ff034), that is about 1,800 fine LSB against the 512 LSB on either side of
mid-scale. The run was made for commit 2d6b38a, whose DCO had a 9-bit fine
bank of twice the present LSB. A saturated header with its
gate held at a fixed voltage below vdd (an ideal source, scratch run only)
cut the change to 3 %, but at a Vsg of 0.32 V the ring ran at 2.4 GHz. No bias
cell that holds the header's gate voltage below vdd over the process and
temperature corners has been built, so the bias still turns the header fully
on.

6 Bench failed its own end-of-run check
---------------------------------------

The first run at ss_0p665v_125c stopped with "transient stopped at
2.82506e-09 of 2.82506e-09 s". The deck echoed its planned stop time with
six digits, which came out just under the unrounded stop time that the check
compared it with. The deck now echoes the last time point that ngspice
reached, and every stop time is rounded to four digits so that ngspice's
six-digit echo reproduces it exactly.

7 Prop step scatter at the fast corner (open)
---------------------------------------------

At ff_0p735v_m40c the prop step of adjacent bands read 0.122, 0.044 and
0.103 MHz (bands 7 to 9) with a printed resolution near 0.007 MHz. The
printed resolution is the standard error of the edge fit and does not hold
the integration error that fails to cancel between the two codes. The prop
step at that corner is not resolved by the bench as it stands, and a run
with more steps a cycle or a tighter reltol is needed to bound it.
The cell has since given way to the prop bank of section 14, whose steps
are measured inside one run at a tighter reltol (section 13).

8 Open fine units pump after a code change
------------------------------------------

The switch node of a fine unit had no DC path. In scratch runs of the dco
block alone at tt, band 40, the node of the unit opened by the 255 to 256
carry started at 0 V, and the ring swing took it below ground, so the open
switch conducted on each low swing. It reached 0.08 V within a cycle and
crept on from there, and the nodes opened long before sat at 0.15 V. The
carry read 1.54 and 1.98 MHz (2.2 and 2.8 LSB) in two repeats of the same
code sequence, depending on how far the nodes had pumped. Every open node
now has a DC level through a hold resistor, arranged as in section 9.

9 Hold at the code pin kicks the phase on every carry
-----------------------------------------------------

The first hold tied each switch node to its own code pin through 1 MOhm an
LSB, as the band bank does. The drift went, and the carries read 0.96 LSB,
but an open node then sat at vdd and a closing switch dumped its charge
onto ring3 at once, while an opening node charged through the resistor
over about a nanosecond. In scratch runs at tt, band 40, the phase of the
ring stepped by the amounts in the table below at each code change,
against 1.7, -0.8 and 2.2 ps for the floating units of section 8.

.. list-table:: Phase step at a fine code change, scratch runs at tt, band 40
   :header-rows: 1

   * - change
     - hold at the code pin (ps)
     - hold rail (ps)
   * - 256 to 127
     - -10.7
     - -0.1
   * - 127 to 128
     - 5.1
     - -1.2
   * - 255 to 256
     - -8.8, 13.5
     - 0.8, -1.9
   * - 256 to 255
     - 7.0
     - -1.9

With the loop dithering across the 255 to 256 carry, a step of 9 to 13 ps
on every toggle is far beyond the limit-cycle budget. The switch now closes
onto a node held at vhold (0.35 vdd) by its own decap of M times Cu, and
the open node is held at vhold too, so neither node moves when the code
changes. vhold stays above the open node's swing (0.2 V for the fine bank,
0.07 V for the prop bank), which keeps the open switch off. What is left is
the gate's own coupling onto the node. The decap costs a step of Cu/(M+1),
so Cu grew from 0.186 to 0.24 fF an LSB with M = 4 for the fine bank, and
the prop bank uses M = 20.

10 Switch gates ride on the node ripple
---------------------------------------

With the hold rail and the 2-fin code drivers of the first cut, the 255 to
256 carry read -0.19 MHz (-0.25 LSB, not monotonic) and 127 to 128 read
0.22 LSB at tt, band 40. A closed switch now carries the ripple of its node
(ring3 through Cu and the decap), which couples into the switch gate, and a
2-fin driver holds a 256-fin gate far less firmly than a 1-fin one. Each
driver now has half the fins of its switch (at least 2), and the carries
read 0.93 to 1.02 LSB.

11 A weak hold rail drifts for microseconds
-------------------------------------------

A first rail of 1 uA (159 kOhm source, 2 pF) moved 2 mV when the ring
started and returns with a time constant of 0.4 us. vhold sets the
overdrive of every closed switch, and at ss_0p665v_125c the ring moves by
about 100 kHz for each mV of vhold (-116 kHz for -1.14 mV between two
windows of a scratch run at band 56), so a slow rail leaves the ring
drifting long after a start or a disturbance. The rail now has a 2.7 kOhm
source (59 uA, 41 uW) and 0.5 pF. It settles with a time constant of 3 ns
at tt and 5.4 ns at ss, which the 70-cycle start of the sequence runs
covers. Its 10 ns average moved by 0.03 mV across the 255 to 256 carry in
a scratch run at ff, band 8.

12 Bank bits read from a ring that had not settled
--------------------------------------------------

In the first sequence run at tt, band 40, bit 0 of the prop bank read 1.37
units. The code-0 run that opened the sequence ended 8 ns after the start,
while the band bank's hold nodes and the rail were still settling, and the
first reference lay 20 kHz from the second. Two code-1 runs in one scratch
deck read 112 and 76 kHz. With a start of 70 cycles and the five bank codes
in a row between two code-0 runs, a whole bench run at tt still read bit 0
as 0.65 +- 0.08 units, because what is left of the start is not a straight
line over the 30 ns of the codes. Each bank code now sits between two
code-0 runs of its own.

13 Frequency wander in the sequence runs
----------------------------------------

At reltol 1e-4 the time steps of a settled ring did not repeat from cycle
to cycle, and the frequency of 10 ns windows wandered while every internal
node held within 10 uV. In 200 ns runs at ff_0p735v_m40c, band 8, with no
code change, the windows moved by up to 180 kHz (0.4 LSB), and the netlist
with the hold at the code pins wandered by up to 80 kHz in the same run.
The first whole bench runs therefore read the prop bits at ss and ff with
resolutions near a whole unit and the drift after the carry at ff as
-0.22 LSB. At reltol 3e-5 the same ff run locked within 1 kHz after 20 ns
for 1.4 times the CPU, so the sequence runs use 3e-5 while the tuning
curves keep 1e-4. The steps are taken between code-0 runs on either side,
the printed resolution holds half the change between those two runs, and
the drift after the carry is the slope of a line through 25-cycle windows
over the 150 ns, with the scatter about the line as its resolution.

14 Proportional bank sizing
---------------------------

The first loop used a single cell of about 1.2 fine LSB, whose edge step
a reference cycle (4 ns x delta f / f) spanned 0.38 to 1.15 ps over the
corners, bands in use and N. The bank replaces it with four binary bits of
a unit at 0.087 of that cell (0.01 fF of step, 0.10 fine LSB), so that a
setting of 4 to 15 holds 0.45 ps within 15 % everywhere. The setting of a
band is round(0.45 ps / unit edge) held to 4..15, where the unit edge is
4 ns x unit_hz / f_mid. A unit of 0.087 cell puts the slow corner's
largest unit edge near 0.45/5 and the fast corner's smallest near 0.45/15,
which keeps the rounding error and the move of the edge step across a band
(f_N / f_mid) inside the window at both ends.

The bank unit is measured at three presets (5.0, 5.75 and 6.5 GHz) as the
step of code 15 over 15, bracketed by code 0. Its ratio to the fine LSB is
a ratio of two capacitor steps on ring3 and stays within 0.9 % over the
three bands at every corner, so the unit of every band is that ratio times
the band's fitted LSB at fine code 256. The bits are stepped one at a time
at the 5.0 GHz preset to check the binary weights. The table below gives
the figures of the dco bench at each corner (signoff sim of the dco bench,
this netlist with the hold rail and the scaled drivers, sequence runs at
reltol 3e-5 with each bank code between two code-0 runs).

.. list-table:: Prop bank and fine steps, dco bench
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - bands in use
     - 12 (39 to 50)
     - 8 (55 to 62)
     - 20 (7 to 26)
   * - settings chosen
     - 6 to 7
     - 5
     - 10 to 13
   * - unit over the bands in use (kHz)
     - 74 to 125
     - 106 to 167
     - 44 to 76
   * - unit over fine LSB at the three presets
     - 0.101 to 0.102
     - 0.105 to 0.106
     - 0.097 to 0.099
   * - bits 0 to 3 at the 5.0 GHz preset (units)
     - 0.81, 1.81, 4.25, 7.89
     - 0.82, 1.91, 3.96, 7.97
     - 1.00, 2.00, 4.00, 8.00
   * - their printed resolution (units)
     - 0.20, 0.07, 0.04, 0.07
     - 0.62, 0.36, 0.08, 0.08
     - 0.01 or less
   * - edge step of the chosen setting (ps)
     - 0.414 to 0.492
     - 0.432 to 0.491
     - 0.428 to 0.478
   * - worst deviation from the mean (%)
     - 10.3
     - 6.8
     - 5.8
   * - worst deviation from 0.45 ps (%)
     - 9.3
     - 9.1
     - 6.2
   * - fine carries 127 to 128 and 255 to 256 (LSB)
     - 0.94 to 1.06
     - 0.83 to 1.03
     - 0.97 to 1.02
   * - drift 150 ns after the 255 to 256 carry (kHz)
     - 17 +- 7 (0.023 LSB)
     - 22 +- 8 (0.021 LSB)
     - -0.3 +- 0.2 (0.001 LSB)
   * - CPU of the curves and of the sequence runs (min)
     - 22.4 and 17.3
     - 19.7 and 13.8
     - 26.9 and 17.2

Every edge step over the three corners lies between 0.410 and 0.492 ps,
within 9.3 % of 0.45 ps. At ff the time steps of the sequence runs lock and
the bits read binary to 0.01 units. At tt and ss they do not lock fully
even at 3e-5, and the bits scatter by up to 0.25 units about their binary
values, more than the printed resolution, which holds only the fit errors
and the change between the bracketing runs. The largest single-code step of
the fine bank is 1.06 LSB (tt, 255 to 256 at band 40) and the smallest
0.83 LSB (ss, band 61).

The bench took 33.5 to 44.1 CPU minutes a corner on a machine shared with
other benches. The same 20 curve runs at tt took 82.6 s of CPU with this
netlist and 73.5 s with the netlist of the single cell, so the hold rail,
its decaps and the bank cost about 12 % more CPU in every transistor deck
of the DCO.

The figures above were taken with the tuning curves at five fine codes
(0, 128, 256, 384 and 511) and the bank at three presets. The bench now
takes the curves at codes 0 and 511 and the bank at 5.0 and 6.5 GHz
(section 15).


15 Tuning curves read during the start-up
-----------------------------------------

Each point of the tuning curves was a run of its own from the operating
point, read over cycles 3 to 5 of the start, and the ring had not settled
by then. The table below compares those readings with the mean period of
cycles 15 to 40 of 40-cycle runs (scratch runs of the dco bench's decks
at tt, made for commit 1bd5fbe). The error at code 511 was of the other sign
and about four times that at code 0, so the fine LSB of band 40 read
0.8 % low and f_high read 0.16 % low.

.. list-table:: Period at tt (ps), 40-cycle runs against the curve readings
   :header-rows: 1

   * - band, code
     - cycles 15 to 40
     - cycles 3 to 5 from the start (CI run of 4b8062d)
     - staircase of this bench
   * - 40, 0
     - 205.929
     - 205.905
     - 205.905 (from the start)
   * - 40, 511
     - 190.614
     - 190.705
     - 190.635
   * - 63, 0
     - 90.887
     - 90.850
     - 90.850 (from the start)
   * - 63, 511
     - 80.547
     - 80.675
     - 80.537

The curves now run as one transient a band. Code 0 starts the run and is
read as before, and the code steps to 511 after 7.2 estimated periods. The
period that holds the change is off by up to 0.8 ps, so code 511 is read
over the two cycles after it, which lie within 0.02 ps of the settled
period. Code 0 keeps the error of the start (-0.024 ps at band 40, -0.037
ps at band 63), as the range rows had it before.

The period is fitted as a straight line in the code, which the two end
codes fix. The least-squares line through codes 0, 256 and 511 missed the
middle point by a third of the bow of the curve (0.07 to 0.25 ps at tt,
0.13 to 0.45 ps at ss and 0.05 to 0.14 ps at ff). Refitted through codes 0
and 511 alone, the curves of the CI run of 4b8062d moved the least overlap
by at most 0.015 percentage points, the fine LSB by at most 0.21 % and
the preset codes by 1 to 5 codes, with the same preset bands. The DCO
power near 6.5 GHz is interpolated in the code between the two ends.

The bank unit is taken at the 5.0 and 6.5 GHz presets only. In the CI run
of 4b8062d the ratio at 5.75 GHz lay 0.47 % (tt), 1.19 % (ss) and 0.03 %
(ff) from the mean of the other two, so leaving it out moves the mean by a
third of that. The drift deck at 5.0 GHz sets the bench's wall time, and
the bench runs two decks at once.

The CPU of each part before and after is given below, with the figures of
the same runs (signoff sim of the dco bench at each corner, made for
commit 1bd5fbe, against the CI run of 4b8062d). The
bench prints the CPU of every ngspice process from its own wait4.

.. list-table:: dco bench CPU (s) and figures, CI run of 4b8062d and this bench
   :header-rows: 1

   * - figure
     - tt, CI
     - tt, now
     - ff, CI
     - ff, now
   * - CPU of the curves
     - 806 (192 runs)
     - 444 (64 runs)
     - 907
     - 508 (64 runs, 4.8 to 9.9 each)
   * - CPU of the sequences
     - 961 (3 runs)
     - 841 (2 runs)
     - 1171
     - 1102 (978 at 5.0 GHz, 123 at 6.5 GHz)
   * - CPU of the bench
     - 1767 (29.5 min)
     - 1285 (21.4 min)
     - 2078 (34.6 min)
     - 1611 (26.8 min)
   * - f_low_ghz
     - 2.44718
     - 2.44718
     - 4.39417
     - 4.39417
   * - f_high_ghz
     - 12.3955
     - 12.4166
     - 20.1875
     - 20.2051
   * - overlap_min_pct
     - 61.57
     - 61.75
     - 55.76
     - 55.79
   * - fine LSB over the bands in use (MHz)
     - 0.730 to 1.226
     - 0.734 to 1.238
     - 0.447 to 0.769
     - 0.448 to 0.769
   * - bank unit over fine LSB
     - 0.10175 +- 0.00079
     - 0.10049 +- 0.00106
     - 0.09815 +- 0.00009
     - 0.09819 +- 0.00022
   * - bank setting over the bands in use
     - 6 to 7
     - 6 to 7
     - 10 to 13
     - 10 to 13
   * - edge step over the bands in use and N (ps)
     - 0.414 to 0.491
     - 0.411 to 0.488
     - 0.428 to 0.478
     - 0.428 to 0.478
   * - drift 150 ns after the 255 to 256 carry (LSB)
     - 0.022 +- 0.010
     - 0.023 +- 0.011
     - -0.0007 +- 0.0004
     - -0.0007 +- 0.0004
   * - largest single-code step of the fine bank (LSB)
     - 1.047
     - 1.036
     - 1.016
     - 1.014
   * - 127 to 128 carry at the 5.0 GHz preset (LSB)
     - 0.945 +- 0.004
     - 0.934 +- 0.003
     - 1.013 +- 0.007
     - 0.890 +- 0.010

Code 0 reads the same in both runs, since its part of the transient is
unchanged. Code 511 and with it f_high, the overlap and the fine LSB moved
towards the settled periods. The edge step stays within 8.8 % (tt) and
6.3 % (ff) of 0.45 ps.

The 127 to 128 carry at ff read 0.890 +- 0.010 LSB, against 1.013 +- 0.007
in the CI run. The only change to that deck is the period of band 8 that
places its segments, which the new fit moves by 0.025 %, so the carry at
ff scatters by about 0.12 LSB with the time grid, far beyond its printed
resolution, as the bits do at tt and ss (section 14).

The bench stays above 15 CPU minutes a corner. The drift deck alone took
978 s at ff, and the 150 ns hold after the carry is about 750 of its 1050
cycles. The hold needs reltol 3e-5. At 1e-4 the 25-cycle windows of the
same hold wandered by up to 97 kHz at tt, and the drift read -46 +- 11 kHz
(scratch run at tt, band 40, made for commit 1bd5fbe) against
16 +- 8 kHz at 3e-5 in the CI run. The 15 minutes can only be met with the
drift measured outside this bench or over a shorter hold.

16 Shorter drift hold
---------------------

The hold after the 255 to 256 carry was cut from 150 ns to 60 ns, which
takes about 55 % of the drift deck's CPU away (the hold was about 750 of
its 1050 cycles at ff) and so about 5 CPU minutes from each corner. The
figure is now the drift over 60 ns, the slope of the line through the
25-cycle windows times 60 ns, and its resolution grows by about
(150 / 60)^1.5, or four times, against the 150 ns hold. The 150 ns runs
read 0.023, -0.014 and -0.001 LSB at tt, ss and ff with resolutions of
0.011, 0.006 and 0.0004 LSB (CI run of 9da702c), well inside the 0.1 LSB
that the loop's hold can carry, so the shorter hold still resolves a drift
that matters. The figures of the shorter hold are those of the README's
results table.

17 Fine bank of half the LSB and a step target per band
--------------------------------------------------------

One fine LSB moved the edge by 0.59 to 0.98 ps a reference cycle at tt and
ss, more than the cell's proportional step, so the sigma-delta's dither was
larger than the step it rode on and the tracking limit cycle ran at 17 to
20 cycles. The fine bank now has 10 bits with half the LSB and the same
range. Bits 9 to 1 are the former bits 8 to 0. The new bit 0 cannot take
the series form at half scale, because the 0.15 fF local net of its switch
node is more than the 0.08 fF that its Cp would be, so it has a 0.13 fF
unit with the local net alone as Cp and 1.48 fF on the switch's far node,
which puts its step near its ceiling of Cu^2/(Cu + Cp). In scratch runs of
the DCO block at tt, band 45, fine code 512, bit 0 stepped 0.456 MHz
against 0.478 MHz of mean LSB. The dco bench brackets codes 513 and 514
between runs at mid-scale, and the table below gives them in LSB.

A 0 to 1 carry read in the sequence run after the jump from mid-scale gave
0.45 to 0.80 LSB, where the bracketed runs at code 0 in scratch decks gave
0.92 to 0.95. The ring had not settled from the jump, so the bench reads
the low bits bracketed at mid-scale instead.

The bank setting of each band aims at an edge step of its own: 0.29 ps a
reference cycle at the bands that ff uses, 0.37 ps at those of tt and 0.47
ps at those of ss (tools/band_table.py, the smallest target of the corners
that use a band). A single step for every corner cannot hold the tracking
bandwidth, which falls roughly as the 1.5th power of the step. The dco
bench reads each band's setting and target from rtl/band_table.sv and
fails when a band in use is more than 15 % from its target at any N, or
when kp/ki in edge terms lies outside 32 to 64, where kp is half the cell's
step and ki the tracking integral's step of 11 S/4096 LSB.

.. list-table:: Fine and proportional steps, dco bench of the whole run of commit f9f8e13
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - bands in use
     - 12 (39 to 50)
     - 8 (55 to 62)
     - 20 (7 to 26)
   * - fine LSB over the bands in use (MHz)
     - 0.367 to 0.619
     - 0.511 to 0.810
     - 0.224 to 0.384
   * - codes 513 and 514 against 512 (LSB)
     - 1.005, 2.025
     - 0.958, 1.980
     - 0.961, 2.004
   * - fine LSB as an edge step (ps a reference cycle)
     - 0.299 to 0.364
     - 0.415 to 0.490
     - 0.183 to 0.229
   * - settings, target
     - 5 to 6, 0.37 ps
     - 5, 0.47 ps
     - 6 to 8, 0.29 ps
   * - cell's edge step over the bands and N (ps)
     - 0.330 to 0.423
     - 0.418 to 0.493
     - 0.266 to 0.315
   * - worst distance from the target (%)
     - 14.2
     - -11.2
     - 8.5
   * - fine LSB over the cell's edge step, largest
     - 0.99
     - 0.99
     - 0.84
   * - kp/ki in edge terms
     - 37.6 to 37.8
     - 37.5
     - 36.7
   * - bank bits 0 to 3 at the 5.0 GHz preset (units)
     - 0.91, 1.96, 4.10, 8.03
     - 0.91, 1.91, 4.00, 7.98
     - 1.00, 2.00, 4.00, 8.00

18 CPU of the bench
-------------------

The bench took 9.4, 7.7 and 10.5 CPU minutes at tt, ss and ff in the whole
run of commit 0e1fdfe. Its parts are given in the table below, each the
CPU of its ngspice processes from their own wait4.

.. list-table:: dco bench CPU (s), whole run of commit 0e1fdfe
   :header-rows: 1

   * - part
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - tuning curves, 64 decks
     - 247
     - 215
     - 264
   * - sequence at the 5.0 GHz preset, with the drift hold
     - 267 (band 40)
     - 206 (band 56)
     - 305 (band 8)
   * - sequence at the 6.5 GHz preset
     - 51 (band 49)
     - 42 (band 61)
     - 62 (band 25)
   * - bench
     - 565
     - 463
     - 631

The CPU follows the number of time points. In that run at tt the curve
deck of band 40 held 1365 points over 12 cycles (1.35 CPU s a simulated
ns) and the drift deck 105144 points over 666 cycles (2.0 CPU s a
simulated ns). Of the drift deck's cycles, 70 are the start, 150 the bank
brackets, 80 the low fine bits, 60 the carries and 302 the 60 ns hold.
In a scratch run at tt made for commit e03c8c2 the same curve deck spent
88 % of its 2.49 CPU s loading the device models, and the KLU solver ran
it in 2.39 s.

No part could be shortened without moving its figures by more than their
read error. The runs below are scratch runs at tt of decks built by the
bench, made for commit e03c8c2, and differ from the bench's own decks
only in the setting named.

The ring has not settled at the end of the 70-cycle start. In the whole
run of commit 0e1fdfe the frequency of 12-cycle windows still moved
between the windows that begin at cycles 40 and 52, as the table below
shows. A shorter start would put the first bank bracket on a ring that
moves by up to 1.4 bank units at ss, which the brackets cancel only where
the drift is a straight line.

.. list-table:: Move of the 12-cycle frequency from cycle 40 to cycle 52 of the start, whole run of commit 0e1fdfe
   :header-rows: 1

   * - corner
     - 5.0 GHz preset (kHz)
     - 6.5 GHz preset (kHz)
     - bank unit at the two presets (kHz)
   * - tt_0p70v_25c
     - 12 (band 40)
     - 55 (band 49)
     - 76, 119
   * - ss_0p665v_125c
     - 82 (band 56)
     - 224 (band 61)
     - 111, 155
   * - ff_0p735v_m40c
     - 3 (band 8)
     - 18 (band 25)
     - 45, 74

The read error of the sequence figures is set by the time grid rather
than by the printed resolution. It was measured by placing the segments
of the drift deck at a period 1e-5 longer and 1e-5 shorter, which moves
each code change by at most 0.7 ps and changes nothing in the circuit.
A looser tolerance saves few points and moves the drift and the low fine
bits well outside that spread, as the table below shows (band 40).

.. list-table:: Drift deck figures at tt against tolerance and a 1e-5 shift of the segment period
   :header-rows: 1

   * - figure
     - reltol 3e-5 (bench)
     - 3e-5, period +1e-5
     - 3e-5, period -1e-5
     - 4e-5
     - 5e-5
   * - bank bits 0 to 3 (units)
     - 1.05, 1.98, 3.91, 7.89
     - 1.06, 1.92, 3.88, 7.85
     - 1.25, 2.14, 3.68, 7.92
     - 0.89, 1.95, 3.97, 8.00
     - 0.86, 1.87, 4.12, 7.95
   * - bank unit over fine LSB
     - 0.2013
     - 0.2026
     - 0.2033
     - 0.2014
     - 0.2001
   * - carries 255 to 256 and 511 to 512 (LSB)
     - 0.852, 1.038
     - 0.903, 1.087
     - 0.882, 1.028
     - 0.893, 1.071
     - 0.925, 1.028
   * - codes 513 and 514 against 512 (LSB)
     - 0.928, 1.903
     - 0.903, 1.911
     - 0.955, 1.902
     - 0.979, 1.988
     - 0.988, 1.978
   * - drift 60 ns after the 511 to 512 carry (LSB)
     - 0.023 +- 0.013
     - 0.006 +- 0.013
     - 0.024 +- 0.013
     - -0.059 +- 0.029
     - 0.072 +- 0.018
   * - time points
     - 105144
     - 105141
     - 105135
     - 96150
     - 89449

At 3e-5 the bank bits scatter by up to 0.23 units and the carries by 0.06
LSB with the shift alone, several times their printed resolution. The
drift stays within 0.018 LSB, and code 514 within 0.01 LSB. At 4e-5 and
5e-5 the drift read -0.059 and 0.072 LSB and code 514 about 0.08 LSB
higher, for 9 and 15 % fewer points.

The curves keep reltol 1e-4. At 2e-4 the curve deck of band 40 took 1026
points and 1.92 CPU s against 1365 and 2.49 s, but code 0 read 1.3e-4 and
code 1023 1.5e-4 lower in frequency, against standard errors of 3e-5 and
7e-5. The curve decks hold code 0 for 7.2 estimated periods and code
1023 for 4.4. In the whole run of commit 0e1fdfe the reads needed at most
5.87 (ss, band 3) and 3.78 (ff, band 63). A change placed earlier moves
the code 1023 read with the time grid, and through the fitted period
every sequence figure, as above. The hold of code 1023 is what a code at
the estimated period needs at its worst phase (four cycles and the 20 ps
code edge), so both holds were kept.
