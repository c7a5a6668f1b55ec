Divider, detector and reference buffer: design failures
=======================================================

Each entry gives what failed in simulation, the cause and the fix that is
now in the netlist. The runs were made at tt_0p70v_25c with
the block checks that now form part of the model bench's block
measurements (``mamspineclock/blockfit.py``).

1. Modulus pulse collapsed in the slow cells
--------------------------------------------

The first cut had the clocked pull-up device of each first stage at the top
of its stack. The modulus flip-flop of cell 3 lost its output about one input
cycle after the edge, so no modulus pulse reached cell 2 and fb never rose.
When q fell during the evaluate phase, the charged stack node shared its
charge with the held-low node (xm rose to 0.27 V), and the evaluate stage
slowly discharged. The clocked device now sits next to the dynamic node in
both flip-flops.

2. Cells clocked by a slow TSPC output miscounted
-------------------------------------------------

With each cell clocked directly by the previous cell's q, the ratio came out
as 20 and 12 in turn for p = 4. q rose slowly through its two-high pull-up
into eleven fins of clock gates, and the receiving cell's own output
changed while its first stage was still open. An inverter of 3 fins now
drives the next cell, which then triggers on the falling edge of q. The
restart state was moved to q high so that the downstream clocks are low
and every stage-3 node is held without a fight while restart is asserted.

3. Charge from the swallow leg reached xa
-----------------------------------------

After fix 2, cell 3 still toggled an extra time at p3 = 0. xa, held low
through the evaluate phase, was lifted to 0.23 V when modout rose, because
the node between the modout and p devices of the pull-down leg had been
left charged with p low. The static p device is now placed next to xa, so
the leg is cut off at xa when p is low. The evaluate devices were also moved
to the regular threshold for margin against clock feedthrough onto a
held-low node.

4. StrongARM latch hung half-way
--------------------------------

With d crossing 4 ps before clk, the latch settled at sl = 0.56 V and
sr = 0.31 V and did not regenerate within 400 ps. d and db kept moving after
the clock edge, and the side that had begun to fall lost its input device.
An always-on device between nl and nr now keeps a discharge path for both
sides once the decision has started.

5. Detector threshold depended on the last decision
---------------------------------------------------

The threshold moved by -0.92 to -1.14 ps with the previous decision at every
corner and crossing, against a loop proportional step of 0.3 to 0.5 ps. The
NAND SR latch was driven directly from sl and sr. The stored state set
which of its input devices conducted, so about two fins of gate charge were
added to one regeneration node, and the next decision leaned toward
repeating the last one. Precharging nl and nr while clk is low was tried
first and left -0.89 ps, so those two devices were removed again.

Each regeneration node now drives an inverter of the same size (3-fin pmos,
1-fin nmos). Both inverter outputs are low through the precharge whatever
the latch holds, so sl and sr see equal loads. A second inverter on each
side (1-fin pmos, 4-fin nmos) drives the set inputs of the NAND latch,
whose set devices were widened to 5 fins. The polarity is unchanged, and
late is still asserted when d was high at the rising clk edge.

Latch nmos stacks of one fin were also tried. The detector deck then
stopped at its initial time point with fast devices at 0.735 V and -40 C,
so the stacks were kept at two fins.

The history shift is now below 0.1 ps at every corner and crossing. The
figures in the following table were taken with the model bench
(``MODEL_SCOPE=timing``) on the working tree of commit 75ff034, before and
after the change. The history shift is ``detector_history_ps`` and the
decision delay is ``decision_ps``.

======================  ===========  ===========  ===========  ===========
run                     shift        shift        decision     decision
                        before (ps)  after (ps)   before (ps)  after (ps)
======================  ===========  ===========  ===========  ===========
tt_0p70v_25c            -0.994       -0.073       18.58        19.12
ss_0p665v_125c          -1.053       -0.056       27.03        27.38
ff_0p735v_m40c          -1.001       -0.065       13.41        13.79
ss_0p665v_m40c_rc1p2    -0.916       -0.073       22.49        23.61
ff_0p665v_125c_rc0p8    -1.143        0.000       17.55        17.67
ss_0p665v_125c_rc0p8    -1.089       -0.046       23.34        23.84
ff_0p735v_m40c_rc1p2    -0.923       -0.052       15.11        15.46
======================  ===========  ===========  ===========  ===========

The metastable window includes the history shift, so it fell from 0.96 to
1.18 ps before the change to 0.01 to 0.10 ps after it.

6. Divider bench aborted at ff_0p735v_m40c
------------------------------------------

At the cold fast corner the operating point of the divider deck could not
be found, because the dynamic nodes have almost no conductance at -40 C.
The deck now ramps the supplies from zero in 100 ps with restart asserted
and starts the transient with ``uic``. The transient then stopped with the
time step at its minimum at the first fb edge (3.34 ns), whether fb was
loaded by a bbpd or by a 4-fin inverter, and with gear integration,
``rshunt``, ``gmin`` or the sparse solver alike. A maximum step of 1 ps
instead of a fiftieth of the input period (3.1 ps) passes that point, so
the block check caps the step at 1 ps.

7. Single-inverter buffers with a NOR latch were slow
-----------------------------------------------------

The first buffered version put one inverter on each of sl and sr and
replaced the NAND latch by a NOR latch. It removed the history shift
(-0.07 ps) but the decision delay at tt_0p70v_25c rose from 18.6 ps to
33.1 ps with 1-fin inverters and 2-fin NOR pull-ups, and was still 26.5 ps
with 3-fin inverter pull-ups and 4-fin NOR pull-ups. The rising output came
only after the other output had fallen, through a two-high pmos stack. A
second inverter on each side now drives a NAND latch, so the rising output
is set directly by one wide pmos. These runs used the detector block check
of ``mamspineclock/blockfit.py`` alone at tt_0p70v_25c.
