===============================
Spine with mid-line repeaters
===============================

In this configuration each 500 um spine line is cut into two halves of
250 um (blocks/spine_half_line.sp, 10 segments of 12.5 ohm and 5 fF scaled
by wire, rscale and cscale), with a repeater block (blocks/spine_repeater.sp)
between them. The path is splitter, gate, spine driver, the first halves,
the repeaters, the second halves, the existing far-end pair and the
receivers into 4 fF taps. Each half has half the resistance and half the
capacitance of a whole line, so its RC is a quarter of the line's.

Each repeater is a chain of three inverters and so inverts. The chain fed
by the true line's first half drives the complement's second half, and the
chain fed by the complement drives the true second half, so the two lines
cross at the repeater and each far end keeps its polarity. An edge that
rises in the first half falls in the second, so a pull-up that is slower
than the pull-down in one half is offset in the other. A non-inverting
repeater would add that skew twice and needs an even number of stages.

A back-to-back pair across the repeater outputs is switched by regen_en,
in the same form as blocks/farend_pair.sp, so that both pairs are on in the
regenerating mode and both are off in the plain mode. The far-end pair is
the existing block.

This is a study beside the single-span spine, run outside CI by
``make repeater-study``. The specification's rows stay judged on the
single-span spine.

1 Ports
=======

The ports of the repeater block are listed below. The half line has the
ports a, b and vss of blocks/spine_line.sp.

==========  =========  =====================================================
port        direction  function
==========  =========  =====================================================
midp        in         far end of the true line's first half
midn        in         far end of the complement's first half
outp        out        start of the true line's second half, from midn
outn        out        start of the complement's second half, from midp
regen_en    in         pair enable from the gate's mode synchroniser, high on
vdd, vss    supply     spine supply
==========  =========  =====================================================

2 Sizes
=======

The devices of one chain and of the pair are given below. The other chain
and the other half of the pair mirror them. All devices are lvt.

==============  =====  =====  =============================================
device          pmos   nmos   reason
==============  =====  =====  =============================================
first inverter  14     14     light load on the half line, equal fins centre
                              the receivers (section 5.2)
second          64     56     taper 4, pmos 1.15x as in the spine driver
third           200    174    drives the half line, 148/128 gave JA 1.122
                              against 1.104 at ss and wire = 2
pair inverter   8      8      as the far-end pair, 4 to 16 fins moved JA by
                              0.002 at ss and wire = 2
pair header     16     16     twice the inverter, small series drop
enable          1      1      static control, smallest device
==============  =====  =====  =============================================

Every local net carries 0.15 fF times wire and cscale. The sizes were set
from scratch runs of the tone deck at ss_0p665v_125c, wire = 2 and 6.5 GHz,
and of the duty deck at the three corners, both loads and 6.5 and 5.0 GHz.

3 Study runs
============

Each run is the spine bench started with SPINE_REPEATER set, at one corner
and one wire load, and builds its decks in mamspineclock/repeater.py. It
runs the bench's DCO probes for the bands nearest 5.0 and 6.5 GHz and the
ring rail, and then the following decks for the single-span spine and the
repeater spine, each with all pairs on and all off.

* The bench's tone deck at 5.0, 5.5, 6.0 and 6.5 GHz: eight tones of 0.5 ps
  on a source behind the stand-in for the DCO output row, with the largest
  tone gain of rx_p and rx_n as the jitter amplification (JA). The
  single-span spine uses the bench's own deck. The repeater spine uses the
  same deck with its own path.
* The bench's duty deck with the transistor DCO at fine code 512 and no
  mismatch offsets, at both bands. Duty is the mean over the whole cycles
  after 800 ps, of rx_p and rx_n at vdd/2 and of far_p - far_n at 0 V (line).
* Power is the mean power of the spine's vdd and rail supplies in the
  6.5 GHz tone run.

At most two ngspice processes run at a time, each in its own folder, and
each run prints the CPU seconds of every deck (of the probes as one
figure). tools/repeater_study.py
reads the six logs into build/repeater/table.txt and exits non-zero when a
log is missing or holds a line that is not a figure.

The runs were made on commit 5a9cfb5 with uncommitted changes in the work
tree. Those include the spine blocks (the DCO output row on the ring rail,
the splitter with its rail-side split and level shifter, receivers at 16
and 16 fins and new comments in the far-end pair), the spine bench and the
two blocks of this note. All six runs used the same cells, which was
checked on the cells.spice of each run folder, and those cells are the
ones committed as ef66e89. The tone decks ran at the bench's earlier
1 ps step, which resolves about 0.002 of JA near unity, where the bench
now runs at 0.5 ps.

4 Results
=========

The figures of both spines at the three corners, with nominal (wire = 1)
and doubled (wire = 2) wire loads, are given below. Duty is in percent and
power in mW. JA is the peak over the four clocks. It was largest at 6.5 GHz
in every row but two at ff_0p735v_m40c. The repeater spine with wire = 2
peaked at 5.5 and 6.0 GHz (1.009 against 1.005 at 6.5 GHz), and the single
span with wire = 1 and the pair on peaked at 6.0 GHz, by 0.0002.

==============  ====  ========  ====  =====  =====  =====  =====  =====  =====  =====  =====
corner          wire  spine     pair  JA     rx_p   rx_n   line   rx_p   rx_n   line   power
                                             5.0    5.0    5.0    6.5    6.5    6.5
==============  ====  ========  ====  =====  =====  =====  =====  =====  =====  =====  =====
tt_0p70v_25c    1     single    on    1.008  50.25  49.24  49.49  49.91  49.46  49.76  0.959
tt_0p70v_25c    1     single    off   1.011  50.18  49.15  49.48  49.83  49.35  49.75  0.938
tt_0p70v_25c    1     repeater  on    1.003  50.55  49.55  49.49  50.29  49.84  49.77  1.252
tt_0p70v_25c    1     repeater  off   1.003  50.61  49.59  49.48  50.35  49.90  49.76  1.246
tt_0p70v_25c    2     single    on    1.218  50.09  48.67  49.28  49.77  48.98  49.60  1.213
tt_0p70v_25c    2     single    off   1.188  49.51  48.11  49.30  49.02  48.30  49.64  1.141
tt_0p70v_25c    2     repeater  on    1.016  50.53  49.52  49.49  50.26  49.83  49.77  1.900
tt_0p70v_25c    2     repeater  off   1.020  50.62  49.60  49.48  50.37  49.92  49.76  1.879
ss_0p665v_125c  1     single    on    1.055  50.47  50.17  49.84  50.41  50.74  50.18  0.926
ss_0p665v_125c  1     single    off   1.061  50.50  50.19  49.84  50.45  50.80  50.18  0.894
ss_0p665v_125c  1     repeater  on    1.001  50.12  49.85  49.86  49.80  50.15  50.17  1.230
ss_0p665v_125c  1     repeater  off   1.000  50.17  49.88  49.85  49.87  50.19  50.16  1.222
ss_0p665v_125c  2     single    on    1.311  51.39  50.86  49.75  51.12  51.86  50.29  0.991
ss_0p665v_125c  2     single    off   1.275  51.38  50.87  49.75  51.62  52.06  50.17  0.952
ss_0p665v_125c  2     repeater  on    1.103  49.99  49.73  49.84  49.67  49.86  50.07  1.840
ss_0p665v_125c  2     repeater  off   1.110  49.97  49.69  49.83  49.61  49.77  50.06  1.807
ff_0p735v_m40c  1     single    on    1.006  50.47  49.03  49.28  50.27  49.07  49.40  0.956
ff_0p735v_m40c  1     single    off   1.007  50.40  48.95  49.28  50.18  48.96  49.39  0.942
ff_0p735v_m40c  1     repeater  on    1.010  50.79  49.34  49.28  50.69  49.48  49.39  1.318
ff_0p735v_m40c  1     repeater  off   1.009  50.82  49.37  49.27  50.73  49.52  49.38  1.313
ff_0p735v_m40c  2     single    on    1.090  49.92  48.30  49.18  49.68  48.19  49.25  1.422
ff_0p735v_m40c  2     single    off   1.092  49.46  47.77  49.16  49.02  47.51  49.24  1.317
ff_0p735v_m40c  2     repeater  on    1.009  50.79  49.29  49.24  50.66  49.44  49.39  1.903
ff_0p735v_m40c  2     repeater  off   1.009  50.87  49.36  49.24  50.76  49.54  49.38  1.888
==============  ====  ========  ====  =====  =====  =====  =====  =====  =====  =====  =====

With doubled loads the repeater spine peaks at 1.103 with the pairs on and
1.110 with them off (ss_0p665v_125c, 6.5 GHz), under the 1.15 of the
specification in both modes, where the single span reaches 1.311 and 1.275
there and 1.218 and 1.188 at tt_0p70v_25c. With nominal loads the repeater
spine stays at 1.010 or less in both modes. At ff_0p735v_m40c it reads
1.010 against 1.006 for the single span, and the cause of that small rise
was not examined. In the repeater spine the pairs lower JA by 0.007 at
ss_0p665v_125c and 0.004 at tt_0p70v_25c with doubled loads, and change it
by 0.001 or less elsewhere. In the single span with doubled loads the pair
raises JA at those two corners, by 0.030 and 0.036.

The receiver duty cycles of the repeater spine span 49.29 to 50.87 % over
both loads, both modes and both bands, against 47.51 to 52.06 % for the
single span, and rx_p and rx_n add to 99.38 to 100.30 % (96.53 to
103.68 % for the single span). The line differential of the two spines
agrees within 0.25 %, because most of its error is made before the
driver.

The repeaters cost 0.29 to 0.37 mW (31 to 39 %) of spine power with
nominal loads and 0.48 to 0.86 mW (34 to 90 %) with doubled loads. With
doubled loads at ss_0p665v_125c the single span does not reach the rails
at the far end, so it draws less than the repeater spine, which does.

The study has no mismatch seeds, no gating or mode-change pulses and no
crossings. The pairs were run only all on or all off.

5 Design failures
=================

5.1 Single-stage repeater
-------------------------

A single inverter in each line was tried first, in scratch runs with the
spine cells of the committed tree at ss_0p665v_125c, wire = 2 and 6.5 GHz
with the pairs on. At 24/20 and 37/32 fins the pairs held the
far ends and no edge reached the receivers. At 74/64 fins JA was 1.437
(1.394 off), worse than the single span's 1.306, and 1.230 at 148/128
fins. The inverter read the slow end of the first half directly, and its
input loaded that end, so the repeater output at 148/128 fins already
carried 1.195 against 1.085 at its input. The three-inverter chain with a
small first stage gave 1.122 at 16/14, 64/56 and 148/128 fins, and 1.104
with the third stage at 200/174.

5.2 Receiver duty with crossed lines
------------------------------------

With the first inverter at 16/14 fins (pmos 1.15x as in the driver), rx_p
and rx_n added to 95.3 % at ss_0p665v_125c, wire = 2 and 6.5 GHz, and rx_p
was at 46.25 %. The receivers then had a 15-fin pmos, sized to offset the
slow line rise of the single span at ss. The crossed lines take that rise
out, so the receiver skew was left alone. A lower trip point of the first
inverter offsets it, and with the receivers in the work tree at 16/16 fins,
a first inverter of 14/14 fins gave sums of 99.5 to 100.2 % at the three
corners and both loads (16 fins gave 97.2 to 99.3 %).

5.3 Spine blocks changed during the runs
----------------------------------------

The first run of the target failed at ff_0p735v_m40c at both loads with
"Too few parameters for subcircuit type splitter", because the splitter
gained its rail port in the work tree while the runs were under way. The
study's path was given the rail, and the whole target was run again. In
that run the splitter's level shifter changed size between the tt_0p70v_25c
run with nominal loads and the rest, so that run was repeated alone. Its
JA, duty and power moved by at most 0.001, 0.03 % and 0.003 mW.

6 Run time
==========

The CPU seconds of the six runs, each ngspice process taken from its own
wait4, are given below.

==========================  =====  ==========  ==========
decks                       runs   each (s)    total (s)
==========================  =====  ==========  ==========
tone, single span           48     7.8 - 13.7  496
tone, repeater spine        48     9.4 - 17.8  616
duty, single span           24     4.2 - 7.0   119
duty, repeater spine        24     4.7 - 8.0   133
DCO probes                  22                 62
all                         166                1426
==========================  =====  ==========  ==========

A tone deck simulates 6.2 to 8.0 ns, and the tone decks ran at 1.3 to 2.3
CPU seconds a simulated ns. The make target took 12 min 41 s of wall time on
the 8-core machine, shared with other runs at a load average of about 7,
and the repeated tt_0p70v_25c run took 124 s.
