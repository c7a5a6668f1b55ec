* ============================================================================
* splitter.sp   rail-side split and level shift to a complementary pair
* ============================================================================
.subckt splitter in rail outp outn vdd vss

* ---------------------------------------------------------------------------
* Split on the ring rail
* ---------------------------------------------------------------------------
* The DCO output swings from vss to the ring rail, so the split runs from
* that rail and reads the input at the centre of its swing.
Nmp1   mid   in    rail  rail  pmos_lvt  nfin=2   $ light load on the DCO output row
Nmn1   mid   in    vss   vss   nmos_lvt  nfin=2   $ matches Nmp1
Nmp2   a     mid   rail  rail  pmos_lvt  nfin=4   $ fanout 2, drives the shifter input and the rail latch
Nmn2   a     mid   vss   vss   nmos_lvt  nfin=4   $ matches Nmp2

* The always-on pass gate stands for the first inverter of the true path.
Nmp3   pass  vss   in    rail  pmos_lvt  nfin=2   $ same input load as Nmp1
Nmn3   pass  rail  in    vss   nmos_lvt  nfin=2   $ same input load as Nmn1
Nmp4   ab    pass  rail  rail  pmos_lvt  nfin=4   $ matches Nmp2
Nmn4   ab    pass  vss   vss   nmos_lvt  nfin=4   $ matches Nmn2

* rail latch
* Half the drive of the inverters above, so that a and ab switch together
* and neither path's delay reaches the shifter on its own.
Nmp5   ab    a     rail  rail  pmos_lvt  nfin=2   $ half of Nmp4, aligns without holding
Nmn5   ab    a     vss   vss   nmos_lvt  nfin=2   $ half of Nmn4
Nmp6   a     ab    rail  rail  pmos_lvt  nfin=2   $ mirror of Nmp5
Nmn6   a     ab    vss   vss   nmos_lvt  nfin=2   $ mirror of Nmn5

* ---------------------------------------------------------------------------
* Level shifter to vdd
* ---------------------------------------------------------------------------
* Both output edges of x start from a rising a or a rising ab, so the
* rail-side swing is read by the same device on every edge.
Nmn7   x     a     vss   vss   nmos_lvt  nfin=12  $ 3x Nmp7, the shifter spreads duty 0.44 % against 0.55 % at 2x
Nmn8   y     ab    vss   vss   nmos_lvt  nfin=12  $ matches Nmn7
Nmp7   x     y     vdd   vdd   pmos_lvt  nfin=4   $ restores x to vdd, as strong as the output inverter
Nmp8   y     x     vdd   vdd   pmos_lvt  nfin=4   $ matches Nmp7

* ---------------------------------------------------------------------------
* Outputs and output latch
* ---------------------------------------------------------------------------
* x rises one pull-up later than y falls, so each output alone would be
* high for too long. The latch, as strong as the output inverters, lets
* the early falling edge of either side set both outputs.
Nmp9   outp  x     vdd   vdd   pmos_lvt  nfin=4   $ fanout 2 into the gate inputs
Nmn9   outp  x     vss   vss   nmos_lvt  nfin=4   $ lvt n and p balance on vdd
Nmp10  outn  y     vdd   vdd   pmos_lvt  nfin=4   $ matches Nmp9
Nmn10  outn  y     vss   vss   nmos_lvt  nfin=4   $ matches Nmn9
Nmp11  outn  outp  vdd   vdd   pmos_lvt  nfin=4   $ as strong as Nmp10, so the early side sets both outputs
Nmn11  outn  outp  vss   vss   nmos_lvt  nfin=4   $ matches Nmp11
Nmp12  outp  outn  vdd   vdd   pmos_lvt  nfin=4   $ mirror of Nmp11
Nmn12  outp  outn  vss   vss   nmos_lvt  nfin=4   $ mirror of Nmn11

* ---------------------------------------------------------------------------
* Local-net loads
* ---------------------------------------------------------------------------
Cmid   mid   vss   {0.15f*wire*cscale}
Cpass  pass  vss   {0.15f*wire*cscale}
Ca     a     vss   {0.15f*wire*cscale}
Cab    ab    vss   {0.15f*wire*cscale}
Cx     x     vss   {0.15f*wire*cscale}
Cy     y     vss   {0.15f*wire*cscale}
Coutp  outp  vss   {0.15f*wire*cscale}
Coutn  outn  vss   {0.15f*wire*cscale}
.ends splitter
