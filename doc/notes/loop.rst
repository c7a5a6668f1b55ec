Loop logic and closed loop: notes
=================================

1 Loop logic
------------

The loop logic, with its sequence, gears, lock rules, registers and its own
bench, is described in the notes Loop logic. Two of its properties matter
for the co-simulated runs below. A decision is registered on the falling
REF edge and the codes change on the next rising edge, one reference cycle
after the comparison. The reset values of registers 0 to 4 are parameters
of ``pll_logic``, so a run that starts from preset codes has them from the
moment reset is asserted.

2 Co-simulation
---------------

The logic runs in Icarus Verilog through d_cosim (``simulation="ivlng"``).
``benches/loopdeck.py`` writes a wrapper, ``loop_top.sv``, into the run
folder. It has one input vector (ref, rst, fb, early, late) and one output
vector (band, fine, prop, p, restart, en_req, regen_req, lock, cal_fail), and
carries the run's presets as parameter values and its register writes as a
table by cycle. It also writes one line per reference cycle to
``loop_cycles.txt``. The build is
``iverilog -g2012 -o loop_top -s loop_top loop_top.sv rtl/*.sv`` plus
``openvaf models/dco.va -o dco.osdi`` when the DCO is behavioural. It took
0.28 to 0.78 s in a clean run folder, and 0.05 s without the OpenVAF step. Vectors map MSB first: the node list
``[a b c]`` is ``vector[2:0]``.

The phase offset of each cycle is measured in ngspice from interpolated
crossings, as a trig-targ delay from the REF edge (``ref_in``, or ``ref``
when the buffer is transistors) to the DCO edge that the divider passes on
(``tap``), or to ``fb`` when the divider is transistors. With
``calibrate`` set, a frozen five-cycle run of the same deck first measures
the frequency error and the start phase (section 5.11), the integrator is
corrected, and the reference is shifted so that the run starts at the
requested phase error.

3 Behavioural closed loop
-------------------------

The loop was closed at N = 26 on the Verilog-A DCO, a d_fdiv divider and a
d_dff detector, started in tracking gear from band 37 and integrator
60072 (234.66 LSB) with a 10 ps phase error, loss-of-lock restart held. The
command was ``python3 behavioural.py 400`` in a scratch folder, which calls
``loopdeck.run``. The results are given below.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - phase error at start (cycle 4)
     - 10.0 ps
   * - first zero crossing
     - cycle 49
   * - largest overshoot
     - -7.6 ps near cycle 90
   * - settle cycle (inside the band of the last 30 cycles)
     - 240
   * - lock asserted
     - cycle 260
   * - limit cycle, last 30 cycles
     - 0.83 ps peak-to-peak
   * - longest run of equal decisions
     - 83 in the transient, 4 after lock
   * - loss-of-lock events
     - none
   * - CPU time
     - 313 s for 1604 ns, 0.195 s/ns

The mean offset in lock is -2.3 ps. The behavioural FB edge reaches the
detector 4 ps after the DCO crossing (adc_bridge and d_fdiv) and REF 2 ps
after its crossing, so the detector balances near -2 ps.

The settling is slow because the tracking proportional path is one cell.
At 6.5 GHz the cell moves the phase by about 0.09 ps a reference cycle
either side of the centre, so a 10 ps error cannot be removed by the
proportional path in under about 110 cycles, and the integrator winds up
while it slews. A settling within 30 cycles from a 10 ps start was not
possible with that first cell (section 5.12).

4 Block swaps
-------------

Blocks were swapped from behavioural to transistors one at a time at
tt_0p70v_25c, with the scratch header (7nm_TT.pm, 25 C, vdd 0.7 V). The time
step is 0.5 ps while the DCO or the divider is behavioural, because their
edges reach the logic through adc_bridge at time points. Every swap run
started from a two-cycle calibration run, whose CPU time is included. The
runs are compared below with behavioural runs from the same start.

.. list-table::
   :header-rows: 1

   * - transistors
     - run
     - result
     - CPU s/ns
   * - none
     - 400 cycles from 10 ps
     - section 3
     - 0.195
   * - none
     - 60 cycles from 2 ps
     - late until cycle 32, then early, -2.7 ps at cycle 60
     - 0.232
   * - refbuf
     - 300 cycles from 10 ps
     - lock at cycle 260, settle cycle 250, limit cycle 0.83 ps pp, mean
       -2.27 ps, longest run 83, no loss of lock
     - 0.496
   * - bbpd
     - 60 cycles from 2 ps
     - late until cycle 43, then early, -7.6 ps at cycle 60
     - 1.39
   * - divider
     - 20 cycles from 2 ps
     - divides by 26, trajectory within 0.05 ps of the behavioural run,
       0.41 ps at cycle 20
     - 7.26
   * - dco
     - 20 cycles from 2 ps
     - late throughout, phase falls to -0.3 ps at cycle 8, then rises
       to 4.6 ps at cycle 20 (fix 5.11)
     - 5.82

The refbuf run was made before fixes 5.7 to 5.9, without the bridge loads.
The detector swap switches to early decisions about 3 ps lower than the
behavioural detector. Its clock and data come from dac_bridge lines of
1 kOhm, and the clock input carries more gate load than the data input, so
part of that shift is the stand-in drive and not the detector. None of the
swap runs is long enough to settle, because the tracking loop needs about
240 cycles from these starts (section 3).

The transistor DCO was measured open loop first (60 cycles each, reltol
1e-4, 2 fF loads). Band 49 ran at 6.464 GHz at fine 256 and 6.500 GHz at
fine 289, band 50 at 6.678 GHz at fine 256, and the fine LSB of band 50 was
1.17 MHz. The DCO swap starts from band 49 and integrator 73882 (288.6 LSB).

5 Design failures
-----------------

5.1 Codes arrived 1 ns late
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first closed run started 590 ps off. d_cosim has its own output
``delay``, 1 ns by default, so every code change and the first valid codes
came 1 ns late. The model line now sets ``delay`` to 2 ps.

5.2 Reset never reached the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

d_cosim starts its inputs at 0, and a variable that starts low gives no
falling edge, so the asynchronous reset was never applied and the codes
stayed unknown until the first REF edge. The deck now drives rst high, low
from 15 to 30 ps and high again. The testbench does the same.

5.3 Behavioural DCO ran on empty codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the codes were valid the Verilog-A DCO ran near 2.6 GHz and lost an
unknown phase. Its phase node is now held at ``phase0`` until ``t_start``
(50 ps).

5.4 Phase error read in the wrong unit and resolution
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``$realtime`` in a 1 ps time unit is already in ps, and the first log
scaled it again. The times that Icarus sees are also rounded to ngspice
time points (0.5 ps steps). Absolute edge times from ``meas`` came back
with seven digits, which rounds them to 1 ps after 1 us. The offset is now
a trig-targ delay in ngspice.

5.5 A band step after a rail ended in cal_fail at once
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Found by the testbench. The mid-scale load and the run-length clear that
follow a band step are registered, so in the first acquisition cycle the
old rail and run were still seen, and the second rail was declared at once.
The rail check now waits for the second acquisition cycle.

5.6 Transistor divider had no known start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This was found while the divider swap was prepared, before a run. A preset
start issues no restart, so a transistor divider would begin from whatever
state its TSPC nodes settled in. ``restart`` is now also asserted
while the logic is in reset.

5.7 Detector swap aborted on a bridge output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run with the transistor detector stopped at 6.08 ns with
"Timestep too small" on the dac_bridge that drove its data input, a node
with only gate capacitance. Every dac_bridge now drives through 1 kOhm into
2 fF of line, as in the DCO bench.

5.8 Detector swap aborted where clock and data fell together
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the line in place the run stopped at 122.09 ns with "Timestep too
small" on the supply branch, on a falling REF edge. The behavioural divider
held fb high for 13 of 26 DCO cycles, so fb fell 2.000 ns after its rise,
within about a picosecond of the REF fall, and the detector saw its clock
and data fall together. The behavioural fb pulse is now 4 DCO cycles wide.
Each adc_bridge input from a transistor block also carries a 1-fin inverter,
the logic bridge load that the blocks were sized for.

5.9 Detector swap aborted near balance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After fix 5.8 the run stopped at 160.09 ns, on a rising REF edge, with
"Timestep too small" on the supply branch. FB was then within about 2 ps of
REF at the detector, so the latch was resolving a near-balanced decision.
The DCO bench met the same abort and cured it with reltol 1e-4, abstol
1e-10 and chgtol 1e-16. Every deck with a transistor block now uses those
settings, and the 60-cycle run completed.

5.10 No operating point with the transistor divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first divider swap failed before the transient: gmin and source
stepping and the transient operating point all failed. The TSPC cells have
dynamic nodes with no DC solution. The deck now starts from zero with
``uic`` when the divider is transistors, as the divider bench does. The
divider is held in restart until the logic leaves reset, so its state is
defined from 35 ps on.

5.11 DCO swap drifted away from its start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the transistor DCO the phase fell by 4 ps over the first eight
cycles, while the ring and its decoupled supply settled, and then rose by
about 0.4 ps a cycle with every decision late. The DCO ran about 0.8 MHz
below the target with the cell on, so the preset was about 0.7 LSB low. It
came from open-loop runs with 2 fF loads and ideal code sources, while the
loop has inverter loads and 1 kOhm code lines. The tracking integrator
moves 2/256 LSB a cycle, so it needs about 90 cycles to recover that error.
The fix is a frozen pre-run of the same deck with the run bit low: the drift
of the FB offset over cycles 2 to 5 gives the frequency error in the loop's
own environment, and the integrator is moved so that the toggling cell
centres on the target.

5.12 Tracking gear could not settle a 10 ps start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The behavioural loop took 240 cycles to settle from a 10 ps phase error,
because a 0.25 MHz cell moves the edge by only 0.08 ps a cycle either way.
A cycle-level model of the loop with one cycle of latency gave a settle
cycle of 15 to 20 for a cell of 0.8 to 1.0 LSB, and the cell was raised to
0.8 fine LSB with a tracking integral step of 6/256 LSB. The fitted model
run at typical then crossed the balance point only at cycle 32, overshot
to -3 ps while the integrator unwound, and did not settle within 30
cycles. The cell is now 1.2 fine LSB (about 1.3 MHz and 0.4 ps a cycle each
way at 6.5 GHz). In the fitted model at typical a step of 6/256 settled at
cycle 23 with 2.1 ps of limit cycle, and a step of 4/256 at cycle 26 to 27
with 1.3 to 2.2 ps. The integral step is 4/256, which overshoots less. The
second review of the plan asked for about 0.3 ps a cycle from the ring's
noise, and the tracking bandwidth with this cell is checked by the model
bench.

5.13 DCO frequency crept for 40 ns after start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The frozen pre-run saw the FB offset drift by -3.2, -2.4 and -1.9 ps in
successive cycles. A DCO-only run from zero (band 49, fine 292, reltol
1e-3) fell from 6.5044 to 6.5010 GHz between 4 and 60 ns with a time
constant near 12 ns. The open band-switch nodes charge through their
100 kOhm hold resistors into about 165 fF. The resistors are now 10 kOhm,
which settles the nodes within 2 ns and still loads them with six times
their reactance at 6.5 GHz.

5.14 The whole transistor loop is too slow for one run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole transistor deck (about 300 devices) ran at 21.6 CPU seconds a
simulated nanosecond at reltol 1e-4 with a 1 ps step cap, so a 60-cycle run
needs about 88 minutes. Loose charge tolerance (chgtol 1e-14) cut it to 3.1
s/ns but moved the first FB edge by 2 ps after 21 DCO cycles, a frequency
error of 6e-4. reltol 1e-3 with abstol 1e-10, chgtol 1e-16 and the 1 ps cap
moved it by 0.04 ps and ran at 13.4 s/ns (four runs sharing the machine).
The loop bench therefore takes the specification's two-run form: the
settling run uses the behavioural DCO and divider fitted at the corner, and
the transistor runs start in lock at reltol 1e-3.

5.15 Start error counted from the wrong point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck measures the offset between the REF and FB crossings, but a
detector balances elsewhere. FB reaches a behavioural detector through one
more bridge than REF, and a transistor detector fed by a bridged FB
balanced 13 ps from the measured offset. A 10 ps request was therefore a
12 to 23 ps start. The settling run now uses the behavioural detector, and
its start is placed 10 ps from the detector's balance. The transistor run
starts at zero offset and settles to its own detector's balance, about
-2.6 ps at typical.

5.16 Fitted-model run stalled near balance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fitted-model run wrote 36 cycles at typical (integral step 6/256) and
38 at the slow corner (4/256) in its first minute and then made no
progress, while the simulator kept a core busy in the handshake with the
co-simulated logic. The slow-corner deck stalled again at the same cycle
when it was rerun alone, so the stall is deterministic. With a behavioural
divider and detector the loop balances with FB and REF changing in the same
instant, and both are inputs of the logic. FB now reaches the logic's FB
counter through a 50 ps buffer, and the same deck ran to its 60th cycle.
The transistor runs are not changed, because their detector balances a few
picoseconds away from coincidence.
