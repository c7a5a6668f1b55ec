* ============================================================================
* farend_pair.sp   switchable back-to-back pair across the line ends
* ============================================================================
.subckt farend_pair linep linen regen_en vdd vss

* ---------------------------------------------------------------------------
* Enable complement
* ---------------------------------------------------------------------------
Nmp1   enb    regen_en  vdd   vdd   pmos_lvt  nfin=1   $ static control, smallest device
Nmn1   enb    regen_en  vss   vss   nmos_lvt  nfin=1   $ static control, smallest device

* ---------------------------------------------------------------------------
* Inverter driving linen
* ---------------------------------------------------------------------------
Nmp2   hdn    enb       vdd   vdd   pmos_lvt  nfin=16  $ twice the inverter, small series drop, swept at this ratio
Nmp3   linen  linep     hdn   vdd   pmos_lvt  nfin=8   $ least JA rise with doubled wire loads, 32 and up latch at ss
Nmn3   linen  linep     ftn   vss   nmos_lvt  nfin=8   $ equal to Nmp3, lvt n and p balance at equal fins
Nmn2   ftn    regen_en  vss   vss   nmos_lvt  nfin=16  $ twice the inverter, small series drop, swept at this ratio

* ---------------------------------------------------------------------------
* Inverter driving linep
* ---------------------------------------------------------------------------
Nmp4   hdp    enb       vdd   vdd   pmos_lvt  nfin=16  $ mirror of Nmp2
Nmp5   linep  linen     hdp   vdd   pmos_lvt  nfin=8   $ mirror of Nmp3
Nmn5   linep  linen     ftp   vss   nmos_lvt  nfin=8   $ mirror of Nmn3
Nmn4   ftp    regen_en  vss   vss   nmos_lvt  nfin=16  $ mirror of Nmn2

* ---------------------------------------------------------------------------
* Local-net loads
* ---------------------------------------------------------------------------
Cenb   enb    vss   {0.15f*wire*cscale}
Chdn   hdn    vss   {0.15f*wire*cscale}
Cftn   ftn    vss   {0.15f*wire*cscale}
Chdp   hdp    vss   {0.15f*wire*cscale}
Cftp   ftp    vss   {0.15f*wire*cscale}
.ends farend_pair
