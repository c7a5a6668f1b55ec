==================================
mamspineclock design review record
==================================

1 Review of the plan
====================

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements and the plan. Each finding below was shown with a
failing case, and the plan was changed before design work started. The
table gives the case, its severity, the fix and the test or run that covers
it. "Exists" marks a test or run that is in the project now, "to come" one
that is still listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 4.0 to 8.5 GHz range at typical leaves N = 20 without a code at
       ff (capacitors -20 %, devices 1.25 to 1.45 times faster) and N = 26
       without one at ss.
     - high
     - Range of 3.3 to 9.5 GHz at typical with a 6-bit band bank.
     - dco bench at all three corners in CI (exists); the crossing runs at
       ss 0.665 V -40 C and ff 0.665 V 125 C, and with the passives moved
       against the devices, from the model bench's block measurements
       (exists, design notes Crossings).
   * - R2
     - A whole fine LSB as the proportional step gives 36 to 50 MHz of
       tracking bandwidth with up to 4.5 dB of peaking.
     - high
     - Separate proportional cell, ki/kp near 1/32, sigma-delta on the
       integral fraction, detector-input jitter stated.
     - model.track_bw_mhz at N = 20, 23, 26 at every corner, with the
       detector-input jitter printed beside it (exists, model bench).
   * - R3
     - Acquisition overshoot rails an in-range fine code at N = 24 and
       about 30 % of cold starts end in cal_fail.
     - high
     - Divider restart on a REF edge, clamped integrator, rail only after
       32 equal decisions at the clamp, fine bank of ±256 LSB, lower
       acquisition gains, 627/877-cycle budget.
     - model.lock_time_us, cold starts at N = 20 to 26 with three start
       phases and ring noise (exists, model bench); logic-bench cases
       residual_CORNER_nN with the target at 0, ±0.25 and ±0.45 of a band
       step at every N and corner (exists).
   * - R4
     - The gear shift lands on a sign change with the integral 3 to 4 LSB
       off its mean, tracking then runs 45 to 60 equal decisions and loss of
       lock restarts the sequence forever.
     - high
     - Integrator loaded with its mean over the last 8 cycles at the shift,
       loss of lock armed only after lock and defined by a 64-cycle count
       off by 2, a 64-decision run or a railed code.
     - model cold starts printing the longest run in tracking and
       loss-of-lock events (exists, model bench); logic-bench cases
       shift_residual with a ±10 LSB residual at the shift (exists).
   * - R5
     - Cycle slips supply the sign changes that look like lock, so an
       impossible calibration hangs or locks at the wrong frequency.
     - high
     - Lock needs a 64-cycle FB count of 64 ±1; cal_fail at an end stop or
       a repeated rail; N outside 20 to 26 rejected and flagged.
     - logic-bench cases fine_residual (±160 and ±250 LSB), out_of_range
       (target 10 % outside the range) and illegal_n (exists); model cold
       starts at ff with N = 20 (exists, model bench).
   * - R6
     - The planned 100-cycle transistor run settles late, trips loss of
       lock and reads 14 to 63 ps pp against a true limit cycle of 2 to
       7 ps.
     - high
     - Two runs from preset codes, loss-of-lock restart held by the
       register, limit cycle taken after a settle criterion over at least
       three periods.
     - loop bench printing settle cycle, longest run, loss-of-lock events
       and window (exists); pytest case with a synthetic step plus limit
       cycle (exists).
   * - R7
     - About 250 BSIM-CMG devices for 100 reference cycles need 31 to 44
       minutes, beyond the 30-minute run limit.
     - high
     - Two 60-cycle runs side by side, CPU seconds per simulated
       nanosecond measured, the two-run form where a run passes 30 minutes.
     - loop bench printing the CPU seconds of each run from its own
       process, and CPU seconds a simulated nanosecond (exists); wall time
       of a whole CI run in the README (exists: 85 minutes, over the 75
       that the project allows, listed in signoff/pending).
   * - R8
     - 25 um segments were given 25 ohm instead of 12.5 ohm, which alone
       gives about 1.15 of jitter amplification at ss and 6.5 GHz.
     - medium
     - 20 segments of 12.5 ohm and 5 fF a line, scaled by rscale and
       cscale.
     - pytest of the line leaf (exists); ja at ss and 6.5 GHz in both modes
       (exists, spine bench).
   * - R9
     - A shunt fine unit carries its 0.15 fF net load, needing about 1 pF of
       ring capacitance, and a 22 to 33 fs period step that 50 steps a
       cycle cannot resolve.
     - medium
     - Series units, a 6 mW DCO budget, LSB measured over many cycles with
       its resolution printed, and a per-band fit f = 1/(a + b code).
     - dco bench printing each band's LSB and its resolution (exists); DCO
       power in the loop bench (exists).
   * - R10
     - FinFETs at 0.665 V can be slower cold than hot, so the CI corners
       may miss the true worst case.
     - medium
     - Crossing runs at ss 0.665 V -40 C and ff 0.665 V 125 C before the
       corners close.
     - crossing runs of each block's shortest bench, ``make crossings``
       (exists, design notes Crossings).

2 Second review of the plan
===========================

A second reading of the plan and the specification found six more cases.
Nothing was simulated for them at the time. Each is entered here with what
was run on the design since and what became of it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - item
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - DCO noise gives about 3 ps rms at the detector. A 0.25 MHz
       proportional step corrects only 0.08 ps a cycle, so runs of equal
       decisions exceed 16 and lock is refused. Noiseless transients never
       show this, and a 10 ps start cannot settle in 30 cycles.
     - high
     - Held in simulation: with a 0.25 MHz cell the behavioural loop took
       240 cycles to settle from 10 ps. The cell is now a 4-bit bank whose
       edge step is held near 0.45 ps a cycle at every corner. The run
       limits of lock (48) and loss of lock (128) were first set from
       10\ :sup:`6` noisy cycles of the logic bench's model with the ring
       noise of the plan, and were checked again with the random-jitter
       estimate of each corner (0.345, 0.518 and 0.244 ps rms a reference
       cycle at tt, ss and ff, in place of the plan's 0.59 ps). The longest
       run in 10\ :sup:`6` cycles is 55 at ss, so both limits stand.
     - logic-bench cases noisy_hold (10\ :sup:`5` locked cycles at every
       corner, no loss of lock, with the estimate's noise) and the loop
       bench's settling run with the slow corner's noise (exists).
   * - S2
     - A slow supply drift from 0.735 to 0.665 V after lock moves the ring
       by about 9.5 %, more than half the fine bank, which rails the fine
       code and restarts the search.
     - high
     - Held: at typical, band 47 moved by 933 MHz (about 1,750 fine LSB of
       0.53 MHz) over the supply range. Lock holds through a drift of about
       0.10 mV a microsecond (datasheet section 4); a faster supply move
       drops lock. A regulated ring rail cut this to 32 MHz in a
       scratch study but is not adopted because of its noise. Still open.
     - model case that drifts after lock (to come).
   * - S3
     - A 100 MHz search residual slips cycles in acquisition gear and
       neither locks nor rails, so cal_fail never sets.
     - high
     - Acquisition, middle and tracking gears share a 512-cycle timeout. The
       first timeout restarts the band search and the second sets cal_fail.
     - logic-bench cases residual_CORNER_nN across a whole band at every N,
       fine_residual and out_of_range (exists).
   * - S4
     - A one-count error in a 16-cycle search window discards the right half
       of the band range and ends in cal_fail on a healthy part.
     - high
     - The band is corrected from the last 128-cycle count, walking band by
       band with each band's counts from the band table.
     - logic-bench cases search_slip at ss N = 26 and ff N = 20, one band
       off each way (exists; search_slip_ss_n26_high is a listed miss,
       design notes Loop logic, section 9.8).
   * - S5
     - The spine bench measures duty from a clean source and leaves out
       the DCO output stage, splitter and gate, which create much of the
       duty error.
     - medium
     - Held: the spine bench measures duty with the transistor DCO,
       splitter, gate and spine, with mismatch on every device, at 5.0 and
       6.5 GHz. A budget by device (one device at a time offset by 10 mV)
       showed the ring and the DCO's output row as the largest random
       stages and a fixed error of the ring's output duty (50.8 to 51.7 %).
       The splitter's output stages and the receiver were first skewed
       against that fixed part, which met 47 to 53 % at the three corners
       over 20 seeds with thin margins and missed two crossings. The skews
       are replaced by the symmetric path of M9 and M19 (design notes
       Spine, sections 1 and 5).
     - spine bench duty_min_pct and duty_max_pct at every corner (exists);
       the crossings are listed in signoff/pending (crossing_duty).
   * - S6
     - A 2-LSB step in tracking gear is mostly the imposed ramp, so a loop
       with a dead proportional cell and integrator still agrees with the
       model within 20 %.
     - medium
     - The loop bench compares the correction left after the open-loop ramp
       is taken off, model against transistors. A scratch run with the
       cell's codes cut between the logic and the DCO showed the row
       failing (design notes Loop bench). The figure also moved with the
       limit-cycle phase at which the model started (26.4 % at tt in the
       whole run of commit 633d5af), so the model step now starts from a
       scan that gives it the transistors' integrator and decisions at the
       step (design notes Loop bench, section 4 and entry 8.22).
     - loop.model_step_error_pct at every corner (exists); the dead cell as
       a planted fault (to come with the fault bench).

3 Review of the first loop
==========================

The first closed loop was read against the specification, and one further
reader then worked its cases by hand. L9 was shown in a transient of the
DCO alone, the others by reading and arithmetic. The table gives the case,
its severity, what was done and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - item
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - L1
     - loop.power_mw comes from a transistor run in which lock never
       asserts, so the gate stays closed and the spine's 0.93 mW is not in
       the PLL-plus-spine figure.
     - medium
     - A control bit (CONTROL bit 7) presets the logic into lock, so the
       transistor hold and step runs start with lock and en_req asserted,
       the gate opens through its synchroniser and the spine switches at
       6.5 GHz. loop.power_mw is the supply power after the gate opens,
       plus the logic's share, which stays an estimate until the logic's
       flow gives it.
     - loop.power_mw with the spine switching, with the far-end period
       jitter, duty and delay printed from the same run (exists, loop
       bench, design notes Loop bench, section 3.5).
   * - L2
     - The settling run was judged locked by a bench constant (phase band
       within 30 cycles), not by the lock detector.
     - high
     - loop.locked is now the logic's own lock output, asserted and held for
       128 cycles with no loss-of-lock event or cal_fail in a 320-cycle
       settling run, together with the transistor run's count and sign.
     - loop.locked at every corner, with the lock cycle and every
       loss-of-lock event printed (exists, loop bench).
   * - L3
     - The settling model used a constant band step of 105 MHz and a
       detector balance 13 ps from the transistor detector's.
     - high
     - The model bench fits a tuning curve for every one of the 64 bands
       at its own corner, the bank unit, the divider delay and the
       detector's balance, decision delay and window. To save CI time the
       curves come from 18 measured bands (both ends of every 8-band chunk
       and the inside of one chunk near 5.75 GHz, whose shape the other
       chunks take), and two bands that the rule did not use are measured
       as a check that fails the bench beyond 64 fine LSB or 4 % of slope
       (design notes Behavioural loop model, section 10). The dco bench still
       measures all 64 bands, and the loop bench measures the two bands it
       uses.
     - model bench printing every fitted figure; loop.model_step_error_pct
       (exists).
   * - L4
     - Cell steps spread by three over the corners (0.38 to 1.15 ps a
       cycle), which a 2-bit bank cannot hold within ±15 %.
     - high
     - A 4-bit binary bank with a unit of about 0.01 fF, settings 4 to 15
       from the band table, and the tracking integral step scaled with the
       setting.
     - dco bench edge step at every band in use and N (exists: 0.414 to
       0.492 ps at tt, 0.432 to 0.491 ps at ss, 0.428 to 0.478 ps at ff);
       lock_corners; model.track_bw_mhz.
   * - L5
     - Drift after lock rails the fine code even with a regulated rail.
     - high
     - Open until every row of the specification is built.
     - a logic-bench drift case (to come, listed in signoff/pending as the
       supply drift after lock).
   * - L6
     - A slow regulator behind a large rail capacitor breaks start-up.
     - high
     - No regulator is adopted yet, so the case does not arise. It returns
       with the fix of L5.
     - a rail start-up row (to come with the regulator).
   * - L7
     - The band correction assumed two counts a band, while a band is 2 to
       6 counts over the corners.
     - high
     - The correction walks the count error off band by band with each
       band's counts from the band table.
     - logic-bench cases search_slip at ss N = 26 and ff N = 20 (exists;
       all four pass since the last window counts 256 cycles, design notes
       Loop logic, section 9.8).
   * - L8
     - The CPU time of a run was counted with the runs that ended inside it.
     - medium
     - Every run is measured by wait4 of its own ngspice process, and each
       fit part by wait4 of its own child process.
     - loop bench cpu_seconds of every run (exists); the README's sizing.
   * - L9
     - Open fine units floated and pumped after a code change, about a
       third of an LSB over 100 ns.
     - medium
     - The open fine and bank units hang on a hold rail at 0.35 vdd.
     - dco bench drift after the 255 to 256 carry (0.023 LSB at tt) and the
       fine bank's largest step (1.06 LSB at tt) (exists).

4 Review after the specification stands
=======================================

The whole run that first met every row at the three corners but the slow
corner's limit cycle was read against the specification: the netlists,
benches, logs and documents, with the logic bench run on perturbed copies
of its own model files and with frequency steps after lock. A further
reader then worked the changes that followed through a cycle-level model
of the loop filter and lock detector. The table gives each case, its
severity, what has been done and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - item
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - M1
     - A frequency step after lock of 2 to 5 mV of supply (13.6 fine LSB a
       mV) leaves the loop slipping a cycle every 50 to 150 reference
       cycles with lock asserted and the gate open, 0.4 to 1.6 % off. The
       64-cycle count of 64 ±1 passes any error under 3 %, and the runs
       stay under the loss-of-lock run.
     - high
     - A slip count of FB against REF edges since lock drops lock at a
       difference of 2, or 1 at a window end. A loss of lock pulls in
       from the present band in the middle gear, and a fine code near a
       rail moves the band by one with the fine code offset by the band's
       step (design notes Loop logic, section 4).
     - logic-bench cases step_CORNER_nN of 1 to 200 fine LSB of both
       signs at every corner and N = 20, 23, 26, drift_CORNER over the
       whole fine range, slip_once and slip_every_100 at every corner, and
       logic.false_locks over every run (exists).
   * - M2
     - A supply step of 0.2 to 1 mV after lock needs a run over 128, so lock
       drops and the part searches its band again for about 2.5 us with the
       spine gated off.
     - high
     - A run over the loss-of-lock run now starts a pull-in from the
       present band, which locks again 1.0 to 2.1 us after steps of 2 to 10
       LSB with no search. The regulated ring rail that cuts the step by
       30 dB is not built yet.
     - the step cases of M1, which print lock drops, the gear used and the
       time back in lock (exists); the regulator (to come, listed as
       rail_startup and supply_drift_after_lock).
   * - M3
     - The detector's threshold moves by -0.92 to -1.14 ps with its last
       decision against a proportional step of 0.45 ps, because the SR
       latch hangs on the regeneration nodes.
     - high
     - Two matched inverters on each regeneration node drive the output
       latch, so both nodes see the same load whatever the latch holds.
       The shift is -0.07 to 0.00 ps at the corners and crossings (design
       notes Divider, detector and reference buffer, entry 5).
     - model.detector_history_ps at every corner (exists), and the hold
       run's limit-cycle period (exists).
   * - M4
     - One fine LSB moves the edge 0.59 to 0.98 ps a cycle at tt and ss,
       more than the proportional step, and the integral step is 1/13 of
       it, so the limit cycle runs at 17 to 20 cycles and the 40-cycle hold
       cannot show three periods at ss.
     - high
     - A 10-bit fine bank with half the LSB, and a tracking integral of
       11 S/4096 LSB, ki/kp of 1/37 to 1/38 in edge terms, doubled from the
       24th equal decision of a run (design notes DCO, section 17, and Loop
       logic, section 3).
     - the dco bench's fine LSB as an edge step and kp/ki at every band in
       use and N, and loop.dj_pp_ps with loop.limit_cycle_period at every
       corner (exists).
   * - M5
     - model.track_bw_mhz is met only under its 1.5 ps tones. At the loop's
       own jitter the linearised loop gives 31.2 MHz at tt and 42.9 MHz at
       ff.
     - high
     - Tones of half the quiet rms jitter, each gain read to 5 % over 50
       segments, and a setting table with an edge-step target by band
       (design notes Model, section 3).
     - model.track_bw_mhz with the quiet jitter and the tone printed at
       N = 20, 23 and 26 (exists).
   * - M6
     - The loop bench's settling run makes every block behavioural and
       takes the slow corner's ring noise at every corner.
     - high
     - The settling run keeps the transistor reference buffer and detector
       with each corner's own noise (0.344, 0.522 and 0.243 ps a cycle in
       the whole run of commit 30939ad).
     - loop.locked with the noise it used, printed as noise_ps_settle
       (exists).
   * - M7
     - The 2-LSB frequency step is a slew that the model and transistors
       follow with the same codes in every cycle, so a wrong detector delay
       or latency changes no figure.
     - high
     - A reference phase step of three times the limit cycle at cycle 4,
       compared on the interpolated crossing, the summed phase and the
       integrator's excursion, with the model on the DCO that the hold run
       drove (N4).
     - loop.model_step_error_pct from the phase step (exists; 1.96, 8.33
       and 3.14 % at tt, ss and ff in the whole run of commit a6e5080). A
       model with its cell doubled fails it at every corner (41.7 to
       58.3 %). A doubled detector delay cannot fail any comparison of the
       loop's response, because the logic reads the decision 2 ns later
       (design notes Loop bench, section 4.1).
   * - M8
     - The random-jitter estimate leaves out the supply, the reference and
       the divider, and its figure of merit lies within 1.3 dB of the
       thermal limit of a ring.
     - medium
     - Every source left out named beside rj_rms_ps, the supply, reference
       and divider added, and a transient cross-check of the ring's noise.
       The README and the datasheet now name the supply, the reference's
       own phase noise and the divider beside rj_rms_ps and say that the
       kit's model cards carry no flicker parameters, so the BSIM-CMG
       defaults apply; the sources are not added yet.
     - the model bench's budget table (to come, listed as
       jitter_budget_divider and jitter_sources_left_out).
   * - M9
     - The far-end duty is met by fixed skews with 0.1 to 0.2 points of
       margin, and 20 other seeds miss a limit at every corner.
     - high
     - The DCO's output row on the ring's rail, a split on that rail, a
       cross-coupled level shifter, and matched splitter and receivers,
       built for commit ef66e89. The receivers sit within a point of 50 %
       without mismatch at every corner, but over 40 seeds they reach
       46.42 to 54.75 %, because the ring and the output row alone move
       them by up to 2.70 % at tt and 3.54 % at ss (design notes Spine,
       section 4).
     - spine.duty_min_pct and duty_max_pct over 40 seeds at every corner
       (exists, missed and listed as duty_low and duty_high); the
       crossings and doubled loads (run outside CI, missed and listed as
       crossing_duty and duty_margin).
   * - M10
     - The far-end pair changes jitter amplification by 0.005 and makes it
       worse than the plain chain with doubled wire loads.
     - high
     - A pair sized from a sweep of 0 to 96 fins at nominal and doubled
       loads (8 fins kept, because larger pairs latch with doubled loads),
       and a mid-line repeater as a study, which reaches 1.103 at ss with
       doubled loads.
     - spine.ja_regen_over_plain_max in the spine bench (exists: -0.0017,
       -0.0053 and +0.0005 at tt, ss and ff for commit ef66e89), ``make
       pair-sweep`` and ``make repeater-study`` (exist); doubled loads
       listed as wire_load_margins and farend_pair_strength.
   * - M11
     - The model fits the proportional bank as a line from codes 0 and 15,
       so a bank fault that keeps full scale moves no model row.
     - medium
     - The model bench measures each bank bit alone and the model sums
       the weights of the bits set.
     - model.bank_bit0_units to bank_bit3_units, and the planted bank
       fault caught through them (exists).
   * - M12
     - Tests skip on a missing tool or a failed run, and two tests bound a
       run in seconds.
     - medium
     - A missing tool or a failed run now fails the test, and the two
       bounds are a positive CPU time.
     - the pytest suite, with no skip (exists).
   * - M13
     - The README, datasheet, review table and notes name figures from
       three different runs and scratch folders.
     - medium
     - Every figure from the last whole run, named by its commit. The
       README, datasheet, performance table, plots, spine modes and the
       loop bench's notes now come from the whole run of commit 30939ad,
       but the wire-load study is of commit 9a3a5e8 and the other benches'
       notes keep earlier runs' figures.
     - the datasheet's tables naming one commit (to come, listed as
       records_one_run).
   * - M14
     - The whole run takes 105 minutes, and its loop runs say little.
     - high
     - The loop bench of architecture section 9.4: 78 transistor cycles a
       corner against 104. The whole run of commit 30939ad took 47 minutes
       with the deck at 4.7 to 5.5 CPU s a simulated ns, the loop bench 30
       to 32 minutes a corner.
     - the README's wall time with the deck speed and each run's CPU
       (exists; the slower machine's 60 minutes is not shown, listed as
       ci_run_time).
   * - M15
     - An 8 ps phase step cannot be worked off in a 24-cycle run.
     - high
     - A 2 ps step at cycle 4, which crosses balance 6 to 16 cycles later.
     - the phase-step run, printing the crossing cycle and the excursion
       of both loops (exists; 11 to 14 cycles from the step in the whole run
       of commit 30939ad).
   * - M16
     - A 24-cycle hold run cannot show three limit-cycle periods.
     - high
     - A hold run of about 36 cycles from the model's steady limit-cycle
       state.
     - loop.dj_pp_ps with its period and number of periods: 1.28, 1.31 and
       0.83 ps over 4, 6 and 6 periods in the whole run of commit 30939ad
       (exists).
   * - M17
     - A band move triggered a band from the rail lands in the other trigger
       zone and moves straight back, because the fine range is only 2.0 to
       2.7 bands at 6.5 GHz.
     - high
     - Triggers 128 codes from each rail, a hysteresis of 64 codes, up and
       down steps of each band in the band table taken at the trigger, and
       a generator that refuses a table whose move lands inside the
       hysteresis or leaves a residual of 4 codes or more at a band in use.
     - the band table generator's checks; logic-bench cases
       band_move_plan_CORNER on the model's own curves and drift_CORNER,
       held in lock with band moves and no search (exists).
   * - M18
     - One edge step for every corner cannot hold the bandwidth under 25
       MHz at the loop's own jitter.
     - high
     - A setting table that aims the cell at 0.29, 0.37 and 0.47 ps at
       the bands of ff, tt and ss.
     - model.track_bw_mhz at the loop's own jitter and the dco bench's
       check of each band's step against its target within 15 % (exists).
   * - M19
     - A DCO output row on the ring's rail would cross levels into a vdd
       splitter and cost 1.5 to 4 points of duty.
     - medium
     - Split on the ring's rail and lift with a cross-coupled level
       shifter, with a latch on each side so that every output edge is set
       by a rising input. Built for commit ef66e89.
     - the receivers' duty without mismatch, 49.0 to 50.7 % at the
       corners and 48.5 to 51.5 % at the crossings in scratch runs of the
       duty deck (design notes Spine, section 1); under mismatch as M9.

5 Review after the tracking core
================================

The whole run of the landed tracking core met every row but the far-end
duty at tt and ss and the model comparison at ss. The logic bench's own
frequency steps after lock, perturbed copies of the model files and supply
steps after lock showed three faults of the lock rules, and the loop notes
one of the model comparison. A further reader then went through the fixes
with a cycle-level model of the tracking loop and found five more. The
table gives each case, its severity, what has been done and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - item
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - N1
     - A frequency step of 4 to 100 fine LSB after lock (330 ppm to 0.8 %)
       drops lock and gates the clock for 1.1 to 5.9 us, because the
       tracking integral needs a run over the loss-of-lock run of 128.
     - high
     - Runs raise the gear in lock, and only a slip, a count off by two or
       a clamp drops lock (design notes Loop logic, section 4.4).
     - logic-bench cases step_CORNER_nN_SIGNSIZE of ±1 to ±40 LSB at
       every corner and N = 20, 23, 26: held in lock with the gate open,
       peak phase, raises and return printed (exists; all 90 pass, peak
       1.68 ns, back in tracking within 1.25 us).
   * - N2
     - A band's step in fine codes differs by up to 39 % between corners,
       and with the bank's gain 20 % off the table every band move of the
       drift cases drops lock.
     - high
     - A band move raises the gear at once and learns its step for that
       band pair (design notes Loop logic, sections 4.3 and 4.5).
     - drift_CORNER_xGAIN_SIGN at the bank's gain ×0.9, ×1.0 and ×1.1,
       every move held in lock (exists; all 18 pass, moves landing up to
       51 codes off).
   * - N3
     - Twice the ring noise gives a run of 130 in a hold at ss and three
       losses of lock in 10\ :sup:`5` cycles.
     - medium
     - Runs no longer drop lock; the raise rate is printed.
     - noisy_hold_CORNER_x2 at N = 20, 23, 26: no loss of lock (exists;
       48.5 raises in 10\ :sup:`5` locked cycles at ss).
   * - N4
     - The 2 ps phase step of the model comparison is 1.5 times the limit
       cycle, and its figures count whole cycles and whole integrator
       steps, so the comparison cannot resolve its 20 % limit.
     - high
     - A step of three to four times each corner's limit cycle and
       continuous figures read to 2 %.
     - loop.model_step_error_pct from the interpolated crossing, the
       integrated phase and the integrator's excursion, and a scratch
       model with its cell doubled failing it (exists; 1.96, 8.33 and
       3.14 % against 46.2, 58.3 and 41.7 % with the cell doubled).
   * - N5
     - Up to 22 ngspice processes share 8 cores while the loop's frozen
       calibrate runs, the start of its critical path, are under way.
     - medium
     - The loop's transistor runs start first, and no more simulations run
       than there are cores.
     - the README's wall time, deck speed and CPU minutes of each bench
       (exists; at most eight ngspice runs at once through
       mamspineclock/spice.py, the loop's chain first).
   * - N6
     - No raise level works off ±50 LSB at ss and keeps noise from raising
       the gear: the peak phase grows about 22 ps a cycle of the level and
       slips from 64 at N = 26.
     - high
     - Steps of up to ±40 LSB, with the raise at 72, above the longest
       noise run of 10\ :sup:`5` cycles (64 at ss) and below the slip.
     - the ±40 LSB steps at ss with their peak phase (1.68 ns at N = 26)
       and the noisy holds with the raise rate (exists; 0 raises at the
       noise estimate).
   * - N7
     - The middle gear rings after a long slew: the integrator overshoots
       by its whole excursion and the phase stays outside ±20 ps for
       1.9 us.
     - medium
     - The integrator is loaded with the midpoint of its ramp at the first
       decision change (design notes Loop logic, section 9.13).
     - the step cases' return to tracking within 2 us and their raises
       (exists; one raise each, 1.25 us at worst).
   * - N8
     - Moves of the ±15 % drift cases slip at ss, and a move fired partway
       up a raised-gear ramp learns a step 16 to 24 codes wrong.
     - high
     - Drift cases at ×0.9 and ×1.1; a move raises the gear at once; a
       step is learned only from a move made in tracking with no raise in
       the 256 cycles before it, from two-block means on each side.
     - the drift cases, and cross_twice_CORNER_xGAIN, whose move back
       lands within 4 codes (exists; within 2.1 codes).
   * - N9
     - A fixed 6 ps phase step overruns the 36-cycle run at ff and passes
       the integral boost at run 24.
     - medium
     - A step of three to four times each corner's limit cycle, and the
       bench fails when the step run's longest run reaches the boost.
     - the step run printing its step, longest run and crossing cycle at
       every corner (exists; steps of 2.1 to 4.5 ps, runs of 13 and 14).
   * - N10
     - Thirty minutes is below the benches' own CPU figures.
     - medium
     - A target of 45 minutes on an idle 8-core machine, with the faults
       beside the benches.
     - the README's wall time and each bench's CPU minutes (exists; the
       whole run of commit a6e5080 in 31 minutes).
   * - N11
     - The whole run needs 285 CPU minutes, over two hours on 2 cores.
     - high
     - The whole run, faults included, cut to 200 CPU minutes where the
       figures lose nothing.
     - the README's CPU minutes of the whole run and of each bench
       (232 CPU minutes in the whole run of commit a6e5080, listed as
       ci_run_time).

6 Review after the lock that rides out steps
============================================

The whole run of commit b01bffb met 21 of 23 rows at three corners in 31.6
minutes and 238 CPU minutes on 8 cores, with four faults caught. The
far-end duty, the planted faults and the run's CPU time showed the cases
below, and a further reader of the fixes found P3 to P6. The table gives
each case, its severity, the fix and the test or run that covers it.
"Exists" marks a test or run in the project now, "to come" one that is
still listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Over the spine bench's 40 seeds the far-end duty reaches 46.42 to
       54.75 % at ss. The ring and the DCO output row alone move a
       receiver by up to ±3.5 % at ss (sigma 1.44 % of the path's
       1.93 %), and no later stage can tell that error from the clock.
     - high
     - The ring runs at twice the output frequency, and a divide-by-two
       that toggles on its rising edges alone is the splitter, with the
       slave latch's outputs as the true and complement clocks.
     - spine.duty_min_pct and duty_max_pct at every corner over 40 seeds,
       with the duty budget by stage and the divide-by-two's own term (to
       come; duty_low and duty_high are listed).
   * - P2
     - The bank fault fails a DCO check of its own and the gate fault a
       transistor row, so no circuit fault moves a row of the model.
     - high
     - The bank fault's command is the model bench at tt through signoff
       sim, and its text is the bench's missed lock_time row.
     - the fault dco_prop_upper_bits_gate in every whole run (exists;
       lock_time_us 3.02 us clean and 4.004 us with the fault at tt).
   * - P3
     - The whole run took 238 CPU minutes, and pinned to 2 cores 127
       minutes, past the 120 in which a run lands, with the model bench
       at tt timed out behind the loop chain.
     - high
     - The model-row fault at one corner, one transistor run for the
       limit cycle and the step, a scratch deck of the doubled ring timed
       before the ring is committed, and further cuts named with their
       figures (design notes Loop bench, section 5).
     - the README's CPU minutes of the whole run, of each bench and
       corner and of the faults (exists; 262 CPU minutes and 48 minutes of wall time in the whole run of
       commit afd5f03, over both, listed as ci_run_time).
   * - P4
     - A 46-cycle run of the limit cycle and the step leaves 2.3 to 2.6
       limit-cycle periods before a step at cycle 31 at ss.
     - medium
     - One run of 56 cycles with the step at cycle 37, after the 36
       cycles that the hold run held.
     - dj_pp_ps, the period and the number of periods from the hold part
       of that run at every corner (exists; 0.948, 1.652 and 0.696 ps with
       4, 3 and 5 periods in the whole run of commit afd5f03).
   * - P5
     - The worst of 40 seeds lies about 2.45 sigma out, so a duty sigma of
       0.9 % gives 47.8 to 52.2 % and a point of margin only about one
       time in eight.
     - medium
     - A sigma of 0.9 % at ss for the specification's rows and 0.65 % for
       the margin, every stage's term printed.
     - the duty budget by stage at ss, and duty_margin on the pending
       list until it holds (to come).
   * - P6
     - With every wire load doubled the line's RC at ss is 144 ps against
       a 77 ps half period, and even a zero-ohm driver gives a jitter
       amplification of about 1.20.
     - medium
     - The doubled-load figures are reported as moved margins, and the
       mid-line repeater becomes a mode once the specification stands.
     - the doubled-load table of the design notes from one whole run (to
       come; wire_load_margins is listed).
   * - P7
     - With the bank's gain scaled against the band table past about
       ±20 %, drift cases' band moves land 80 to 185 codes off and slip,
       and one drift at a scale of about 1.4 at tt ended locked 289 ppm
       off.
     - medium
     - Lock stays asserted through a raise, since the logic's counts since
       lock show no lost cycle, and a drift run is judged once lock has
       been held in tracking, not raised, for 320 cycles (design notes
       Loop logic, sections 4.4 and 9.17).
     - drift_CORNER_xGAIN_SIGN at the bank's gain ×0.8 and ×1.25 besides
       ×0.9 to ×1.1, and logic.false_locks over them (exists;
       0 false locks over 590 runs; the four ss cases at ×0.8 and ×1.25
       lose lock and are listed as logic_drift_wide).
   * - P8
     - The logic's worst setup path at the slow corner, from the decision
       register on the falling REF edge into the gear shift's mean in half
       a cycle, has 0.034 ns of slack with the 5 % derate.
     - low
     - None while it is met; a change that lengthens the path moves the
       mean's update a cycle later.
     - flow.setup_slack_slow_ns in every whole run (exists; 0.034 ns in
       the whole run of commit afd5f03).
