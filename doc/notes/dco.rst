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

With the header fully on, band 46 at fine code 256 ran at 5.423 GHz at
0.665 V and 6.328 GHz at 0.735 V, a change of 15 % or about 900 fine LSB
against the 256 LSB on either side of mid-scale. A saturated header with its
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
