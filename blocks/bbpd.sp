* ============================================================================
* bbpd.sp   sense-amplifier flip-flop bang-bang phase detector
* ============================================================================
.subckt bbpd clk d early late vdd vss

* ---------------------------------------------------------------------------
* Data complement
* ---------------------------------------------------------------------------
Nmp1   db     d      vdd    vdd   pmos_lvt  nfin=2   $ one input device of the latch, kept sharp
Nmn1   db     d      vss    vss   nmos_lvt  nfin=2   $ matches Nmp1 so db switches near vdd/2

* ---------------------------------------------------------------------------
* StrongARM latch
* ---------------------------------------------------------------------------
* nl and nr are linked by an always-on device. When d moves during the
* evaluation, the side that has started to fall keeps a path to the tail,
* and the latch regenerates instead of hanging half-way.
Nmn2   tail   clk    vss    vss   nmos_lvt  nfin=4   $ twice an input device, fast first integration
Nmn3   nl     d      tail   vss   nmos_lvt  nfin=2   $ input pair, sets the regeneration current
Nmn4   nr     db     tail   vss   nmos_lvt  nfin=2   $ matches Nmn3
Nmn5   sl     sr     nl     vss   nmos_lvt  nfin=2   $ cross-coupled, as wide as the input pair
Nmn6   sr     sl     nr     vss   nmos_lvt  nfin=2   $ matches Nmn5
Nmn11  nl     vdd    nr     vss   nmos_lvt  nfin=1   $ always-on link, weaker than the input pair
Nmp2   sl     sr     vdd    vdd   pmos_lvt  nfin=1   $ cross-coupled, only restores the high side
Nmp3   sr     sl     vdd    vdd   pmos_lvt  nfin=1   $ matches Nmp2
Nmp4   sl     clk    vdd    vdd   pmos_lvt  nfin=1   $ precharge during the 3.8 ns clock-low phase
Nmp5   sr     clk    vdd    vdd   pmos_lvt  nfin=1   $ matches Nmp4

* ---------------------------------------------------------------------------
* Regeneration-node buffers
* ---------------------------------------------------------------------------
* sl and sr each drive one inverter, whose output is low through the
* precharge whatever the latch holds. A latch hung directly on sl and sr
* loads the two sides unequally and moves the threshold with the last decision.
Nmp6   slb    sl     vdd    vdd   pmos_lvt  nfin=3   $ wide pull-up, trips early on the falling sl
Nmn7   slb    sl     vss    vss   nmos_lvt  nfin=1   $ only clears slb during the precharge
Nmp7   srb    sr     vdd    vdd   pmos_lvt  nfin=3   $ matches Nmp6
Nmn8   srb    sr     vss    vss   nmos_lvt  nfin=1   $ matches Nmn7
Nmp8   sls    slb    vdd    vdd   pmos_lvt  nfin=1   $ only restores sls during the precharge
Nmn9   sls    slb    vss    vss   nmos_lvt  nfin=4   $ fast fall into the wide set device
Nmp9   srs    srb    vdd    vdd   pmos_lvt  nfin=1   $ matches Nmp8
Nmn10  srs    srb    vss    vss   nmos_lvt  nfin=4   $ matches Nmn9

* ---------------------------------------------------------------------------
* Output SR latch
* ---------------------------------------------------------------------------
* sl falls when d was high at the rising clk edge, and sls then sets late.
Nmp10  late   sls    vdd    vdd   pmos_lvt  nfin=5   $ set device, drives late and the bridge in one step
Nmp11  late   early  vdd    vdd   pmos_lvt  nfin=1   $ holds late only
Nmn12  late   sls    s1     vss   nmos_lvt  nfin=2   $ two-high stack, clears late after early is set
Nmn13  s1     early  vss    vss   nmos_lvt  nfin=2   $ matches Nmn12
Nmp12  early  srs    vdd    vdd   pmos_lvt  nfin=5   $ mirror of Nmp10
Nmp13  early  late   vdd    vdd   pmos_lvt  nfin=1   $ mirror of Nmp11
Nmn14  early  srs    s2     vss   nmos_lvt  nfin=2   $ mirror of Nmn12
Nmn15  s2     late   vss    vss   nmos_lvt  nfin=2   $ mirror of Nmn13

* ---------------------------------------------------------------------------
* Local-net loads
* ---------------------------------------------------------------------------
Cdb     db     vss  {0.15f*wire*cscale}
Ctail   tail   vss  {0.15f*wire*cscale}
Cnl     nl     vss  {0.15f*wire*cscale}
Cnr     nr     vss  {0.15f*wire*cscale}
Csl     sl     vss  {0.15f*wire*cscale}
Csr     sr     vss  {0.15f*wire*cscale}
Cslb    slb    vss  {0.15f*wire*cscale}
Csrb    srb    vss  {0.15f*wire*cscale}
Csls    sls    vss  {0.15f*wire*cscale}
Csrs    srs    vss  {0.15f*wire*cscale}
Cs1     s1     vss  {0.15f*wire*cscale}
Cs2     s2     vss  {0.15f*wire*cscale}
Cearly  early  vss  {0.15f*wire*cscale}
Clate   late   vss  {0.15f*wire*cscale}
.ends bbpd
