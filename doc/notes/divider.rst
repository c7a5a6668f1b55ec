Divider, detector and reference buffer: design failures
=======================================================

Each entry gives what failed in simulation, the cause and the fix that is
now in the netlist. The runs were made at tt_0p70v_25c with
the block checks that now form part of the model bench's block
measurements (``benches/blockfit.py``).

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

5. Detector threshold depends on the last decision (open)
---------------------------------------------------------

The threshold moves by about 1.0 ps depending on whether the previous
decision was early or late, with 2 ns of precharge between the two edges
(pd_hysteresis_ps = -0.99). Precharging nl and nr while clk is low was tried
and left -0.89 ps, so those two devices were removed again. The remaining
suspect is the state-dependent input load of the NAND latch on sl and sr,
which buffering sl and sr would remove at the cost of four devices. The
figure is printed by the block check and is not yet fixed.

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
