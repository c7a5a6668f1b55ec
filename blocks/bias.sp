* ===========================================================================
* bias.sp   DCO header bias with enable
* ===========================================================================
.subckt bias en vbp vdd vss

* enable
Nbp    vbp en  vdd vdd pmos_lvt nfin=2 $ pulls vbp to vdd, stops the ring
Nbn    vbp en  vss vss nmos_lvt nfin=2 $ holds vbp low, header fully on

* local nets
Cvbp   vbp vss {0.15f*wire*cscale}
.ends bias
