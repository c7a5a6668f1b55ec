Loop bench
==========

The closed loop is simulated at N = 26 (6.5 GHz) with every analog block as
transistors and the loop logic of ``rtl/`` co-simulated in Icarus through
d_cosim. The reference buffer, bias cell, DCO, TSPC divider, sense-amplifier
detector and the spine with its far-end pair and receivers are the corner's
netlists. Lock itself is judged in a settling run whose reference buffer
and detector are transistors and whose DCO and divider are the models
fitted at the same corner, because a transistor run long enough for the
logic's lock window costs hours of CPU (section 3). The loop bench (``benches/loop.py``, signoff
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
     - hold-and-step run, frozen calibrate runs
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
   * - ``switching_edges``
     - ``.csparam``
     - REF edge that ends the supply-current window with the spine
       switching, 0 for the last edge of the run

The wrapper ``benches/decks/loop_top.sv`` has one input vector {clk,
rst_n, fb, early, late} and one output vector of 28 bits {band, fine,
prop[3:0], p, restart, en_req, regen_req, lock, cal_fail}. The run's
presets are its parameters, which pass to ``pll_logic``. The build is
``iverilog -g2012 -o loop_top -s loop_top -Ploop_top.CONTROL_RESET=...
benches/decks/loop_top.sv rtl/*.sv`` with one ``-P`` for each of
CONTROL_RESET, DIVIDE_RESET, BAND_RESET, INTEGRATOR_RESET, CELL_RESET and
SIGMA_RESET, plus ``openvaf models/dco.va -o dco.osdi`` when the DCO is
behavioural, which the settle and model decks load from the run folder
with ``pre_osdi dco.osdi``. Vectors map MSB first, so the node list ``[a b c]`` is
``vector[2:0]``.

The connections of the transistor deck are listed below.

.. list-table::
   :header-rows: 1

   * - path
     - connection
   * - reference
     - PWL source with 20 ps edges and a 1.98 ns top, one edge a reference
       cycle, through 50 Ohm into the reference buffer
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
       hold rail and switch nodes at the rail's divider level, two
       reference cycles before the first REF edge

The wrapper writes one line a reference cycle to ``loop_cycles.txt``, 1 ps
after the falling REF edge, so that the line holds the decision registered
on that edge. The bench reads the decision, the band, fine and bank codes,
the integrator, the sequencer state, lock, loss of lock and cal_fail from
it, with the sigma-delta accumulator. A log that lacks one of these columns, holds a flag other than 0 or 1,
or skips or repeats a cycle is refused.

In a transistor run the phase of each cycle is a trig-targ delay in
ngspice from the buffered REF (``ref``, the detector's data pin) to the
divider output (``fb``, its clock pin), between interpolated crossings. It
is the offset at the detector pins, which balances at the detector bench's
balance point (-2.57 ps at typical). In a behavioural run the REF edges
are placed so that the phase counts from the balance point itself (the
notes Behavioural loop model, section 1.2).

Every ngspice run reports the CPU time of its own process from wait4. The
three parts of the fit (curves, blocks and noise) run many decks from
thread pools, so each part is run by the loop bench's script in a child
process, and its CPU time is that
child's wait4 usage, which counts its own ngspice runs and nothing else.

3 Runs
------

The logic declares lock at the end of its first passing 64-cycle window in
tracking gear, cycle 68 in the settling runs of section 6. A transistor
run from a 10 ps start through lock and 128 held cycles needs about 200
reference cycles, three CPU hours at 14 CPU seconds a simulated
nanosecond. The bench therefore takes the specification's two-run form.
Lock is judged in a settling run whose reference buffer and detector are
transistors and whose DCO and divider are the behavioural models fitted at
the corner. One run of the whole transistor loop, started in lock, gives
the count, the sign of the correction, the limit cycle, the power and the
far-end clock over its first 36 cycles, and then the response to a
reference phase step.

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
     - dco bench decks, child process
     - band search at fine 256 and bank 0, curves of the band found and
       the one below, bank at the chosen band
     -
     - preset codes, model DCO
   * - blocks
     - divider, detector and reference buffer decks, child process
     -
     -
     - model timing, detector balance
   * - calibrate
     - ``loop_transistor.sp``, loop held (run bit low), beside blocks
     - preset codes, cell off
     - 6
     - drift at the preset code
   * - noise
     - dco bench and noise decks, child process, beside the runs below
     - curves of the bands that serve 6.0 GHz, then the model bench's
       jitter estimate there
     -
     - the corner's ring noise a reference cycle
   * - settle
     - ``loop_settle.sp``, after noise, beside the runs below
     - preset codes in tracking gear, 10 ps from balance, the corner's
       ring noise (seed 2601)
     - 260
     - lock verdict
   * - calibrate_cell
     - ``loop_transistor.sp``, loop held
     - the code that calibrate gave, cell held on
     - 6
     - drift at that code, which centres the cell
   * - model_lead
     - ``loop_model.sp``
     - calibrated codes, the deck's start-up drift
     - 80
     - the model's steady limit-cycle state
   * - hold_step
     - ``loop_transistor.sp``, lock preset, spine switching, REF later
       from cycle 37 on by three times the model's limit-cycle
       peak-to-peak
     - the state of model_lead
     - 56
     - count, sign, limit cycle, power and far-end clock over cycles 1 to
       36, then the response to the phase step
   * - model_start
     - ``loop_model.sp``, DCO of the hold part
     - the transistors' state in cycle 35
     - 4
     - the model's own offset in its state row
   * - model_scan
     - ``loop_model.sp``, 41 runs in three chains, with the step
     - the transistors' state in cycle 35, start phases 0.05 ps apart
       over ±1 ps round the transistors' offset there
     - 5 each
     - the model start with the transistors' decisions up to the step
   * - model_step
     - ``loop_model.sp``, DCO of the hold part
     - the matched start
     - 36
     - the model's response to the phase step

Loss-of-lock restart is held through control bit 3 in every loop run. The
hold-and-step run sets control bit 7 (preset into lock), so lock and
en_req are asserted from the first REF edge, the gate opens and the spine
switches (section 3.5). The frozen runs hold the loop in IDLE, where lock
is low and the gate stays closed. ``locked`` is judged in the settling run
together with the count and sign of the hold part (section 3.3).

The transistor DCO runs two reference cycles at its preset codes before
the first REF edge of every transistor run. Its frequency creeps for
about three cycles after the start, and without this pre-roll the ss hold
run left its limit cycle for eight cycles (section 8.26).

3.2 Codes, calibration and the start state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The preset band is the fitted band whose code for 6.5 GHz lies nearest
mid-scale with the cell toggling between 0 and the band table's setting S
of that band. Only the two bands with curves of their own are candidates.

A frozen run holds the loop, so the fine code is the whole part of the
preset integrator and the cell is as preset. The drift d of its FB offset
a cycle is taken over its last three cycles. The calibrate run at the
preset code gives the first correction of the integrator, by d over the
edge move of one fine LSB, which leaves the error of the fitted LSB over
the 24 to 26 LSB of the correction, up to 0.6 LSB. At the corrected code
a second frozen run holds the cell on. Its drift is the cell-off drift
less the cell's edge step C, and its second FB edge is earlier by C over
each FB period up to it, so both are taken back to the cell off with the
fitted C and the integrator is moved by the cell-off drift over the LSB's
edge move, less C/2 in LSB, so that the toggling cell centres on the
target. Near the centre the cell-on drift is small, so the LSB's error
no longer counts, and the fitted C, within 8 % of the deck's at every
corner, places the centre to a few hundredths of an LSB. The deck's own
C is fitted over the hold run (section 4). The reference is then placed
so that the second FB edge lands at the state's offset from the detector
bench's balance point, allowing for the code change over the divider's
start count and the FB periods up to that edge.

The model is centred on the calibrated codes, with its fitted cell, and
carries the deck's start-up drift from the cell-on frozen run as a
frequency offset a cycle. It runs 80 cycles from those codes
(model_lead), and both loops start from its state at the last cycle of its
limit-cycle window where the decision turns from early to late: the
integrator with its fraction, the sigma-delta accumulator and the cell,
preset through the logic's reset parameters (``INTEGRATOR_RESET``,
``SIGMA_RESET``, ``CELL_RESET``), and the FB offset of that cycle at the
second REF edge, whose decision the state goes on with. A short model run
finds the model's own offset at that edge, and its start is moved by the
difference. The bench prints the state (``state_*``) and the start gap of
the transistor run (``start_gap_ps``).

3.3 Lock
~~~~~~~~

``locked`` is 1 when all of the following hold.

* In the settling run the logic's lock output rises once and stays
  asserted to the end of the run, for at least 128 cycles (two of the
  logic's 64-cycle count windows), with no loss-of-lock event and no
  cal_fail in the whole run.
* In the hold part every REF cycle has its FB edge, and the offset never
  moves by half a DCO period from one cycle to the next (``count_ok``).
* In the hold part the offset moves less over the second cycle after a
  late decision than over the second cycle after an early one, which
  allows for the logic's cycle of latency (``sign_ok``).

The settling run's reference buffer and detector are the corner's
transistors, driven by a PWL reference with 20 ps edges through 50 Ohm,
and its DCO and divider are the Verilog-A model with the corner's fitted
curves. The ring's white frequency noise steps at each REF edge as it
reaches the detector, with the corner's own estimate: the noise part
measures the curves of the bands that serve 6.0 GHz and runs the model
bench's jitter estimate there, and its white frequency noise a reference
cycle is printed beside ``locked`` as ``noise_ps_settle``. The phase of
the settling run is the offset at the detector pins, and its settle cycle
is the first cycle at which it reaches the detector's balance point from
its start side. The rule of lock is the logic's (the notes Loop logic,
section 4), and the bench applies no threshold of its own to the phase.

3.4 Limit cycle
~~~~~~~~~~~~~~~

The hold part is the first 36 cycles of the hold-and-step run, before the
reference phase step. ``dj_pp_ps`` is the peak-to-peak FB offset of the
hold part from its settle cycle to cycle 36. The part has settled from the first cycle after which the
offset stays inside the envelope of the last 20 cycles, widened by half
its own size (at least 0.5 ps). The window must hold at least 12 cycles
and three periods of the limit cycle, two decision changes each, or no
figure is printed. The bench prints the period (``limit_cycle_period``)
and the number of periods (``periods_hold``). Because the run starts in
the model's limit cycle, it settles within a few cycles, and the 36
cycles hold three to five periods at every corner (section 6).

3.5 Spine in the hold part
~~~~~~~~~~~~~~~~~~~~~~~~~

With lock preset, lock and en_req are high from the first REF edge. The
gate samples en_req through its three latches on the DCO's own clock and
opens within a few DCO cycles, and from then on the driver, both 500 um
lines, the far-end pair and both receivers switch at 6.5 GHz. The lock
detection keeps running, so a count window that fails, a run of more than
128 equal decisions or a rail drops lock and closes the gate, as in any
locked state. In 56 cycles no count window ends.

The deck measures in ngspice the time at which the true gate output
first rises, and the mean supply current over whole REF cycles from the
first REF edge after it to the REF edge of cycle 36 (``switching_edges``),
the last before the step. It writes the DCO
output, the true gate output and both far-end lines with wrdata, and
``mamspineclock/farend.py`` reduces them to interpolated edges in
``farend_edges.txt`` of the run folder, after which the waves are removed.
The spine driver inverts, so the far-end differential (fp less fn) rises
on the DCO's falling edge, and the delay is taken from that edge. The
first four far-end edges after the gate opens are left out of the clock
figures, and only edges before the end of cycle 36's reference period
(156 ns, where a 36-cycle run would stop) are read, so that the figures are
those of the limit cycle alone. The figures printed from the hold part are
listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``lock_cycles_hold``
     - cycles of the hold part with lock asserted
   * - ``raises_hold``, ``raises_step``, ``raises_settle``
     - raises of the logic's gear (the notes Loop logic, section 4.4) in
       the hold part, the whole hold-and-step run and the settling run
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

4 Phase step and model agreement
--------------------------------

A bang-bang loop's response to a phase step no larger than its own limit
cycle is mostly the limit cycle, so the step is sized at each corner from
the peak-to-peak of the model's limit cycle in its lead run
(``dj_pp_ps_model``): three times it (``step_times``, ``step_ps``), 2.1 to
4.5 ps at the three corners. The step comes in the same transistor run as
the hold part: every REF edge from cycle 37 on is later by the step, and
the run goes on to cycle 56. The bench fails unless the FB offset falls
by at least half the step into cycle 37 (``step_ps_deck`` is that fall).
The response is worked off by the cell, which is off while every decision
is early, and by the integrator, which moves by the tracking step a
cycle. Four times the limit cycle gave runs of 19 to 25 equal decisions
in a cycle-level model, against the integral boost from a run of 24
(``BOOST_RUN`` in ``rtl/pll_logic.sv``), so the bench fails when the
transistors' or the model's run reaches a run of 24 or raises the gear,
and the response compared is the tracking gear's.

Each loop's response is read from its own run, from the step's cycle on
(cycle 37 of the transistor run, cycle 4 of the model's), as the FB
offset from its detector's balance (for the transistors the threshold of
their own decisions over the whole run, section 8.31; zero for the
model). Three figures are printed
for the transistors and for the model (suffix ``_model``), each varying
continuously with the loop:

* ``step_cycles_to_cross``, the cycles from the step to the first
  crossing of balance, interpolated linearly between the two cycles on
  either side of it (``step_crossing_cycle`` is the same as a cycle
  number);
* ``step_integrated_ps_cycles``, the offset from balance summed by the
  trapezoid rule from the step to that crossing, with the part cycle to
  the crossing as a triangle;
* ``step_excursion_lsb``, the integrator's largest departure from its
  value in the cycle before the step, signed, in fine LSB (a tracking step is 55/4096 LSB at
  the preset bands' setting of 5).

Each reader is tested on signals with known answers: a ramp, whose
crossing and area are exact, and a sampled exponential, read within 0.2
and 2 % (tests/test_measure.py and tests/test_loop_bench.py).
``model_step_error_pct`` is the worst of the three errors
``100 * abs(model - transistors) / abs(transistors)``, printed as
``step_crossing_error_pct``, ``step_integrated_error_pct`` and
``step_excursion_error_pct``, with the transistors' figures taken as at
least 1 cycle, 0.1 ps cycles and 0.01 LSB. The bench also prints the
offset from balance in the step's cycle and the longest run and raises of
each loop's run.

The model is compared as a loop with the transistors' DCO. Its cell and
its drift with the cell off are those that the transistor loop drove in
the hold part: each cycle's offset step of the hold part is fitted, by least
squares, as a drift less the cell's step when the cell was on, less the
fitted fine LSB times the fine code's departure from the first row's
(sigma-delta carries included), and the model's cell is scaled to that
step and its frequency offset set to that drift (``hold_cell_edge_ps``,
``hold_centring_ps``). The model starts well past the deck's start-up
creep, so that drift holds from its first REF edge on. What remains to
differ is the loop: the detector, the logic's latency and the code path.

The response depends on the loop's state when the step arrives, so the
model starts from the transistors' state three cycles before the step:
the integrator, sigma-delta and cell that the logic logged in cycle 35,
preset through the logic's reset parameters, and that cycle's offset from
balance (``step_state_*``). A four-cycle model run finds the model's own
offset in the row that goes on from the state, and the start moves by the
gap. The bench then runs the model 41 times, with the step, from start
phases 0.05 ps apart over ±1 ps round that start, each up to the step's
cycle, and takes the one whose decisions in its rows 2 to 4 are the
transistors' in cycles 35 to 37 (so that its integrator, sigma-delta and
cell there are theirs) and whose offset from balance in the step's cycle
lies nearest theirs (``step_state_phase_gap_ps``). If no start matches,
the agreement is not printed and the bench says why. The model's step run
of 36 cycles from the chosen start must make the same decisions. The
bench keeps the setups of the comparison in ``loop_comparison.pickle`` of
its run folder for the scratch runs below.

4.1 Scratch runs against the agreement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m benches.loop scratch FOLDER --cell-scale K`` repeats the
bench's model comparison on a bench run folder from the setups it kept
(start scan, matched start and model step run) with the model's cell
scaled by K, and prints the same figures. With K = 1 it gives the bench's
figures. The results below were run on the loop bench folders of the
whole CI run named in section 6.

.. list-table::
   :header-rows: 1

   * - model
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - as fitted (the bench's figure)
     - 1.73 %
     - 9.36 %
     - 10.59 %
   * - cell doubled: crossing, summed phase, excursion against the
       transistors'
     - 17.48, -34.39, -0.269 against 15.84, -28.46, -0.201
     - 15.44, -38.05, -0.282 against 14.82, -34.65, -0.215
     - 14.76, -18.60, -0.338 against 14.65, -17.21, -0.258
   * - cell doubled: errors (%), ``model_step_error_pct``
     - 10.4, 20.8, 33.3; 33.3 %
     - 4.2, 9.8, 31.3; 31.3 %
     - 0.7, 8.1, 31.3; 31.3 %

A model whose cell is doubled moves its integrator further before the
crossing, by five or six tracking steps more, and fails the comparison at
every corner through the excursion. At ss and ff its crossing and summed
phase stay within 10 % of the transistors', so there the excursion is
the one of the three figures that separates a doubled cell. The review's other scratch case, a
doubled detector decision delay (19.1 to 38.2 ps at tt), changed no
decision of the model in the scratch runs of commit 30939ad, because the
logic registers the decision on the falling REF edge 2 ns after it is
made. No detector delay under 2 ns reaches the loop, so that case cannot
fail any comparison of the loop's response and is not a test of the
model. The model's timing that does reach the loop is the cell and the
code path, which the doubled cell exercises.

5 CPU time
----------

Each figure below is the wait4 usage of the run's own process
(section 2), printed by the bench as ``cpu_seconds_RUN`` and, for the
transistor runs, ``cpu_s_per_ns_RUN`` over the run's simulated time,
pre-roll included. They come from the whole CI run of commit afd5f03, in
which every bench and corner started at once and the benches' ngspice
runs shared the 8 cores through ``mamspineclock/spice.py``, never more
than eight at once, with the loop bench's chain (fit parts, frozen runs,
hold-and-step run) first to each free core.

.. list-table::
   :header-rows: 1

   * - run
     - simulated
     - tt_0p70v_25c, s (s/ns)
     - ss_0p665v_125c, s (s/ns)
     - ff_0p735v_m40c, s (s/ns)
   * - fit, curves and blocks parts
     -
     - 38.9, 94.4
     - 28.3, 103.7
     - 45.7, 105.0
   * - calibrate
     - 36 ns
     - 192.6 (5.35)
     - 185.1 (5.14)
     - 201.1 (5.59)
   * - calibrate_cell
     - 36 ns
     - 177.0 (4.92)
     - 171.4 (4.76)
     - 192.3 (5.34)
   * - noise part
     -
     - 179.3
     - 133.4
     - 192.1
   * - settle
     - 1044 ns
     - 234.0 (0.224)
     - 214.2 (0.205)
     - 221.7 (0.212)
   * - hold_step
     - 236 ns
     - 1357.3 (5.75)
     - 1255.3 (5.32)
     - 1473.8 (6.24)
   * - model runs (lead, start, scan, step)
     -
     - 3.1
     - 3.3
     - 3.7
   * - all runs
     -
     - 2276 (37.9 min)
     - 2094 (34.9 min)
     - 2436 (40.6 min)
   * - wall time of the bench
     -
     - 33.4 min
     - 31.4 min
     - 35.9 min

A corner simulates 68 transistor reference cycles (two frozen runs of 6
and the hold-and-step run of 56), plus two cycles of pre-roll and one
closing cycle a run, against 84 and the same pre-roll in the hold and
step runs of 36 cycles each. At the deck speeds of this run the one run
of 59 reference periods costs about 1.51 times the hold run alone and
0.76 times the hold and step runs, so it saves about 7 CPU minutes a
corner. It also lengthens the chain: the chain of one corner is the fit,
two frozen runs one after the other and the hold-and-step run, about 31
CPU minutes at these deck speeds and 31 to 36 minutes of wall time in the
whole run, where every run shared the cores; the noise part and the
settling run go beside the chain, each taking a core only when the chain
leaves one free. The hold-and-step run is 60 % of the bench's CPU. On a
machine whose deck runs at 14 CPU seconds a simulated nanosecond the
chain takes about 75 minutes.

The same deck runs at different speeds from run to run on this machine:
the frozen calibrate decks took 4.38 to 4.90 CPU s a simulated ns in the
whole run of commit a6e5080 and 4.76 to 5.59 in the run above, and a
frozen deck of a run of the bench at tt for commit b01bffb took 5.47
rerun alone on the idle machine, so the CPU figures of two runs compare
only with their deck speeds beside them.

5.1 Cuts of the deck's settings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The simulator settings of the transistor deck were tried on reruns by
hand of the frozen and hold runs of a run of the bench at tt (made for
commit b01bffb). The figures below are taken against the unchanged deck,
whose reruns reproduced the bench's cycle logs, supply currents and
far-end edges byte for byte. The hold run accepts 157,121 time points in
156 ns, almost all at the 1 ps step bound, with 3.2 Newton iterations a
point, and device evaluation takes 89 % of its CPU.

.. list-table::
   :header-rows: 1

   * - setting
     - CPU of the hold run against the unchanged deck
     - effect on the figures
   * - largest step 1.5 ps
     - 0.76
     - the frozen run's drift moves 0.64 ps a cycle, the hold run's
       offset by up to 14.6 ps, and the loop loses its limit cycle
   * - largest step 2 ps
     - 0.63
     - drift moves 1.49 ps a cycle, offsets by up to 44.9 ps
   * - reltol 2e-3
     - 0.92 (0.969 of the Newton iterations)
     - offsets off by 0.05 ps at cycle 12, where a decision flips and the
       limit cycle changes
   * - XSPICE trtol 8
     - 0.97 (0.988)
     - decision flipped at cycle 12, as above
   * - vntol 1e-5
     - 0.96 (0.975)
     - decision flipped at cycle 28, one limit-cycle period fewer
   * - KLU solver, and ``.save`` of the seven vectors read
     - about 0.99 (matrix solve 12 % faster, 5 % of the run)
     - offsets moved by at most 1.3e-5 ps, no decision flipped
   * - heap on huge pages (``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``)
     - 0.99 on the frozen run
     - none

No setting saves more than the spread of the same deck between reruns
without moving a figure, so the deck keeps its settings. A 1 ps step
already puts the frozen run's drift about 0.5 ps a cycle from the
small-step limit, so the deck's frequency is a property of its step, and
the frozen runs calibrate the deck at the same step as the runs that use
them.

5.2 Deck with the ring at twice the clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch copy of the transistor deck, made for commit b01bffb and not
kept as a block, ran the ring with every capacitor on its nodes and bank
nets at 0.4 of the block's (bank switches at 0.4 of their fins, hold
resistors at 2.5 times) into a static master-slave divide-by-two of two
transmission-gate latches on vdd, whose outputs fed the splitter and the
divider. At tt, band 44 and fine code 678, the ring ran at 12.999 GHz and
the divide-by-two's output at 6.4995 GHz. Both decks ran 20 reference
cycles and the 2-cycle pre-roll (92 ns) with lock preset and the spine
switching, each in its own process, two at a time.

.. list-table::
   :header-rows: 1

   * - deck
     - transistors
     - CPU s
     - CPU s a simulated ns
   * - today's ring at 6.5 GHz
     - 361
     - 496.8
     - 5.40
   * - ring at 13.0 GHz with the divide-by-two
     - 383
     - 553.4
     - 6.02

The scratch deck cost 1.11 times today's (1.10 in a second pair of runs
on a more loaded machine). Both accepted about 92,600 time points, equal
to 0.05 %, because the 1 ps step bound sets their number, so the cost
grows with the devices evaluated a point and not with the ring's faster
edges.

6 Results
---------

The figures below come from the loop bench of the whole CI run of commit
afd5f03 on a clean clone (run folders
build/signoff/mamspineclock/spec/loop/CORNER). The figures of the hold
part are those of the 36-cycle hold run of the whole run of commit
a6e5080 to every digit printed (the same deck up to cycle 36), and the
model comparison is read on a step at cycle 37 in place of cycle 4.

.. list-table::
   :header-rows: 1

   * - figure
     - run
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - preset band, setting S, fine LSB at 6.5 GHz (MHz)
     - curves
     - 49, 5, 0.588
     - 61, 5, 0.767
     - 25, 6, 0.372
   * - cell edge step: fitted, fitted over the hold part (ps a cycle)
     - curves, hold_step
     - 0.364, 0.376
     - 0.523, 0.500
     - 0.268, 0.283
   * - calibrated integrator, change from the preset (LSB); cell-on
       drift at the first corrected code (ps a cycle)
     - calibrate, calibrate_cell
     - 26.00; 0.042
     - 24.43; -0.452
     - 24.70; -0.120
   * - ring noise of the settling run (ps a reference cycle), from L(1 MHz)
       at 6.0 GHz (dBc/Hz)
     - noise
     - 0.345, -89.71
     - 0.530, -85.97
     - 0.245, -92.67
   * - ``locked`` (the specification's lock rows, at least 1)
     - settle, hold_step
     - 1
     - 1
     - 1
   * - start from balance (ps), balance first reached (cycle)
     - settle
     - 11.05, 36
     - 11.28, 26
     - 10.84, 45
   * - lock asserted, held to the end of the run
     - settle
     - cycle 68, 193 cycles
     - cycle 68, 193 cycles
     - cycle 68, 193 cycles
   * - loss-of-lock events, lock drops, cal_fail, raises
     - settle
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - 0, 0, 0, 0
   * - longest run of equal decisions, whole run and from lock on
     - settle
     - 34, 34
     - 33, 33
     - 52, 29
   * - model state: cycle, sigma-delta, cell, offset (ps); start gap of the
       transistor run (ps)
     - model_lead, hold_step
     - 117, 2401, 0, 0.285; 0.298
     - 118, 856, 0, 0.458; 0.398
     - 118, 104, 0, -0.017; -0.046
   * - ``count_ok``, ``sign_ok`` (offset move after a late and an early
       decision, ps)
     - hold part
     - 1, 1 (-0.182, +0.189)
     - 1, 1 (-0.231, +0.249)
     - 1, 1 (-0.163, +0.171)
   * - settle cycle, limit-cycle periods, period (cycles)
     - hold part
     - 6, 4, 7.33
     - 5, 3, 8.5
     - 1, 5, 7.25
   * - ``dj_pp_ps`` (the specification's at most 10 ps); the model's
     - hold part, model_lead
     - 0.948; 1.124
     - 1.652; 1.508
     - 0.696; 0.692
   * - detector balance: from the detector bench, from the decisions
       (gap) (ps)
     - blocks, hold_step
     - -2.664, -2.759 (0.039)
     - -4.173, -4.391 (0.049)
     - -1.872, -1.905 (0.031)
   * - phase step (ps), its fall into cycle 37 in the deck (ps)
     - model_lead, hold_step
     - 3.371, 3.276
     - 4.524, 4.320
     - 2.077, 2.119
   * - transistors' state in cycle 35: sigma-delta, cell, offset from
       balance (ps); the model's offset gap in the step's cycle (ps)
     - hold_step, model_scan
     - 1290, 0, 0.361; 0.003
     - 3192, 0, -0.586; 0.116
     - 220, 1, 0.110; 0.051
   * - offset from balance at the step, transistors and model (ps)
     - hold_step, model_step
     - -2.852, -2.855
     - -4.389, -4.504
     - -2.342, -2.291
   * - longest run of equal decisions, transistors and model (the integral
       boost at 24); raises
     - hold_step, model_step
     - 16, 16; 0
     - 18, 19; 0
     - 16, 15; 0
   * - cycles from the step to the crossing, transistors and model
     - hold_step, model_step
     - 15.84, 15.65
     - 14.82, 15.42
     - 14.65, 13.42
   * - phase summed from the step to the crossing, transistors and model
       (ps cycles)
     - hold_step, model_step
     - -28.46, -27.96
     - -34.65, -37.90
     - -17.21, -15.39
   * - integrator excursion, transistors and model (LSB; tracking steps)
     - hold_step, model_step
     - -0.2014, -0.2014 (15, 15)
     - -0.2148, -0.2283 (16, 17)
     - -0.2578, -0.2417 (16, 15)
   * - errors of the crossing, the summed phase and the excursion (%)
     - hold_step, model_step
     - 1.20, 1.73, 0
     - 4.07, 9.36, 6.25
     - 8.41, 10.59, 6.25
   * - ``model_step_error_pct`` (the specification's at most 20 %); in
       the whole run of commit a6e5080, step at cycle 4
     - hold_step, model_step
     - 1.73; 1.96
     - 9.36; 8.33
     - 10.59; 3.14
   * - ``power_mw`` (analog with the spine switching, plus 1.744 mW logic;
       at most 36 mW at typical)
     - hold part
     - 4.005 (2.261)
     - 3.492 (1.748)
     - 4.763 (3.019)
   * - far-end period rms, peak-to-peak (ps, deterministic), duty (%),
       delay (ps)
     - hold part
     - 0.013, 0.060, 49.55, 73.4
     - 0.013, 0.045, 49.52, 100.9
     - 0.021, 0.135, 49.37, 54.9

Every row that the loop bench judges is met at every corner, the model
agreement among them. The crossing and the summed phase vary continuously
with the loop and are read to well under their 2 % test bound; the
excursion moves in tracking steps (55/4096 LSB at setting 5, 66/4096 at
6), 6 to 7 % of the figure. The step at cycle 37 meets the limit cycle
in another state than the step at cycle 4 did, one to three cycles later
to cross, with runs of 16 to 18 against 13 and 14, and the model's
agreement there is another case of the same comparison: it moved from
3.14 to 10.59 % at ff, beyond the read of the figure, with the model
crossing 1.2 cycles before the transistors, and from 8.33 to 9.36 % at ss
and 1.96 to 1.73 % at tt. With the detector bench's balance in place of
the decisions' own, the ss crossing read 3.4 cycles late against the
model's (26.8 %, a run of the bench at ss on the working tree of commit
e03c8c2), section 8.31. A scratch model with its cell doubled fails the
comparison (section 4.1).

7 Decks still written by the benches
------------------------------------

The loop's three decks are plain files (section 2). The benches below
still write their decks from Python and are listed here until they are
converted.

.. list-table::
   :header-rows: 1

   * - bench
     - module
     - decks written from Python
   * - dco
     - ``mamspineclock/dcobench.py``
     - the staircase, bank and code-sequence decks of the transistor DCO
   * - spine
     - ``mamspineclock/spinebench.py``
     - the jitter-transfer, probe and duty decks of the spine path
   * - gate
     - ``benches/gate.py``
     - the gating and mode-switch deck
   * - model, block fits
     - ``mamspineclock/blockfit.py``
     - the divider, detector (with mismatch) and reference-buffer decks
   * - model, jitter estimate
     - ``mamspineclock/noise.py``
     - the charge-kick, ``.noise`` and stage decks
   * - spine modes
     - ``tools/spine_modes.py``
     - the nominal decks of both spine modes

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
switching, an 8-cycle slice of the tt hold deck ran at 18.55 s/ns against 14.80 s/ns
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
which adds up to 2.1 ps over the window. A scratch run with the cell tied low
still gave no figure, because the transistor run makes one decision from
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

8.25 The noise part found no band at 6.0 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first loop bench with the corner's own ring noise (commit 41e69f8)
ran the model bench's jitter estimate on the loop bench's fit, whose only
curves of their own are the two bands that serve 6.5 GHz, and stopped at
every corner with "no band reaches 6e+09 Hz". The estimate runs at 6.0
GHz. The noise part now measures the curves of the bands that serve
6.0 GHz first, as the model bench's band search does, and moves the other
bands out of reach, so that the estimate runs on a band with a curve of
its own (0.344, 0.522 and 0.243 ps a cycle at tt, ss and ff, against 0.345,
0.518 and 0.244 ps from the model bench).

8.26 The ss hold run left its limit cycle to the DCO's start-up creep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same run the ss deck's FB offset crept by 8.9, 2.0 and 0.5 ps in
the first three cycle steps of its frozen run. The hold run, started from
the model's limit-cycle state, was pushed off it, settled only at cycle 8
and held two limit-cycle periods, so no ``dj_pp_ps`` was printed, and the
step run did not cross balance again within its 24 cycles. The
transistor DCO now runs two reference cycles at its preset codes before
the first REF edge. The creep in the frozen run fell to 0.70, 0.24 and
0.09 ps (commit eb23ebc), and the ss hold run settled at cycle 1 with six
periods.

8.27 The model started 3 to 9 ps from the state at cycle 2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model carries the deck's start-up drift as a frequency offset of its
first cycles, so a model run preset to the state with its first FB edge at
the state's offset reached cycle 2, where the state's decision is made,
2.5 ps (tt) and 8.0 ps (ss) away from it (commit 41e69f8). A short model
run now finds the offset at cycle 2, and the start is moved by the gap.

8.28 The settling run stopped with a time step too small
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the transistor detector, the behavioural DCO and ring noise, and a
largest step of 5 ps, the tt settling run stopped with a time step too
small at 870 ns, 27 ps after a REF edge (commit eb23ebc). The same deck
with 2 ps and with 4 ps ran to its end. The step is 2 ps.

8.29 The model crossed balance 2 to 4 cycles before the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the model's cell as fitted and centred on the calibrated codes, the
model crossed balance after the step in 11, 9 and 13 cycles against the
transistors' 15, 10 and 16 at tt, ss and ff (26.7, 10 and 18.8 %, commit
eb23ebc). The transistors' hold run moved the offset by -0.21 ps a cycle
after a late decision and +0.13 ps after an early one at tt, so its cell
was on 40 % of the time, where the model's is on half the time: the
calibrated codes left the deck 0.035 ps a cycle fast, and after the step,
with the cell off, it won back 0.13 ps a cycle against the model's 0.19.
Scaling the model's cell to a frozen run with the cell held on (0.404 ps
at tt against 0.375 fitted) left 16.7, 18.2 and 21.4 % (commit 2090eb8),
because the cell held on is not the cell toggled by the loop. The model
now takes the cell and the cell-off drift that the hold run itself drove
(section 4). The whole CI run of commit 30939ad then gave 16.7, 25 and 0 %,
with the crossing in the same cycle at every corner (section 6).

8.30 The model's lead run held two limit-cycle periods at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the model's cell as fitted, the model_lead run at tt (a run of the bench on the working tree of commit e03c8c2)
settled only at cycle 58 of 80, because two sigma-delta carries moved its
offset by 0.5 ps and widened the settle envelope, and its window held two
periods, so the bench stopped before the hold run. Fix: the model_lead run
takes 120 cycles of the behavioural model, 0.4 CPU seconds.

8.31 The detector bench's balance was 0.21 ps off the loop's at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Read against the balance point of the detector bench (-4.17 ps at ss),
the transistors' step run crossed balance 12.7 cycles after the step
against the model's 9.3 (26.8 %, a run of the bench at ss on the working
tree of commit e03c8c2), although their offsets moved by the same steps
each cycle. The decisions of the hold run turned between -4.45 and
-4.37 ps, so the transistors had crossed their own balance four cycles
earlier, and the matched start had placed the model 0.21 ps off. Fix:
the bench reads the transistors' balance from the hold and step runs'
own decisions, as the midpoint between the largest offset decided early
and the smallest decided late (``balance_ps_decisions``, with that gap
as ``balance_gap_ps``), and fails when the two kinds overlap. A scratch
run on the same folder with that balance gave 3.5 %.

8.32 The model's scan matched a run without the step against one with it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first run of the bench with the hold and the step in one run (tt,
on the working tree of commit b01bffb), no model start of the 41 scanned
made the transistors' decisions 1, 1, 0 in cycles 35 to 37. The scans
ran without the step and the transistors' cycle 37 already held it, so
the step's own decision could never match. Fix: the scan runs take the
step too. The same run folder then gave 1.73 % with the scratch command
(``--cell-scale 1``), and 33.3 % with the model's cell doubled.

8.33 The crossing of a step at cycle 37 came 15.8 cycles after it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the step at cycle 4 the transistors crossed balance again 12.4 to
13.5 cycles after it. At cycle 37 the step met another phase of the limit
cycle, and at tt the crossing came 15.8 cycles after it, at cycle 52.8 of
a 53-cycle run (the run above). Runs of the bench at ss and ff on the
working tree of commit b01bffb crossed 14.8 and 14.7 cycles after the
step. The run now ends at cycle 56, 19 cycles after the step.
