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
       ss 0.665 V -40 C and ff 0.665 V 125 C (to come).
   * - R2
     - A whole fine LSB as the proportional step gives 36 to 50 MHz of
       tracking bandwidth with up to 4.5 dB of peaking.
     - high
     - Separate proportional cell, ki/kp near 1/32, sigma-delta on the
       integral fraction, detector-input jitter stated.
     - model.track_bw_mhz at N = 20, 23, 26 (to come, model bench).
   * - R3
     - Acquisition overshoot rails an in-range fine code at N = 24 and
       about 30 % of cold starts end in cal_fail.
     - high
     - Divider restart on a REF edge, clamped integrator, rail only after
       32 equal decisions at the clamp, fine bank of ±256 LSB, lower
       acquisition gains, 627/877-cycle budget.
     - model cold-start sweep and a logic-bench case with the target
       between band centres (to come).
   * - R4
     - The gear shift lands on a sign change with the integral 3 to 4 LSB
       off its mean, tracking then runs 45 to 60 equal decisions and loss of
       lock restarts the sequence forever.
     - high
     - Integrator loaded with its mean over the last 8 cycles at the shift,
       loss of lock armed only after lock and defined by a 64-cycle count
       off by 2, a 64-decision run or a railed code.
     - model cold start printing the shift, the longest run and loss-of-lock
       events, and a logic-bench case with a ±10 LSB residual (to come).
   * - R5
     - Cycle slips supply the sign changes that look like lock, so an
       impossible calibration hangs or locks at the wrong frequency.
     - high
     - Lock needs a 64-cycle FB count of 64 ±1; cal_fail at an end stop or
       a repeated rail; N outside 20 to 26 rejected and flagged.
     - logic-bench cases with ±160 and ±250 LSB residuals, a target 10 %
       out of range and an illegal N (to come); model cold start at ff with
       N = 20 (to come).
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
     - loop bench printing cpu_s_per_ns (exists); CI wall time in the
       README (exists).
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
     - crossing runs of each block's shortest bench (to come).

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
     - Held in simulation for the settling part: the behavioural loop with a
       0.25 MHz cell took 240 cycles to settle from 10 ps, and with a 0.8
       LSB cell it still took over 30. The cell is now 1.2 fine LSB (about
       0.4 ps a cycle each way at 6.5 GHz) and the tracking integral
       4/256 LSB. Run limits set from simulated noise and
       noisy model cases are not built yet.
     - loop bench settling run (exists); noisy lock and hold cases in the
       model bench (to come).
   * - S2
     - A slow supply drift from 0.735 to 0.665 V after lock moves the ring
       by about 9.5 %, more than half the fine bank, which rails the fine
       code and restarts the search.
     - high
     - Held: at typical, band 47 moved by 933 MHz (about 950 fine LSB) over
       the supply range. A regulated ring rail cut this to 32 MHz in a
       scratch study but is not adopted because of its noise. Still open.
     - model case that drifts after lock (to come).
   * - S3
     - A 100 MHz search residual slips cycles in acquisition gear and
       neither locks nor rails, so cal_fail never sets.
     - high
     - Not checked yet. The acquisition gear and band search are first cuts.
     - model cold starts with residuals across a whole band at every N (to
       come).
   * - S4
     - A one-count error in a 16-cycle search window discards the right half
       of the band range and ends in cal_fail on a healthy part.
     - high
     - Not checked yet. A band correction from the last long count is
       planned with the full start-up sequence.
     - model cold starts at every N with trial bands near the target (to
       come).
   * - S5
     - The spine bench measures duty from a clean source and leaves out
       the DCO output stage, splitter and gate, which create much of the
       duty error.
     - medium
     - Held: the spine bench now measures duty with the transistor DCO,
       splitter, gate and spine, with mismatch on every device, at 5.0 and
       6.5 GHz. The far-end duty then misses 47 to 53 %, and the rows stay
       open.
     - spine bench duty_min_pct and duty_max_pct (exists).
   * - S6
     - A 2-LSB step in tracking gear is mostly the imposed ramp, so a loop
       with a dead proportional cell and integrator still agrees with the
       model within 20 %.
     - medium
     - The loop bench's step run prints the correction left after the
       open-loop ramp is taken off. The comparison with the model and a run
       with a dead cell come with the model bench.
     - loop bench step_correction_ps (exists); model comparison (to come).
