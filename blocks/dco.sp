* ===========================================================================
* dco.sp   three-stage ring DCO with band, fine and prop banks
* ===========================================================================
.subckt dco vbp band5 band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 prop out tap vdd vss

* ring supply
Nhdr   vring vbp  vdd  vdd  pmos_lvt nfin=192 $ light starvation, drop near 60 mV
Cdec   vring vss  {500f*cscale} $ holds vring over a cycle

* ring
Nmp1   ring1 ring3 vring vring pmos_lvt nfin=104 $ ring stage
Nmn1   ring1 ring3 vss   vss   nmos_lvt nfin=96 $ ring stage
Nmp2   ring2 ring1 vring vring pmos_lvt nfin=104 $ ring stage
Nmn2   ring2 ring1 vss   vss   nmos_lvt nfin=96 $ ring stage
Nmp3   ring3 ring2 vring vring pmos_lvt nfin=104 $ ring stage
Nmn3   ring3 ring2 vss   vss   nmos_lvt nfin=96 $ ring stage
Cfix_ring1 ring1 vss {40f*cscale} $ fixed node load
Cfix_ring2 ring2 vss {40f*cscale} $ fixed node load
Cfix_ring3 ring3 vss {40f*cscale} $ fixed node load

* band code drivers
Nbp5   bandn5 band5 vdd vdd pmos_lvt nfin=2 $ code driver
Nbn5   bandn5 band5 vss vss nmos_lvt nfin=2 $ code driver
Nbp4   bandn4 band4 vdd vdd pmos_lvt nfin=2 $ code driver
Nbn4   bandn4 band4 vss vss nmos_lvt nfin=2 $ code driver
Nbp3   bandn3 band3 vdd vdd pmos_lvt nfin=2 $ code driver
Nbn3   bandn3 band3 vss vss nmos_lvt nfin=2 $ code driver
Nbp2   bandn2 band2 vdd vdd pmos_lvt nfin=2 $ code driver
Nbn2   bandn2 band2 vss vss nmos_lvt nfin=2 $ code driver
Nbp1   bandn1 band1 vdd vdd pmos_lvt nfin=2 $ code driver
Nbn1   bandn1 band1 vss vss nmos_lvt nfin=2 $ code driver
Nbp0   bandn0 band0 vdd vdd pmos_lvt nfin=2 $ code driver
Nbn0   bandn0 band0 vss vss nmos_lvt nfin=2 $ code driver

* band banks
Cb1_5  ring1 xb1_5 {150.4f*cscale} $ band unit
Nsb1_5 xb1_5 bandn5 vss vss nmos_lvt nfin=301 $ band switch
Rb1_5  xb1_5 band5 {100k*rscale} $ holds an open switch off
Cb1_4  ring1 xb1_4 {75.2f*cscale} $ band unit
Nsb1_4 xb1_4 bandn4 vss vss nmos_lvt nfin=150 $ band switch
Rb1_4  xb1_4 band4 {100k*rscale} $ holds an open switch off
Cb1_3  ring1 xb1_3 {37.6f*cscale} $ band unit
Nsb1_3 xb1_3 bandn3 vss vss nmos_lvt nfin=75 $ band switch
Rb1_3  xb1_3 band3 {100k*rscale} $ holds an open switch off
Cb1_2  ring1 xb1_2 {18.8f*cscale} $ band unit
Nsb1_2 xb1_2 bandn2 vss vss nmos_lvt nfin=38 $ band switch
Rb1_2  xb1_2 band2 {100k*rscale} $ holds an open switch off
Cb1_1  ring1 xb1_1 {9.4f*cscale} $ band unit
Nsb1_1 xb1_1 bandn1 vss vss nmos_lvt nfin=19 $ band switch
Rb1_1  xb1_1 band1 {100k*rscale} $ holds an open switch off
Cb1_0  ring1 xb1_0 {4.7f*cscale} $ band unit
Nsb1_0 xb1_0 bandn0 vss vss nmos_lvt nfin=9 $ band switch
Rb1_0  xb1_0 band0 {100k*rscale} $ holds an open switch off
Cb2_5  ring2 xb2_5 {150.4f*cscale} $ band unit
Nsb2_5 xb2_5 bandn5 vss vss nmos_lvt nfin=301 $ band switch
Rb2_5  xb2_5 band5 {100k*rscale} $ holds an open switch off
Cb2_4  ring2 xb2_4 {75.2f*cscale} $ band unit
Nsb2_4 xb2_4 bandn4 vss vss nmos_lvt nfin=150 $ band switch
Rb2_4  xb2_4 band4 {100k*rscale} $ holds an open switch off
Cb2_3  ring2 xb2_3 {37.6f*cscale} $ band unit
Nsb2_3 xb2_3 bandn3 vss vss nmos_lvt nfin=75 $ band switch
Rb2_3  xb2_3 band3 {100k*rscale} $ holds an open switch off
Cb2_2  ring2 xb2_2 {18.8f*cscale} $ band unit
Nsb2_2 xb2_2 bandn2 vss vss nmos_lvt nfin=38 $ band switch
Rb2_2  xb2_2 band2 {100k*rscale} $ holds an open switch off
Cb2_1  ring2 xb2_1 {9.4f*cscale} $ band unit
Nsb2_1 xb2_1 bandn1 vss vss nmos_lvt nfin=19 $ band switch
Rb2_1  xb2_1 band1 {100k*rscale} $ holds an open switch off
Cb2_0  ring2 xb2_0 {4.7f*cscale} $ band unit
Nsb2_0 xb2_0 bandn0 vss vss nmos_lvt nfin=9 $ band switch
Rb2_0  xb2_0 band0 {100k*rscale} $ holds an open switch off
Cb3_5  ring3 xb3_5 {150.4f*cscale} $ band unit
Nsb3_5 xb3_5 bandn5 vss vss nmos_lvt nfin=301 $ band switch
Rb3_5  xb3_5 band5 {100k*rscale} $ holds an open switch off
Cb3_4  ring3 xb3_4 {75.2f*cscale} $ band unit
Nsb3_4 xb3_4 bandn4 vss vss nmos_lvt nfin=150 $ band switch
Rb3_4  xb3_4 band4 {100k*rscale} $ holds an open switch off
Cb3_3  ring3 xb3_3 {37.6f*cscale} $ band unit
Nsb3_3 xb3_3 bandn3 vss vss nmos_lvt nfin=75 $ band switch
Rb3_3  xb3_3 band3 {100k*rscale} $ holds an open switch off
Cb3_2  ring3 xb3_2 {18.8f*cscale} $ band unit
Nsb3_2 xb3_2 bandn2 vss vss nmos_lvt nfin=38 $ band switch
Rb3_2  xb3_2 band2 {100k*rscale} $ holds an open switch off
Cb3_1  ring3 xb3_1 {9.4f*cscale} $ band unit
Nsb3_1 xb3_1 bandn1 vss vss nmos_lvt nfin=19 $ band switch
Rb3_1  xb3_1 band1 {100k*rscale} $ holds an open switch off
Cb3_0  ring3 xb3_0 {4.7f*cscale} $ band unit
Nsb3_0 xb3_0 bandn0 vss vss nmos_lvt nfin=9 $ band switch
Rb3_0  xb3_0 band0 {100k*rscale} $ holds an open switch off

* fine code drivers
Nfp8   finen8 fine8 vdd vdd pmos_lvt nfin=2 $ code driver
Nfn8   finen8 fine8 vss vss nmos_lvt nfin=2 $ code driver
Nfp7   finen7 fine7 vdd vdd pmos_lvt nfin=2 $ code driver
Nfn7   finen7 fine7 vss vss nmos_lvt nfin=2 $ code driver
Nfp6   finen6 fine6 vdd vdd pmos_lvt nfin=2 $ code driver
Nfn6   finen6 fine6 vss vss nmos_lvt nfin=2 $ code driver
Nfp5   finen5 fine5 vdd vdd pmos_lvt nfin=2 $ code driver
Nfn5   finen5 fine5 vss vss nmos_lvt nfin=2 $ code driver
Nfp4   finen4 fine4 vdd vdd pmos_lvt nfin=2 $ code driver
Nfn4   finen4 fine4 vss vss nmos_lvt nfin=2 $ code driver
Nfp3   finen3 fine3 vdd vdd pmos_lvt nfin=2 $ code driver
Nfn3   finen3 fine3 vss vss nmos_lvt nfin=2 $ code driver
Nfp2   finen2 fine2 vdd vdd pmos_lvt nfin=2 $ code driver
Nfn2   finen2 fine2 vss vss nmos_lvt nfin=2 $ code driver
Nfp1   finen1 fine1 vdd vdd pmos_lvt nfin=2 $ code driver
Nfn1   finen1 fine1 vss vss nmos_lvt nfin=2 $ code driver
Nfp0   finen0 fine0 vdd vdd pmos_lvt nfin=2 $ code driver
Nfn0   finen0 fine0 vss vss nmos_lvt nfin=2 $ code driver

* fine bank
Cfu8   ring3 xf8 {47.616f*cscale} $ series unit
Cfp8   xf8  vss {44.65f*cscale} $ switched node
Nsf8   xf8  finen8 vss vss nmos_lvt nfin=256 $ fine switch
Cfu7   ring3 xf7 {23.808f*cscale} $ series unit
Cfp7   xf7  vss {22.25f*cscale} $ switched node
Nsf7   xf7  finen7 vss vss nmos_lvt nfin=128 $ fine switch
Cfu6   ring3 xf6 {11.904f*cscale} $ series unit
Cfp6   xf6  vss {11.05f*cscale} $ switched node
Nsf6   xf6  finen6 vss vss nmos_lvt nfin=64 $ fine switch
Cfu5   ring3 xf5 {5.952f*cscale} $ series unit
Cfp5   xf5  vss {5.45f*cscale} $ switched node
Nsf5   xf5  finen5 vss vss nmos_lvt nfin=32 $ fine switch
Cfu4   ring3 xf4 {2.976f*cscale} $ series unit
Cfp4   xf4  vss {2.65f*cscale} $ switched node
Nsf4   xf4  finen4 vss vss nmos_lvt nfin=16 $ fine switch
Cfu3   ring3 xf3 {1.488f*cscale} $ series unit
Cfp3   xf3  vss {1.25f*cscale} $ switched node
Nsf3   xf3  finen3 vss vss nmos_lvt nfin=8 $ fine switch
Cfu2   ring3 xf2 {0.744f*cscale} $ series unit
Cfp2   xf2  vss {0.55f*cscale} $ switched node
Nsf2   xf2  finen2 vss vss nmos_lvt nfin=4 $ fine switch
Cfu1   ring3 xf1 {0.372f*cscale} $ series unit
Cfp1   xf1  vss {0.2f*cscale} $ switched node
Nsf1   xf1  finen1 vss vss nmos_lvt nfin=2 $ fine switch
Cfu0   ring3 xf0 {0.186f*cscale} $ series unit
Cfp0   xf0  vss {0.025f*cscale} $ switched node
Nsf0   xf0  finen0 vss vss nmos_lvt nfin=1 $ fine switch

* prop cell
Npp    propn prop vdd vdd pmos_lvt nfin=1 $ code driver
Npn    propn prop vss vss nmos_lvt nfin=1 $ code driver
Cpu    ring3 xp {0.08f*cscale} $ series unit
Cpp    xp vss {0.05f*cscale} $ switched node
Nsp    xp propn vss vss nmos_lvt nfin=1 $ prop switch

* output buffers
Nop    out ring1 vdd vdd pmos_lvt nfin=4 $ buffer
Non    out ring1 vss vss nmos_lvt nfin=4 $ buffer
Ntp    tap ring2 vdd vdd pmos_lvt nfin=4 $ buffer
Ntn    tap ring2 vss vss nmos_lvt nfin=4 $ buffer

* local nets
Cvring vring vss {0.15f*cscale}
Cring1 ring1 vss {0.15f*cscale}
Cring2 ring2 vss {0.15f*cscale}
Cring3 ring3 vss {0.15f*cscale}
Cbandn0 bandn0 vss {0.15f*cscale}
Cbandn1 bandn1 vss {0.15f*cscale}
Cbandn2 bandn2 vss {0.15f*cscale}
Cbandn3 bandn3 vss {0.15f*cscale}
Cbandn4 bandn4 vss {0.15f*cscale}
Cbandn5 bandn5 vss {0.15f*cscale}
Cxb1_0 xb1_0 vss {0.15f*cscale}
Cxb1_1 xb1_1 vss {0.15f*cscale}
Cxb1_2 xb1_2 vss {0.15f*cscale}
Cxb1_3 xb1_3 vss {0.15f*cscale}
Cxb1_4 xb1_4 vss {0.15f*cscale}
Cxb1_5 xb1_5 vss {0.15f*cscale}
Cxb2_0 xb2_0 vss {0.15f*cscale}
Cxb2_1 xb2_1 vss {0.15f*cscale}
Cxb2_2 xb2_2 vss {0.15f*cscale}
Cxb2_3 xb2_3 vss {0.15f*cscale}
Cxb2_4 xb2_4 vss {0.15f*cscale}
Cxb2_5 xb2_5 vss {0.15f*cscale}
Cxb3_0 xb3_0 vss {0.15f*cscale}
Cxb3_1 xb3_1 vss {0.15f*cscale}
Cxb3_2 xb3_2 vss {0.15f*cscale}
Cxb3_3 xb3_3 vss {0.15f*cscale}
Cxb3_4 xb3_4 vss {0.15f*cscale}
Cxb3_5 xb3_5 vss {0.15f*cscale}
Cfinen0 finen0 vss {0.15f*cscale}
Cfinen1 finen1 vss {0.15f*cscale}
Cfinen2 finen2 vss {0.15f*cscale}
Cfinen3 finen3 vss {0.15f*cscale}
Cfinen4 finen4 vss {0.15f*cscale}
Cfinen5 finen5 vss {0.15f*cscale}
Cfinen6 finen6 vss {0.15f*cscale}
Cfinen7 finen7 vss {0.15f*cscale}
Cfinen8 finen8 vss {0.15f*cscale}
Cxf0 xf0 vss {0.15f*cscale}
Cxf1 xf1 vss {0.15f*cscale}
Cxf2 xf2 vss {0.15f*cscale}
Cxf3 xf3 vss {0.15f*cscale}
Cxf4 xf4 vss {0.15f*cscale}
Cxf5 xf5 vss {0.15f*cscale}
Cxf6 xf6 vss {0.15f*cscale}
Cxf7 xf7 vss {0.15f*cscale}
Cxf8 xf8 vss {0.15f*cscale}
Cpropn propn vss {0.15f*cscale}
Cxp xp vss {0.15f*cscale}
Cout out vss {0.15f*cscale}
Ctap tap vss {0.15f*cscale}
.ends dco
