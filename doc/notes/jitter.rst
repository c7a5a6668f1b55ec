Random-jitter estimate
======================

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the random jitter of the PLL is an estimate. It is built from
the ring's impulse sensitivity, measured with small charge kicks in one
transient of the transistor DCO, and from ``.noise`` of the same circuit
held at bias points sampled over the cycle. The loop is then closed on the
linearised bang-bang detector. The model bench
(``mamspineclock/modelbench.py``) runs the estimate at every corner after
its block fits and before its loop runs (``mamspineclock/noise.py``,
equations in ``mamspineclock/jitter.py``), and prints ``rj_rms_ps``, the
closed-loop jitter at 6.0 GHz (N = 24) integrated from 1 to 100 MHz. Every
figure in this note is an estimate.

1 Method
--------

1.1 Operating point
~~~~~~~~~~~~~~~~~~~

The DCO runs with its bias cell in the dco bench's fixture, loaded by the
splitter input and the divider clock gate, at the band and fine code that
the corner's fitted curves give for 6.0 GHz with the proportional cell at
half the band table's setting. ngspice cannot reach a node inside a
subcircuit from the top level, so the bench copies the DCO subcircuit from
the corner's netlist under the name ``dco_probe``, with the nodes below
added as ports. The block file itself is not changed.

The nodes, their kicks and the devices whose noise they carry are given in
the following table.

.. list-table::
   :header-rows: 1

   * - node
     - source
     - kicks
     - charge (fC)
     - Fourier terms
     - noise weight
   * - ring1, ring2, ring3
     - ring stages
     - 7 each
     - 1
     - mean and 2 harmonics
     - 1
   * - vring
     - ring header
     - 5
     - 2
     - mean and 1 harmonic
     - 1
   * - vbp
     - bias cell
     - 5
     - 0.25
     - mean and 1 harmonic
     - 1
   * - finen of the top set fine bit
     - code drivers
     - 3
     - 1
     - mean
     - 2, for the lower bits
   * - xf of the top set fine bit
     - fine bank switches
     - 5
     - 1
     - mean and 1 harmonic
     - fine code / 2^top bit
   * - xb1 of the top set band bit
     - band bank switches
     - 5
     - 1
     - mean and 1 harmonic
     - 3 × band / 2^top bit, for the three ring nodes

The weights count the bits of a binary bank that are not held themselves.
A set bit opens its switch, and the open node is held through a resistor.
Each bit couples to the ring through capacitors of the same ratio, so each
open node is taken to have the top bit's sensitivity a coulomb. The fine
bank's hold resistors scale with the bit, so its noise scales with the
code share of the top bit, as weighted. Every band bank resistor is
10 kΩ, so each set band bit should count once rather than by its binary
weight. The runs of section 3 carry the binary weight, which undercounts
the band banks by up to a factor of 3 (12 against 4.3 at tt, band 46), in a
source of about 1 % of the jitter. The channel noise of the closed
switches is not counted.

1.2 Impulse sensitivity
~~~~~~~~~~~~~~~~~~~~~~~

One transient of 44 kicks, interleaved over the nodes, is run after 15
cycles of settling, one kick every 5 cycles. A kick is a triangular current
of 2 ps. A clock is fitted to the 2 output edges before the kick, and the
kick's delay is the mean lateness against it of the 2 edges that begin 2
edges after it. The phase is taken from the last output edge before the
kick. The sensitivity h(θ) in seconds a coulomb is a least-squares Fourier
series in θ. The run takes reltol 1e-5 and 50 steps a cycle, since at
reltol 1e-4 the vring sensitivity moved by 14 % between two kick sizes.

1.3 Device noise
~~~~~~~~~~~~~~~~

Twelve bias points are taken from the last whole cycle of the kick run, at
phases 0 to 11/12 from the output's rising edge. At each, every node of
the table is held at its sampled voltage through a 1 Ω resistor with its
noise off, and ``.noise`` of the voltage across that resistor gives the
node's short-circuit noise current, 1 kHz to 1 GHz at 4 points a decade.
KLU is not used (``.noise`` fails with it). The white level of a point is
its lowest density, and the rest is flicker.

1.4 Free-running phase noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The timing drift of the ring from one node has the PSD

    S_ξ(f) = ⟨h² i²_white⟩ + ⟨h · √(i²_flicker(f))⟩²

where ⟨⟩ is the mean over the bias points. White noise reaches every
harmonic of the sensitivity. Flicker is slow against the cycle and only
the mean of sensitivity times noise amplitude reaches it, which is how the
ring's flicker noise becomes 1/f³ phase noise. Sources are summed in power
and the correlation between nodes that share a device is neglected. The
phase noise is L(f) = f₀² S_ξ(f) / (2 f²), and below 1 kHz each source
follows the slope of its first decade.

1.5 Blocks outside the ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference buffer and the detector's data input stage are taken at the
trip point of their own DC sweep. Their input-referred noise is integrated
up to the edge's bandwidth, 1/(2 t_edge) with t_edge = vdd / slope, and
divided by the slope of the input edge from a transient of 20 ps source
edges through 50 Ω. They enter the loop as white jitter a reference cycle.
The output stage of the DCO (``out``) is taken the same way from ``.noise``
of ``out`` with the ring nodes held at the output's edge, and is added
after the loop. The divider is not in the estimate, because the operating
point of a 2/3 cell with its output inverter's input held did not converge
(section 5).

1.6 Loop
~~~~~~~~

The loop is taken at the reference rate f_r = 250 MHz in tracking gear.
A decision of ±1 moves the FB edge by

    K_p = N · unit · setting / 2 a cycle (the cell toggles about its centre)
    K_i = N · |b| · setting / 256 a cycle, growing each cycle

with the band table's setting, the fitted bank unit and fine slope b of the
band in use, and N = 24. A decision changes the code one cycle later, so
the forward path is G(z) = (K_p + K_i / (1 − z⁻¹)) z⁻² / (1 − z⁻¹). The
detector is linearised as K_bb = √(2/π) / σ, where σ is the rms jitter at
its input, and its quantisation is a white source of 1 − 2/π of a
decision's power. σ is found by iteration: the error PSD of every source,
integrated up to f_r / 2, gives σ, which gives K_bb. With L = K_bb G, the
ring's noise reaches the output through 1 / (1 + L), the input sources
through L / (1 + L), and the quantisation through G / (1 + L).

1.7 Noise of the behavioural loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench's noisy loop runs (cold starts and tones) take white
frequency noise with the estimate's free-running phase noise at 1 MHz,
c = L(1 MHz) · (1 MHz)² / f₀², which is √(c · 4 ns) of random phase a
reference cycle (``noise_ps``). The white noise matches the estimate at
1 MHz, lies below it where flicker rises under about 1 MHz, and above it
higher up. The loop bench's settling run does not run the estimate and
takes ``blockfit.NOISE_RMS``, the worst corner's figure of section 3.

2 Figures of the bench
----------------------

The figures that the model bench prints for the estimate are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - rj_rms_ps
     - closed-loop jitter at 6.0 GHz, 1 to 100 MHz
   * - pn_free_1mhz_dbc
     - free-running phase noise at 1 MHz
   * - rj_share_pct_SOURCE
     - each source's share of rj_rms_ps squared
   * - detector_gain_per_ps, detector_sigma_ps
     - K_bb and σ after the iteration
   * - closed_bw_mhz
     - −3 dB frequency of L / (1 + L)
   * - isf_rms_fs_per_fc_NODE, isf_fit_residual_pct_NODE
     - rms sensitivity and the fit's rms residual
   * - input_jitter_fs_SOURCE, output_stage_jitter_fs
     - jitter a cycle of the blocks outside the ring
   * - noise_ps, model_noise_ps
     - white frequency noise a reference cycle of the loop runs
   * - cpu_seconds_jitter
     - CPU of the estimate's ngspice runs, each by its own wait4

``phase_noise.csv`` in the run folder holds L(f) by source, free-running
and closed, from 10 kHz to 125 MHz.

3 Results
---------

The estimate was run by the model bench at the three corners, each on its
own block fits, in runs made for commit 1bd5fbe
(``signoff sim signoff/mamspineclock.toml model``,
subfolder spec/model/CORNER). The figures by corner are given below. The
loop figures of the last rows come from the same runs, whose noisy loop
runs took the white frequency noise of the row ``noise_ps``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - band, fine code, cell setting
     - 46, 297, 7
     - 60, 173, 5
     - 20, 291, 11
   * - rj_rms_ps (ps rms, 1 to 100 MHz)
     - 0.616
     - 1.048
     - 0.444
   * - free-running L(1 MHz) (dBc/Hz)
     - -89.7
     - -86.2
     - -92.7
   * - detector-input jitter σ (ps rms)
     - 0.623
     - 1.060
     - 0.449
   * - detector gain K_bb (1/ps)
     - 1.281
     - 0.753
     - 1.776
   * - closed-loop bandwidth (MHz)
     - 31.2
     - 14.2
     - 42.9
   * - white FM of the loop runs (ps rms a cycle)
     - 0.345
     - 0.518
     - 0.244
   * - share, ring stage 1 (%)
     - 25.3
     - 33.6
     - 20.5
   * - share, ring stage 2 (%)
     - 21.6
     - 22.8
     - 20.1
   * - share, ring stage 3 (%)
     - 20.1
     - 19.0
     - 18.8
   * - share, ring header (%)
     - 8.1
     - 7.2
     - 6.5
   * - share, bias cell (%)
     - 3.6
     - 4.7
     - 1.9
   * - share, detector quantisation (%)
     - 20.1
     - 9.9
     - 31.3
   * - share, band bank switches (%)
     - 0.91
     - 2.46
     - 0.55
   * - share, fine bank switches (%)
     - 0.11
     - 0.11
     - 0.08
   * - share, code drivers (%)
     - 0.001
     - 0.003
     - 0.000
   * - share, reference buffer (%)
     - 0.086
     - 0.034
     - 0.124
   * - share, detector input stage (%)
     - 0.082
     - 0.032
     - 0.120
   * - share, output stage (%)
     - 0.009
     - 0.010
     - 0.005
   * - reference buffer (fs rms a cycle)
     - 30.7
     - 46.6
     - 21.4
   * - detector input stage (fs rms a cycle)
     - 30.1
     - 45.2
     - 21.0
   * - output stage (fs rms an edge)
     - 32.0
     - 56.8
     - 18.1
   * - CPU of the estimate (s)
     - 233
     - 215
     - 304
   * - model.lock_time_us with this noise
     - 2.44
     - 2.63
     - 2.38
   * - model.track_bw_mhz with this noise
     - 9.74
     - 8.15
     - 10.56
   * - CPU of the whole model bench (s)
     - 1530
     - 1435
     - 1850

The slow corner is the worst, at 1.048 ps rms against the limit of 5 ps
and the stretch of 4 ps, and its free-running phase noise of -86.2 dBc/Hz
at 1 MHz meets the plan's -85 dBc/Hz. The three ring stages carry 59 to
75 % of the jitter power, the header and bias cell 8 to 12 %, and the
detector's own quantisation 10 to 31 %. The blocks outside the ring are
below 0.2 %. The closed-loop bandwidth of the estimate is wider
than the model bench's ``track_bw_mhz``, which is measured with 1.5 ps
tones that raise the detector-input jitter and lower its gain. The two
agree with a gain that scales as 1/σ (31.2 MHz × 0.62 / 1.7 ps is about
11 MHz at tt). As a bound by hand from the printed figures, the ring's
1/f² noise at ss (-86.2 dBc/Hz at 1 MHz) left unsuppressed above the
model's 8.15 MHz integrates to 0.64 ps rms at 6.0 GHz, so the estimate
stays well inside 5 ps even at the narrower bandwidth.

Figure ``doc/figures/phase_noise.png`` shows the phase noise by source,
free-running and closed, from ``phase_noise.csv`` of the ss_0p665v_125c run
(the ss run), drawn by ``python3 tools/plots.py --noise
build/signoff/mamspineclock/spec/model/ss_0p665v_125c --out doc/figures``
from the whole CI run of commit 9a3a5e8, whose model bench gives the same
estimate.

The loop bench's settling run, which does not run the estimate, takes
``blockfit.NOISE_RMS`` = 0.518 ps, the figure of the slow corner's run.
The logic bench's model case files (``tests/cases/model_*.txt``) were
regenerated by ``tools/model_cases.py`` from the three runs, so they carry
each corner's ``noise_ps`` and the run limits of the lock detector were
checked with them (the notes Loop logic, section 4).

4 Linearity of the kicks
------------------------

The kicks were checked once for linearity by the model bench's jitter scope
(``MODEL_SCOPE=jitter``, which runs the estimate alone on a saved fit and
repeats the kick run at twice the charge) at tt_0p70v_25c, a scratch run
made for commit 1bd5fbe on the model bench's tt fit.
That run took one kick every 6 cycles, with 3 edges before and after and 4
kicks on the code driver, and otherwise the settings of section 1. The
change of each node's rms sensitivity between the two kick sizes is given
below.

.. list-table::
   :header-rows: 1

   * - node
     - rms sensitivity at 1x (fs/fC)
     - change at 2x (%)
   * - ring1
     - 324.4
     - 0.67
   * - ring2
     - 291.8
     - 0.01
   * - ring3
     - 280.9
     - 0.14
   * - vring
     - 87.5
     - 0.17
   * - vbp
     - 606.3
     - 2.9
   * - finen8
     - 0.33
     - 98
   * - xf8
     - 159.5
     - 0.03
   * - xb1_5
     - 309.8
     - 0.33

Every node is linear within 3 % except the code driver's gate, whose
sensitivity is below the kick measurement's resolution (its fit residual is
2.4 times its rms) and whose share of the jitter is under 0.01 %. At 1 fC,
vbp had read 15 % more a coulomb at 2 fC (scratch run made for commit
1bd5fbe, reltol 1e-5), so its kick is 0.25 fC.

The fit of a ring node to two harmonics from 7 kicks depends on where the
kicks fall. Between runs with different kick phases the rms sensitivity of
ring2 moved from 270 to 318 fs/fC, so the ring stages' shares carry about
±15 % in power.

5 Bench failures
----------------

Each failure met while the bench was built is given with its cause and fix.

5.1 Probe instance not found
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice reported the probed DCO as an unknown subcircuit, because the extra
ports followed the subcircuit name and ngspice takes the last field as the
name. The ports now come before it.

5.2 Noise spectrum missing
~~~~~~~~~~~~~~~~~~~~~~~~~~

After ``noise`` the current plot holds the integrated noise, so
``onoise_spectrum`` was not found. ``setplot previous`` now selects the
spectrum before it is written.

5.3 Trip point not found
~~~~~~~~~~~~~~~~~~~~~~~~

A DC sweep of the pulse source did not move the buffer's input, and the
deck had no supply for the block. The sweep now steps a DC source in series
with the pulse, the deck carries its own supply, and the measured trip
point is kept in a shell variable, since ``destroy all`` removed the
measurement vector.

5.4 Output-referred trip-point noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference buffer's output noise at its trip point, integrated to
100 GHz and divided by the output slope, gave 1.08 ps a cycle. At the trip
point the two inverters have their full DC gain and their own narrow
bandwidth, which an edge of 20 ps never sees. The noise is now referred to
the input and integrated up to the edge's bandwidth, which gives 31 fs.

5.5 Divider not converged
~~~~~~~~~~~~~~~~~~~~~~~~~

The operating point of a 2/3 cell with the input of its output inverter
held through a resistor (1 mΩ and 1 Ω) failed with gmin and source
stepping, and the divider's noise is not in the estimate. It stays open.

5.6 Kick run cost
~~~~~~~~~~~~~~~~~

The first kick run (51 kicks, one every 8 cycles, 100 steps a cycle,
reltol 1e-5) took 402 CPU seconds. At reltol 1e-4 it took 131 CPU seconds
but moved the vring sensitivity by 14 % between kick sizes. The run now
takes 50 steps a cycle, 44 kicks and one every 5 cycles with 2 edges on
each side. Taken from the first run's own edges, 2 edges on each side
changed no node's rms sensitivity by more than 2 %, the code driver's
aside.

5.7 Detector latch without an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the matched buffers ahead of the detector's output latch, the
reference buffer and detector stage decks found no operating point at
ff_0p735v_m40c ("Transient op failed, timestep too small" after gmin and
source stepping). Both decks held the detector's clock low (or tied it to
the swept reference), and in precharge the latch has a balanced solution
as well as its two stored states. A .nodeset of the outputs did not help.
A shunt of 1 TΩ on every node cured the reference buffer deck but not the
detector deck, and one of 1 GΩ the other way round. The detector's clock is
now held high in both decks, as in lock when the REF edge arrives, and both
decks solve with no shunt. In scratch runs of the two decks at ff the trip
points moved by less than 0.01 mV between the clock held high and a shunt.
