* ============================================================================
* divider.sp   divide by 16 + p from four 2/3 cells
* ============================================================================
.subckt divider in p3 p2 p1 p0 restart fb vdd vss

* ---------------------------------------------------------------------------
* Restart complement
* ---------------------------------------------------------------------------
Nmp1   restartb  restart  vdd  vdd  pmos_lvt  nfin=2   $ eight static gate loads, two per cell
Nmn1   restartb  restart  vss  vss  nmos_lvt  nfin=1   $ half of Nmp1

* ---------------------------------------------------------------------------
* Cell chain
* ---------------------------------------------------------------------------
* The last cell's modulus input is tied high, so it swallows every time
* that p3 is set and starts the modulus pulse that travels back up.
Xcell0  in     mod1  p0  restartb  ck1   mod0  vdd  vss  tspc23
Xcell1  ck1    mod2  p1  restartb  ck2   mod1  vdd  vss  tspc23
Xcell2  ck2    mod3  p2  restartb  ck3   mod2  vdd  vss  tspc23
Xcell3  ck3    vdd   p3  restartb  ck4   mod3  vdd  vss  tspc23

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------
Nmp2   fbb  mod0  vdd  vdd  pmos_lvt  nfin=2   $ keeps the bbpd clock off the first cell's swallow node
Nmn2   fbb  mod0  vss  vss  nmos_lvt  nfin=2   $ matches Nmp2
Nmp3   fb   fbb   vdd  vdd  pmos_lvt  nfin=4   $ drives the bbpd clock and a logic bridge
Nmn3   fb   fbb   vss  vss  nmos_lvt  nfin=4   $ matches Nmp3

* ---------------------------------------------------------------------------
* Local-net loads
* ---------------------------------------------------------------------------
Crestartb  restartb  vss  {0.15f*wire*cscale}
Cmod1      mod1      vss  {0.15f*wire*cscale}
Cmod2      mod2      vss  {0.15f*wire*cscale}
Cmod3      mod3      vss  {0.15f*wire*cscale}
Cck1       ck1       vss  {0.15f*wire*cscale}
Cck2       ck2       vss  {0.15f*wire*cscale}
Cck3       ck3       vss  {0.15f*wire*cscale}
Cck4       ck4       vss  {0.15f*wire*cscale}
Cmod0      mod0      vss  {0.15f*wire*cscale}
Cfbb       fbb       vss  {0.15f*wire*cscale}
Cfb        fb        vss  {0.15f*wire*cscale}
.ends divider
