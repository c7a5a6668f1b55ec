Behavioural loop model
======================

The behavioural loop is the whole PLL in ngspice with its DCO, divider and
detector replaced by models, and with the loop logic of ``rtl/``
co-simulated in Icarus through d_cosim, as in the transistor loop. Every
parameter of the models is measured at the corner of the run, from the
transistor blocks and through the corner's own header and netlist. The model
bench (``mamspineclock/modelbench.py``) makes these block measurements,
writes them to ``model_fit.csv`` in its run folder, and runs the loop for
the specification's lock time from cold start and its tracking bandwidth.
The block measurements themselves are in ``mamspineclock/blockfit.py``,
which the loop bench and the crossing runs can import.

1 Model
-------

The parts of the model and the block measurements behind them are given in
the following table.

.. list-table::
   :header-rows: 1

   * - part
     - model
     - parameters, all measured at the corner
   * - DCO
     - Verilog-A (``models/dco.va``), built by OpenVAF in each run folder
     - period a + b·fine − unit·bank of each of the 64 bands
   * - divider
     - divided phase inside the Verilog-A DCO, FB taken from it
     - start count after restart, delay from the DCO edge to FB
   * - reference buffer
     - REF edges placed at the detector pins
     - delay
   * - detector
     - XSPICE ``d_dff``, clocked by FB, data REF
     - balance point, decision delay
   * - logic
     - ``rtl/`` in Icarus through d_cosim, wrapper written by
       ``mamspineclock/loopdeck.py``
     - none, the RTL as it stands
   * - ring noise
     - seeded frequency offset into the DCO, one value a reference cycle
     - the corner's random-jitter estimate, 0.345, 0.518 and 0.244 ps rms
       phase a reference cycle at tt, ss and ff

1.1 DCO and divider
~~~~~~~~~~~~~~~~~~~

The Verilog-A DCO reads its band, fine and bank codes from the logic's
bridges and takes the period of the band in use from 192 parameters
(``a_00`` to ``u_63``). The bank code counts as the sum of the measured
weights of its set bits (``w_0`` to ``w_3``, in units), which the model
bench measures one bit at a time at its three bank bands, so that a weak or
dead bit is modelled as the netlist has it. Its phase node integrates the frequency, scaled by
one plus the noise input. A second node holds the divided phase in FB
cycles. It is held while ``restart`` is high, so that the first FB edge
comes the divider's start count, less half a cycle (the mean DCO phase at
the release), after the release, and it then advances at the DCO frequency
over 16 + p, where p comes from the logic. FB rises where
the divided phase is whole and stays high for a quarter of its cycle. The
DCO-rate outputs ``out`` and ``tap`` are held low unless a transistor
divider or spine is attached (``edges=1``), so ngspice steps at the
reference rate. Each step is bounded so that one time point lands 0.05 ps
before every FB crossing and the next 0.025 ps after it.

1.2 Reference, detector and logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

REF is a PWL source whose rising crossings are the reference edges at the
detector pins, placed one reference buffer delay after the source edges and
then earlier by the divider delay less the balance point. The ``d_dff`` then
decides at zero offset, and the phase that the bench reports (FB crossing
less REF crossing) is the offset at the detector pins less the balance
point. Its clock-to-output delay is the measured decision delay. The logic
sees FB through a 50 ps buffer, which keeps the FB counter clear of REF,
and its outputs change 10 ps after REF (ngspice traps met in this design,
section 9).

The wrapper has one input vector {clk, rst_n, fb, early, late} and one
output vector of 29 bits, {band, fine, prop[3:0], p, restart, en_req,
regen_req, lock, cal_fail}.

1.3 Noise
~~~~~~~~~

The ring carries white frequency noise that matches the corner's
random-jitter estimate at 1 MHz (the notes Random-jitter estimate). The
constant c = L(1 MHz)·(1 MHz)²/f0² gives √(c·4 ns) of random phase a
reference cycle, 0.345, 0.518 and 0.244 ps rms at tt, ss and ff, where the
plan's -85 dBc/Hz gave 0.59 ps. The bench draws one fractional frequency
offset a reference cycle, N(0, σ / 4 ns), from a fixed seed for each run,
and the DCO holds it from one REF edge to the next, so that in lock each
FB interval carries one value whole. The rms of the drawn values is printed (``noise_ps_drawn``).

2 Block measurements
--------------------

The block measurements are listed below. The DCO runs use the dco bench's
deck (``mamspineclock/dcobench.py``), and the others are the divider,
detector and reference buffer checks that were run by hand before.

.. list-table::
   :header-rows: 1

   * - figure
     - runs
     - method
   * - tuning curve of each band
     - one transient a band at bank 0 for 18 of the 64 bands (section 10.1),
       the fine code stepping from 0 to 512 and 1023, code 0 read over 2
       cycles after 2 of start-up and each later code over 2 cycles after 1
       of settling
     - period of the other bands from the band rule of section 10.1, then
       f = 1/(a + b·code) by least squares on the period
   * - bank unit and bit weights
     - bank codes 0, 1, 2, 4, 8 and 15 at fine 512, one transient each from
       the operating point, read over 16 cycles after 2 at the bands that
       serve 5.0, 5.75 and 6.5 GHz, each run stopped 19.5 fitted periods
       after its start
     - period steps against code 0, fitted as units times the code by
       weighted least squares, and each bit's own step in units
   * - divider delay and start count
     - N = 20 at 5.0 GHz and N = 26 at 6.5 GHz, one FB period after restart
       (two in the loop bench), the run ending 3 clock periods after the
       last counted one
     - FB crossing less the clock crossing before it, clock from a 4-fin
       inverter, FB loaded by a detector and a bridge
   * - balance point
     - bisection of the data offset over 12 steps, once after a low and once
       after a high decision
     - FB minus REF crossing at the pins, mean of the two histories
   * - decision delay
     - offsets of 36 ps late and 24 ps early
     - clock crossing to the rising output, the slower of the two
   * - metastable window
     - offsets 1 ps and 0.01 ps from each threshold
     - history span plus twice the offset at which the decision takes twice
       the far delay, from tau of the two near points
   * - reference buffer delay
     - 20 ps and 50 ps source edges through 50 Ohm
     - source crossing to buffer crossing, 20 ps case used

The bank unit of every band is the mean ratio of the measured unit to the
fine slope of its band (the magnitude of b), times that band's slope. Both
are series units on the same ring node, so the ratio holds over the bands,
and the printed ratio of each measured band shows how well. No constant of
the first loop (a band step of 105 MHz or an LSB of 1 MHz) is left in the
model.

3 Model runs
------------

The bench runs the loop as listed below, at most three ngspice processes at
once, each in its own folder under ``loops``. Every run has the noise on
with its own seed.

.. list-table::
   :header-rows: 1

   * - runs
     - start
     - length
     - figure
   * - cold start, N = 20 to 26, REF source edges at 1, 2.33 and 3.67 ns
       (three start phases)
     - reset, no presets, the logic's own sequence with loss-of-lock
       restart armed
     - 1000 reference cycles (4.0 us)
     - ``lock_time_us``
   * - quiet runs, N = 20, 23 and 26, no tone
     - preset codes in tracking gear, loss-of-lock restart held
     - 3160 reference cycles, read after cycle 160
     - ``detector_jitter_ps_n*``
   * - jitter transfer, N = 20, 23 and 26, one whole-MHz tone from 4 to
       58 MHz at a time, its peak half the quiet rms of the same N, started
       at the tone nearest a first estimate and widened one tone at a time
       until the sweep holds the half-power crossing
     - as the quiet runs
     - two to ten runs of 2660 cycles a tone, each with its own seed,
       added until the gain is read to 5 %, read after cycle 160 in
       segments of 250 cycles
     - ``track_bw_mhz``

The lock time of a run is the REF edge at which lock rose for the last time
and then held to the end of the run. A run that ends out of lock counts as
its length, 4.004 us, which is over the 4.0 us limit. Each run prints its
lock time, band, cal_fail, loss-of-lock events, the first cycle in tracking
gear, the longest run of equal decisions there and the raises of the
logic's gear (the notes Loop logic, section 4.4). ``lock_time_us`` is the
worst run, printed with its N and phase, and with its margin to the 4 us
limit as ``lock_time_margin_pct``. ``cold_raises`` is the raises over all
cold starts. The raised gear acts in lock only, apart from a band move
before lock, so it leaves the cold-start lock time as it was.

The bandwidth is judged at the loop's own jitter. A bang-bang detector's
gain falls as its input jitter grows, so a tone larger than that jitter
would lower the bandwidth that it measures. The quiet run of each N gives
the rms of the FB against REF offsets (``detector_jitter_ps_n*``), and every
tone of that N has a peak of half of it (``tone_ps_n*``). The rms with the
tone on is printed for each tone (``detector_jitter_tone_ps_n*_*mhz``).

Each 250-cycle segment holds whole tone periods and gives one complex ratio
of the tone in the FB edge times to the tone in the REF edge times. The
offsets' response to the drawn ring noise is fitted together with the tone
and taken out first, which halves the scatter and leaves the gain unbiased,
since the noise is drawn apart from the tone. The gain is the magnitude of
the mean ratio over the segments of the runs made, and its standard error
is the spread of the ratios along that mean over the square root of their
count. Each tone starts with two runs (20 segments). While its gain is read
worse than 5 %, the next seed is added one run at a time. Run r of tone f
(in MHz) at N takes seed 10000 (r + 1) + 100 N + f, so the runs and their
order are fixed. The first batch holds two runs because the scatter of one
run's 10 segments is itself uncertain by about a quarter, and a low draw
would stop a gain early. A gain still worse than 5 % after ten runs leaves
``track_bw_mhz`` unprinted, so its row fails while the lock time stands.
So does a gain whose error, scaled by the square root of the run count to
ten runs, would still exceed 7.5 %. A tracking loop reads its gains to 2
to 6 % from two runs (under 3 % scaled to ten), while a loop that barely
tracks read them to 9 to 67 % after all ten.
The sweep widens only once every gain of its N is read. The bandwidth is
the half-power crossing, interpolated in dB against log frequency between
the last tone above half power and the first below it
(``track_bw_mhz_n*``), printed with its error from the two gains' errors
(``track_bw_error_pct_n*``). A transfer above half power at every tone
gives the highest tone as a lower bound, and one below half power at the
lowest tone stops the bench.

Long runs are avoided because ngspice reads a PWL source from its first
point at every evaluation, so a 10160-cycle run cost 8.7 ms a cycle against
6.3 ms for 2660 cycles.

4 Agreement checks
------------------

The FB and REF edges that the logic logs are compared with the interpolated
crossings of the same run, less the known bridge and buffer delays. Every
run must agree to 0.2 ps, otherwise the bench fails. An FB event logged
less than 15 ps after a REF edge is not compared, because d_cosim hands it
over at the REF edge's time (ngspice traps met in this design, section 9).
The detector itself is an XSPICE flip-flop and sees the bridge events at
their own times. In a two-edge bench it decided right down to 0.01 ps of
separation.

5 Results
---------

The figures below come from the whole CI run (``.ci/run``) of commit
f9f8e13 on a clean clone, run folders
``build/signoff/mamspineclock/spec/model/CORNER``, with the buffered
detector, the 10-bit fine bank and the tracking integral of 11 S/4096 LSB.
The block figures are given first.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - fine LSB at band 0 and band 63 (MHz)
     - 0.106, 1.363
     - 0.062, 0.863
     - 0.188, 2.089
   * - bands of the bank runs
     - 40, 45, 49
     - 56, 59, 61
     - 8, 18, 25
   * - bank unit at those bands (fs of period)
     - 3.09, 2.93, 2.86
     - 4.38, 4.11, 3.91
     - 1.72, 1.78, 1.72
   * - its resolution (fs)
     - 0.07, 0.06, 0.12
     - 0.74, 0.78, 0.83
     - 0.04, 0.06, 0.06
   * - unit over fine slope, mean of the bands
     - 0.2050
     - 0.2111
     - 0.1930
   * - bank bits 0 to 3, mean of the bands (units)
     - 1.03, 2.16, 4.05, 8.03
     - 1.10, 2.10, 4.07, 7.96
     - 0.70, 1.82, 4.05, 8.21
   * - divider delay (ps)
     - 25.92
     - 37.54
     - 18.65
   * - divider start count (DCO edges)
     - 15
     - 15
     - 15
   * - balance point, FB minus REF (ps)
     - -2.664
     - -4.173
     - -1.872
   * - history shift of the threshold (ps)
     - -0.073
     - -0.056
     - -0.065
   * - decision delay (ps)
     - 19.12
     - 27.38
     - 13.79
   * - regeneration time constant (ps)
     - 3.00
     - 4.20
     - 2.84
   * - metastable window (ps)
     - 0.083
     - 0.069
     - 0.094
   * - reference buffer delay and duty, 20 ps edges
     - 10.93 ps, 50.03 %
     - 13.72 ps, 50.04 %
     - 8.86 ps, 50.03 %

The model sums the bit weights of the bank code, so the weak bit 0 at ff
(0.70 units) is modelled as measured.

The loop figures of the same runs follow. Lock times are the worst of the
21 cold starts, bandwidths the worst of N = 20, 23 and 26.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - ``lock_time_us``
     - 3.464 (N = 24, 240 deg)
     - 3.590 (N = 24, 120 deg)
     - 3.657 (N = 22, 0 deg)
   * - lock times of the 21 runs (us)
     - 2.76 to 3.46
     - 2.69 to 3.59
     - 2.76 to 3.66
   * - bands at lock
     - 40 to 49
     - 56 to 61
     - 8 to 25
   * - cal_fail and loss-of-lock events
     - none
     - none
     - none
   * - longest run of equal decisions in tracking gear
     - 72
     - 68
     - 72
   * - ``track_bw_mhz``
     - 17.39 (N = 23)
     - 10.43 (N = 26)
     - 16.25 (N = 20)
   * - bandwidth at N = 20, 23, 26 (MHz)
     - 13.75, 17.39, 12.07
     - 8.05, 9.36, 10.43
     - 16.25, 12.83, 11.87
   * - its error from the two gains' errors (%)
     - 3.2, 3.5, 6.1
     - 3.6, 7.2, 3.0
     - 2.6, 8.8, 5.3
   * - quiet detector-input jitter at N = 20, 23, 26 (ps rms)
     - 0.708, 0.688, 0.666
     - 1.230, 1.155, 1.082
     - 0.474, 0.500, 0.490
   * - tone peak at N = 20, 23, 26 (ps)
     - 0.353, 0.344, 0.333
     - 0.614, 0.577, 0.541
     - 0.236, 0.249, 0.245
   * - FB and REF event times against crossings (ps)
     - 0.025, 0.010
     - 0.025, 0.010
     - 0.025, 0.010
   * - drawn noise (ps rms a reference cycle)
     - 0.345
     - 0.528
     - 0.242

Each gain is read to 5 %, and the bandwidth's own error, which interpolates
between two gains, reaches 8.8 % at ff, N = 23, where both gains lie near
half power. The worst bandwidth of each corner is 8 to 15 MHz under the
limit of 25 MHz.

6 CPU time
----------

Every run of the loop and of the divider, detector and reference buffer
reports the CPU time of its own ngspice process, from wait4. The DCO decks
run through the dco bench's runner, which prints the CPU of each deck from
its own wait4, and the phase is the child time of the bench process, with
no other ngspice run of the bench alive. A behavioural loop run costs 4 to
6 ms of CPU a reference cycle, at about 70 time points a cycle.

The CPU seconds by part at ff_0p735v_m40c are given below, from two
signoff sim runs on the same shared machine: one of commit e03c8c2, before
the cuts of section 10.6, and one on the working tree of commit 06a1e9f
with the kick transient at reltol 1e-5 (the bench as it stands). The same
unchanged decks differ by up to 15 % between the two runs.

.. list-table:: CPU seconds at ff_0p735v_m40c, before and after the cuts of section 10.6
   :header-rows: 1

   * - part
     - runs
     - commit e03c8c2
     - now
   * - tuning curves
     - 18
     - 73
     - 80
   * - bank
     - 18 in 3 decks
     - 108
     - 83
   * - divider
     - 2
     - 30
     - 33
   * - detector
     - 34
     - 39
     - 45
   * - reference buffer
     - 2
     - 5
     - 6
   * - kick transient
     - 1
     - 98
     - 99
   * - bias points and stages of the jitter estimate
     - 3
     - 10
     - 9
   * - cold starts
     - 21 of 1000 cycles
     - 97
     - 87
   * - quiet runs
     - 3 of 3160 cycles
     - 48
     - 38
   * - tone runs
     - 40 before, 16 now, of 2660 cycles
     - 477
     - 169
   * - whole bench (``cpu_seconds``)
     -
     - 986 (16.4 min)
     - 650 (10.8 min)

In the whole CI run of commit 0e1fdfe, with every bench sharing the cores,
the bench took 1046, 1066 and 1273 CPU seconds at tt, ss and ff, of which
437, 506 and 578 for 30, 35 and 40 tone runs.

7 Case files and the loop bench
-------------------------------

``tools/model_cases.py`` writes ``tests/cases/model_tt.txt``,
``model_ss.txt`` and ``model_ff.txt`` from the ``model_fit.csv`` of a model
bench run folder (``python3 tools/model_cases.py FOLDER ...``). The first
lines of each file name the tool, the run folder, the commit and the time
of the run. A band line holds a_ps, b_ps and unit_ps, and the period at band
b, fine code c and bank code s is a_ps + b_ps·c − unit_ps·s.

The loop bench calls the model bench's functions for its behavioural runs.
``model.band_curves`` measures the curves of the band that serves the
target and of the one below it (a binary search at mid-scale) and the bank
at the chosen band, and ``model.block_figures`` the divider, detector and
reference buffer. ``model.settling_setup`` and ``model.step_setup`` give
the settling run from preset codes in tracking gear with a phase error, and
the step run from lock with the 2-LSB code offset at cycle 10. The loop
bench's own notes (Loop bench) give the run lengths.

8 Open items
------------

The following are not done or not in the model, with their reasons.

* The figures of section 5 come from the logic and the DCO as they stood at
  that run, and must be run again when either changes.
* The detector model decides at zero offset. Its history dependence
  (-0.07 to 0.00 ps since the output latch is buffered) and its
  metastable window are measured, printed and written to the case files,
  but they are not in the model.
* The cold-start sweep with targets at 0, ±0.25 and ±0.45 of a band step
  (mamspineclock design review record, R3) is run in the logic bench on the
  fitted curves (its residual cases), not in this bench, whose targets are
  those that N gives on the fitted curves. Here it would take another 30 to
  60 CPU minutes a corner.
* At ss the bank runs resolve a single unit to 17 to 19 %. The single
  bits are no longer run here, and their weights are checked in the dco
  bench only.
* The tuning curves come from open-loop runs of 2 cycles a code with the
  dco bench's code lines. The model's agreement with the transistor loop is
  the loop bench's figure (``loop.model_step_error_pct``), and the model
  bench does not print it.
* The random-jitter estimate (``model.rj_rms_ps``) is not part of this bench.

9 Design failures
-----------------

9.1 Behavioural edges skipped by long steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bounded DCO set a 0.1 ps step only inside a window 20 ps before
each edge. Once the steps had grown to 100 ps, one step jumped the whole
window and the edge, so the bridge saw it up to a step late. The bound is
now taken at every time point from the time to the next FB crossing
(ngspice traps met in this design, section 7).

9.2 FB glitched at every divider restart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cold starts at tt showed five FB crossings within 6 ps at each
restart, and the logic's FB time missed the crossing by 0.12 ps there. The
held divided phase swept through whole cycles in the 1 ps that it took to
reach the hold value. FB is now held low while restart is asserted.

9.3 A code change moved an FB edge on its way
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The FB delay was a phase offset taken at the instantaneous frequency. In a
cold start at tt (N = 21) a 38-LSB step of the middle gear, 7 ps before an
FB edge, moved that edge by 0.26 ps in one time step, and the logic's FB
time missed the interpolated crossing by 0.262 ps. The divider delay and
the balance point are now taken off the REF edges, and the Verilog-A delay
of the mixed decks is taken at the locked FB period.

9.4 d_cosim lost and moved inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In acquisition the logic logged an FB edge at the time of the REF edge,
0.25 ps before it came. A bench of two PWL edges into d_cosim, with the
logic's output following one of them, lost every edge 0.1 to 1 ps after it
with a 2 ps output delay. d_cosim cuts the time step when an output
changes in the past and drops the later inputs of that step (ngspice traps
met in this design, section 9). The behavioural loop's logic delay is
10 ps, which the REF corners keep above the length of that step, and
nothing is lost. An input in the same
step still arrives at the REF edge's time, in order, so the timing check
skips FB events within 15 ps after REF.

9.5 The divider check took four minutes a deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The check of the hand-run bench ran two dividers for three FB periods at
each of 5.0 and 6.5 GHz, at 231 s and 184 s of CPU. Its delays agreed to
0.02 ps between the programs and the frequencies. It now runs one divider
a deck, at the N of its frequency, for two FB periods, in 60 to 94 s.

9.6 Cold starts cost 20 s at a 200 ps step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each breakpoint restarts the step small, and at a maximum step of 200 ps a
cold start took 85 points a cycle and 20 s of CPU. A 1 ns maximum step ran
the same trajectory in 15.7 s (ngspice traps met in this design, section
11).

9.7 Jitter transfer lost in the noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 1 ps tone and 900 cycles the same tone at N = 23 and tt gave 1.31
and 2.20 at 2 MHz and 0.27 and 0.62 at 8 MHz for two seeds, with 2.4 ps rms
at the detector (a trial bank unit of 0.065 fine LSB). With 1.5 ps and
1100 cycles two seeds agreed to within 12 % (0.82 and 0.93 at 5 MHz, 0.38
and 0.43 at 10 MHz, 0.256 and 0.253 at 16 MHz, trial unit 0.12 LSB). A
larger tone would lower the bang-bang gain and the bandwidth with it.

9.8 The first DCO's single cell behind the bank table
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs made while the DCO still had its single cell of 1.19 fine LSB took
the logic's bank settings of 4 to 15 as multiples of that cell. The
transfer stayed above half power up to 35 MHz, with 5 to 6 dB of peaking,
at tt and ss, and the bench printed 35 MHz as a lower bound, which fails
the specification's 25 MHz. The settings belong to the 4-bit bank of about
0.1 fine LSB a unit, with which the runs of section 5 were made.

9.9 Tuning curves read during the start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each code of the tuning curves was a run of its own, read over cycles 3
and 4 of the start, while the ring was still settling. In the dco bench's
runs of the same kind at band 40 and tt, code 511 read 0.09 ps longer than
over cycles 15 to 40 of a 40-cycle run, and code 0 read 0.024 ps shorter
(DCO and bias design notes, section 15).
The curves now run as one transient a band, and codes 256 and 511 are read
after a code change, within 0.02 ps of the settled period. Code 0 is read
from the start as before. In the MODEL_SCOPE=blocks run at tt (made for
commit 1bd5fbe) the fitted a of every band moved by at
most 0.020 ps (0.012 ps rms) from the case file of the CI run, b by at most
0.99 % (0.46 % rms), the fine LSB of bands 40 to 49 by 0.36 to 0.73 %, and
the bank unit over the fine slope from 0.10306 to 0.10279, against a
resolution of 2 to 5 % a band. The divider, detector and reference buffer
figures did not move in any printed digit. At ff a moved by at most 0.011 ps, b by at
most 0.61 %, and the unit over the fine slope from 0.09731 to 0.09803. At
ss a moved by at most
0.036 ps, b by at most 2.3 % (0.94 % rms), and the unit over the fine
slope from 0.10738 to 0.10572, against a resolution of 17 to 19 % a band.

The block measurements stay above 12 CPU minutes a corner (13.4 at tt,
13.2 at ss and 15.2 at ff). The tuning curves are two thirds of them, and each band still
needs its start-up, two cycles of each of three codes and a settling cycle
after each change.

The loop runs of section 3 on that fit (run outside signoff with two
workers, made for commit 1bd5fbe) gave the figures
below. The bandwidth at N = 23 moved by 8 %, inside the 12 % by which two
noise seeds of one tone differed (section 9.7), and the worst lock time
moved by 16 reference cycles with the same worst N and phase. The loop
runs were not repeated at ss or ff.

.. list-table:: Loop figures at tt on the fit of the CI run and on the new fit
   :header-rows: 1

   * - figure
     - CI run of 4b8062d
     - new fit
   * - ``lock_time_us``
     - 2.438 (N = 25, 120 deg)
     - 2.374 (N = 25, 120 deg)
   * - ``track_bw_mhz``
     - 8.16 (N = 23)
     - 7.51 (N = 23)
   * - bandwidth at N = 20 and 26 (MHz)
     - 4.37, 6.71
     - 4.46, 6.76
   * - peaking at N = 20, 23, 26 (dB)
     - 0.0, 2.4, 2.2
     - 0.4, 2.2, 1.7
   * - CPU of the 42 loop runs (s)
     - 474
     - 497

10 Shorter model bench
----------------------

The model bench is one of the longest benches of a whole run, and it was
cut from the 1136, 1032 and 1296 CPU s of the whole
CI run of 9da702c at tt, ss and ff (its run folders
build/signoff/mamspineclock/spec/model/CORNER). Two thirds
of the block measurements were the 64 tuning-curve runs. The cuts change no
limit or definition of ``lock_time_us``, ``track_bw_mhz`` or ``rj_rms_ps``,
and every limit is still a count of runs, codes or cycles.

10.1 Band rule
~~~~~~~~~~~~~~

The band bank is binary (band5 to band0), a switched capacitor on each ring
node for every bit. Plain superposition, in which a band's period is that
of band 0 less the step of each bit set alone, misses the measured curves
by up to 323 fine LSB, and its fine slope misses by up to 45 % at ss. The
step of a low bit grows with the speed of the ring (bit 0 steps the period
by 2.76 ps from band 0 but by 4.59 ps from band 62 at tt, code 256),
because an open unit still loads the ring through its 10 kOhm hold
resistor, and at 4.7 fF its time constant is 47 ps, a fraction of a
period. The bench therefore measures a band at each end of every chunk of
eight bands and interpolates the bands inside a chunk with the shares that
one measured chunk gives:

.. code-block:: text

   T(8h + l) = T(8h) + w(l) [T(8h + 8) - T(8h)]
   w(l)      = [T(8g + l) - T(8g)] / [T(8g + 8) - T(8g)]

T is the period at one fine code (0, 256 and 511 in turn), h the chunk, l
the band inside it and g the anchor chunk. The last chunk ends at band 63,
one band short, so its share is w(l) / w(7). The anchor chunk starts at
the chunk end nearest 5.75 GHz at mid-scale and is never the last. The
curve of every band is then fitted to the three rule periods as before.

The runs are the nine chunk ends (bands 0, 8, ..., 56 and 63), the seven
inner bands of the anchor chunk and two check bands, 18 in all against 64.
The check bands are the bands nearest 5.0 and 6.5 GHz that the rule did
not use. The bench prints the rule's worst period miss there in fine LSB of
the measured band (``curve_rule_error_lsb``) and its worst slope miss
(``curve_rule_slope_error_pct``), each with its band, and fails when the
miss exceeds 128 LSB or 4 %.

The rule was first checked against the 64 measured curves of the whole CI
run of 9da702c, as the following table gives. A band is in use when its
span reaches into 5.0 to 6.5 GHz.

.. list-table:: Band rule against the 64 measured curves of the CI run
   :header-rows: 1

   * - corner
     - anchor chunk
     - check bands, worst miss
     - bands in use, worst miss
     - all bands, worst miss
     - plain superposition, all bands
   * - tt_0p70v_25c
     - 48 to 55
     - 39 and 49, 36.4 LSB, 1.00 %
     - 39 to 50, 36.4 LSB, 1.00 %
     - 123.6 LSB, 1.59 %
     - 280 LSB
   * - ss_0p665v_125c
     - 48 to 55
     - 55 and 61, 12.9 LSB, 0.39 %
     - 55 to 62, 24.9 LSB, 1.27 %
     - 165.4 LSB, 1.80 %
     - 287 LSB
   * - ff_0p735v_m40c
     - 16 to 23
     - 7 and 25, 38.8 LSB, 0.32 %
     - 7 to 26, 38.8 LSB, 0.40 %
     - 79.1 LSB, 2.34 %
     - 323 LSB

The far bands miss by up to 165 LSB, under one band step, which the band
search only passes through on its way. An anchor chunk away from the bands
in use misses them by up to 224 LSB, which is why the check bands sit at
the ends of the range in use.

10.2 Other cuts
~~~~~~~~~~~~~~~

The other parts were shortened as the following table gives.

.. list-table:: Cuts other than the tuning curves
   :header-rows: 1

   * - part
     - before
     - now
     - why the figure keeps its meaning
   * - cold starts
     - 1100 reference cycles
     - 1000 reference cycles
     - a run that ends out of lock counts as 4.004 us, which still fails
       the 4.0 us limit
   * - jitter transfer
     - 7 tones at each N
     - 5, 8 and 13 MHz, widened one tone at a time until the lowest tone is
       at or above half power and the highest below it
     - the bandwidth is interpolated between the last tone above half
       power and the first below, which the whole sweep also uses; the
       peaking is taken over the tones run
   * - divider
     - two FB periods a program
     - one FB period a program, the loop bench still two
     - the count is checked on every FB period, and the delay of the FB
       edges of one run spread by 0.02 ps

The proportional bank is still measured at the bands of 5.0, 5.75 and
6.5 GHz. The unit ratio of the middle band alone was 6.4 % above the mean
of the three at ff in the CI run (0.1043 against 0.0980), three times its
resolution, so one band is not enough.

The loop bench keeps its own path. ``block_figures`` is unchanged, and
``measure_curves`` and the divider runs keep their defaults. The bank runs
of ``band_curves`` stop at 19.5 fitted periods as the bench's own (section
10.6).

10.3 Cost and figures
~~~~~~~~~~~~~~~~~~~~~

The following table compares the whole CI run of 9da702c with the model
bench as it now stands, run by signoff one corner at a time (made for
commit 0336071). The two runs differ in their logic,
because the band search took a 256-cycle last window after 9da702c, which
starts tracking about 128 reference cycles later. Other long runs shared the
eight cores during the new runs, and the same deck cost up to 70 % more CPU
than in the CI run (``noise_kicks`` 232 s against 143 s at tt).

.. list-table:: Model bench figures and CPU seconds, CI run of 9da702c and now
   :header-rows: 1

   * - figure
     - tt, CI run
     - tt, now
     - ss, CI run
     - ss, now
     - ff, CI run
     - ff, now
   * - ``lock_time_us``
     - 2.440
     - 2.952
     - 2.632
     - 3.268
     - 2.380
     - 2.824
   * - ``track_bw_mhz``
     - 9.74
     - 9.22
     - 8.15
     - 7.87
     - 10.56
     - 10.40
   * - ``rj_rms_ps``
     - 0.616
     - 0.618
     - 1.048
     - 1.100
     - 0.444
     - 0.444
   * - ``curve_rule_error_lsb``, band
     - none
     - 36.4, 39
     - none
     - 17.7, 57
     - none
     - 16.0, 25
   * - tuning-curve runs, CPU s
     - 64, 425
     - 18, 154
     - 64, 377
     - 18, 123
     - 64, 498
     - 18, 198
   * - ``cpu_seconds_blocks``
     - 610
     - 374
     - 552
     - 344
     - 689
     - 490
   * - ``cpu_seconds_jitter``
     - 164
     - 258
     - 132
     - 204
     - 207
     - 339
   * - ``cpu_seconds_loops``, loop runs
     - 362, 42
     - 301, 30
     - 348, 42
     - 340, 30
     - 399, 42
     - 397, 30
   * - ``cpu_seconds``
     - 1136
     - 933
     - 1032
     - 888
     - 1296
     - 1227

The rule missed its check bands by 36.4, 17.7 and 16.0 LSB at tt, ss and
ff (bands 39 and 47, 57 and 61, 9 and 25), where the bench chose other
check bands than the offline check at ss and ff. At the bands that the
tracking runs use at tt (40, 45 and 49) the new fit's slope is within
0.31 % of the CI run's measured slope and its unit ratio within 0.1 %.

The lock time moved with the new band search. In the cold starts at tt
tracking began 96 to 160 cycles later than in the CI run, 128 in 13 of
the 21. The bandwidth moved by 5.4 % at tt, 3.5 % at ss and 1.5 % at ff,
inside the 12 % by which two noise seeds of one tone differed (section
9.7). The random jitter moved by 0.5 % at tt, 4.9 % at ss and less than
0.1 % at ff. At ss the estimate ran at the same band and at fine code 172
against 173, and its free-running phase noise at 1 MHz read -85.93
against -86.17 dBc/Hz. The old bench was not rerun on the present logic,
so the share of each change in these moves was not measured.

The CPU seconds of the two runs are not alike. The same kick transient cost
232 s against 143 s at tt and 314 s against 192 s at ff, so the new runs
cost about 1.3 to 1.7 times the CI run's seconds for the same work. At the
CI run's cost of each deck the bench comes to about 740 s at tt, against a
goal of about 550 s. The rest is the 21 cold starts of 1000 cycles (about
170 s), the jitter estimate of ``mamspineclock/noise.py`` (132 to 207 s),
which this bench does not set, and the bank at three bands (82 to 129 s).

10.4 Design failures
~~~~~~~~~~~~~~~~~~~~

Plain superposition of single band bits missed the measured curves by up
to 323 LSB and the fine slope by up to 45 %, from the open units' load
through their hold resistors (section 10.1). A quadratic in the
superposed period, fitted through band 63, still missed by 104 to 199 LSB.
Both were dropped before any run, from the 64 curves of the CI run.

A chunk of four bands (22 runs) missed the bands in use by 44.5 LSB at tt,
7.3 LSB at ss and 22.4 LSB at ff, and a chunk of eight (18 runs) by 36.4,
24.9 and 38.8 LSB. The chunk of eight was kept for its four runs fewer.

The bank at the 5.75 GHz band alone was tried first, on the CI run's
ratios of 0.1023 to 0.1036 at tt. At ff its band read 6.4 % above the mean
of three, so the three bands were kept. Two tt runs of these earlier
versions were stopped before their loop runs, and their figures are not
used.

10.5 Planted fault
~~~~~~~~~~~~~~~~~~

The bank fault is caught in CI by this bench at tt, through ``signoff
sim`` in the patched copy, whose missed row is the lock time. tt is the
corner where the row moves most, from 3.02 us (3.59 at ss and 3.46 at
ff) to 4.004 us, the length of the cold-start run, which it reaches at
every corner. In the whole CI run of commit afd5f03 the clean copy read
3.016 us and the patched copy 4.004 us, with ``track_bw_mhz`` left
unprinted (its first tone gain out of reach, as below) and ``rj_rms_ps``
3.19 ps against 0.62 clean. A run of the bench with the fault at tt, made
for commit b01bffb, took 606 CPU seconds against 609 for the clean bench
at tt in that whole run. The bank check (``make dco-bank-check``), one DCO
run at typical of 40 CPU seconds that reads the bank's full scale over
its two lower bits (4.99, and 1.01 with the fault, on the working tree of
commit 32dca70), stays outside CI.

The planted fault wires the gates of the bank's bit-3 and bit-2 switches
to the hold rail, so that 12 of the 15 units never switch. At tt (in a
patched copy of the repository, made for commit 0336071) the bank's unit ratio read 0.0195 against 0.1027, one cold
start (N = 21, 240 deg) ended out of lock in band 40 instead of 42, and
``lock_time_us`` read 4.004 against the 4.0 us limit. The other 20 cold
starts locked by 2.89 us. ``track_bw_mhz`` read 4.06 and ``rj_rms_ps``
3.06, both inside their limits. The fault was not run at ss or ff.

A first fault wired the bit-3 gate alone (made for commit 0336071). Its
unit ratio read 0.0471, and the
loop still locked by 3.65 us, with a bandwidth of 6.02 MHz and a random
jitter of 0.93 ps, so no row failed and the fault was widened to two bits.

With the DCO output row on the ring rail (commit 9b5cf90) the fault's
bit 3 read -0.135 ± 0.179 of its weight at band 45 at tt, within its
error of zero, and the model refused the negative weight, so the model
bench stopped at every corner and the fault no longer moved lock_time
from pass to fail. A bit weight below zero by less than three of its
standard errors is now read as zero (blockfit.bank_bit_weight), and one
further below still stops the bench. In a patched copy of commit f132a27
the fault then gave ``lock_time_us`` of 4.004 at all three corners.

With the tone rule of section 10.6, in a patched copy on the working tree
of commit e03c8c2, the fault gave ``lock_time_us`` of 4.004 at tt, with 8
of the 21 cold starts out of lock and bits 2 and 3 read as zero (unit
ratio 0.031). Its first tone gain at N = 20 read to 51 % over two runs,
out of reach of ten, so ``track_bw_mhz`` was left unprinted after 6 tone
runs in place of 30, and the bench took 483 CPU seconds. The first run of
that copy, before the rule for gains out of reach, spent 30 tone runs
reading gains to 40 to 67 % and took 740 CPU seconds.

10.6 Tone runs read to their limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Five runs a tone read every gain of the CI run of commit 0e1fdfe to 2.2 to
4.1 %, inside the 5 % rule, and the tone runs were about half of the
bench's CPU. Each tone now takes runs in its fixed seed order only until
its gain is read to 5 %, with at most ten as before (section 3). On the
same seeds the first two to four runs reach 5 %.

The bank runs took the dco bench's stop, 19 periods of its rough period
estimate and a fifth on top. The estimate runs 6 to 12 % long, and at ff
the last edge read came at 73 % of each run. A run now stops 19.5 fitted
periods of its band after its start, with the dco bench's time step, so
its waveform up to the stop is unchanged. At tt, ss and ff every printed
figure of the tuning curves, bank, divider, detector and reference buffer
matched the CI run of 0e1fdfe in every digit.

The model bench's figures at ff before and after these cuts are given
below, from the two runs of section 6. The block fit and the ring noise
did not change, so the tone runs made now are the first runs of the same
seeds.

.. list-table:: Model bench figures at ff_0p735v_m40c before and after section 10.6
   :header-rows: 1

   * - figure
     - commit e03c8c2
     - now
   * - ``lock_time_us``
     - 3.460 (N = 26, 240 deg)
     - 3.460 (N = 26, 240 deg)
   * - ``track_bw_mhz``
     - 15.58 (N = 20)
     - 14.96 (N = 20)
   * - bandwidth at N = 20, 23, 26 (MHz)
     - 15.58, 13.81, 11.63
     - 14.96, 14.57, 12.61
   * - its error from the two gains' errors (%)
     - 2.9, 5.2, 6.5
     - 0.3, 3.0, 13.7
   * - tones at N = 20, 23, 26 (MHz)
     - 15 and 18; 12 and 15; 10, 12, 15 and 18
     - 12 and 15; 12 and 15; 12, 15 and 18
   * - tone runs
     - 40
     - 16
   * - ``rj_rms_ps``
     - 0.4072
     - 0.4072

The bandwidths moved by -4.0, +5.5 and +8.4 %, each by the read error of
its gains. At N = 20 the 15 MHz gain read 0.705 ± 4.0 % from two runs
against 0.722 ± 2.4 % from five, just below half power, so the sweep took
12 MHz in place of 18 MHz. At N = 23 the 12 MHz gain read 0.799 ± 3.9 %
from three runs against 0.758 ± 3.0 %. At N = 26 the 12 MHz gain read
0.718 ± 3.5 % from three runs against 0.691 ± 3.3 %, just above half
power, so the crossing lies between 12 and 15 MHz instead of 10 and
12 MHz. Its two gains (0.718 and 0.671) lie close to half power, which
makes the interpolated crossing uncertain by 13.7 %.

The quiet runs were left at 3160 cycles. Over the first 1660 cycles their
rms read 3 to 8 % uncertain (from the scatter of the 250-cycle segments)
against 3 to 6 % over all of them, and moved by up to 12 % in the CI run
of 0e1fdfe (1.42 against 1.26 ps at ss, N = 23), which would move the
tone peak with it.

The kick transient of the jitter estimate was tried at reltol 3e-5 in
place of 1e-5 (signoff sim on the working trees of commit e03c8c2 at tt
and ff and of commit 32dca70 at ss). It took 22 to 25 % less CPU at ff, and the sensitivities of
two kick sizes agreed within 0.5 to 3.3 % as at 1e-5, but ``rj_rms_ps``
moved by -0.6, +2.4 and -0.3 % at tt, ss and ff and the ring noise of the
loop runs by up to 1.5 %, so the kick transient stays at 1e-5.
