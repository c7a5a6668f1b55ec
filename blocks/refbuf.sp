* ============================================================================
* refbuf.sp   reference clock input buffer
* ============================================================================
.subckt refbuf ref_in ref vdd vss
Nmp1   refb  ref_in  vdd  vdd  pmos_lvt  nfin=2   $ small input load on the 50 ohm source
Nmn1   refb  ref_in  vss  vss  nmos_lvt  nfin=2   $ matches Nmp1 so the trip point sits near vdd/2
Nmp2   ref   refb    vdd  vdd  pmos_lvt  nfin=4   $ bbpd data pair and a logic bridge, fan-out of two
Nmn2   ref   refb    vss  vss  nmos_lvt  nfin=4   $ matches Nmp2
Crefb  refb  vss  {0.15f*wire*cscale}
Cref   ref   vss  {0.15f*wire*cscale}
.ends refbuf
