* ============================================================================
* spine_driver.sp   tapered inverter chains for both spine lines
* ============================================================================
.subckt spine_driver inp inn linep linen vdd vss

* ---------------------------------------------------------------------------
* True line chain
* ---------------------------------------------------------------------------
Nmp1   p1     inp   vdd   vdd   pmos_lvt  nfin=8    $ fanout 2 on the gate output stage
Nmn1   p1     inp   vss   vss   nmos_lvt  nfin=8    $ lvt n and p balance at equal fins
Nmp2   p2     p1    vdd   vdd   pmos_lvt  nfin=36   $ taper 4, pmos 1.12x for equal edges at ss
Nmn2   p2     p1    vss   vss   nmos_lvt  nfin=32   $ taper 4 settles every node in a half period
Nmp3   linep  p2    vdd   vdd   pmos_lvt  nfin=148  $ pmos 1.15x, slow line rise shortened the high time at ss
Nmn3   linep  p2    vss   vss   nmos_lvt  nfin=128  $ line end within 5 % of the rails at ss, 6.5 GHz

* ---------------------------------------------------------------------------
* Complement line chain
* ---------------------------------------------------------------------------
Nmp4   n1     inn   vdd   vdd   pmos_lvt  nfin=8    $ mirror of Nmp1
Nmn4   n1     inn   vss   vss   nmos_lvt  nfin=8    $ mirror of Nmn1
Nmp5   n2     n1    vdd   vdd   pmos_lvt  nfin=36   $ mirror of Nmp2
Nmn5   n2     n1    vss   vss   nmos_lvt  nfin=32   $ mirror of Nmn2
Nmp6   linen  n2    vdd   vdd   pmos_lvt  nfin=148  $ mirror of Nmp3
Nmn6   linen  n2    vss   vss   nmos_lvt  nfin=128  $ mirror of Nmn3

* ---------------------------------------------------------------------------
* Local-net loads
* ---------------------------------------------------------------------------
Cp1    p1     vss   {0.15f*wire*cscale}
Cp2    p2     vss   {0.15f*wire*cscale}
Cn1    n1     vss   {0.15f*wire*cscale}
Cn2    n2     vss   {0.15f*wire*cscale}
Clinep linep  vss   {0.15f*wire*cscale}
Clinen linen  vss   {0.15f*wire*cscale}
.ends spine_driver
