Loop logic
==========

The loop logic is synthesisable SystemVerilog in ``rtl/``, one module a file,
clocked by the buffered 250 MHz reference. It searches the band, acquires
and tracks the DCO with a bang-bang loop filter in three gears, detects lock
and loss of lock, and raises the gate and mode requests. A part with no
presets starts, calibrates and locks by itself after reset. In lock a long
run of equal decisions raises the loop to the middle gear's steps with
lock held and the gate open, so that a frequency step of up to 40 fine LSB
is slewed off in lock. The logic counts FB against REF edges to see cycle
slips, pulls in from the present band after a loss of lock, and moves the
band by one when the fine code nears a rail, with a step that each move
made in quiet tracking measures for the next move between the same bands.
A frequency step or a drift is thus followed without a new band search.

1 Design
--------

The modules are listed below.

.. list-table::
   :header-rows: 1

   * - module
     - content
   * - ``pll_logic``
     - top, detector decision register, bank code, requests
   * - ``registers``
     - register file, N check
   * - ``fb_counter``
     - 8-bit Gray FB counter in the FB domain, two-flop synchroniser
   * - ``lock_detect``
     - run of equal decisions, 64-cycle FB count window
   * - ``slip_detect``
     - FB against REF edge count since lock
   * - ``sequencer``
     - start-up, band search and correction, gears, lock, pull-in, band
       moves, rails, timeout, cal_fail, event counts
   * - ``loop_filter``
     - integrator with clamp, proportional path, sigma-delta, fine code, cell
   * - ``gear_shift``
     - gear-shift test and mean of the applied code
   * - ``gear_raise``
     - raised gear in tracking, midpoint and return loads, raises and
       longest run since lock
   * - ``step_learn``
     - band-move steps measured in lock, four band pairs
   * - ``band_table``
     - bank setting, counts a band and band-move steps of each band,
       generated

The detector output is registered on the falling REF edge, half a period
after the comparison, and the codes change on the next rising edge. A
decision therefore reaches the DCO one reference cycle after the FB edge
that made it. A late decision (FB after REF) makes the DCO faster: the cell
is switched on, the integrator steps up and, in the acquisition and middle
gears, the proportional step is added to the fine code. Higher band, fine
and bank codes all mean a faster DCO.

The proportional bank code on ``prop`` is the bank setting of the present
band while the cell is on and 0 while it is off. The fine code has 10 bits
(0 to 1023, mid-scale 512). It is the integer part of the integrator plus
the carry of a first-order sigma-delta on its 12 fraction bits, plus the
proportional step, plus the signed offset of register 5, clamped to 0 to
1023.

The ports of ``pll_logic`` are given below. The co-simulation wrapper
carries clk, rst_n, fb, early and late in, and band, fine, prop, p,
restart, en_req, regen_req, lock and cal_fail out.

.. list-table::
   :header-rows: 1

   * - port
     - direction, width
     - content
   * - clk, rst_n
     - in
     - buffered REF, asynchronous reset (low)
   * - fb, early, late
     - in
     - divider output, detector outputs
   * - reg_write, reg_address, reg_data
     - in, 1, 4, 16
     - register write, sampled on the rising REF edge
   * - reg_read_data
     - out, 16
     - register at reg_address, combinational
   * - band, fine, prop
     - out, 6, 10, 4
     - DCO codes
   * - p, restart
     - out, 4, 1
     - divider modulus N - 16, divider restart (also while in reset)
   * - en_req, regen_req
     - out
     - gate request (lock and control bit 4), regeneration (control bit 5)
   * - lock, cal_fail
     - out
     - locked, calibration failed
   * - decision, decision_valid, track, lol_event, raised, state,
       integrator
     - out, 1, 1, 1, 1, 1, 4, 22
     - observation for benches (integrator in 1/4096 fine LSB)

2 Start-up and lock time
------------------------

After reset, or a reload strobe, the sequencer runs the steps below. The
cycles are reference cycles of the logic bench's run cold_tt_n26 with start
phase 2 (the runs of section 8), counted from the release of reset, which
includes three cycles of register writes.

.. list-table::
   :header-rows: 1

   * - step
     - state
     - action
     - cycles
   * - 1
     - SETTLE
     - codes at mid-scale (band 32, fine 512, cell off) while the bias settles
     - 16
   * - 2
     - SEARCH
     - binary search over 6 bits, FB edges counted in windows of 16, 16, 16,
       32, 64 and 256 cycles, 4 cycles of settling before each
     - 424
   * - 3
     - CORRECT
     - band from the last 256-cycle count
     - 1 to 3
   * - 4
     - RESTART
     - divider restart on a REF edge, integrator to mid-scale
     - 1
   * - 5
     - ACQUIRE
     - acquisition gear until a quiet span of 32 decisions (section 3)
     - 50
   * - 6
     - MIDDLE
     - middle gear until a quiet span of 64 decisions
     - 66
   * - 7
     - TRACK
     - tracking gear, 64-cycle lock windows until one passes (section 4)
     - 66
   * - 8
     - LOCKED
     - lock asserted, gate request raised if control bit 4 is set
     -

Over the logic bench's cold starts, search residuals and search slips the
latest lock was 3.67 us (section 8).

The band correction uses the count C of the last search window, 256 cycles
long, taken on the band m that the window measured. The error (C - 256) / 2,
in counts of a 128-cycle window, is walked off one band a cycle from band m,
each band crossed taking its own counts a band from the band table, until
less than half of the next band's counts remains. This replaces the
decision of the last bit, and it undoes a search that an early short window
sent one or more bands the wrong way. The last window is 256 cycles rather
than 128 so that the error is read to half a count, which a target near
the rounding point between two bands needs (section 9.8). It is counted in
two halves of 128 cycles, because the FB counter has 8 bits.

A corrected band more than 2 bands past band 0 or 63 sets cal_fail at
once, because the fine bank reaches only about a band and a half beyond
the last band. A band past an end stop by 1 or 2 is clamped to the end
stop, and acquisition decides.

Acquisition, the middle gear and tracking share a timeout of 512 cycles
from RESTART to lock. The first timeout restarts the band search, and the
second sets cal_fail. A timeout retry adds about 512 + 430 + 200 cycles, so
a part that needs it locks after about 4.6 us.

3 Gears and gains
-----------------

The gains scale with the bank setting S of the band in use. The setting is
chosen for an edge step of S bank units of 0.37 ps a reference cycle at tt,
0.47 ps at ss and 0.29 ps at ff (section 6), so S is inversely
proportional to the unit's edge step, and a gain of k S fine LSB moves the
edge by the same number of picoseconds a cycle at every band of a corner.
The gains are parameters of ``loop_filter`` and are given below. The bank
unit is 0.19 to 0.21 fine LSB, so at tt one fine LSB moves the edge by
about 1.85 / S ps a cycle. The edge moves in the table are those of tt and
scale by 0.47/0.37 at ss and by 0.29/0.37 at ff.

.. list-table::
   :header-rows: 1

   * - gear
     - proportional path
     - integral step a cycle
     - at S = 6
     - edge move a cycle
   * - acquisition
     - cell plus 12 S fine LSB
     - 3072 S / 4096 LSB
     - 72 LSB, 4.5 LSB
     - 22.2 ps, 1.39 ps
   * - middle
     - cell plus 2 S fine LSB
     - 512 S / 4096 LSB
     - 12 LSB, 0.75 LSB
     - 3.70 ps, 0.23 ps
   * - tracking
     - cell only (bank setting S)
     - 11 S / 4096 LSB
     - 1.2 LSB, 0.016 LSB
     - 0.37 ps, 0.005 ps
   * - tracking, raised
     - as the middle gear
     - as the middle gear
     - 12 LSB, 0.75 LSB
     - 3.70 ps, 0.23 ps

In the tracking gear kp is the cell's half step, S times half a bank unit.
The tracking integral step follows the setting, and against that half step
it gives a ki/kp of 1/35 to 1/40 in edge terms. That step moves the code by
only 0.013 to 0.021 LSB a cycle at the settings in use, so from the 24th
equal decision of a run the step is doubled (KI_BOOST, 22 S/4096 LSB) until
the decision turns. Runs that long are rare in lock, so the boost leaves
the limit cycle and the jitter transfer alone and serves a drift or a
frequency step (section 9.11).

The integrator has 10 integer and 12 fraction bits of fine LSB and is
clamped at 0 and 1023 + 4095/4096.

A gear shifts when a span of quiet 16-decision blocks has passed, two
blocks in acquisition and four in the middle gear. A block is quiet when
no run of equal decisions in it exceeds 6. The FB count over the span must
also be its length ±1. A slipping loop fails one of the two tests at any
frequency error: its runs stay at 6 or less only when the error is above
about 8 %, and then the count is off by 2 or more. A span restarts after a
noisy block or a failed count.

At the shift the integrator is loaded with the mean of the applied code
over the span, proportional steps included. The acquisition limit cycle
has a period of about 6 cycles, so a shorter mean, or one of the
integrator alone, would leave several LSB of error (section 9.2). With a
span of 64 decisions the middle gear hands over within about 0.6 LSB,
which the cell holds.

A rail is counted when the integrator sits at a clamp through 32 equal
decisions. It moves the band one step toward the rail and repeats
acquisition from mid-scale. A second rail, or a rail at band 0 or 63, sets
cal_fail. Rail steps and the timeout are disarmed after a preset into
tracking and after a held loss of lock, so the band never moves there.

4 Lock and loss of lock
-----------------------

Lock is declared at the end of a 64-cycle window in tracking gear whose FB
count is 64 ±1, in which no run of equal decisions exceeds 48, and which
ends with the gear not raised. Loss of lock is armed only in lock, and is
any of: a cycle slip (section 4.1), a 64-cycle count off by 2 or more, or
the integrator at a clamp. Each of them shows a wrong frequency. A run of
equal decisions does not: the detector's range is half a reference period
(2 ns), and a frequency step of 40 fine LSB needs about 100 cycles of pure
slew to reach it, so a long run raises the gear instead (section 4.4). A
clamp restarts the sequence at the band search, and every other loss
starts a pull-in (section 4.2). With control bit 3 set, any loss drops
lock and returns to tracking with the band held. Status bit 3 records that
a loss happened.

4.1 Cycle slips
~~~~~~~~~~~~~~~

A 64-cycle count of 64 ±1 passes any frequency error under 3 %, and a loop
that slips a cycle every 50 to 150 reference cycles keeps its runs of equal
decisions short, so neither test sees it. ``slip_detect`` therefore keeps
the difference between the FB count and the REF cycles since lock. The FB
count is read through its synchroniser, whose first stage samples on the
falling REF edge, 2 ns from a locked FB edge, so the difference moves only
when the phase passes half a reference period. A difference of 2 drops
lock at once, and a difference of 1 that is still there at the end of a
64-cycle window is a settled slip and drops lock too. The count is armed
on the REF edge after lock is declared, or, in a run preset into lock, at
the first window end, after the divider's first edges. Neither a pull-in
nor a band move restarts the divider, so the count survives both.

4.2 Pull-in
~~~~~~~~~~~

A loss of lock that is not a clamp raises the loop to the middle gear from
the present band and integrator, with no divider restart. The pull-in then
follows the normal rules: a quiet span hands over to tracking with the
integrator loaded with the span's mean, and a 64-cycle window with a good
count and no long run declares lock. A pull-in fails when it has not
locked 768 cycles after it began, when a 64-cycle window of it counts off
by 2 or more, or when the lock it reached is lost within 256 cycles. The
first failure starts a second pull-in, and the second failure starts the
band search. A lock held for 256 cycles clears the record of failures.

A slipping bang-bang loop still pulls in, because the cell slows the phase
while it opposes the error and speeds it while it helps, so the loop spends
more time with the cell opposing the error. The decisions then lean by
about kp/Δ toward the correction, where Δ is the frequency error as an edge
move a cycle, and the middle gear's integrator pulls in at about
ki kp/Δ a cycle. Steps of up to 100 fine LSB pull in this way (section 8),
and steps of 200 LSB go to the band search after two failures.

4.3 Band moves
~~~~~~~~~~~~~~

When the integer part of the integrator reaches 896 (128 codes, an eighth
of the range, from the upper rail) the band moves up by one, and the
integrator moves down by the band's up step in fine codes. At 127 and
below the band moves down, and the integrator moves up by the band's down
step. The step is the band table's column, taken at the trigger level,
plus the correction learned for that band pair (section 4.5). The move is
then disarmed until the code lies 64 codes (the hysteresis) inside both
trigger levels. A move is allowed in tracking gear, in lock, and in the
middle gear of a pull-in. It does not drop lock or restart the divider. In
tracking gear it raises the gear at once (section 4.4).

The loop filter takes the sequencer's load a cycle after the sequencer
raises it, so the band changes a cycle after the trigger too, and both
codes reach the DCO on the same REF edge (section 9.9).

The fine range is only 2.0 to 2.7 bands at 6.5 GHz, so a move can land in
the other trigger zone and move straight back. The band table's generator
therefore refuses a table in which a move at a band in use lands less than
the hysteresis from the other trigger, that is a move longer than 1024 -
2 x 128 - 64 = 704 codes, or in which a corner's own step lies 4 codes or
more from the column (section 6). The logic bench checks the same at each
corner on the model's own curves (section 8). The residuals of the present
table on the model's curves are at most 0.49 codes. On a part the same
band's step differs by 5 to 10 % between the corners where it is in use,
and the bank's gain may sit off the table, so a move lands up to tens of
codes off. The raised gear holds such a residual in lock: with the bank's
gain 10 % off the table the moves of the logic bench's drift cases land
20 to 51 codes off and all hold lock. With the gain at 0.8 and 1.25 times
the table's, the moves land 44 to 108 codes off at tt and ff and still
hold lock, with a peak phase of up to 1.69 ns. At ss they land 83 to 115
codes off, the slew reaches the 2 ns at which the slip count moves, and
lock drops and is regained by a pull-in (section 9.18).

4.4 Raised gear
~~~~~~~~~~~~~~~

A run of 72 equal decisions in lock (RAISE_RUN) raises the gear: the loop
filter takes the middle gear's proportional and integral steps while lock
stays asserted and the gate stays open. The band move of section 4.3
raises it at once. The doubled integral step from the 24th equal decision
stays below the raise and serves runs between 24 and 72.

At the first decision change after a run of 8 or more in the raised gear,
the integrator is loaded with the midpoint of its ramp over that run, from
where the run began (or where a raise or a load put it) to where it turned.
A frequency step slewed off by a linear ramp crosses balance again when
the integrator has gone twice the step, so the midpoint is the step. An
integrator left where the ramp turned overshoots by about its whole
excursion and rings for about 2 us (section 9.13).

The gear returns to tracking after 64 consecutive decisions with no run
over 6. The integrator is then loaded with the mean of the applied code
over those decisions, proportional steps included, as at the gear shifts
of section 3. The integrator's mean alone leaves up to a fine LSB, which
the tracking gear can slew off only through a run past the raise (section
9.14).

Each raise puts the middle gear's limit cycle, 12 to 22 ps pp, on the
clock until the return. The raise level is set from the run-length
statistics below: it lies above the longest run of the noisy locked loop
in 10\ :sup:`5` cycles at every corner and N (64 at ss) with margin, and
low enough that a step of 40 fine LSB is worked off with its peak phase
at 1.68 ns at ss, N = 26, against the 2 ns at which the slip count moves.
A raise at 64 raised the gear in noise, and one at 80 reached 1.82 ns
(section 9.15). Register 12 counts the raises since lock and register 13
holds the longest run since lock.

Lock stays asserted through a raise. While the raised gear slews off a
move's residual, the mean frequency of the last microsecond can be some
hundred ppm off, but the FB count since lock and the 64-cycle count stay
within their limits, so the mean frequency since lock is the reference's
and the loop has not lost a cycle. Lock drops only on the losses of
section 4, and a frequency read during a raise is read again once the raise
has returned (section 9.17).

4.5 Learned band steps
~~~~~~~~~~~~~~~~~~~~~~

Each band move made in the tracking gear after at least 256 cycles with no
raise and no load of the filter measures its own step. The integrator is averaged over 64-cycle
blocks that ran whole in the tracking gear with no load of the filter. The
side before the move is the mean of the last two such blocks, and the side
after is the mean of the first two after the last return from the raised
gear that the move started. The side before is carried forward to the
side after by the slope of the four blocks before the move, so that a
drift does not enter the step. The step less the table's column, rounded
to whole codes and clamped to ±255, is kept as that band pair's
correction and added to both columns of the pair at later moves. A move
fired partway up a raised-gear ramp would learn a step 16 to 24 codes
wrong, which the quiet window before the move excludes. A second move, a
loss of tracking, or 31 blocks without two clean ones after the return
abandon the measurement.

Four band pairs are kept, replaced in turn, and the corrections are lost
at reset only: a reload keeps them, since they belong to the DCO. Registers
14 and 15 read the corrections of the pairs above and below the present
band. Because one correction serves both directions, a move back lands
off by the difference between the part's and the table's up and down
columns, up to 2.1 codes in the logic bench at ss.

4.6 Run limits
~~~~~~~~~~~~~~

The lock run of 48 and the raise run of 72 are set from the run lengths
of the noisy model. The DCO carries white frequency noise of the
random-jitter estimate of each corner (the notes Random-jitter estimate),
0.345, 0.518 and 0.244 ps rms a reference cycle at tt, ss and ff, drawn
from fixed seeds. ``python3 benches/logic.py --statistics`` runs a cold
start at each corner and N from 20 to 26, followed by 10\ :sup:`6` locked
cycles with the run lengths recorded, and ``--noise-scale 2`` does the same
at twice the noise. The tail of the run-length distribution is
exponential, and a fit to the runs of 20 and more extrapolates it. The
worst N of each corner is given below (both commands with the case files
of section 8 and the present RTL).

.. list-table::
   :header-rows: 1

   * - corner, noise
     - longest run in 10\ :sup:`6` cycles
     - tail e-folding (runs)
     - run over 48 in a lock window
     - runs past 72 in 10\ :sup:`5` cycles
   * - tt_0p70v_25c, estimate
     - 60 (N = 24)
     - 3.22 to 4.19
     - 2.5e-4 (N = 24)
     - 1.3e-3 (N = 24)
   * - ss_0p665v_125c, estimate
     - 71 (N = 24)
     - 4.52 to 5.63
     - 3.1e-3 (N = 20)
     - 6.8e-2 (N = 20)
   * - ff_0p735v_m40c, estimate
     - 46 (N = 22)
     - 2.74 to 3.41
     - 2.4e-5 (N = 22)
     - 3.4e-5 (N = 22)
   * - tt_0p70v_25c, twice
     - 78
     - 9.55 to 11.53
     - 9.1e-2 (N = 24)
     - 17.5 (N = 24)
   * - ss_0p665v_125c, twice
     - 80 (N = 22)
     - 12.33 to 14.15
     - 0.15 (N = 20)
     - 43.8 (N = 21)
   * - ff_0p735v_m40c, twice
     - 78 (N = 22)
     - 7.69 to 9.98
     - 5.6e-2 (N = 26)
     - 7.9 (N = 26)

With the estimated noise the raise is expected 0.07 times in
10\ :sup:`5` locked cycles at the worst corner (ss, N = 20), once in about
6 ms, and 48 refuses at most 0.31 % of lock windows. At twice the noise
the loop raises about 44 times in 10\ :sup:`5` cycles at ss and holds lock
throughout (section 8). A slipping loop cannot pass the lock window,
because the gear-shift test hands over only a loop whose frequency is
within the middle gear's hold.

The slip count must never read 2 in lock from noise. It moves only when the
phase passes half a reference period, 2 ns, against a loop jitter of a few
picoseconds, and the noisy_hold cases (10\ :sup:`5` locked cycles at every
corner and N with each corner's noise) show no slip and no loss of lock.

5 Failure flags and requests
----------------------------

cal_fail is set, lock is held low, the gate request is closed and every
code is held when a rail repeats, when the timeout repeats, or when the
corrected band lies more than 2 bands past an end stop. Only reset or the
reload strobe leaves it.

en_req is lock and control bit 4, so the gate opens only in lock and only
if allowed. regen_req is control bit 5. A write of N outside 20 to 26
leaves N unchanged and sets status bit 2, which a legal write clears.

6 Band table
------------

``rtl/band_table.sv`` is generated by ``python3 tools/band_table.py``,
which reads the band_table.csv that the dco bench writes at each corner.
Each corner has a target for the edge step of the cell, S bank units, a
reference cycle. The targets are given below, and ``--target CORNER=PS``
overrides one.

.. list-table::
   :header-rows: 1

   * - corner
     - edge-step target (ps)
   * - tt_0p70v_25c
     - 0.37
   * - ss_0p665v_125c
     - 0.47
   * - ff_0p735v_m40c
     - 0.29

A band in use at one or more corners takes the smallest target of those
corners, and the generator picks the setting from 4 to 15 whose edge step
(setting × unit_edge_ps) is nearest that target in the worst of those
corners. A band in use at no corner takes the target of the nearest band
in use (the lower one on a tie) and is weighed at all three corners. A
band whose target asks for a setting outside 4 to 15 is reported in the
generator's summary. Each band's line in the file ends with its target in
the fixed form ``target 0.370 ps``. The counts a band in a 128-cycle window
(128 × band_step_hz / f_mid_hz) are the mean over the same corners, with 4
fraction bits.

The two move columns give the fine codes of a band move. Each band's period
is taken as a line in the fine code through its middle frequency, with the
slope of its fine LSB (the DCO's tuning curve f = 1/(a + b code)). The up
step of band b is the code change that keeps the period when band b at
code 896 moves to band b + 1, and the down step of band b + 1 the change
when band b + 1 at code 127 moves to band b. Each is the mean over the
corners that use either band, rounded to a whole code, and fits the
10-bit columns. The generator fails when a corner's own step lies 4 codes
or more from the column, or when a move lands less than the hysteresis
from the other trigger, at any band in use (section 4.3).

The generator fails on a missing file, a missing band, a garbled row, a
unit_edge_ps that disagrees with unit_hz and f_mid_hz, no band in use at
any corner, or a move that misses one of the two checks.

The table in the tree was generated from the band tables of the dco bench
runs at the three corners of the 10-bit fine bank (signoff sim of the dco
bench on the tree of commit 75ff034 with the DCO of commit 6518e1d, whose
whole run gave the same band tables), and the file's header gives their
paths and hashes. With it the chosen edge step at the band centres spans
0.341 to 0.402 ps at tt (12 bands in use, settings 5 and 6), 0.432 to
0.487 ps at ss (8 bands, setting 5) and 0.271 to 0.310 ps at ff (20
bands, settings 6 to 8), and the worst deviation from the target over the
bands in use is 8.7 % (band 45, setting 6, tt). No target asks for a
setting outside 4 to 15. The counts a band run from 0.9 to 3.0 at ff and up
to 7.6 at ss, unevenly from band to band, because the band bank's bits are
not exact binary multiples. The worst residual of a corner's own move
against the column is 0.50 codes (band 47), which is rounding.

The table is a ROM, not a register file. A writable table of 64 entries of
32 bits would take 2048 flip-flops, more than five times the 372 of the
whole logic. The setting follows a ratio of capacitances, which moves alike
for every band, so a correction after silicon would be common to all bands.
Register 7 adds a signed offset to every band's setting (the result is
clamped to 1 to 15), and register 8 reads back the entry in use.

7 Registers
-----------

The registers are listed below. Writes take effect on the next rising REF
edge. The reset values of registers 0 to 4 are parameters of
``pll_logic``, and the loop filter resets to the same integrator and cell,
so that a co-simulated run that starts from preset codes has them from the
moment reset is asserted.

.. list-table::
   :header-rows: 1

   * - address
     - bits
     - content
     - reset value
   * - 0
     - 0 run, 1 preset start, 2 preset into tracking, 3 hold loss-of-lock
       restart, 4 gate allowed, 5 regeneration, 6 reload (strobe, not
       stored), 7 preset into lock
     - control
     - CONTROL_RESET (run, gate allowed, regeneration)
   * - 1
     - 4:0
     - N, written only for 20 to 26
     - DIVIDE_RESET (24)
   * - 2
     - 5:0
     - preset band
     - BAND_RESET (32)
   * - 3
     - 9:0
     - preset integrator, whole LSB
     - INTEGRATOR_RESET[21:12] (512)
   * - 4
     - 11:0 fraction (1/4096 LSB), 12 cell
     - preset integrator fraction and cell state
     - INTEGRATOR_RESET[11:0], CELL_RESET (0, off)
   * - 5
     - 10:0
     - signed fine-code offset, -1024 to 1023 LSB
     - 0
   * - 6
     - 0 lock, 1 cal_fail, 2 N rejected, 3 loss of lock seen, 7:4 state,
       8 rail step taken, 9 timeout retry taken, 10 pull-in under way
     - status, read only
     -
   * - 7
     - 3:0
     - signed offset added to the bank setting of every band
     - 0
   * - 8
     - 3:0 setting in use, 11:4 counts a band (4 fraction bits)
     - band table entry of the present band, read only
     -
   * - 9
     - 7:0
     - cycle slips that dropped lock, read only, saturating
     - 0
   * - 10
     - 7:0
     - pull-ins started, read only, saturating
     - 0
   * - 11
     - 7:0
     - band moves, read only, saturating
     - 0
   * - 12
     - 7:0
     - raises of the gear since lock, read only, saturating
     - 0
   * - 13
     - 7:0
     - longest run of equal decisions since lock, read only
     - 0
   * - 14
     - 8:0 signed correction (fine codes), 15 known
     - learned correction of the band pair above the present band, read
       only
     - 0
   * - 15
     - 8:0 signed correction (fine codes), 15 known
     - learned correction of the band pair below the present band, read
       only
     - 0

Registers 9 to 11 count from the start of a run, reset or reload, across
pull-ins and band searches. Registers 12 and 13 restart at each rise of
lock. The corrections of registers 14 and 15 are lost at reset only.

The state codes on ``state`` and in status bits 7:4 are given below.

.. list-table::
   :header-rows: 1

   * - code
     - state
     - code
     - state
   * - 0
     - IDLE
     - 6
     - ACQUIRE
   * - 1
     - LOAD (preset)
     - 7
     - MIDDLE
   * - 2
     - SETTLE
     - 8
     - TRACK
   * - 3
     - SEARCH
     - 9
     - LOCKED
   * - 4
     - CORRECT
     - 10
     - FAIL
   * - 5
     - RESTART
     -
     -

A preset start loads the preset band, integrator and cell. With bit 2 it
enters tracking gear at once, with no divider restart and with rail steps
and the timeout disarmed, as the co-simulated loop runs need. Without it
the preset integrator goes through RESTART into acquisition. With bits 2
and 7 the sequencer goes from IDLE straight to LOCKED, so that lock and the
gate request are asserted from the first REF edge. The loop filter still
loads the preset codes before its first decision, as through LOAD, and the
FB count window and the decision run keep watching, so a real loss of lock
drops lock as in any locked state.

8 Verification
--------------

The logic bench, ``python3 benches/logic.py``, Verilates ``pll_logic`` with
a C++ harness (``benches/logic/harness.cpp``) that closes the loop around
the model's equations, event by event in time.

* The DCO is a phase integrator whose period at band b, fine code c and
  bank code s is a_ps + b_ps c - unit_ps s, with the curves of each corner.
  It takes the codes at the instant the logic drives them.
* The divider gives an FB edge every N DCO periods, divider_ps after the
  edge that ends the count, and restarts on the logic's restart.
* The detector decides late when FB arrives more than balance_ps after REF
  (within half a period), decision_ps after the FB edge, and at random
  inside the metastable window.
* Every closed-loop run carries white frequency noise of noise_ps rms a
  reference cycle. Noise, detector and start phases use fixed seeds.

The parameters come from the model case files ``model_tt.txt``,
``model_ss.txt`` and ``model_ff.txt``, in ``tests/cases/`` unless
``--cases`` or the variable ``LOGIC_MODEL_CASES`` names another folder.
The bench exits non-zero when a file is missing or garbled, or when the
build, a run or the reset test cannot run, or when a result is missing or
garbled. It prints one line a case with its result (1 or 0) and key
figure, then ``cases``, ``failures``, ``drift_misses``, ``false_locks``,
``reset_unknown_outputs`` and its CPU seconds (``cpu_seconds``, the bench
and every child, beside those of the reset test, the build and the runs).
A false lock is a run that ends with lock asserted while the mean FB
frequency over its last 256 cycles is more than 100 ppm off the reference.
Every case that checks lock also fails on a false lock.

The drift runs go on past their own cycles until lock has been held in the
tracking gear, not raised, for 320 cycles, at most 4000 cycles more, so
that their frequency is read after the last raise has returned (section
9.17). Each prints the cycles that it added and, if it added any, its
state and frequency where its own cycles ended. A drift case with the
bank's gain at 0.8 or 1.25 times the table's that misses is listed: its
line prints 0, a line ``# listed miss`` gives its reason, and it is
counted in ``drift_misses`` rather than in ``failures``. A listed case
whose run ends in a false lock is counted in ``failures``.

The model case files of ``tests/cases/`` are written by
``tools/model_cases.py`` from the model bench and dco bench runs at the
three corners with the 10-bit fine bank (model bench runs of the tree of
commit 75ff034 with the changes of commit 6518e1d, dco bench run folders
build/signoff/mamspineclock.sim.dco/spec/dco/CORNER). The timing and the
ring noise are the model bench's, and the DCO curves and bank unit of all
64 bands are those that the dco bench measured. The results below come
from the logic bench at commits 05dc6c8 and e46d4b8, which print the same
figures (``python3 -m benches.logic``; the statistics of section 4.6 with
``--statistics`` at 05dc6c8). The cases that the raised gear does not reach
give the same figures as the whole run of commit f9f8e13. The drift cases
and the totals come from the logic bench on the working tree of commit
b01bffb (``signoff sim signoff/mamspineclock.toml logic``), whose other
cases printed the same lines as the logic bench made for commit b01bffb.
The whole CI run of commit afd5f03 gave the same totals: 260 cases, 0
failures, 4 listed misses, 0 false locks, in 18.6 CPU seconds.

.. list-table::
   :header-rows: 1

   * - cases
     - runs
     - content
     - result
   * - cold_CORNER_nN (21)
     - 4 start phases each
     - cold start at every corner and N from 20 to 26, lock within 4 us,
       held to the end at the right frequency
     - all pass, latest lock 3.41 us at tt, 3.09 us at ss, 2.90 us at ff
   * - residual_CORNER_nN (21)
     - 5 each
     - target 0, ±0.25 and ±0.45 of a band step from a band centre
     - all pass, latest lock 3.35 us at tt, 3.48 us at ss, 3.09 us at ff,
       fine residual up to 227 LSB
   * - search_slip (4)
     - up to 35 each
     - last search window one band off each way at ss N = 26 and ff N = 20
       (a count slip in the bit 1, 2 or 3 window where needed), corrected
     - all pass, latest lock 2.97 us (section 9.8)
   * - fine_residual (12)
     - N = 20, 23, 26
     - preset ±320 and ±500 fine LSB from the right code into acquisition
     - all pass with no false lock; ±320 lock by 1.98 us, ±500 only after
       timeout retries, at 4.52 to 4.65 us
   * - far_band_tt (2)
     - 1 each
     - preset band 6 away into acquisition
     - pass, no gear shift before the timeout, lock after the search retry
       at 4.58 and 4.78 us
   * - shift_residual (6)
     - 1 each
     - fine offset of ±20 LSB written as acquisition hands over
     - all pass, lock by 2.77 us, no loss of lock
   * - out_of_range (6)
     - 1 each
     - every DCO frequency scaled so that the target is 10 % outside the range
     - all pass, cal_fail at 1.79 to 1.86 us, never locked, gate closed,
       codes held
   * - illegal_n_31, illegal_n_19
     - 1 each
     - N written in lock
     - pass, rejected, flagged, still locked
   * - gate_after_lock, regen_request
     - 2 each
     - gate request only in lock and when allowed, regen_req from bit 5
     - pass
   * - loss_of_lock (4)
     - 1 each
     - DCO three bands faster after lock, and once with the restart held
     - pass, loss of lock after 11 to 17 cycles, two failed pull-ins and a
       band search, relock 3.16 to 3.59 us after the jump; held: band kept,
       lock low
   * - noisy_hold_CORNER (3), noisy_hold_CORNER_x2 (3)
     - N = 20 to 26, and N = 20, 23, 26 at twice the noise
     - noisy cold start and 10\ :sup:`5` locked cycles at each corner, with
       the noise estimate and with twice it
     - all pass, no slip and no loss of lock; longest run 64 and no raise
       at the estimate; longest run 79 and 7.3, 14.3 and 48.5 raises in
       10\ :sup:`5` locked cycles at ff, tt and ss at twice the noise
   * - step_CORNER_nN_SIGNSIZE, 1 to 40 LSB (90)
     - 1 each
     - a step of the DCO period of 1, 4, 10, 20 or 40 fine LSB of the band
       in use, of both signs, 1200 cycles after a cold start, at every
       corner and N = 20, 23 and 26, run for 2800 cycles after it; no
       slip, no loss of lock, gate open throughout, back in the tracking
       gear within 2 us
     - all pass (table below)
   * - step_CORNER_nN_SIGNSIZE, 100 and 200 LSB (36)
     - 1 each
     - as above; a step may slip, and a slip must drop lock, pull in and
       end locked within 100 ppm
     - all pass, every run ends locked within 4.5 ppm (table below)
   * - drift_CORNER_xGAIN_SIGN (30)
     - 1 each
     - the DCO period drifts by the whole fine range (1024 LSB) in
       10\ :sup:`5` cycles after lock, faster and slower, at N = 23, with
       the bank's gain (fine and proportional) at 0.8, 0.9, 1.0, 1.1 and
       1.25 times the table's, run on until settled in lock
     - at 0.9 to 1.1 all pass, held in lock with 2 or 3 band moves landing
       up to 51 codes off, gate open, no slip, no search, 2 to 160 raises;
       at 0.8 and 1.25 tt and ff pass with moves up to 108 codes off and a
       peak phase up to 1.69 ns, and the four ss cases are listed misses
       (section 9.18)
   * - cross_twice_CORNER_xGAIN (9)
     - 1 each
     - from the centre of a band at N = 23, a drift at a quarter of that
       rate across one band move and back across the same pair, the bank's
       gain at 0.9, 1.0 and 1.1 times the table's
     - all pass, the second move lands within 2.1 codes (first within 51),
       2 to 5 raises, held in lock
   * - slip_once_CORNER, slip_every_100_CORNER (6)
     - 1 each
     - one FB count added in lock, and one every 100 cycles for ten counts
     - all pass, every count added in lock dropped lock within 3 to 63
       cycles; one count relocks by a pull-in in 0.61 to 0.67 us, ten
       counts end in a band search and relock 4.34 to 4.61 us after the first
   * - band_move_plan_CORNER (3)
     - none
     - the table's moves on the model's own curves at the bands nearest N =
       20 to 26 and one either side
     - all pass, worst residual 0.49 codes, landing at least 211 codes
       clear of the other trigger beyond the hysteresis

The frequency steps after lock give the figures below, over the three
corners, three N and both signs of each size. The peak phase is the
largest FB offset from REF after the step. "Back in tracking" is counted
from the step to the last return from the raised gear, and "back in lock"
to the last rise of lock.

.. list-table::
   :header-rows: 1

   * - step (fine LSB)
     - lock dropped
     - raises
     - peak phase (ps)
     - back in tracking or lock (us)
   * - 1
     - 0 of 18
     - 0
     - 2 to 9
     -
   * - 4
     - 0 of 18
     - 1
     - 29 to 112
     - 0.58 to 0.66 (tracking)
   * - 10
     - 0 of 18
     - 1
     - 110 to 313
     - 0.69 to 0.78 (tracking)
   * - 20
     - 0 of 18
     - 1
     - 242 to 656
     - 0.80 to 0.94 (tracking)
   * - 40
     - 0 of 18
     - 1
     - 567 to 1677
     - 1.01 to 1.25 (tracking)
   * - 100
     - 16 of 18 (slip)
     - 0 or 1
     - 1926 to 1999
     - 4.26 to 5.86 (lock)
   * - 200
     - 18 of 18 (slip)
     - 0
     - 1975 to 2000
     - 3.88 to 9.05 (lock)

Steps of up to 40 LSB are slewed off in lock with the gate open. The
largest peak phase, 1.68 ns at ss, N = 26, leaves 16 % to the 2 ns at
which the slip count moves. A step of 100 LSB holds lock at ff, N = 20
(peak 1.79 ns), and slips everywhere else.

The drift cases ask the integrator for 0.0102 LSB a cycle, against a
tracking step of 0.013 to 0.021 LSB a cycle and twice that in a boosted
run. At the gains of 0.9 to 1.1 the runs of that drift reach 72 and raise
the gear 51 to 160 times in the 10\ :sup:`5` cycles at ss, 3 to 60 times
at tt and 2 to 5 times at ff, and lock holds throughout. At a quarter of
the rate (the cross_twice cases) only the band moves raise the gear, and
every move learns its step.

The drift cases at the wider gains give the figures below (logic bench on
the working tree of commit b01bffb).

.. list-table::
   :header-rows: 1

   * - corner
     - band moves landing (codes off)
     - peak phase (ps)
     - raises
     - result
   * - tt_0p70v_25c
     - 60 to 100
     - 1373 to 1690
     - 3 to 117
     - 4 of 4 pass
   * - ss_0p665v_125c
     - 83 to 115
     - 1996 to 1999
     - 24 to 259
     - 4 listed misses: 1 or 2 slips each, lock dropped and regained by
       a pull-in, each ends settled in lock within 1.5 ppm
   * - ff_0p735v_m40c
     - 44 to 108
     - 546 to 816
     - 3 to 7
     - 4 of 4 pass, drift_ff_x0.8_faster settled 111 cycles after its
       own end (there locked, -3.8 ppm)

No step or drift ends in a false lock, and logic.false_locks is 0 over
all 590 runs. Of the 260 cases 256 passed, 0 failed and 4 are listed
misses. The bench took 17.20 CPU seconds: 10.50 to build the harness, 0.12
for the reset test and 6.36 for the 590 runs.

Scratch runs of the drift cases through the harness with the gain from
0.6 to 1.6 times the table's in steps of 0.05, 20 seeds at each gain,
corner and direction (2520 runs on the working tree of commit b01bffb, 167
CPU seconds), show where the moves hold. Every run passes at 0.8 to 1.25
at tt, 0.85 to 1.15 at ss and 0.75 to 1.35 at ff. At 1.2 at ss the moves
land 68 to 77 codes off, and 2 of the 40 runs slip once. None of the 2520
runs ends in a false lock.

The reset test (``benches/logic/reset_tb.sv``) runs in Icarus with three
instances: the default cold start, a preset start, and a preset into
tracking with the cell on. It checks every output of each for unknown
bits in reset, at release and after every edge of the next 48 cycles while
FB and the detector toggle, and prints ``reset_unknown_outputs`` (0, in
0.12 CPU seconds). ``python3 benches/logic.py --reset`` runs it alone
and exits non-zero on any unknown output.

The logic's flow on the asap7 platform (flow bench of the whole CI run of
commit 0e1fdfe, described in Layout flow of the loop logic) placed 7606
cells in 886 um2 with no routing violation, a setup and hold slack of 0.034
and 0.042 ns at the slow corner and 0.524 and 0.025 ns at the fast corner,
and 1.744 mW at 250 MHz, which ``python3 benches/flow.py --record`` wrote
into flow/logic_power.txt. The logic has 663 flip-flops. The raised gear and
the learned band steps added 291 flip-flops, about 3100 cells and 0.63 mW to
the 372 flip-flops, 4468 cells and 1.11 mW before them. Their first form,
with eight band pairs, 1/64 LSB means and a multiplier for the carried
slope, took 8610 cells and 1.836 mW. That run took 1537 CPU seconds on four
threads. The flow now runs on one thread, and the flow bench at
tt_0p70v_25c on the working tree of commit e03c8c2 gave the same figures in
1015 CPU seconds, 836 of them in detailed routing.
``make flow-synth-check`` times the synthesized netlist alone at the slow
corner against the flow's constraints, with the ports buffered and the
netlist repaired as at placement, and fails on a negative setup slack. On
the same tree it gave 0.034 ns in 15 CPU seconds, and with the fb period
written in ns it gave -0.660 ns.

9 Design failures
-----------------

Notes 9.1 to 9.10 were made with the 9-bit fine bank, and the codes and LSB
in them are of that bank, twice the present LSB.

9.1 Band correction ran away
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Found by the bench. At tt N = 22 and at four other points the part set
cal_fail right after the search. The remainder of the division was compared
as a concatenation, which is unsigned, so a negative remainder looked large
and the subtraction ran to 63 bands. The comparison is now signed.

9.2 Tracking ran one way after the gear shift
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a mean over the last 16-decision block at each shift, tracking began
2 to 7 LSB off, ran up to 156 equal decisions, and at tt N = 23 timed out
and locked at 4.56 us. The limit cycle of the acquisition and middle gears
has a period of about 6 cycles, which a 16-cycle block does not divide.
The shift now loads the mean of the applied code over a span of 32 or 64
decisions, and the middle gear's proportional step was lowered to S fine
LSB.

9.3 Timeout retry could not recover a wrong band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A preset 4 to 12 bands from the target slipped through acquisition without
railing, because a slipping loop's decisions almost balance. The timeout
retried acquisition on the same band and then set cal_fail. The retry now
restarts the band search.

9.4 Cycle slips counted at the lock boundaries
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Found in the bench itself. Slips were counted as FB edges minus REF cycles
in lock, which read -1 or -2 in good locks because the two counts start and
end on different edges. A slip is now a phase step of more than a quarter
period between two FB edges in lock.

9.5 Large residuals outlast the timeout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A slipping bang-bang loop pulls in at about ki kp / Δ a cycle, where Δ is
the frequency error as edge move a cycle. At ss a start 250 LSB off is
215 ps a cycle against a proportional step of 21 ps, which needs about 860
cycles, more than the 512 of the timeout. Such a part locks after the
timeout's search retry, at 3.9 to 4.3 us. A cold start leaves at most
about 175 LSB after the band correction, well inside one timeout. This is
accepted and not changed.

9.6 Extra FB pulses of a search slip were lost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Found in the bench itself. The harness placed one extra FB pulse for a
positive search slip, whatever its count, so a slip of two or more counts
that should read fast added only one, and no slip moved the ss N = 26
search down a band. The harness now adds one pulse every 200 ps until the
slip's counts are in.

9.7 One band's counts misjudged a walk over uneven bands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the band table of the final DCO the counts a band change by up to a
factor of 3 from one band to the next, because the band bank's bits are
not exact binary multiples. Dividing the whole count error by the counts a
band of the measured band misplaced a correction of two bands. The
correction now walks band by band, each band crossed taking its own counts
from a second read port of the band table.

9.8 Search one band high at ss N = 26 corrected to the neighbour
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In search_slip_ss_n26_high the target lies 0.45 of a band step above
band 61, a 2-count slip in the bit 1 window sends the last window to
band 63, and the correction landed on band 62 instead of 61. The model
gives a count error of 11.6 at band 63, and the walk needs 11.2 for the
second band, while the 128-cycle count read whole counts, so the target
lay within one count of the rounding point between the two bands. The part
still locked, on band 62, at 2.77 us (logic bench before the change, made
for commit d03cfcb, 82 of 83 cases passed).

The fix was made in two attempts, both in the band search of the
sequencer, and both are listed below.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - cases
     - run
   * - attempt 1
     - last search window 256 cycles, counted in two halves of 128, with the
       remainder in the table's unit; decision of bit 0 left to the walk
     - 83 of 83 pass, but the out_of_range low cases hold band 1 in cal_fail
       instead of band 0
     - logic bench made for commit d03cfcb
   * - attempt 2
     - as attempt 1, with the decision of bit 0 taken from the 256-cycle count
     - 83 of 83 pass, out_of_range cases hold band 0 and 63 as before
     - logic bench of commit d03cfcb

Attempt 1 doubles the resolution of the count that the walk uses. At band
63 the error of 23.3 counts in 256 cycles reads 23 or 24 against a
threshold of 22.4 for the second band, and the unforced run's error of
-6.3 at band 61 reads -6 or -7 against 7.6, so both runs land on band 61 at
any start phase. With bit 0 no longer decided at the end of the window, a
search that fails the end-stop test held band 1, not 0, which the bench
accepts but which changes the held codes. Attempt 2 restores that decision
and is kept.

The same 2-count slip was also run with 40 other seeds and start phases at
each of the five residuals, through the harness of each attempt
(runs made for commit d03cfcb). Before the change the slip moved
the last window up in 40 runs, and 29 of them corrected to another band
than the unforced run. With attempt 2 it moved the last window up in 80
runs, and none did.

The search takes 128 cycles more, 424 instead of 296. The worst lock time
of each group of cases that runs the band search is given below, before
(logic bench made for commit d03cfcb) and after (attempt 2).

.. list-table::
   :header-rows: 1

   * - cases
     - before (us)
     - after (us)
   * - cold_CORNER_nN (21)
     - 2.45
     - 3.03
   * - residual_CORNER_nN (21)
     - 2.64
     - 3.03
   * - search_slip_ss_n26_high
     - 2.77 (fails)
     - 3.03
   * - search_slip_ss_n26_low
     - 2.14
     - 2.52
   * - search_slip_ff_n20_high
     - 1.94
     - 2.64
   * - search_slip_ff_n20_low
     - 2.00
     - 2.64
   * - shift_residual (6)
     - 2.26
     - 2.77
   * - loss_of_lock relock (3)
     - 2.31
     - 2.82
   * - fine_residual after a timeout retry (5)
     - 4.14
     - 4.65
   * - far_band_tt (2)
     - 4.20
     - 4.58

Every cold start stays inside the 4.0 us of the specification. The cases
that need a timeout retry were already past 4 us and stay accepted as in
section 9.5.

9.9 Band moves dropped lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Found by the drift cases, which lost lock at every band move (two drops in
each of the six runs). The sequencer changed the band on the edge that
raised the filter's load, and the filter took the load a cycle later, so
for one reference cycle the DCO ran on the new band with the old fine code,
a whole band off. That put a phase step of about 100 ps into the loop,
which the tracking gear worked off in a run of over 128 decisions. The band
now changes a cycle after the trigger, on the same edge as the fine code,
and the drift cases hold lock through every move.

9.10 First pull-in timed out before lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a pull-in limit of 512 cycles, steps of 20 fine LSB at tt and ss
reached tracking gear about 470 cycles after the loss and timed out in
the lock window, so every such step took a second pull-in and came back in
lock 3.1 us after the step. The limit is now 768 cycles. Those steps now
lock on the first pull-in, and every step of 50 LSB pulls in without a
search. A step of 100 LSB that still goes on to the band search waits up
to 2 x 768 cycles before it, and comes back in lock up to 9.0 us after the
step, against 7.0 us with the shorter limit.

9.11 Drift outruns the tracking integral
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Found by the drift cases, with the tracking integral step of 11 S/4096
LSB alone. drift_tt_faster, drift_tt_slower, drift_ss_faster and
drift_ss_slower lost lock 3, 35, 73 and 128 times. A drift of 1024 LSB in
10\ :sup:`5` cycles asks the integrator for 0.0102 LSB a cycle, and it
moves by at most 0.016 LSB a cycle at tt (S = 6) and 0.013 LSB at ss
(S = 5). A noise excursion was then worked off by the small remainder of
the step, in runs that reached the loss-of-lock limit of 128. A larger
tracking step passed (KI_TRACK = 19 or more), but it puts ki/kp at 1/23 or
above. The step now doubles from the 24th equal decision of a run until the
decision turns. A boost of four times the step from the 32nd decision was
tried first and lost lock after a 40 LSB step at tt, N = 20, and delayed
lock in the noisy hold and residual cases, because the integrator overshot
after each long run. Doubling from the 32nd decision passed on case files
with the LSB halved by hand, but on the case files of the new DCO
drift_tt_slower still lost lock once. From the 24th decision every case
passes, as it does from the 16th, and with three times the step from the
24th or the 32nd.

9.12 A frequency step of 4 fine LSB dropped lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every step of 4 to 100 LSB after lock, at every corner and N, dropped lock
and came back through a pull-in 1.1 to 5.9 us later with the gate closed,
because a run of more than 128 equal decisions dropped lock and the
tracking integral needs such a run to absorb even 4 LSB. On the ring's
header that is a supply step of about 0.1 mV. Runs no longer drop lock:
a run of 72 raises the gear in lock (section 4.4), and loss of lock is left
to the slip count, the 64-cycle count and the clamps, which see a wrong
frequency. Every step of up to 40 LSB now holds lock with the gate open.

9.13 Raised gear rang after a long slew
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the integrator left where the raised gear's ramp turned (and the
raise at 64 decisions), the loop overshot by about the ramp's excursion
and raised the gear up to three more times. Fourteen of the 90 steps of up
to 40 LSB came back in the tracking gear only 2.0 to 2.9 us after the
step, against 2 us. Loading the
midpoint of the ramp at the first decision change brings every step back
within 1.25 us with a single raise.

9.14 Return on the integrator's mean raised the gear again
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first raised gear returned after 32 quiet decisions with the
integrator at its own mean over them. Uneven decisions leave part of the
middle gear's proportional step of 2 S LSB out of that mean, and after a
band move the code returned about 0.7 LSB off. The tracking integral needs
a run past the raise level for that, so the gear raised again 64 to 105
cycles later, and the move's measurement was abandoned: the cross_twice
cases learned at 3 of 9. The return now loads the mean of the applied
code over 64 quiet decisions, as the gear shifts do, and a raise during a
move's settling no longer abandons its measurement.

9.15 A raise at 64 decisions raised the gear in noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's raise level of 64 lay under the longest noise run of the
statistics at ss, 67 in 10\ :sup:`6` locked cycles at N = 20 and 24, and
the noisy hold at ss raised once. At 80 the peak phase of a 40 LSB step at
ss, N = 26, reached 1.82 ns against the 2 ns of a slip. The level is 72,
which gives 1.68 ns and an expected 0.07 raises in 10\ :sup:`5` cycles at
ss, N = 20.

9.16 A learned step was two codes off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first measurement took one block mean on each side of the move and the
slope of the two blocks before it. The block means carry about 0.15 codes
of limit cycle each, so the slope was off by up to 0.3 codes a block, and
carried over the five blocks of the settling it put the step 2 codes off
where the table was right within 0.2. Each side is now the mean of two
blocks and the slope is taken over four, which leaves the second move of
every cross_twice case within 2.1 codes.

9.17 A raise under way at the end read as a false lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Found in the bench itself, in scratch runs of the drift cases through the
harness made for commit b01bffb, which ended 500 cycles after the drift:
with the gain from 0.6 to 1.6 times the table's and 20 seeds (2520 runs),
5 runs ended locked over 100 ppm off. At ff and a gain of 0.8 (seeds 1,
11 and 13) a third band move came 221 cycles after the drift had stopped
and landed 90 codes off, and the raised gear returned only 5 to 121 cycles
before the end, so the last 256 cycles read +260 to +346 ppm. At tt and
1.6 (seeds 7 and 11) a band search relocked 20 and 31 cycles before the
end, and the 256 cycles covered the search (-4094 and -1493 ppm).

The logic's own counts decide. In the ff runs there was no slip and no
drop of lock, and the peak phase of 590 ps stayed far from the 2 ns at
which the FB count since lock moves, so the mean frequency since lock was
the reference's. In the tt runs lock had been declared after the search
on a 64-cycle count of 64 ±1, as at any lock. Lock was right in both, and
the raise or the relock had to finish before the frequency could be read.
The logic is unchanged. The drift runs now go on until lock has been held
with the gear not raised for 320 cycles, at most 4000 cycles more, and
print where their own cycles ended. The same 2520 runs
then end in no false lock, and in the bench drift_ff_x0.8_faster adds 111
cycles.

9.18 Band moves at ss slip with the gain 20 % off the table
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Found by the drift cases at gains of 0.8 and 1.25. At ss the moves land 83
to 115 codes off, and the raised gear's slew of such a residual reaches
the 2 ns at which the slip count moves (peak phase 1996 to 1999 ps). The
moves slip once each, lock drops, and a pull-in relocks at the right
frequency without a band search. At tt and ff moves of up to 108 codes
hold. No fix is made: the four ss cases are listed misses. A fix needs
the first move between a band pair at ss to land closer, since moves of up
to 81 codes held there at a gain of 0.85 and of up to 77 codes at 1.2 in
the scratch runs of section 8.
