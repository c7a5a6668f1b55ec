* ============================================================================
* farend_rx.sp   far-end receiver inverter
* ============================================================================
.subckt farend_rx in out vdd vss
Nmp1   out   in    vdd   vdd   pmos_lvt  nfin=16  $ equal to Nmn1, lvt n and p balance on vdd
Nmn1   out   in    vss   vss   nmos_lvt  nfin=16  $ fanout 2.5 into the 4 fF of taps
Cout   out   vss   {0.15f*wire*cscale}
.ends farend_rx
