Loop bench
==========

The closed loop is simulated at N = 26 (6.5 GHz) with every analog block as
transistors and the loop logic of ``rtl/`` co-simulated in Icarus through
d_cosim. The reference buffer, bias cell, DCO, TSPC divider, sense-amplifier
detector and the spine with its far-end pair and receivers are the corner's
netlists. Lock itself is judged on the behavioural loop fitted at the same
corner, because a transistor run long enough for the logic's lock window
costs hours of CPU (section 3). The loop bench (``benches/loop.py``, signoff
bench ``loop``) makes every run of one corner and prints its figures.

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

The loop runs on three plain ngspice decks in ``benches/decks``, one for
each set of transistor blocks. A setup with any other set is refused.

.. list-table::
   :header-rows: 1

   * - deck
     - transistor blocks
     - used by
   * - ``loop_transistor.sp``
     - reference buffer, bias, DCO, divider, detector, spine
     - hold and step runs, frozen calibrate runs
   * - ``loop_settle.sp``
     - reference buffer, detector
     - settling run, DCO and divider behavioural
   * - ``loop_model.sp``
     - none
     - behavioural loop of the loop and model benches

Each deck holds its circuit, bridges, XSPICE models and control block, and
includes ``loop_run.sp`` from the working directory, where ngspice looks
first. ``mamspineclock/loopdeck.py`` writes that file into the run folder
with what varies by run: the corner header and cells, reltol, the reference
and noise sources, the fitted DCO and detector cards, the hold-rail start
levels and the values below. A run is repeated by hand with ``ngspice -b
benches/decks/loop_transistor.sp`` (as an absolute path) in its run folder.

.. list-table::
   :header-rows: 1

   * - value
     - kind
     - meaning
   * - ``bridge_delay``, ``code_edge``
     - ``.param``
     - bridge delay (2 ps) and code edge (10 ps)
   * - ``logic_delay``
     - ``.param``
     - d_cosim delay, 10 ps in the behavioural loop and 2 ps otherwise
   * - ``stop_time``, ``max_step``
     - ``.csparam``
     - end of the transient and its largest step
   * - ``supply_from``
     - ``.csparam``
     - start of the supply-current average, two REF cycles after the
       pre-roll
   * - ``cycles``
     - ``.csparam``
     - REF edges whose FB offset is measured
   * - ``xspice_trtol``
     - ``.csparam``
     - trtol of the XSPICE devices, 0 for ngspice's default
   * - ``switching``
     - ``.csparam``
     - 1 when the spine switches (lock preset, gate allowed, loop running)

The wrapper ``benches/decks/loop_top.sv`` has one input vector {clk,
rst_n, fb, early, late} and one output vector of 28 bits {band, fine,
prop[3:0], p, restart, en_req, regen_req, lock, cal_fail}. The run's
presets are its parameters, which pass to ``pll_logic``. The build is
``iverilog -g2012 -o loop_top -s loop_top -Ploop_top.CONTROL_RESET=...
benches/decks/loop_top.sv rtl/*.sv`` with one ``-P`` for each of
CONTROL_RESET, DIVIDE_RESET, BAND_RESET, INTEGRATOR_RESET, CELL_RESET and
SIGMA_RESET, plus ``openvaf models/dco.va -o dco.osdi`` when the DCO is
behavioural. Vectors map MSB first, so the node list ``[a b c]`` is
``vector[2:0]``.

The connections of the transistor deck are listed below.

.. list-table::
   :header-rows: 1

   * - path
     - connection
   * - reference
     - pulse source with 20 ps edges through 50 Ohm into the reference
       buffer
   * - logic outputs to the blocks
     - dac_bridge through 1 kOhm into 2 fF of line at each code, ratio,
       restart and request pin
   * - blocks to the logic inputs
     - adc_bridge at vdd/2, with a 1-fin inverter on the node as the logic's
       input load
   * - reset
     - rst high, low from 15 to 30 ps, high again from 35 ps
   * - tolerances
     - reltol 1e-3, abstol 1e-10, chgtol 1e-16, time step at most 1 ps
   * - start
     - from zero with ``uic``, the ring's first node at 0 and the DCO's
       hold rail and switch nodes at the rail's divider level

The wrapper writes one line a reference cycle to ``loop_cycles.txt``, 1 ps
after the falling REF edge, so that the line holds the decision registered
on that edge. The bench reads the decision, the band, fine and bank codes,
the integrator, the sequencer state, lock, loss of lock and cal_fail from
it. A log that lacks one of these columns, holds a flag other than 0 or 1,
or skips or repeats a cycle is refused.

In a transistor run the phase of each cycle is a trig-targ delay in
ngspice from the buffered REF (``ref``, the detector's data pin) to the
divider output (``fb``, its clock pin), between interpolated crossings. It
is the offset at the detector pins, which balances at the detector bench's
balance point (-2.57 ps at typical). In a behavioural run the REF edges
are placed so that the phase counts from the balance point itself (the
notes Behavioural loop model, section 1.2).

Every ngspice run reports the CPU time of its own process from wait4. The
two parts of the fit run many decks from thread pools, so each part is run
by the loop bench's script in a child process, and its CPU time is that
child's wait4 usage, which counts its own ngspice runs and nothing else.

3 Two-run form
--------------

The logic declares lock at the end of its first passing 64-cycle window in
tracking gear, which in the settling runs of section 6 was cycle 68 at
every corner. A single run of the whole transistor deck from a 10 ps start
to that point needs 68 reference cycles (276 ns of simulated time). At the
13.7 to 16.2 CPU seconds a simulated nanosecond of the hold runs of
section 5, that is 63 to 75 CPU minutes, over the specification's 30
minutes a corner. A run that also holds lock for the bench's 128 cycles
after it (196 cycles, 788 ns) needs three to three and a half CPU hours.
The bench therefore takes the specification's two-run form. Lock is judged
in a settling run on the behavioural DCO and divider fitted at the corner,
and transistor runs of 40 cycles started in lock give the count, the sign
of the correction, the limit cycle, the power and the step response. Each
figure names its run.

3.1 Runs
~~~~~~~~

The runs of one corner are listed below in the order in which they start.
Each run has its own folder, named after it, in the bench's run folder.

.. list-table::
   :header-rows: 1

   * - run
     - deck
     - start
     - cycles
     - gives
   * - curves
     - dco bench deck, child process
     - band search at fine 256 and bank 0, curves of the band found and
       the one below, bank at the chosen band
     -
     - preset codes, model DCO
   * - blocks
     - divider, detector and reference buffer checks, child process
     -
     -
     - model timing, detector balance
   * - calibrate, calibrate_again
     - whole transistor deck, loop held (run bit low), one after the other
     - preset codes, then the codes that the first run gave
     - 6 each
     - frequency error and start phase
   * - model_settle
     - behavioural loop
     - preset codes in tracking gear, 10 ps from balance, ring noise of
       0.518 ps rms a cycle, the slow corner's estimate (seed 2601)
     - 320
     - lock verdict, settle cycle
   * - hold
     - whole transistor deck, lock preset, spine switching
     - calibrated codes, second FB edge at balance
     - 40
     - count, sign, limit cycle, power, far-end clock
   * - step
     - as hold, fine-code offset of 4 written to register 5 at cycle 10
     - as hold
     - 40
     - step response
   * - ramp_low, ramp_high
     - whole transistor deck, loop held, one after the other
     - calibrated whole code, and 4 codes above it
     - 6 each
     - open-loop ramp of the offset, start-up drift of the deck
   * - model_hold
     - behavioural loop on the transistor deck's frequency, no ring noise
     - calibrated codes
     - 40
     - the model's own limit-cycle centre
   * - model_step
     - as model_hold, offset written at cycle 10
     - calibrated codes, start matched to the step run
     - 60
     - step response of the model

The curves part runs first. The calibrate run goes beside the blocks part
and the settling run that follows it. The hold and step runs go side by
side with the two ramp runs, which take turns, so that three ngspice
processes run at once. The two model runs come last. Loss-of-lock restart
is held through control bit 3 in every loop run. The hold and step runs
set control bit 7 (preset into lock), so lock and en_req are asserted from
the first REF edge, the gate opens through its synchroniser and the spine
switches (section 3.5). The frozen runs hold the loop in IDLE, where lock is
low, so the gate stays closed and the spine is idle in them. Lock preset
does not enter ``locked``, which is judged in the settling run alone.

3.2 Preset codes and the frozen pre-run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The preset band is the fitted band whose code for 6.5 GHz lies nearest
mid-scale with the cell toggling between 0 and the band table's setting S
of that band (a mean bank code of S/2). Only the two bands with curves of
their own are candidates. The preset integrator is that code with its
fraction, and the settling run starts from these codes. The presets of the
three corners are given below, from the runs of section 6.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - preset band, setting S
     - 49, 6
     - 61, 5
     - 25, 10
   * - preset code (fine LSB)
     - 274.06
     - 303.15
     - 268.82
   * - fine LSB at 6.5 GHz (MHz)
     - 1.167
     - 1.509
     - 0.745
   * - setting S in fine LSB
     - 0.614
     - 0.541
     - 0.940
   * - edge step of setting S (ps a cycle)
     - 0.441
     - 0.503
     - 0.431
   * - drift of the frozen pre-run (ps a cycle)
     - 2.035
     - -2.275
     - 1.945
   * - calibrated integrator, change from the preset (LSB)
     - 70791, 2.46
     - 76871, -2.87
     - 69574, 2.96

The frozen pre-run holds the loop, so the fine code is the whole part of
the preset and the bank code is 0. The drift d of its FB offset a cycle is
taken over its last three cycles, and the integrator is moved by d over the
edge move of one LSB, less half the setting S in LSB, so that the toggling
cell centres on the target. The reference is then shifted so that the
second FB edge lands at the detector bench's balance point. That edge
follows the divider's start count (15 DCO edges) and one FB period, all at
the new whole code with the cell off, and the shift includes what that code
change does to it.

A transistor run starts from zero with ``uic``, because the TSPC divider
has no operating point. The DCO's hold rail and the switch nodes that hang
on it are started at the rail's divider level (0.35 vdd), which the deck
takes from ``blocks/dco.sp``. The ring's frequency still creeps over the
first cycles. Against the last cycle of the calibrate runs of section 6,
the FB offset moved by 2.8 ps (tt), 8.7 ps (ss) and 0.1 ps (ff) more in
the first cycle and by 0.45, 2.1 and 0.02 ps more in the second. At tt
and ff the last three cycles agree within 0.1 ps, while at ss the offset
still moved 0.6 and 0.17 ps more in the third and fourth (section 8.17).
This is why the drift is taken over the last cycles and the start is
placed by the second edge. The second FB edge of the hold runs landed 0.20
(tt), 0.10 (ss) and 0.19 ps (ff) before the balance point.

3.3 Lock
~~~~~~~~

``locked`` is 1 when all of the following hold.

* In the settling run the logic's lock output rises once and stays
  asserted to the end of the run, for at least 128 cycles (two of the
  logic's 64-cycle count windows), with no loss-of-lock event and no
  cal_fail in the whole run.
* In the hold run every REF cycle has its FB edge, and the offset never
  moves by half a DCO period from one cycle to the next (``count_ok``).
* In the hold run the offset moves less over the second cycle after a
  late decision than over the second cycle after an early one, which
  allows for the logic's cycle of latency (``sign_ok``).

The rule of lock is the logic's (the notes Loop logic, section 4). The
bench reads lock and loss of lock from the cycle log and applies no
threshold of its own to the phase. It prints the cycle of lock, every
loss-of-lock event, the longest run of equal decisions (in the whole run
and from lock on), and the settle cycle. The ring noise moves the phase by
a few picoseconds in lock, so the settle cycle of the settling run is the
first cycle at which the phase reaches the balance from its start side.

3.4 Limit cycle
~~~~~~~~~~~~~~~

``dj_pp_ps`` is the peak-to-peak FB offset of the hold run from its settle
cycle to its end. The run has settled from the first cycle after which the
offset stays inside the envelope of the last 20 cycles, widened by half its
own size (at least 0.5 ps). The window must hold at least 12 cycles and
three periods of the limit cycle, two decision changes each, or no figure
is printed.

3.5 Spine in the hold run
~~~~~~~~~~~~~~~~~~~~~~~~~

With lock preset, lock and en_req are high from the first REF edge. The
gate samples en_req through its three latches on the DCO's own clock and
opens within a few DCO cycles, and from then on the driver, both 500 um
lines, the far-end pair and both receivers switch at 6.5 GHz. The lock
detection keeps running, so a count window that fails, a run of more than
128 equal decisions or a rail drops lock and closes the gate, as in any
locked state. In 40 cycles no count window ends.

The deck measures in ngspice the time at which the true gate output
first rises, and the mean supply current over whole REF cycles from the
first REF edge after it to the last REF edge of the run. It writes the DCO
output, the true gate output and both far-end lines with wrdata, and
``mamspineclock/farend.py`` reduces them to interpolated edges in
``farend_edges.txt`` of the run folder, after which the waves are removed.
The spine driver inverts, so the far-end differential (fp less fn) rises
on the DCO's falling edge, and the delay is taken from that edge. The
first four far-end edges after the gate opens are left out of the clock
figures. The figures printed from the hold run are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``lock_cycles_hold``
     - cycles of the hold run with lock asserted
   * - ``gate_open_cycle``, ``gate_open_ns``
     - REF cycle and time at which the true gate output first rises
   * - ``farend_edges``, ``farend_dco_edges``
     - rising far-end edges after the gate opened, and the DCO edges that
       had time to reach the far end before the run ended. Fewer far-end
       edges than DCO edges, or a gate that never opens, fails the bench.
   * - ``power_window_ns``, ``power_analog_mw``
     - supply power of the whole deck over whole REF cycles after the gate
       opened, and that window
   * - ``power_logic_mw``, ``power_mw``
     - the logic's power at 250 MHz from the OpenROAD flow, as the flow
       bench records it in flow/logic_power.txt, and the sum
   * - ``farend_period_mean_ps``, ``farend_period_rms_ps``,
       ``farend_period_pp_ps``, ``farend_periods``
     - mean, rms about the mean and peak-to-peak of the far-end
       differential period, and the number of periods
   * - ``farend_duty_pct``
     - mean high time of the far-end differential over whole periods
   * - ``farend_delay_ps``
     - mean delay from the DCO's falling output edge to the rising far-end
       differential edge

The runs have no noise, so the spread of the far-end period is
deterministic jitter. It holds the loop's limit cycle, which moves the
DCO period by the cell and the fine code, and the code-line edges at each
REF edge.

The bench was run once with the spine switching, ``signoff sim
signoff/mamspineclock.toml loop --corner tt_0p70v_25c``, made for commit
1bd5fbe, with the blocks and
fit of the working tree at the time (preset band 49, integrator 69805,
calibrated to 70792). Its figures are listed below. ss and ff have not been
run with the spine switching. The lock transient
(doc/figures/lock_transient.png) is drawn from this run by
``python3 tools/plots.py --loop RUN --label tt_0p70v_25c --out
doc/figures``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - limit
   * - ``locked`` (settling run, with count_ok and sign_ok of the hold run)
     - 1
     - at least 1
   * - ``lock_cycles_hold``, ``lol_events_hold``
     - 40, 0
     -
   * - ``gate_open_cycle``, ``gate_open_ns``
     - 1, 2.620
     -
   * - ``farend_edges``, ``farend_dco_edges``
     - 1049, 1048
     -
   * - ``power_analog_mw`` over ``power_window_ns`` of 156
     - 2.230
     -
   * - ``power_mw`` (with 0.5 mW for the logic, an estimate)
     - 2.730
     - at most 36
   * - ``farend_period_mean_ps``
     - 153.846
     -
   * - ``farend_period_rms_ps``, ``farend_period_pp_ps`` (deterministic,
       1044 periods)
     - 0.0177, 0.149
     -
   * - ``farend_duty_pct``, no mismatch
     - 48.35
     -
   * - ``farend_delay_ps``
     - 55.71
     -
   * - ``dj_pp_ps``
     - 2.088
     - at most 10
   * - ``model_step_error_pct`` (corrections 10.44 ps transistors, 12.08
       ps model)
     - 15.64
     - at most 20

The analog power rose from 1.317 mW with the spine idle (CI run of commit
4b8062d) to 2.230 mW, close to the 0.925 mW of the spine path that the
spine bench gives at tt. The far-end duty without mismatch, 48.35 %, lies
inside the specification's 47 to 53 %, and the mismatch spread of the spine
bench comes on top of it.

4 Step response and model agreement
-----------------------------------

The step run writes a signed offset of 2 into register 5 at cycle 10, and
the offset reaches the fine code at cycle 13, the first row whose fine
code less the integrator's whole part is 2 or more. The response is
measured from there to the end of the transistor run, 27 cycles, in both
the model and the transistor run. From cycle 15 on, every decision of the
six step runs of section 6 is early, so the cell stays off and the
integrator descends by S/256 LSB a cycle. The loop wins back half the
cell's edge step every cycle, plus the integrator's growing share, against
an open-loop ramp of 25 ps (ff) to 52 ps (ss) over the window.

The correction is the drift of the FB offset over the window less the
open-loop drift of the offset over the same cycles. A correction against
the step is positive, and a loop that does not correct has none. The
transistors' open-loop drift a cycle is the difference of the drifts of
the two frozen runs at the calibrated whole code and 2 codes above it. The
model's is N times 2 times the fine slope of the band.
``model_step_error_pct`` is ``100 * abs(c_model - c_transistor) /
abs(c_transistor)``, with the transistors' correction taken as at least
0.01 ps in magnitude, and the specification bounds it at 20 %. A total
drift compared in the same way would hide a dead cell, because the ramp
dominates it.

The correction depends on the state of the loop at the step. In scratch
runs of the model step at typical, on a fit made before the present band
table (band 49, setting 5), integrator fractions of 0 to 230/256 moved the
correction over 27 cycles between 5.5 and 7.4 ps, and starts 0.2 ps apart
moved it by up to 10 %. The model step run therefore starts from the
transistors' calibrated codes exactly, on a fit whose band offset a is
moved so that these codes centre it. It carries, as a frequency offset of
each cycle, what the frozen ramp_low run measured beyond the model's own
drift at those codes, that is the deck's start-up creep and its centring
error. The fine slope and the bank unit of the model, which set the
response, stay as fitted.

The response also depends on the loop's state when the offset arrives,
that is the integrator and the two decisions before it, which set the
cell in the first two cycles of the window. The bench therefore runs the
model step 161 times, from starts 0.05 ps apart over 4 ps either side of
the transistor run's start (both taken from the centre of each loop's own
limit cycle, the model's from its model_hold run). Each of these runs
ends six cycles after the offset is written. Of the runs that reach the
offset row with the transistor run's integrator and decisions, the one
whose phase there, from its own centre, lies nearest the transistors' is
run again whole and compared. Only rows up to the offset row choose it.
If no start matches, the agreement is not printed. The scan costs about
33 CPU seconds a corner, because the logic and the DCO model are compiled
once for all its runs.

A loop that made one decision from cycle 3 to the step was still slewing,
with its cell already off, and its response would say nothing about the
cell. Both step runs must therefore change decision at least once in
those cycles, otherwise ``model_step_error_pct`` is not printed and the
bench says why.

4.1 Dead proportional cell
~~~~~~~~~~~~~~~~~~~~~~~~~~

The agreement must fail when the proportional bank does not act, because a
loop with a dead cell still has its integrator, and the ramp dominates the
total drift (the design review record, S6). In a scratch copy of the
project, a patch whose first lines mark it as a deliberate test bug ties the
DCO's prop3 to prop0 pins to ground in the transistor deck that
``mamspineclock/loopdeck.py`` writes. The logic still drives its prop
outputs into their bridges and code lines. The behavioural DCO of the model
runs and the dco bench deck of the fit keep the working bank, so the fit and
the model are those of a clean run. The bench was run in the copy with
``signoff sim signoff/mamspineclock.toml loop --corner tt_0p70v_25c``, made
for commit 56155cb. Its figures are compared below with the clean run at the
same corner (``build/runs/loop_tt_0p70v_25c``).

.. list-table::
   :header-rows: 1

   * - figure
     - run
     - bank tied low
     - working bank
   * - ``locked``
     - model_settle, hold
     - 0
     - 1
   * - lock asserted, held to the end of the run
     - model_settle
     - cycle 68, 253 cycles
     - cycle 68, 253 cycles
   * - ``count_ok``
     - hold
     - 1
     - 1
   * - ``sign_ok``, offset move after a late and after an early decision
       (ps)
     - hold
     - 0, -0.04 and -0.14
     - 1, -0.19 and +0.22
   * - longest run, limit-cycle periods
     - hold
     - 29, 0
     - 8, 3
   * - ``dj_pp_ps``
     - hold
     - not printed
     - 2.49
   * - decision changes from cycle 3 to the offset
     - step
     - 0
     - 2
   * - ``model_step_error_pct``
     - step, model_step
     - not printed
     - 15.55
   * - correction, transistors and model, from the run folder without the
       decision check (ps)
     - step, model_step
     - 6.01 and 8.62 (43.5 %)
     - 10.33 and 11.93 (15.6 %)
   * - ``power_mw``
     - hold
     - 1.817
     - 1.817

With the bank dead, the hold run made late decisions from cycle 1 to 29
while the integrator alone turned the offset, and early ones from then on,
so sign_ok, and with it ``locked``, is 0 and no limit-cycle window exists.
The step run made only late decisions from cycle 1 to the offset. The
bench then withholds the agreement (section 4), so model_agreement fails
because no figure is printed, not because a figure exceeds 20 %.
dj_limit_cycle is not measured either, and lock_typical and lock_corners
are missed. The corrections of the table were computed from the run
folder's step files and ramp runs with the bench's own functions and
window, leaving out only the decision check, and the same computation on
the three clean corner runs gives exactly the printed figures. With the
bank dead the transistors correct 6.01 ps against the model's 8.62 ps, an
error of 43.5 %.

The patch is to become the planted circuit fault that moves a row of the
model, with the fault bench, which is not built yet. As the bench stands,
that fault would be caught by a missing agreement figure, a missing
limit-cycle figure and ``locked`` = 0, not by an agreement figure over
the limit.

5 CPU time
----------

Each figure below is the wait4 usage of the run's own process
(section 2), printed by the bench as ``cpu_seconds_RUN`` and, for the
transistor runs, ``cpu_s_per_ns_RUN`` over the run's simulated time. The
three corners ran at the same time as a scratch run of the same bench
(section 4.1) and other benches, with about 16 busy processes on the eight
cores for most of the hour, so the figures include that sharing.

.. list-table::
   :header-rows: 1

   * - run
     - simulated
     - tt_0p70v_25c, s (s/ns)
     - ss_0p665v_125c, s (s/ns)
     - ff_0p735v_m40c, s (s/ns)
   * - fit, curves part
     -
     - 107.8
     - 100.1
     - 115.5
   * - fit, blocks part
     -
     - 258.1
     - 262.2
     - 258.8
   * - calibrate
     - 28 ns
     - 396.5 (14.16)
     - 388.2 (13.86)
     - 458.4 (16.37)
   * - model_settle
     - 1284 ns
     - 3.7
     - 3.1
     - 4.0
   * - hold
     - 164 ns
     - 2361.0 (14.40)
     - 2246.2 (13.70)
     - 2663.2 (16.24)
   * - step
     - 164 ns
     - 2345.4 (14.30)
     - 2258.6 (13.77)
     - 2674.2 (16.31)
   * - ramp_low
     - 28 ns
     - 419.7 (14.99)
     - 411.2 (14.68)
     - 493.5 (17.62)
   * - ramp_high
     - 28 ns
     - 419.9 (15.00)
     - 407.7 (14.56)
     - 491.3 (17.55)
   * - model_hold
     - 164 ns
     - 0.6
     - 0.4
     - 0.5
   * - model_step
     - 244 ns
     - 1.0
     - 0.7
     - 0.9
   * - all runs
     -
     - 6313 (105 min)
     - 6078 (101 min)
     - 7160 (119 min)
   * - wall time of the bench
     -
     - 70.5 min
     - 68.6 min
     - 76.9 min

The hold and step runs, side by side with the two ramps, set the wall
time. With a core for each run, the bench would take the curves part and
the calibrate run (8 to 10 minutes) plus the hold or step run (37 to 45
minutes). A behavioural run costs 10 to 12 ms of CPU a reference cycle,
so the model runs are negligible. The whole transistor deck ran at 13.7 to
17.6 s/ns at reltol 1e-3, against 13.4 s/ns for the earlier deck in
section 8.14.

5.1 Spine switching and the cost of a corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cost of the switching spine was measured on slices of the tt hold deck
of the CI run of commit 4b8062d (its run folder
``build/signoff/mamspineclock/spec/loop/tt_0p70v_25c/hold``), with the
logic of bit 7 compiled in and the run cut to 8 cycles (36 ns). Each slice
ran in its own ngspice process, three at a time beside other benches,
made for commit 1bd5fbe. The slices are compared below by NAME.

.. list-table::
   :header-rows: 1

   * - slice (NAME)
     - control word
     - trtol
     - CPU s
     - s/ns
     - FB offset at cycle 8 (ps)
   * - gate closed (lockgateoff)
     - 175
     - 1
     - 532.7
     - 14.80
     - -2.607
   * - spine switching (lockon)
     - 191
     - 1
     - 667.7
     - 18.55
     - -2.979
   * - gate closed (gateoff_x7)
     - 175
     - 7
     - 493.1
     - 13.70
     - -2.595
   * - spine switching (lockon_x7)
     - 191
     - 7
     - 531.4
     - 14.76
     - -2.589

At trtol 1 the switching spine costs a quarter more CPU and moves the DCO
away from the gate-closed deck, which the frozen runs calibrate. At trtol 7
it costs 8 % more than the closed gate and the two decks agree (section
8.20), so the transistor runs keep trtol at 7. A slice at reltol 1e-4 and a
0.5 ps step, which would show which of the two switching runs lies nearer
the exact answer, was stopped at its third cycle to stay within three
ngspice processes and has not been made.

Three other cuts were judged on the recorded runs of the same CI run, with
no new simulation, and none is taken.

* One frozen run that writes the offset at mid-run, in place of the two
  ramp runs. The two ramp runs start alike, so the ring's start-up creep
  cancels in their difference. In one run it does not. The recorded ss
  calibrate run still moved by -2.79, -2.36 and -2.19 ps in its last three
  cycle steps, so the creep changes by 0.2 to 0.4 ps a cycle there,
  against a ramp of 1.93 ps a cycle that enters the correction 27 times.
  In a frozen run the logic also reloads the preset integrator every
  cycle, so the offset would have to be written to register 3.
* A calibrate run of 5 cycles. Its drift moves from -2.275 to -2.575 ps a
  cycle at ss (0.4 LSB), from 2.035 to 1.990 at tt and from 1.945 to 1.950
  at ff, and the ss corner is already left slow (section 8.17).
* A shorter step run. The recorded step runs, cut at 35, 32 and 30 cycles,
  give model_step_error_pct of 22.6, 15.8 and 20.4 % at tt, 14.7, 14.8 and
  14.9 % at ss and 4.4, 5.7 and 15.2 % at ff, against 15.5, 18.9 and 7.2 %
  at 40 cycles. The figure moves with the phase of the limit cycle at the
  end of the window, and two of the cuts miss at tt.

The two ramp runs now take turns in one thread beside the hold and step
runs, so three ngspice processes run at once rather than four. They still
end long before the hold run, which sets the wall time with the calibrate
run before it.

The CPU of each run of the tt corner, before (CI run of commit 4b8062d,
spine idle, trtol 1) and after (the run of section 3.5, spine switching in
the hold and step runs, trtol 7), is listed below. The two runs shared the
machine with different loads, so a difference of a few percent between
them says little.

.. list-table::
   :header-rows: 1

   * - run
     - before, s (s/ns)
     - after, s (s/ns)
   * - fit, curves and blocks parts
     - 362.5
     - 266.9
   * - calibrate
     - 340.3 (12.16)
     - 391.3 (13.98)
   * - hold
     - 2272.4 (13.86)
     - 2297.8 (14.01)
   * - step
     - 2258.3 (13.77)
     - 2349.8 (14.33)
   * - ramp_low, ramp_high
     - 386.4 (13.80), 399.9 (14.28)
     - 388.8 (13.88), 385.7 (13.78)
   * - model runs
     - 3.7
     - 5.5
   * - all runs
     - 6023 (100 min)
     - 6086 (101 min)
   * - wall time of the bench
     - 67.7 min
     - 49.6 min

The spine now switches in the hold and step runs at the CPU that the idle
spine cost before, because trtol 7 takes back the quarter that the
switching adds. The bench does not reach 75 CPU minutes a corner. The
transistor runs cost about 14 s/ns, and the runs that remain (6 + 40 + 40
+ 6 + 6 cycles, 412 ns) need about 96 minutes at that rate before the fit. None of the
cuts above keeps the met rows, and a hold run under 40 cycles is not
allowed, so the aim stays open.

6 Results
---------

The figures below come from ``signoff sim signoff/mamspineclock.toml loop
--corner NAME`` at the three corners, run folders
``build/runs/loop_tt_0p70v_25c``, ``build/runs/loop_ss_0p665v_125c`` and
``build/runs/loop_ff_0p735v_m40c``, with the bench of commit e9cb217 and
the DCO of commit 44853f1. The logic was changed at e9cb217 while the first
runs of each corner were under way, so the calibrate and settling runs
compiled the logic before it and the later runs after it. The change is in
the band correction that follows the search, which a preset start into
tracking gear never reaches, and the frozen runs of the scratch run of
section 4.1, made wholly with the earlier logic, gave the same edges as the
clean run at typical to 1e-6 ps.

.. list-table::
   :header-rows: 1

   * - figure
     - run
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - ``locked`` (the specification's lock rows, at least 1)
     - model_settle, hold
     - 1
     - 1
     - 1
   * - start, ps from balance
     - model_settle
     - 10.12
     - 10.13
     - 10.11
   * - balance first reached (settle cycle)
     - model_settle
     - 23
     - 23
     - 24
   * - lock asserted, held to the end of the run
     - model_settle
     - cycle 68, 253 cycles
     - cycle 68, 253 cycles
     - cycle 68, 253 cycles
   * - loss-of-lock events, lock drops, cal_fail
     - model_settle
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - longest run of equal decisions, whole run and from lock on
     - model_settle
     - 45, 45
     - 32, 27
     - 33, 33
   * - ``count_ok``
     - hold
     - 1
     - 1
     - 1
   * - ``sign_ok``, offset move after a late and after an early decision
       (ps)
     - hold
     - 1, -0.19 and +0.22
     - 1, -0.16 and +0.37
     - 1, -0.24 and +0.25
   * - settle cycle, longest run
     - hold
     - 2, 8
     - 2, 24
     - 1, 9
   * - limit-cycle periods from the settle cycle to cycle 40
     - hold
     - 3
     - 1
     - 2
   * - ``dj_pp_ps`` (the specification's at most 10 ps)
     - hold
     - 2.49
     - not printed (section 8.17)
     - not printed (section 8.18)
   * - open-loop ramp over cycles 13 to 40, transistors and model (ps)
     - ramp_low, ramp_high, fit
     - 40.69, 38.79
     - 52.17, 50.13
     - 25.69, 24.76
   * - step start from the limit-cycle centre (ps)
     - step
     - 1.92
     - 7.76
     - -0.84
   * - correction, transistors (ps)
     - step
     - 10.33
     - 18.56
     - 11.26
   * - correction, model (ps)
     - model_step
     - 11.93
     - 15.05
     - 12.08
   * - ``model_step_error_pct`` (the specification's at most 20 %)
     - step, model_step
     - 15.55
     - 18.89
     - 7.24
   * - ``power_mw``, analog part plus 0.5 mW logic estimate (the
       specification's at most 36 mW at typical)
     - hold
     - 1.817 (1.317 + 0.5)
     - 1.337 (0.837 + 0.5)
     - 2.582 (2.082 + 0.5)

The lock rows, model_agreement and power are met wherever they apply.
dj_limit_cycle is met at typical and is not measured at ss and ff, because
the hold run there holds fewer than three limit-cycle periods after its
settle cycle, and a row that prints no figure fails. Over the same
windows the offset of those hold runs spanned 4.04 ps at ss and 2.18 ps at
ff, which are not limit-cycle figures, since the ss run was still
slewing. At typical the window held exactly three periods, so the margin
of that figure is nil.

The logic's lock is never asserted in the 40-cycle hold run, so en_req
stays low, the gate stays closed and the spine does not switch. power_mw
is therefore the PLL with the spine idle plus the logic's estimate, and the
spine's own power from the spine bench is not in it. The case was open in
the design review record (L1). The hold and step runs now preset lock and
the spine switches in them (section 3.5).

At ss the agreement lies 1.1 points inside the limit, with the
transistors correcting 3.5 ps more than the model. The ss deck was still
slowing at the end of its ramp_low run (its drift beyond the model's rose
from 0.04 to 0.19 ps a cycle over the last two cycles), and the model holds
the last value on from there. A deck that keeps slowing adds to the
transistors' correction, which fits the sign of the difference, but no run
has separated the two.

7 Earlier runs
--------------

The runs of this section were made with earlier versions of the deck and
the logic, which had a single proportional cell in place of the bank, and
they are not repeated. The design failures of section 8 refer to them.

7.1 First behavioural closed loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

The mean offset in lock was -2.3 ps. The behavioural FB edge reached the
detector 4 ps after the DCO crossing (adc_bridge and d_fdiv) and REF 2 ps
after its crossing, so the detector balanced near -2 ps.

The settling was slow because the tracking proportional path was one cell.
At 6.5 GHz the cell moved the phase by about 0.09 ps a reference cycle
either side of the centre, so a 10 ps error could not be removed by the
proportional path in under about 110 cycles, and the integrator wound up
while it slewed (section 8.12).

7.2 Block swaps
~~~~~~~~~~~~~~~

Blocks were swapped from behavioural to transistors one at a time at
tt_0p70v_25c, with the scratch header (7nm_TT.pm, 25 C, vdd 0.7 V). The time
step was 0.5 ps while the DCO or the divider was behavioural, because their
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
     - section 7.1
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
       to 4.6 ps at cycle 20 (section 8.11)
     - 5.82

The refbuf run was made before fixes 8.7 to 8.9, without the bridge loads.
The detector swap switched to early decisions about 3 ps lower than the
behavioural detector. Its clock and data came from dac_bridge lines of
1 kOhm, and the clock input carries more gate load than the data input, so
part of that shift was the stand-in drive and not the detector. None of
the swap runs was long enough to settle, because the tracking loop then
needed about 240 cycles from these starts (section 7.1).

The transistor DCO was measured open loop first (60 cycles each, reltol
1e-4, 2 fF loads). Band 49 ran at 6.464 GHz at fine 256 and 6.500 GHz at
fine 289, band 50 at 6.678 GHz at fine 256, and the fine LSB of band 50 was
1.17 MHz. The DCO swap started from band 49 and integrator 73882 (288.6
LSB).

8 Design failures
-----------------

8.1 Codes arrived 1 ns late
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first closed run started 590 ps off. d_cosim has its own output
``delay``, 1 ns by default, so every code change and the first valid codes
came 1 ns late. The model line now sets ``delay`` to 2 ps in the
transistor decks and to 10 ps in the behavioural loop (the notes
Behavioural loop model, section 9.4).

8.2 Reset never reached the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

d_cosim starts its inputs at 0, and a variable that starts low gives no
falling edge, so the asynchronous reset was never applied and the codes
stayed unknown until the first REF edge. The deck now drives rst high, low
from 15 to 30 ps and high again. The testbench does the same.

8.3 Behavioural DCO ran on empty codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the codes were valid the Verilog-A DCO ran near 2.6 GHz and lost an
unknown phase. Its phase node is now held at ``phase0`` until ``t_start``
(50 ps).

8.4 Phase error read in the wrong unit and resolution
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``$realtime`` in a 1 ps time unit is already in ps, and the first log
scaled it again. The times that Icarus sees are also rounded to ngspice
time points (0.5 ps steps). Absolute edge times from ``meas`` came back
with seven digits, which rounds them to 1 ps after 1 us. The offset is now
a trig-targ delay in ngspice.

8.5 A band step after a rail ended in cal_fail at once
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Found by the testbench. The mid-scale load and the run-length clear that
follow a band step are registered, so in the first acquisition cycle the
old rail and run were still seen, and the second rail was declared at once.
The rail check now waits for the second acquisition cycle.

8.6 Transistor divider had no known start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This was found while the divider swap was prepared, before a run. A preset
start issues no restart, so a transistor divider would begin from whatever
state its TSPC nodes settled in. ``restart`` is now also asserted
while the logic is in reset.

8.7 Detector swap aborted on a bridge output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run with the transistor detector stopped at 6.08 ns with
"Timestep too small" on the dac_bridge that drove its data input, a node
with only gate capacitance. Every dac_bridge now drives through 1 kOhm into
2 fF of line, as in the DCO bench.

8.8 Detector swap aborted where clock and data fell together
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the line in place the run stopped at 122.09 ns with "Timestep too
small" on the supply branch, on a falling REF edge. The behavioural divider
held fb high for 13 of 26 DCO cycles, so fb fell 2.000 ns after its rise,
within about a picosecond of the REF fall, and the detector saw its clock
and data fall together. The behavioural fb pulse is now 4 DCO cycles wide.
Each adc_bridge input from a transistor block also carries a 1-fin inverter,
the logic bridge load that the blocks were sized for.

8.9 Detector swap aborted near balance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After fix 8.8 the run stopped at 160.09 ns, on a rising REF edge, with
"Timestep too small" on the supply branch. FB was then within about 2 ps of
REF at the detector, so the latch was resolving a near-balanced decision.
The DCO bench met the same abort and cured it with reltol 1e-4, abstol
1e-10 and chgtol 1e-16, and the 60-cycle run completed with them. Every
deck with a transistor block now uses abstol 1e-10 and chgtol 1e-16, and
the loop bench's transistor runs use reltol 1e-3 (section 8.14).

8.10 No operating point with the transistor divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first divider swap failed before the transient: gmin and source
stepping and the transient operating point all failed. The TSPC cells have
dynamic nodes with no DC solution. The deck now starts from zero with
``uic`` when the divider is transistors, as the divider bench does. The
divider is held in restart until the logic leaves reset, so its state is
defined from 35 ps on.

8.11 DCO swap drifted away from its start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the transistor DCO the phase fell by 4 ps over the first eight
cycles, while the ring and its decoupled supply settled, and then rose by
about 0.4 ps a cycle with every decision late. The DCO ran about 0.8 MHz
below the target with the cell on, so the preset was about 0.7 LSB low. It
came from open-loop runs with 2 fF loads and ideal code sources, while the
loop has inverter loads and 1 kOhm code lines. The tracking integrator
moves 2/256 LSB a cycle, so it needs about 90 cycles to recover that error.
The fix is a frozen pre-run of the same deck with the run bit low. The
drift of its FB offset gives the frequency error in the loop's own
environment, and the integrator is moved so that the toggling cell centres
on the target. The pre-run is now six cycles long and its drift is taken
over the last three (section 3.2).

8.12 Tracking gear could not settle a 10 ps start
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
with 1.3 to 2.2 ps. The integral step was set to 4/256, which overshoots
less. The second review of the plan asked for about 0.3 ps a cycle from the
ring's noise. The single cell has since been replaced by the 4-bit
proportional bank, whose band-table setting moves the edge by 0.43 to
0.50 ps a cycle at the preset bands of the three corners (section 3.2),
with a tracking integral step of S/256 LSB (the notes Loop logic,
section 3). The settling runs of section 6 reach the balance at cycle 23
or 24. The tracking bandwidth is checked by the model bench.

8.13 DCO frequency crept for 40 ns after start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The frozen pre-run saw the FB offset drift by -3.2, -2.4 and -1.9 ps in
successive cycles. A DCO-only run from zero (band 49, fine 292, reltol
1e-3) fell from 6.5044 to 6.5010 GHz between 4 and 60 ns with a time
constant near 12 ns. The open band-switch nodes charge through their
100 kOhm hold resistors into about 165 fF. The resistors are now 10 kOhm,
which settles the nodes within 2 ns and still loads them with six times
their reactance at 6.5 GHz.

8.14 The whole transistor loop is too slow for one run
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

8.15 Start error counted from the wrong point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck measures the offset between the REF and FB crossings, but a
detector balances elsewhere. FB reaches a behavioural detector through one
more bridge than REF, and a transistor detector fed by a bridged FB
balanced 13 ps from the measured offset. A 10 ps request was therefore a
12 to 23 ps start. The settling run now uses the behavioural detector, and
its start is placed 10 ps from the detector's balance. The transistor runs
place their second FB edge at the balance point that the detector bench
measured at the corner (section 3.2).

8.16 Fitted-model run stalled near balance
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

8.17 The ring still crept at the end of the slow corner's pre-run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the calibrate run at ss_0p665v_125c the FB offset moved by -10.90,
-4.31, -2.79, -2.36 and -2.19 ps in its five cycle steps, still changing by
0.17 ps a cycle at the end, where tt and ff had settled to 0.03 and 0.01
ps. The drift over the last three cycles (-2.275 ps a cycle) therefore
left the integrator slow. The ramp_low run at the calibrated code ended
0.19 ps a cycle slower than the model at the same codes
(``centring_error_ps``, 0.02 at tt and 0.01 at ff), against a half cell
step of 0.25 ps a cycle at ss. In the hold run the offset moved by only
0.2 ps from cycle 11 to 20 with the cell on, and then fell at the
integrator's pace of 5/256 LSB a cycle, in one run of 24 late decisions
from cycle 9 to 32. One limit-cycle period fitted into the rest of the run,
and no ``dj_pp_ps`` was printed (run folder
``build/runs/loop_ss_0p665v_125c``). The model_hold run at ss, which
carries the same frequency offsets, made 17 early and then 22 late
decisions. The ring's start-up creep at ss is 8.7 ps in the first cycle,
against 2.8 ps at tt and 0.1 ps at ff, and it shrinks to about a quarter
each cycle. Closed by the second frozen run of entry 8.24.

8.18 The fast corner's limit cycle was too slow for the hold run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_0p735v_m40c the hold run's decisions came in runs of 7 to 9, a
limit-cycle period of about 17 cycles, so the 40 cycles from its settle
cycle held two periods, and no ``dj_pp_ps`` was printed (run folder
``build/runs/loop_ff_0p735v_m40c``). At tt the runs were 4 to 8 long and
the window held exactly three periods. The model_hold run at ff, which
carries the deck's measured frequency offsets, made runs of 1 to 4 once its
start was worked off (from cycle 16). In the ff hold run a decision stayed
early with the offset up to 0.38 ps above the detector bench's balance
point, and stayed late down to 0.28 ps below it, so the offset had to cross
a band of at least 0.6 ps, at about 0.2 ps a cycle, before a decision
changed. The transistor detector's threshold moves by about 1 ps with its
last decision (the notes Divider, detector and reference buffer: design
failures, section 5), which the model's detector does not have, and that is
the likely cause. Closed by the buffered detector, the finer fine bank
and integral, and the second frozen run (entry 8.24).

8.19 Lock never asserted in the transistor runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold and step runs started in tracking gear from preset codes, and the
logic declares lock only at the end of a passing 64-cycle count window, so
lock never rose in 40 cycles. en_req (lock and control bit 4) stayed low,
the gate stayed closed and the spine idled, and ``power_mw`` held no
switching power of the spine (the design review record, L1). Control bit 7
now presets lock. With bits 0, 1, 2 and 7 the sequencer goes from IDLE
straight to LOCKED on the first REF edge, while the loop filter still loads
the preset codes before its first decision, as it does through LOAD. Bit 6
is the reload strobe, so the new bit is bit 7. The lock detection is not
changed, so a loss of lock still drops lock.

8.20 XSPICE devices cut the time-step tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice cuts trtol from 7 to 1 in a deck with XSPICE devices and says so
in the log ("Reducing trtol to 1 for xspice 'A' devices"). With the spine
switching, the slice of section 5.1 ran at 18.55 s/ns against 14.80 s/ns
with the gate closed, and its FB offset drifted from the gate-closed run by
about 0.05 ps a cycle. The transistor runs now set ``xtrtol=7`` in their
control block, which keeps trtol at 7. The spine-on slice then ran at 14.76
s/ns and stayed within 0.02 ps of the gate-closed run, and the gate-closed
run stayed within 0.016 ps of its trtol 1 twin over the 8 cycles.

8.21 Repeated time in the far-end waveform
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench at ss_0p665v_125c with every wire load doubled (make
wire-loads, build/wireloads/loop_ss_0p665v_125c in a clone of commit
1bd5fbe) failed after both transistor runs had finished, because the
far-end waveform (farend.txt) printed the time 12.45288 ns on three
successive rows. ngspice had cut its step to about 1e-21 s there, far
below the 13 digits that wrdata prints. The reader now keeps the last row
of each run of rows at one printed time for the loop deck's waveforms
(``read_wrdata(..., merge_repeats=True)``), and a time that goes back
still fails. Read again with that reader, the run's far-end file gives
1049 rising and 1050 falling far-end edges against 1066 DCO edges. The
doubled run at ss was repeated on commit 9a3a5e8 and completed. It
locked, but its step run was not in lock at the step, so it printed no
agreement (design notes Doubled wire loads).

8.22 Model agreement at tt moved with the start phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole CI run of commit 633d5af gave loop.model_step_error_pct =
26.44 % at tt_0p70v_25c against at most 20 % (5.95 % at ss and 0.51 % at
ff), where the loop bench at tt a few hours earlier, before the splitter
and receiver were skewed for duty (made for commit 1bd5fbe), gave
15.64 %. The transistor step runs of the two agree within 0.03 ps in every
cycle up to cycle 24, and their corrections are 10.47 and 10.44 ps. The
model's correction moved from 12.08 to 13.24 ps. The model step run starts
at the transistor's offset from the centre of the transistor hold run's
limit cycle, and that centre moved with the splitter, so the model started
0.26 ps away from the earlier run (1.60 against 1.85 ps at cycle 1). Its
decisions before the step then differ (cycles 4 and 7 to 12), its
integrator reaches the step in another state, and its correction over the
27-cycle window changes by 1.17 ps. The figure therefore depends on the
limit-cycle phase at which the model starts by more than its margin to
20 % at tt.

At the step of that run the transistors had made late decisions for four
cycles, with the integrator at 70797, while the model had made early ones
since cycle 10, with the integrator at 70785. Over a scan of model starts
on the same run folder, the model's correction ranged from 7.7 to 14.5 ps
and followed its integrator and decisions at the step. The model now
starts from a scan that matches that state (section 4). Replayed on the
transistor runs of the same CI run with the bench's own functions, the
figures became 4.09 % at tt (10.90 against 10.47 ps), 18.32 % at ss (12.88
against 15.77 ps) and 0.48 % at ff (12.05 against 12.00 ps). The model
and the transistors then take the same integrator and codes in every
cycle of the window. At tt the rest is the model's fine slope, 4 % under
the transistors' ramp. At ss the transistors lose 0.08 ps a cycle less
than the model at the same code, because the ring still creeps after the
six cycles of the frozen run whose drift the model carries (entry 8.17),
which adds up to 2.1 ps over the window. The dead-cell case of section 4.1
still gives no figure, because the transistor run makes one decision from
cycle 3 to the offset and is refused before the scan. The whole CI run of
commit 9da702c, the first with the scan, printed the same three figures.

8.23 A 2 ps step cap lost lock before the step at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole CI run was over its time, and the transistor runs are most of
it, so a 2 ps cap on the time step of the transistor runs was tried. Frozen
six-cycle runs of the calibrate decks of the CI run of 9da702c, rerun with
only the cap changed (made for commit 93fa2bb), took 200 and
205 CPU s at ss and tt against 265 and 280 s. Their FB offset grew by a
constant 1.53 ps a cycle more at ss and 1.49 ps more at tt (a frequency
error of about 380 ppm), and after that offset was taken off, the creep of
the first cycles matched the 1 ps runs within 0.05 ps. The whole loop
bench at ss with the 2 ps cap (made for commit 93fa2bb) then
took 1198 and 1182 CPU s for the hold and step runs against 1509 and 1573
s, but the hold run settled only at cycle 18 against cycle 5, held one
limit-cycle period, and the step run made one decision from cycle 3 to the
offset, so it printed no model agreement. The d_cosim bridges delay their
inputs by 2 ps, as long as one step under the new cap, which may let the
logic take an edge a step late. The cap stays at 1 ps.

8.24 The slow corner's hold run still slewing after the finer integral
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the detector's history shift under 0.1 ps, the 10-bit fine bank and
the tracking integral of 11 S/4096 LSB, the hold runs at tt and ff settled
by cycles 2 and 1 and showed limit-cycle periods of 7.2 and 6.4 cycles,
but at ss the decisions came in runs of 5 to 8 late against 2 to 3 early
while the integrator climbed by 16 steps in 30 cycles, and the period read
9 cycles over three periods from cycle 8. The calibrate run's correction
of 5.9 LSB was taken with the model's fine LSB, and an error of a few
percent in it left about 0.14 LSB, which the finer integral works off in
some 30 cycles. A second frozen run at the corrected codes now measures
what is left and corrects it with the same rule, for one more
six-cycle run (about 140 CPU s) a corner. The ss hold run then settled by
cycle 16 with a period of 6 cycles, dj_pp_ps of 0.92 and
model_step_error_pct of 10.7 (loop bench at ss on the tree of commit
6518e1d).

