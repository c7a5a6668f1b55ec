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
* Output SR latch
* ---------------------------------------------------------------------------
* sl falls when d was high at the rising clk edge, which sets late.
Nmp6   late   sl     vdd    vdd   pmos_lvt  nfin=1   $ logic-bridge load only
Nmp7   late   early  vdd    vdd   pmos_lvt  nfin=1   $ logic-bridge load only
Nmn7   late   sl     s1     vss   nmos_lvt  nfin=2   $ two-high stack, twice the pmos
Nmn8   s1     early  vss    vss   nmos_lvt  nfin=2   $ matches Nmn7
Nmp8   early  sr     vdd    vdd   pmos_lvt  nfin=1   $ mirror of Nmp6
Nmp9   early  late   vdd    vdd   pmos_lvt  nfin=1   $ mirror of Nmp7
Nmn9   early  sr     s2     vss   nmos_lvt  nfin=2   $ mirror of Nmn7
Nmn10  s2     late   vss    vss   nmos_lvt  nfin=2   $ mirror of Nmn8

* ---------------------------------------------------------------------------
* Local-net loads
* ---------------------------------------------------------------------------
Cdb     db     vss  {0.15f*wire*cscale}
Ctail   tail   vss  {0.15f*wire*cscale}
Cnl     nl     vss  {0.15f*wire*cscale}
Cnr     nr     vss  {0.15f*wire*cscale}
Csl     sl     vss  {0.15f*wire*cscale}
Csr     sr     vss  {0.15f*wire*cscale}
Cs1     s1     vss  {0.15f*wire*cscale}
Cs2     s2     vss  {0.15f*wire*cscale}
Cearly  early  vss  {0.15f*wire*cscale}
Clate   late   vss  {0.15f*wire*cscale}
.ends bbpd
