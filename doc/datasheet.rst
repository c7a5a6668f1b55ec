=======================
mamspineclock datasheet
=======================

1 Description and block diagram
===============================

mamspineclock is the clock source of a wide stacked-memory PHY. A bang-bang
digital PLL synthesises 5.0 to 6.5 GHz from a 250 MHz reference (N = 20 to
26) with a three-stage ring DCO that runs directly at the output frequency.
A sense-amplifier bang-bang detector compares the buffered reference with
the divider output, and a digital loop filter that runs at the reference
rate steers the DCO's band, fine and proportional banks. The DCO output
swings on the ring's own rail. It is split into a complementary pair on
that rail and lifted to vdd by a cross-coupled level shifter, gated
glitch-free, and driven down a 500 um differential spine by tapered
inverter chains. A back-to-back inverter pair
across the far ends of the two spine lines regenerates the edges. A
register bit switches the pair, and with the pair off the spine runs as a
plain tapered chain.

The loop logic is synthesisable SystemVerilog, clocked by the buffered
reference. It contains the digital loop filter with gear shifting, the
start-up sequencer with binary band search, lock and loss-of-lock
detection, the requests to the gate and mode switch, and a small register
block. A part with no presets starts, calibrates and locks by itself after
reset. After lock it counts FB against REF edges to see cycle slips, pulls
in from the present band after a loss of lock, and moves the band by one
when the fine code nears a rail, so that a frequency step or a slow drift
is followed without a new band search. A slow drift is one no faster than
the tracking gear follows, about 0.10 mV a microsecond of supply at typical
(section 4, supply row). Digital codes cross from the logic to the analog
blocks through transistor code drivers.

The design is pre-layout on the ASAP7 predictive models. Every analog block
is a hand-written SPICE subcircuit, and every figure of this datasheet
comes from the schematic, from a behavioural model fitted to it, from an
estimate, from the RTL or from the OpenROAD flow, as each table states.

The signal flow is shown below.

::

    REF 250 MHz ─► refbuf ──┬──────────────────────────────► logic clock
                            │ d
                       ┌────▼────┐ early/late ┌───────────────────────────────┐
                fb ───►│  bbpd   ├───────────►│ loop logic (rtl/)             │
                       │  SAFF   │            │ loop filter, gears, sequencer,│
                       └─────────┘            │ lock detect, registers        │
                            ▲ fb              └──┬──────┬──────┬──────┬──────┘
                       ┌────┴─────┐  p, restart  │ band │ fine │ prop │ en_req, regen_req
                       │ divider  │◄─────────────┘      ▼      ▼      ▼      │
                       │ 4 x 2/3  │   ┌──────┐  ┌─────────────────────┐      │
                       └────▲─────┘   │ bias ├─►│ dco (3-stage ring)  │      │
                            └── tap ◄─┴──────┘  └─────────┬───────────┘      │
                                                    out   ▼                  ▼
                            ┌──────────┐   ┌───────────────────┐   ┌──────────────┐
                            │ splitter ├──►│ gate, mode switch ├──►│ spine driver │
                            └──────────┘   └───────────────────┘   └──────┬───────┘
                                          2 x 20-segment RC line, 500 um  │
                                                                          ▼
                                          far-end pair (regen_en), receivers, 4 fF taps

The gate takes the logic's gate request (en_req) through a synchroniser
of three latches on the DCO's own clock, and its gating latch is open only
while the true input clock is low, so the enable settles while both gated
outputs are parked. The mode switch takes regen_req through a synchroniser
of two latches and drives regen_en of the far-end pair.

2 Ports
=======

2.1 Analog and clock ports
--------------------------

The analog and clock ports of the IP are given below. Every block is
supplied from vdd and vss.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - port
     - direction
     - content
   * - ref_in
     - in
     - 250 MHz reference, input of the reference buffer (refbuf), whose
       output clocks the logic and is the detector's data input
   * - vdd
     - supply
     - 0.70 V ±5 %, every block
   * - vss
     - supply
     - ground, every block
   * - tapp, tapn
     - out
     - far-end clock taps, the outputs of the two far-end receivers
       (farend_rx), true and complement, each loaded with 4 fF that
       represents the taps (rx_p and rx_n in the spine and gate benches)

The spine driver inverts, so the far-end differential rises on the DCO's
falling edge.

The DCO's code ports, between the logic and the DCO, are listed below for
reference. They are driven by the logic's outputs of the same name and
reach the ring through inverter code drivers inside the dco block.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - DCO port
     - width
     - content
   * - band5 to band0
     - 6
     - band bank, higher code faster
   * - fine9 to fine0
     - 10
     - fine bank (integral path), higher code faster
   * - prop3 to prop0
     - 4
     - proportional bank, the bank setting of the present band while the
       proportional cell is on, 0 while it is off
   * - vring
     - 1
     - the ring rail behind the header, which supplies the DCO's output
       row and the splitter's rail side

2.2 Logic ports
---------------

The ports of the loop logic (``pll_logic``) are given below. The logic is
clocked by the buffered reference.

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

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
   * - decision, decision_valid, track, lol_event, state, integrator
     - out, 1, 1, 1, 1, 4, 22
     - observation for benches (integrator in 1/4096 fine LSB)

A detector decision is registered on the falling REF edge and the codes
change on the next rising edge, so a decision reaches the DCO one
reference cycle after the FB edge that made it.

3 Registers
===========

The registers are listed below. Writes take effect on the next rising REF
edge. The reset values of registers 0 to 4 are parameters of ``pll_logic``.

.. list-table::
   :header-rows: 1
   :widths: 10 40 25 25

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
     - signed fine-code offset, -1024 to 1023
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

A write of N outside 20 to 26 leaves N unchanged and sets status bit 2,
which a legal write clears. The bank setting of register 7 is clamped to 1
to 15 after the offset is added. Registers 9 to 11 count from reset or a
reload, across pull-ins and band searches. Registers 12 and 13 restart at
each rise of lock, and the learned corrections of registers 14 and 15 are
lost at reset only.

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

After reset the sequencer goes from SETTLE through the band search and its
correction, restarts the divider, and acquires through the acquisition,
middle and tracking gears until a lock window passes. A preset start loads
the preset band, integrator and cell. With control bit 2 it enters
tracking gear at once, and with bits 2 and 7 it goes from IDLE straight to
LOCKED, so that lock and the gate request are asserted from the first REF
edge. cal_fail is set, lock held low, the gate closed and every code held
when calibration cannot succeed. Only reset or the reload strobe leaves
FAIL.

In the tracking gear the proportional path is the cell alone, the bank at
the band's setting S while the last decision was late. The setting table
aims the cell's edge step at 0.29 ps a reference cycle at the bands that ff
uses, 0.37 ps at those of tt and 0.47 ps at those of ss, which holds the
tracking bandwidth at the loop's own jitter. The integral steps by
11 S/4096 fine LSB a decision, so that ki/kp is 1/35 to 1/40 in edge terms,
and by twice that from the 24th equal decision of a run until the decision
turns, so that a drift or a frequency step is followed.

In lock the logic drops lock on any of the following: a cycle slip, which
is an FB count that differs from the REF cycles since lock by 2, or by 1 at
the end of a 64-cycle window; a 64-cycle FB count off by 2 or more; or the
integrator at a clamp. A run of equal decisions never drops lock. A run of
72 in lock raises the loop to the middle gear's steps with lock held and
the gate open. At the first decision change after the run the integrator
is loaded with the midpoint of its ramp, and after 64 decisions with no
run over 6 the loop returns to the tracking gear with the integrator at
the mean of the applied code. Frequency steps of up to ±40 fine LSB
(0.33 %) are worked off in this way in lock at every corner and N, with a
peak phase of at most 1.68 ns and back in the tracking gear within
1.25 us. A clamp starts the band search. Every other loss starts a pull-in
in the middle gear from the present band, without a divider restart, which
returns to tracking and to lock by the normal rules. A pull-in fails when
it has not locked within 768 cycles, when one of its 64-cycle counts is off
by 2 or more, or when its lock is lost within 256 cycles. The second
failure in a row starts the band search. When the fine code comes within
128 codes of a rail the band moves by one and the fine code by that band's
step, in lock, in the raised gear and without a divider restart. The step
is the band table's, corrected by the step that an earlier move between
the same two bands measured in quiet tracking, for up to four band pairs.
With control bit 3 set, a loss of lock only returns to tracking with the
band held. The sequence and its timing are described in the design notes
Loop logic, sections 2 to 5.

4 Operating conditions
======================

The operating conditions of the specification are given below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - condition
     - value
   * - supply
     - 0.70 V ±5 % (0.665 to 0.735 V), static and noiseless in every figure
       of this datasheet. Lock is held through a supply drift only as slow
       as the tracking gear follows: 0.0102 fine LSB a reference cycle in
       the logic bench's drift cases, about 0.10 mV a microsecond of supply
       at typical (70 mV in 0.7 ms). A faster supply move, such as tens of
       mV within microseconds, drops lock and closes the gate until the
       loop pulls in again.
   * - temperature
     - -40 to 125 C
   * - reference
     - 250 MHz
   * - divide ratio
     - N = 20 to 26 (integer)
   * - output
     - 5.0 to 6.5 GHz in 250 MHz steps
   * - process
     - ASAP7 predictive models (BSIM-CMG)
   * - layout
     - pre-layout, schematic with estimated wire loads
   * - passives
     - ideal resistors and capacitors, spread 20 % either way over corners
   * - local-net load
     - 0.15 fF on every local net
   * - spine line
     - 20 distributed RC segments a line, 0.5 ohm/um and 0.2 fF/um
   * - mismatch
     - threshold offset of 10 mV sigma a device

Every bench holds vdd at a fixed, ideal value, so no figure of this
datasheet includes supply noise or a supply that moves while the loop runs.
The ring follows the supply through its header. At typical, band 47 at
mid-scale moved by 933 MHz over 0.665 to 0.735 V, 13.3 MHz a mV (scratch
transients of the dco bench deck made for commit 30a3cd9, design notes Ring
supply drift and a regulated ring rail), and a fine LSB of that band is about 0.53 MHz (the dco
bench's curves at typical in the model case file of the run of commit
75ff034). The logic bench's drift cases move the required fine code by
1024 LSB in 10\ :sup:`5` reference cycles, 0.0102 LSB a cycle or 2.55 LSB a
microsecond, and hold lock at every corner with the bank's gain at 0.9 to
1.1 times the band table's (design notes Loop logic, section 8). At typical
that is 1.36 MHz a microsecond, or about 0.10 mV a microsecond of supply.
The tracking integral moves the code by at most 0.016 fine LSB a cycle at
typical, 0.032 in a boosted run (about 0.32 mV a microsecond); a faster
drift is followed only through repeated raises of the gear, and no bench
drifts faster than the drift cases. A faster supply move, such as tens of mV
within microseconds, drops lock; the gate request (en_req) falls with lock,
so the far-end clock stops until the loop pulls in again. No bench moves
the supply yet (pending list, supply_drift_after_lock).

The benches run at the three sign-off corners of the locked limits, which
are given below. The passives scale multiplies every resistor
(rscale) and capacitor (cscale), the spine wire and the local-net loads
included.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temperature (C)
     - passives scale (rscale, cscale)
   * - tt_0p70v_25c
     - tt
     - 0.70
     - 25
     - 1.0, 1.0
   * - ss_0p665v_125c
     - ss
     - 0.665
     - 125
     - 1.2, 1.2
   * - ff_0p735v_m40c
     - ff
     - 0.735
     - -40
     - 0.8, 0.8

The crossings that the ranges allow beyond these corners (slow and cold,
fast and hot at low supply, passives against transistors) are run outside
sign-off and are reported in the design notes Crossings.

5 Performance
=============

The performance table is generated from the figures of a whole sign-off
run by ``python3 tools/datasheet.py --run RUN --commit COMMIT``, which
names the run and its commit at the head of the table. Each row of the
specification is given once, stretch rows included and marked. A stretch
row is printed and gates nothing.

The worst figure of a row is the one with the least margin over the corners
that judge it, and the worst corner is where it occurs, a tie going to the
earlier corner of the limits. The margin is the distance from the worst
figure to the limit in the row's unit, positive when the row is met, and is
also given in percent of the limit, except where the limit is 0. Rows
judged at the typical corner only say so, with their reason. A row with no
value in the run is printed as not measured, with the reason that the
pending list gives for it.

The run column gives the kind of run that made the figure, as listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - run
     - figures
   * - transistors
     - the dco, spine and gate benches, and the transistor runs of the
       loop bench, with every block in the run as the corner's schematic
   * - model fitted to the corner's transistor blocks
     - lock time and tracking bandwidth, from the behavioural loop of the
       model bench, whose DCO, divider and detector parameters are measured
       on the transistor blocks at the same corner, with the logic
       co-simulated
   * - estimate
     - random jitter, from the ring's impulse sensitivity and ``.noise`` of
       every block at its bias points, closed around the linearised loop
   * - model against transistors
     - the agreement of the fitted model with the transistor loop on the
       response to a reference phase step of three times the limit cycle
   * - RTL
     - the logic bench and the reset test of the loop logic
   * - OpenROAD
     - the flow of the loop logic on the kit's stock flow

The random jitter is an estimate in every row and figure where it appears.
ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter of a noiseless run is never given as random
jitter (design notes Random-jitter estimate). The estimate (``rj_rms_ps``)
carries the ring, its output stage, the reference buffer and the detector.
It leaves out the supply, which is ideal in every run, the reference's own
phase noise and the divider, so it is a lower bound for the PLL. The kit's
ngspice model cards leave their noise section empty, so its flicker noise
is the BSIM-CMG model's default (EF 1.0, EM 4.1e7 V/m, NOIA 6.25e39, NOIB
3.125e24, NOIC 8.75e7), not a fitted figure of the process.

The deterministic jitter of the limit cycle (``dj_limit_cycle``) is the
peak-to-peak FB offset in the first 36 cycles of the loop bench's
transistor run in tracking gear, started in the fitted model's own
limit-cycle state and taken from its settle cycle to cycle 36 over at
least three periods of the limit cycle (design notes Loop bench, section
3.4). Lock (``lock_typical``
and ``lock_corners``) is judged in the specification's two-run form, by
the logic's own lock output in a settling run whose reference buffer and
detector are the corner's transistors and whose DCO and divider are the
models fitted at the corner, with the corner's own ring noise, together
with the count and the sign of the correction in those 36 cycles (design
notes Loop bench, section 3.3). The model agreement (``model_agreement``)
compares the fitted model with the transistor loop on the response to a
reference phase step of three times the model's limit-cycle peak-to-peak
at the corner, which the same transistor run takes at cycle 37 and
follows to cycle 56 in the tracking gear, with the model started from the
transistors' state three cycles before the step. It takes the worst error of three figures read
at every cycle: the interpolated cycle at which the phase crosses the
detector's balance again, the phase summed from the step to that
crossing, and the integrator's excursion in fractions of an LSB (design
notes Loop bench, section 4).

.. include:: datasheet_performance.rst

6 Wire loads
============

Nothing analog is drawn on ASAP7, so the layout step is replaced by a study
that doubles every local-net load and the spine's R and C a micrometre,
reruns the benches with analog rows at the typical corner and at each row's
worst corner, and reports how every margin moves (design notes Doubled wire
loads). The study's table is given below as those notes give it, with the
nominal and doubled figure of each row, their margins and the change. The
corner marked * is the row's worst corner in the nominal run, and the
notes' section 3 names the run folders and commits of both.

.. include:: notes/wire_loads.rst
   :start-after: Figures are rounded to four digits.
   :end-before: 3 Runs

The rows that the doubled loads move past their limit, and the reason for
each row without a doubled figure, are listed in the design notes Doubled
wire loads, section 4.

7 Plots
=======

The tuning curves of the 64 bands are shown below.

.. figure:: figures/dco_tuning.png
   :width: 90 %

   DCO tuning curves of the 64 bands against the fine code, transistor DCO
   at tt_0p70v_25c, proportional bank off. The grey band is 5.0 to 6.5 GHz.
   Drawn by tools/plots.py from the dco bench at tt in the whole CI run of
   commit afd5f03.

The lock transient is shown below.

.. figure:: figures/lock_transient.png
   :width: 90 %

   FB offset from REF at N = 26 and tt_0p70v_25c. The upper panel is the
   transistor run with lock preset and the spine switching, whose
   reference comes later by the phase step from cycle 37 on, and the
   lower panel the settling run on the transistor reference buffer and
   detector with the fitted DCO and divider and ring noise on, with the
   cycle at which the logic asserts lock. Drawn by
   tools/plots.py from the loop bench at tt in the whole CI run of commit
   afd5f03.

The phase noise by source is shown below.

.. figure:: figures/phase_noise.png
   :width: 90 %

   Phase noise by source at 6.0 GHz (N = 24) at ss_0p665v_125c, free-running
   (upper) and in closed loop (lower), an estimate from the ring's impulse
   sensitivity and ``.noise`` of each block. Drawn by tools/plots.py from
   the model bench at ss in the whole CI run of commit afd5f03.

The jitter amplification of both spine modes against the clock is shown
below.

.. figure:: figures/spine_modes.png
   :width: 90 %

   Peak jitter amplification of eight sinusoidal tones against the clock,
   far-end pair on and off, at the three corners (transistors). Drawn by
   tools/spine_modes.py from the spine bench of the whole CI run of commit
   f132a27 and the nominal decks of both modes that it runs
   (``make spine-modes``).

8 Spine modes
=============

The logic's regen_req follows control bit 5. With the bit set the far-end
pair is on and the spine regenerates its edges, and with it clear the pair
is off and the spine is the plain tapered chain. The bit is set after
reset (CONTROL_RESET), so the spine starts in the regenerating mode. The spine bench measures the jitter amplification of
both modes at 5.0, 5.5, 6.0 and 6.5 GHz with eight sinusoidal tones and
prints the largest gain of each run, at a 0.5 ps step. The figures below
come from the spine bench of the whole CI run of commit afd5f03, read from
the command logs in its run folders
build/signoff/mamspineclock/spec/spine/CORNER.

The jitter amplification of both modes is given below (ps/ps).

.. list-table::
   :header-rows: 1

   * - corner
     - mode
     - 5.0 GHz
     - 5.5 GHz
     - 6.0 GHz
     - 6.5 GHz
   * - tt_0p70v_25c
     - regenerating
     - 1.001
     - 1.002
     - 1.004
     - 1.007
   * - tt_0p70v_25c
     - plain
     - 1.003
     - 1.004
     - 1.007
     - 1.011
   * - ss_0p665v_125c
     - regenerating
     - 1.019
     - 1.029
     - 1.041
     - 1.056
   * - ss_0p665v_125c
     - plain
     - 1.025
     - 1.035
     - 1.047
     - 1.061
   * - ff_0p735v_m40c
     - regenerating
     - 1.001
     - 1.001
     - 1.000
     - 1.000
   * - ff_0p735v_m40c
     - plain
     - 1.001
     - 1.000
     - 1.000
     - 1.001

At tt_0p70v_25c and ss_0p665v_125c the far-end pair lowers the jitter
amplification by 0.002 to 0.006 at every clock. At ff_0p735v_m40c the two
modes agree within 0.0005, the resolution of the step there, and the
regenerating mode reads higher at 5.5 GHz by that much. Both modes rise
with the clock and peak at ss_0p665v_125c and 6.5 GHz, 1.056 in the
regenerating mode and 1.061 in the plain mode, both under 1.15, the limit
of the regenerating mode and of the plain mode's stretch row. Neither mode
meets the stretch limit of 1.0 at ss_0p665v_125c or tt_0p70v_25c.

The same logs hold the far-end duty cycle under mismatch and the spine
path's power for the regenerating mode only (section 8.2). The spine path
draws 0.959, 0.926 and 0.956 mW at 6.5 GHz at the three corners, its rail
side included. The plain mode's duty cycle and power are not in these
logs. Both modes' duty cycle, narrowest pulse, swing and power from
nominal decks without mismatch are given in the design notes Spine,
section 7.

The two modes compare as follows in those nominal decks (``make
spine-modes`` on the whole CI run of commit f132a27). The far-end pair
holds the far-end swing up where the line is slowest, by 23 to 36 mV at
ss_0p665v_125c, and changes it by 1 mV or less at ff_0p735v_m40c. It costs
0.011 to 0.032 mW of spine supply power, 1.5 to 3.6 %. The receivers' duty
cycles of the two modes differ by 0.11 % at most, and the narrowest
far-end pulse of either mode is 48.8 % of the period. The plain mode is
therefore a usable fallback that gives up a little jitter amplification
and, at the slow corner, some far-end swing.

8.1 Gating and mode switching
-----------------------------

The gate takes each request through latches clocked by the DCO's own
output, so that the gated outputs change only while they are parked (true
output low, complement high). The gate bench runs the transistor DCO at
the band nearest 6.5 GHz through the splitter, gate, driver, both lines,
the far-end pair and the receivers. It toggles the enable, the
regeneration and both together, on and off, at 16 request phases spread
over one DCO period (96 events), with each request driven through 1 kOhm
with a 20 ps edge, and it measures every high and low pulse at both
receivers from interpolated crossings. A pulse under 25 % of the period
or a lost edge counts as 0 %. The figures of the whole CI run of commit
afd5f03 (folders build/signoff/mamspineclock/spec/gate/CORNER) are given
below.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - narrowest far-end pulse (% of the period)
     - 48.88
     - 48.56
     - 48.79
   * - narrowest and widest pulse (ps)
     - 75.67, 78.97
     - 75.81, 80.00
     - 75.33, 79.01
   * - runts and lost edges
     - 0
     - 0
     - 0
   * - pulses measured
     - 960
     - 960
     - 960

No event produced a runt or a lost edge. At tt_0p70v_25c and
ff_0p735v_m40c the narrowest pulse follows a request that turns both off,
and at ss_0p665v_125c it is the first low pulse at the complement receiver
after an enable (Gate and mode switch design notes).

8.2 Far-end duty cycle
----------------------

The DCO's output row runs from the ring rail, so it reads the ring at the
centre of its swing. The splitter makes the true and complement clocks on
that rail, with a latch that makes them switch together, and a
cross-coupled level shifter lifts both to vdd. Every output edge of the
shifter starts from a rising input, and an output latch as strong as the
output inverters lets the earlier falling edge of either side set both
outputs. The splitter and the receivers have matched sizes and no skew.
Without mismatch the receivers run at 49.0 to 50.7 % at the three corners
and 48.5 to 51.5 % at the four crossings (design notes Spine, section 1).

The spine bench gives each of the path's 195 devices a threshold offset
of 10 mV sigma, over 40 fixed seeds, at the bands nearest 5.0 and 6.5 GHz.
The duty cycles of both receivers over all seeds and both clocks are given
below, from the spine bench for commit ef66e89.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - receiver duty cycle (%)
     - 46.72 to 52.75
     - 46.42 to 54.75
     - 46.72 to 52.70
   * - line differential duty cycle (%)
     - 47.06 to 52.54
     - 46.96 to 54.34
     - 47.09 to 51.60
   * - one receiver at 6.5 GHz, standard deviation over the seeds (%)
     - 1.35
     - 1.97
     - not run
   * - ring and DCO output row, standard deviation from the duty budget (%)
     - 1.09
     - 1.45
     - not run

The rows of 47 to 53 % are missed at all three corners and stay on the
pending list. The ring and the DCO's output row set the limit: their
offsets alone move a receiver by up to 2.70 % at tt and 3.54 % at ss over
these seeds, and every later stage carries that error to the far end.
Closing the rows needs a change at the DCO (design notes Spine, section
4).

8.3 What the far-end pair buys
------------------------------

The far-end pair is 8 fins a device. Its size comes from a sweep of 0 to
96 fins against the 128 and 148 fins of the driver's last stage, at the
three corners with nominal and doubled wire loads (design notes Far-end
pair sizing, run on the earlier splitter of commit 5a9cfb5, everything
from the gate on as now). A larger pair lowers the jitter amplification
of the regenerating mode further at nominal loads, but with doubled loads
it raises it at tt and ss and from 32 fins at ss it holds the far end
against the driver. What the pair changes between the two modes is given
below.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - peak jitter amplification, on and off (ps/ps)
     - 1.007, 1.011
     - 1.056, 1.061
     - 1.001, 1.001
   * - largest on - off over the four clocks
     - -0.0017
     - -0.0053
     - +0.0005
   * - far-end 20-80 % rise time at 6.5 GHz, on and off (ps)
     - 21.4, 22.7
     - 30.4, 31.0
     - 13.8, 14.9
   * - peak jitter amplification with doubled loads, on and off
     - 1.218, 1.188
     - 1.312, 1.275
     - 1.089, 1.092
   * - rx_p duty change for 10 mV on its nmos, on and off (%)
     - -0.350, -0.375
     - -0.603, -0.644
     - not run
   * - receiver duty cycles of the two modes without mismatch
     - within 0.20 %
     - within 0.20 %
     - not run

The first two rows and the doubled loads come from the spine bench for
commit ef66e89, the rest from the sweep. At ff the two modes agree within 0.0005, the resolution
of the bench's 0.5 ps step there. The pair lowers the receivers' offset
sensitivity by 6 to 7 % and costs 0.014 to 0.033 mW.

With doubled wire loads no single-span driver reaches the 1.15 of the
regenerating mode at ss. A second configuration with an inverting
repeater chain at the middle of each line, the lines crossed there and a
back-to-back pair at the repeater outputs, reaches 1.103 with the pairs
on and 1.110 with them off at ss and doubled loads, and 1.003 and 1.001
at tt and ss with nominal loads, for 0.29 to 0.37 mW more (design notes
Spine with mid-line repeaters). It is a study run by ``make
repeater-study``, and the specification's rows are judged on the
single-span spine.

9 Logic implementation
======================

The loop logic goes through the kit's stock OpenROAD flow on the asap7
platform (flow/config.mk and flow/pll_logic.sdc). Synthesis maps to the
slow Liberty, and placement, clock tree and routing repair both the slow
and the fast Liberty corners. The constraints are in ps and fF. REF clocks
the logic at 4000 ps, and FB, which clocks the Gray counter, is
constrained at 3077 ps (6.5 GHz divided by 20). The Gray count reaches the
REF domain through a two-flop synchroniser and is bounded at 1000 ps
without a hold check, and every path carries a 5 % derate, early and
late. The flow bench times the routed design with its own parasitics one
Liberty corner at a time. The logic's power at 250 MHz, with REF and FB at
250 MHz and the data inputs toggling 0.1 a cycle, is recorded in
flow/logic_power.txt, and the loop bench adds it to the power of the
analog blocks. The figures of the flow bench in the whole CI run of commit
afd5f03 (folder build/signoff/mamspineclock/spec/flow/tt_0p70v_25c) are
given below. The power record (1.744 mW) was written by the bench's
``--record`` run for the same logic, and the run's own power equals it. The
flow runs on one thread, with the heap of its tools on huge pages and no
filler cells placed, and the run took 1172 s of wall time and 1082 CPU s,
against 1146 s and 1028 CPU s with fillers and 4 kB pages in the whole
run of commit a6e5080 on a machine whose deck ran 10 to 15 % faster, with
the same figures.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cells
     - 7606
   * - area
     - 886 um2
   * - routing violations
     - 0
   * - worst setup and hold slack, slow corner
     - 0.034 ns, 0.042 ns
   * - worst setup and hold slack, fast corner
     - 0.524 ns, 0.025 ns
   * - power at 250 MHz, typical corner
     - 1.744 mW

10 Verification
===============

10.1 Sign-off
-------------

Sign-off is the ``signoff`` command, run from the project's root as
``signoff run signoff/mamspineclock.toml`` (``make test`` runs the pytest
suite and then this command). It runs every bench at every corner that
its rows need and holds each figure to the locked limits. The last line of
its output is the verdict. Only ``SIGNOFF PASS`` is signed off.
``SIGNOFF OPEN`` means that every failure is on the pending list
(signoff/pending), which lists what stays open with its reason, and the
design is not signed off while a row stands there. ``SIGNOFF FAIL`` is any
other failure. A check that cannot run fails. One bench is run at one
corner with ``signoff sim signoff/mamspineclock.toml BENCH --corner
CORNER``.

10.2 Benches
------------

The benches are Python scripts that run ngspice decks (the loop's are
plain files in benches/decks), or run the logic's own tools, and print their figures as ``name = number``. They are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 50 15 25

   * - bench
     - runs
     - corners
     - figures
   * - dco
     - transistor DCO and bias, tuning curves of the 64 bands over the fine
       code, the proportional bank's edge step at every band in use and N,
       drift after a fine-code carry
     - tt, ss, ff
     - ``f_low_ghz``, ``f_high_ghz``, ``overlap_min_pct``
   * - spine
     - jitter transfer at 5.0, 5.5, 6.0 and 6.5 GHz in both modes at a
       0.5 ps step, with eight sinusoidal tones on a source behind a
       stand-in for the DCO output row on the measured ring rail, through
       the splitter, gate, driver, lines, pair and receivers, and the duty
       cycle from the transistor DCO to the receivers over 40 mismatch
       seeds at 5.0 and 6.5 GHz
     - tt, ss, ff
     - ``ja_peak_regen``, ``ja_peak_plain``, ``duty_min_pct``,
       ``duty_max_pct``, and ``ja_regen_over_plain_max`` and
       ``duty_seeds`` printed
   * - gate
     - transistor DCO and spine at 6.5 GHz, gate and mode requests toggled
       at 16 phases of the DCO clock
     - tt, ss, ff
     - ``min_pulse_pct``
   * - model
     - block measurements of the corner, fitted behavioural loop with the
       logic co-simulated, cold starts with band search, tone runs in
       tracking gear, random-jitter estimate
     - tt, ss, ff
     - ``lock_time_us``, ``track_bw_mhz``, ``rj_rms_ps``
   * - loop
     - settling run on the transistor reference buffer and detector with
       the fitted DCO and divider and the corner's ring noise, transistor
       run of the whole loop with the spine switching, its limit cycle
       followed by a reference phase step, and the same step on the model
       from the transistors' state
     - tt, ss, ff
     - ``locked``, ``dj_pp_ps``, ``model_step_error_pct``, ``power_mw``
   * - logic
     - self-checking bench of the loop logic closed around the model's
       equations with each corner's fitted parameters, a case where
       calibration cannot succeed among them, frequency steps held in lock
       or pulled in, drifts at five gains of the bank, a drift across one
       band pair and back, holds at twice the ring noise and injected slips
       after lock, and a reset test in Icarus
     - none, judged at tt
     - ``failures``, ``cases``, ``reset_unknown_outputs``, and the
       project's own rows ``drift_misses`` (drift cases at the bank's gain
       ×0.8 and ×1.25 that lose lock) and ``false_locks`` (runs that end
       locked more than 100 ppm off)
   * - flow
     - the loop logic through the kit's stock OpenROAD flow, timed at its
       slow and fast corners with a 5 % derate
     - none, judged at tt
     - ``route_violations``, ``setup_slack_slow_ns``,
       ``hold_slack_slow_ns``, ``setup_slack_fast_ns``,
       ``hold_slack_fast_ns``

10.3 Planted faults
-------------------

Each planted fault is a patch that is applied to a copy of the project,
and whose first lines say that it is a deliberate test bug. None is part of
the design. The faults and the rows or checks that catch them are given
below. Each runs a command in the copy, which must pass on a clean copy
and fail with the fault, except the logic fault, which reruns its row.
The DCO and gate faults run their bench through ``signoff sim`` at the one
corner where the row moves most, and the command's text to find is the
bench's line for the missed row. The flow fault runs a short check of the
project's own in place of the whole flow.

.. list-table::
   :header-rows: 1
   :widths: 25 15 40 20

   * - fault
     - file
     - effect
     - row
   * - proportional cells of the DCO that never switch
     - blocks/dco.sp
     - the gates of the bit-3 and bit-2 switches of the proportional bank
       are wired to the hold rail, so 12 of the bank's 15 units never
       switch and the bank steps 3 units at full scale
     - ``lock_time`` (model bench at tt); the bank check ``make
       dco-bank-check`` reads the bank's full-scale step over that of its
       two lower bits in one DCO run at typical, 3.5 to 6.5, outside CI
   * - clock-gate latch on the wrong phase
     - blocks/gate.sp
     - the third latch of the enable synchroniser has its clock pins
       swapped, so it is transparent while the true input clock is high,
       and the first and last pulses of a gated burst are cut short
     - ``min_pulse`` (gate bench at tt)
   * - count-error scale in the band search's last window
     - rtl/sequencer.sv
     - the 256-cycle last window's count error is scaled as for a 128-cycle
       window, so the band correction walks off twice the count error
     - ``logic_bench`` (logic bench)
   * - clock period in the wrong unit in the flow's constraints
     - flow/pll_logic.sdc
     - the FB clock's period is written in ns (3.077), while the
       constraints' times are in ps, the unit of the kit's Liberty, so the
       Gray counter is timed at 3.077 ps
     - ``make flow-synth-check``: setup slack of the flow's synthesized
       netlist at the slow corner, at least 0

In the whole CI run of commit afd5f03 every fault was caught, in 722 s of
wall time after the benches. The model bench at tt read a lock time of
3.016 us on the clean copy and 4.004 us, the length of the cold-start
run, with the DCO fault, which gives 4.004 us at every corner (3.02, 3.59
and 3.46 us clean), so tt is where the row moves most. The gate bench at
tt read a narrowest far-end pulse of 48.88 % on the clean copy and 0 %
(64 runts) with the gate fault, the logic fault 53 failed cases of 260
(2 of them false locks), and
the flow synthesis check a setup slack of 0.034 ns on the clean copy and
-0.660 ns with the flow fault (18 CPU s a run). The bank check (``make
dco-bank-check``) reads the DCO fault too, 4.99 times the two lower bits'
step on the clean copy and 1.01 with the fault (40 CPU s a run, working
tree of commit 32dca70).
