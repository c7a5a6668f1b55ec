ngspice traps met in this design
================================

Each entry gives what went wrong in a run, the cause and the rule that the
benches now follow.

1 Analysis ran twice in batch mode
----------------------------------

A deck with a ``.control`` block that calls ``run`` and also holds ``.meas``
lines ran its transient a second time after the control block, which doubled
the CPU time. Every such control block now ends with ``quit``, and the
ngspice runner of the benches refuses a deck that lacks it.

2 Stop time read with six digits
--------------------------------

``echo`` of a vector prints six significant digits, so a run that stopped at
10.27692 ns was read as unfinished. The end time is now printed with
``print`` and ``set numdgt=12``.

3 d_cosim delays and reset
--------------------------

d_cosim has its own ``delay`` of 1 ns, which held every code change back by
a nanosecond, and its inputs start at 0, so an active-low reset held low
from time 0 gives no edge. The loop deck sets the delay to 2 ps and drives a
reset pulse from 15 to 30 ps.

4 Absolute times in meas
------------------------

``meas`` returns absolute edge times with seven digits, which rounds them to
1 ps after 1 us. Phase offsets are measured as trig-targ delays.

5 Dynamic divider without an operating point
--------------------------------------------

The TSPC divider has nodes with no DC solution, so decks that hold it start
from zero with ``uic``, and the divider is held in restart until the logic
leaves reset.

6 Charge tolerance and speed
----------------------------

With the default chgtol of 1e-14 C the whole loop ran seven times faster
than with 1e-16 C, but the first FB edge moved by 2 ps after 21 DCO cycles,
because the node charges of a 0.15 fF net lie far below 1e-14 C and the
step control stopped seeing them. The benches keep abstol 1e-10 and chgtol
1e-16 whenever transistors are present.

7 Behavioural edges between time points
---------------------------------------

XSPICE bridges and d_cosim see an analog edge at the first time point past
it, so a Verilog-A edge taken with 200 ps steps reached the logic up to a
step late. OpenVAF passes ``$bound_step`` through to ngspice, and the
behavioural DCO now bounds each step so that one time point lands 0.05 ps
before every FB crossing and the next 0.025 ps after it. A bound that was
only set inside a window around the edge let a long step jump over the
whole window, so the bound is taken from the time to the next crossing at
every point.

8 A PWL corner exactly on a bridge threshold
--------------------------------------------

adc_bridge compares with ``<=`` against ``in_low``, so a source whose
corner sits exactly on the threshold reads low there and the event moves
to the next time point. The behavioural REF source has its corner 0.01 ps
past each crossing, which makes the event 0.01 ps late and no more.

9 d_cosim drops inputs after an output change
---------------------------------------------

When an input event makes the co-simulated logic change an output, and the
analog step that holds the event ends more than d_cosim's ``delay`` after
it, d_cosim cuts the step and throws away the later input events of the
same step. With ``delay=2e-12`` an FB edge 0.1 to 1 ps after a REF edge
never reached the logic, in a bench of two PWL edges into d_cosim. With the
delay at 10 ps and REF corners 10 ps apart no input is lost, but an input
that follows a REF edge inside the same step is handed over at the REF
edge's time, in the right order. The behavioural loop therefore uses a
10 ps logic delay, and its timing check skips FB events logged less than
15 ps after REF.

10 OpenVAF keywords and parameters
----------------------------------

OpenVAF has no array parameters, and ``table`` and ``edge`` are keywords.
The behavioural DCO takes its 64 band fits as 192 scalar parameters and
picks them with a ``case`` on the band code.

11 Breakpoints and step growth
------------------------------

After each breakpoint ngspice restarts the step small and at most doubles
it a point, so a cluster of PWL corners and digital events costs 10 to 15
points. The behavioural loop takes about 85 points a reference cycle.
A maximum step of 1 ns instead of 200 ps cut the CPU time of a cold start
by 19 %, with the same trajectory.

12 Parameter values in the last bit
-----------------------------------

numparam writes every brace expression back into the line with 15
digits, and ngspice then reads that text with its own number reader. A
value given as ``{vdd/2}`` therefore differs in its last bit from the same
value written as ``0.35``. When the loop decks moved their bridge levels
and delays into parameters, the hold run's cycle log, FB offsets and supply
figures stayed identical, but its far-end edges moved by up to 7e-20 s.
The same deck with the values written out gave identical edges. Two decks
that are compared bit for bit must write such values the same way.
