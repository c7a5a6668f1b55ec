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
