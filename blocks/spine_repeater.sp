* ============================================================================
* spine_repeater.sp   mid-line repeaters with a switchable pair
* ============================================================================
* Each chain inverts, so the chain from the true line's first half drives the
* complement's second half and the two lines cross here. Every edge is then
* a rising edge in one half and a falling edge in the other, and the slower
* pull-up of one half is taken out by the other.
.subckt spine_repeater midp midn outp outn regen_en vdd vss

* ---------------------------------------------------------------------------
* Chain from midp to outn
* ---------------------------------------------------------------------------
Nmp1   a1     midp      vdd   vdd   pmos_lvt  nfin=14   $ equal to Nmn1, 16 fins put rx_p + rx_n at 97.2 % at ss, wire 2
Nmn1   a1     midp      vss   vss   nmos_lvt  nfin=14   $ light load on the half-line end, one stage of 276 fins gave JA 1.23
Nmp2   a2     a1        vdd   vdd   pmos_lvt  nfin=64   $ taper 4, pmos 1.15x as in the spine driver
Nmn2   a2     a1        vss   vss   nmos_lvt  nfin=56   $ taper 4 from Nmn1
Nmp3   outn   a2        vdd   vdd   pmos_lvt  nfin=200  $ drives the half line, 148 fins gave JA 1.122 against 1.104 at ss, wire 2
Nmn3   outn   a2        vss   vss   nmos_lvt  nfin=174  $ pmos 1.15x, taper 3.1

* ---------------------------------------------------------------------------
* Chain from midn to outp
* ---------------------------------------------------------------------------
Nmp4   b1     midn      vdd   vdd   pmos_lvt  nfin=14   $ mirror of Nmp1
Nmn4   b1     midn      vss   vss   nmos_lvt  nfin=14   $ mirror of Nmn1
Nmp5   b2     b1        vdd   vdd   pmos_lvt  nfin=64   $ mirror of Nmp2
Nmn5   b2     b1        vss   vss   nmos_lvt  nfin=56   $ mirror of Nmn2
Nmp6   outp   b2        vdd   vdd   pmos_lvt  nfin=200  $ mirror of Nmp3
Nmn6   outp   b2        vss   vss   nmos_lvt  nfin=174  $ mirror of Nmn3

* ---------------------------------------------------------------------------
* Pair enable complement
* ---------------------------------------------------------------------------
Nmp7   enb    regen_en  vdd   vdd   pmos_lvt  nfin=1    $ static control, smallest device
Nmn7   enb    regen_en  vss   vss   nmos_lvt  nfin=1    $ static control, smallest device

* ---------------------------------------------------------------------------
* Pair inverter driving outn
* ---------------------------------------------------------------------------
Nmp8   hdn    enb       vdd   vdd   pmos_lvt  nfin=16   $ header twice the inverter, small series drop
Nmp9   outn   outp      hdn   vdd   pmos_lvt  nfin=8    $ as the far-end pair, 4 to 16 fins moved JA by 0.002
Nmn9   outn   outp      ftn   vss   nmos_lvt  nfin=8    $ matches Nmp9
Nmn8   ftn    regen_en  vss   vss   nmos_lvt  nfin=16   $ footer twice the inverter, small series drop

* ---------------------------------------------------------------------------
* Pair inverter driving outp
* ---------------------------------------------------------------------------
Nmp10  hdp    enb       vdd   vdd   pmos_lvt  nfin=16   $ mirror of Nmp8
Nmp11  outp   outn      hdp   vdd   pmos_lvt  nfin=8    $ mirror of Nmp9
Nmn11  outp   outn      ftp   vss   nmos_lvt  nfin=8    $ mirror of Nmn9
Nmn10  ftp    regen_en  vss   vss   nmos_lvt  nfin=16   $ mirror of Nmn8

* ---------------------------------------------------------------------------
* Local-net loads
* ---------------------------------------------------------------------------
Ca1    a1     vss   {0.15f*wire*cscale}
Ca2    a2     vss   {0.15f*wire*cscale}
Cb1    b1     vss   {0.15f*wire*cscale}
Cb2    b2     vss   {0.15f*wire*cscale}
Coutp  outp   vss   {0.15f*wire*cscale}
Coutn  outn   vss   {0.15f*wire*cscale}
Cenb   enb    vss   {0.15f*wire*cscale}
Chdn   hdn    vss   {0.15f*wire*cscale}
Cftn   ftn    vss   {0.15f*wire*cscale}
Chdp   hdp    vss   {0.15f*wire*cscale}
Cftp   ftp    vss   {0.15f*wire*cscale}
.ends spine_repeater
