* ===========================================================================
* dco.sp   three-stage ring DCO with band, fine and prop banks
* ===========================================================================
.subckt dco vbp band5 band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 prop out tap vdd vss

* ---------------------------------------------------------------------------
* Ring
* ---------------------------------------------------------------------------
* ring supply
Nhdr    vring vbp vdd vdd            pmos_lvt nfin=192 $ drops 70 mV at 1.8 mA, light starvation
Cdec    vring vss                    {500f*cscale} $ keeps vring ripple small over a 400 ps cycle

* stages
Nmp1    ring1 ring3 vring vring      pmos_lvt nfin=104 $ 8 % wider than n for equal edges
Nmn1    ring1 ring3 vss vss          nmos_lvt nfin=96 $ 1.2 mW ring, drives 45 to 300 fF a node
Nmp2    ring2 ring1 vring vring      pmos_lvt nfin=104 $ 8 % wider than n for equal edges
Nmn2    ring2 ring1 vss vss          nmos_lvt nfin=96 $ 1.2 mW ring, drives 45 to 300 fF a node
Nmp3    ring3 ring2 vring vring      pmos_lvt nfin=104 $ 8 % wider than n for equal edges
Nmn3    ring3 ring2 vss vss          nmos_lvt nfin=96 $ 1.2 mW ring, drives 45 to 300 fF a node

* fixed node load
Cfix1   ring1 vss                    {40f*cscale} $ top band near 12 GHz at typical
Cfix2   ring2 vss                    {40f*cscale} $ top band near 12 GHz at typical
Cfix3   ring3 vss                    {40f*cscale} $ top band near 12 GHz at typical

* ---------------------------------------------------------------------------
* Band bank
* ---------------------------------------------------------------------------
* The open switch node is held at the code level through a large resistor.
* Left floating it is pumped by the swing and the frequency drifts for tens
* of cycles after every start and band change.

* code drivers
Nbp5    bandn5 band5 vdd vdd         pmos_lvt nfin=2 $ static, switches the gates within 1 ns
Nbn5    bandn5 band5 vss vss         nmos_lvt nfin=2 $ static, switches the gates within 1 ns
Nbp4    bandn4 band4 vdd vdd         pmos_lvt nfin=2 $ static, switches the gates within 1 ns
Nbn4    bandn4 band4 vss vss         nmos_lvt nfin=2 $ static, switches the gates within 1 ns
Nbp3    bandn3 band3 vdd vdd         pmos_lvt nfin=2 $ static, switches the gates within 1 ns
Nbn3    bandn3 band3 vss vss         nmos_lvt nfin=2 $ static, switches the gates within 1 ns
Nbp2    bandn2 band2 vdd vdd         pmos_lvt nfin=2 $ static, switches the gates within 1 ns
Nbn2    bandn2 band2 vss vss         nmos_lvt nfin=2 $ static, switches the gates within 1 ns
Nbp1    bandn1 band1 vdd vdd         pmos_lvt nfin=2 $ static, switches the gates within 1 ns
Nbn1    bandn1 band1 vss vss         nmos_lvt nfin=2 $ static, switches the gates within 1 ns
Nbp0    bandn0 band0 vdd vdd         pmos_lvt nfin=2 $ static, switches the gates within 1 ns
Nbn0    bandn0 band0 vss vss         nmos_lvt nfin=2 $ static, switches the gates within 1 ns

* units on ring1
Cb1_5   ring1 xb1_5                  {150.4f*cscale} $ 5.1 ps of period a band step, binary
Nsb1_5  xb1_5 bandn5 vss vss         nmos_lvt nfin=301 $ one fin per 0.5 fF, open residue 5 %
Rb1_5   xb1_5 band5                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb1_4   ring1 xb1_4                  {75.2f*cscale} $ 5.1 ps of period a band step, binary
Nsb1_4  xb1_4 bandn4 vss vss         nmos_lvt nfin=150 $ one fin per 0.5 fF, open residue 5 %
Rb1_4   xb1_4 band4                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb1_3   ring1 xb1_3                  {37.6f*cscale} $ 5.1 ps of period a band step, binary
Nsb1_3  xb1_3 bandn3 vss vss         nmos_lvt nfin=75 $ one fin per 0.5 fF, open residue 5 %
Rb1_3   xb1_3 band3                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb1_2   ring1 xb1_2                  {18.8f*cscale} $ 5.1 ps of period a band step, binary
Nsb1_2  xb1_2 bandn2 vss vss         nmos_lvt nfin=38 $ one fin per 0.5 fF, open residue 5 %
Rb1_2   xb1_2 band2                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb1_1   ring1 xb1_1                  {9.4f*cscale} $ 5.1 ps of period a band step, binary
Nsb1_1  xb1_1 bandn1 vss vss         nmos_lvt nfin=19 $ one fin per 0.5 fF, open residue 5 %
Rb1_1   xb1_1 band1                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb1_0   ring1 xb1_0                  {4.7f*cscale} $ 5.1 ps of period a band step, binary
Nsb1_0  xb1_0 bandn0 vss vss         nmos_lvt nfin=9 $ one fin per 0.5 fF, open residue 5 %
Rb1_0   xb1_0 band0                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz

* units on ring2
Cb2_5   ring2 xb2_5                  {150.4f*cscale} $ 5.1 ps of period a band step, binary
Nsb2_5  xb2_5 bandn5 vss vss         nmos_lvt nfin=301 $ one fin per 0.5 fF, open residue 5 %
Rb2_5   xb2_5 band5                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb2_4   ring2 xb2_4                  {75.2f*cscale} $ 5.1 ps of period a band step, binary
Nsb2_4  xb2_4 bandn4 vss vss         nmos_lvt nfin=150 $ one fin per 0.5 fF, open residue 5 %
Rb2_4   xb2_4 band4                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb2_3   ring2 xb2_3                  {37.6f*cscale} $ 5.1 ps of period a band step, binary
Nsb2_3  xb2_3 bandn3 vss vss         nmos_lvt nfin=75 $ one fin per 0.5 fF, open residue 5 %
Rb2_3   xb2_3 band3                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb2_2   ring2 xb2_2                  {18.8f*cscale} $ 5.1 ps of period a band step, binary
Nsb2_2  xb2_2 bandn2 vss vss         nmos_lvt nfin=38 $ one fin per 0.5 fF, open residue 5 %
Rb2_2   xb2_2 band2                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb2_1   ring2 xb2_1                  {9.4f*cscale} $ 5.1 ps of period a band step, binary
Nsb2_1  xb2_1 bandn1 vss vss         nmos_lvt nfin=19 $ one fin per 0.5 fF, open residue 5 %
Rb2_1   xb2_1 band1                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb2_0   ring2 xb2_0                  {4.7f*cscale} $ 5.1 ps of period a band step, binary
Nsb2_0  xb2_0 bandn0 vss vss         nmos_lvt nfin=9 $ one fin per 0.5 fF, open residue 5 %
Rb2_0   xb2_0 band0                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz

* units on ring3
Cb3_5   ring3 xb3_5                  {150.4f*cscale} $ 5.1 ps of period a band step, binary
Nsb3_5  xb3_5 bandn5 vss vss         nmos_lvt nfin=301 $ one fin per 0.5 fF, open residue 5 %
Rb3_5   xb3_5 band5                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb3_4   ring3 xb3_4                  {75.2f*cscale} $ 5.1 ps of period a band step, binary
Nsb3_4  xb3_4 bandn4 vss vss         nmos_lvt nfin=150 $ one fin per 0.5 fF, open residue 5 %
Rb3_4   xb3_4 band4                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb3_3   ring3 xb3_3                  {37.6f*cscale} $ 5.1 ps of period a band step, binary
Nsb3_3  xb3_3 bandn3 vss vss         nmos_lvt nfin=75 $ one fin per 0.5 fF, open residue 5 %
Rb3_3   xb3_3 band3                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb3_2   ring3 xb3_2                  {18.8f*cscale} $ 5.1 ps of period a band step, binary
Nsb3_2  xb3_2 bandn2 vss vss         nmos_lvt nfin=38 $ one fin per 0.5 fF, open residue 5 %
Rb3_2   xb3_2 band2                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb3_1   ring3 xb3_1                  {9.4f*cscale} $ 5.1 ps of period a band step, binary
Nsb3_1  xb3_1 bandn1 vss vss         nmos_lvt nfin=19 $ one fin per 0.5 fF, open residue 5 %
Rb3_1   xb3_1 band1                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz
Cb3_0   ring3 xb3_0                  {4.7f*cscale} $ 5.1 ps of period a band step, binary
Nsb3_0  xb3_0 bandn0 vss vss         nmos_lvt nfin=9 $ one fin per 0.5 fF, open residue 5 %
Rb3_0   xb3_0 band0                  {10k*rscale}  $ settles the open node within 2 ns, 6x its reactance at 6.5 GHz

* ---------------------------------------------------------------------------
* Fine bank and prop cell
* ---------------------------------------------------------------------------
* Series units: the step is Cu^2/(Cu + Cp), so the 0.15 fF on each switched
* node is counted inside Cp and every bit keeps an exact binary weight.

* code drivers
Nfp8    finen8 fine8 vdd vdd         pmos_lvt nfin=2 $ settles well inside a reference cycle
Nfn8    finen8 fine8 vss vss         nmos_lvt nfin=2 $ settles well inside a reference cycle
Nfp7    finen7 fine7 vdd vdd         pmos_lvt nfin=2 $ settles well inside a reference cycle
Nfn7    finen7 fine7 vss vss         nmos_lvt nfin=2 $ settles well inside a reference cycle
Nfp6    finen6 fine6 vdd vdd         pmos_lvt nfin=2 $ settles well inside a reference cycle
Nfn6    finen6 fine6 vss vss         nmos_lvt nfin=2 $ settles well inside a reference cycle
Nfp5    finen5 fine5 vdd vdd         pmos_lvt nfin=2 $ settles well inside a reference cycle
Nfn5    finen5 fine5 vss vss         nmos_lvt nfin=2 $ settles well inside a reference cycle
Nfp4    finen4 fine4 vdd vdd         pmos_lvt nfin=2 $ settles well inside a reference cycle
Nfn4    finen4 fine4 vss vss         nmos_lvt nfin=2 $ settles well inside a reference cycle
Nfp3    finen3 fine3 vdd vdd         pmos_lvt nfin=2 $ settles well inside a reference cycle
Nfn3    finen3 fine3 vss vss         nmos_lvt nfin=2 $ settles well inside a reference cycle
Nfp2    finen2 fine2 vdd vdd         pmos_lvt nfin=2 $ settles well inside a reference cycle
Nfn2    finen2 fine2 vss vss         nmos_lvt nfin=2 $ settles well inside a reference cycle
Nfp1    finen1 fine1 vdd vdd         pmos_lvt nfin=2 $ settles well inside a reference cycle
Nfn1    finen1 fine1 vss vss         nmos_lvt nfin=2 $ settles well inside a reference cycle
Nfp0    finen0 fine0 vdd vdd         pmos_lvt nfin=2 $ settles well inside a reference cycle
Nfn0    finen0 fine0 vss vss         nmos_lvt nfin=2 $ settles well inside a reference cycle
Npp     propn prop vdd vdd           pmos_lvt nfin=1 $ one switch gate, minimum
Npn     propn prop vss vss           nmos_lvt nfin=1 $ one switch gate, minimum

* fine units on ring3
Cfu8    ring3 xf8                    {47.616f*cscale} $ 1.0 MHz LSB at 6 GHz, binary
Cfp8    xf8 vss                      {44.65f*cscale} $ Cp of 44.8 fF with the local net
Nsf8    xf8 finen8 vss vss           nmos_lvt nfin=256 $ binary with the unit, RC under 2 ps
Cfu7    ring3 xf7                    {23.808f*cscale} $ 1.0 MHz LSB at 6 GHz, binary
Cfp7    xf7 vss                      {22.25f*cscale} $ Cp of 22.4 fF with the local net
Nsf7    xf7 finen7 vss vss           nmos_lvt nfin=128 $ binary with the unit, RC under 2 ps
Cfu6    ring3 xf6                    {11.904f*cscale} $ 1.0 MHz LSB at 6 GHz, binary
Cfp6    xf6 vss                      {11.05f*cscale} $ Cp of 11.2 fF with the local net
Nsf6    xf6 finen6 vss vss           nmos_lvt nfin=64 $ binary with the unit, RC under 2 ps
Cfu5    ring3 xf5                    {5.952f*cscale} $ 1.0 MHz LSB at 6 GHz, binary
Cfp5    xf5 vss                      {5.45f*cscale} $ Cp of 5.6 fF with the local net
Nsf5    xf5 finen5 vss vss           nmos_lvt nfin=32 $ binary with the unit, RC under 2 ps
Cfu4    ring3 xf4                    {2.976f*cscale} $ 1.0 MHz LSB at 6 GHz, binary
Cfp4    xf4 vss                      {2.65f*cscale} $ Cp of 2.8 fF with the local net
Nsf4    xf4 finen4 vss vss           nmos_lvt nfin=16 $ binary with the unit, RC under 2 ps
Cfu3    ring3 xf3                    {1.488f*cscale} $ 1.0 MHz LSB at 6 GHz, binary
Cfp3    xf3 vss                      {1.25f*cscale} $ Cp of 1.4 fF with the local net
Nsf3    xf3 finen3 vss vss           nmos_lvt nfin=8 $ binary with the unit, RC under 2 ps
Cfu2    ring3 xf2                    {0.744f*cscale} $ 1.0 MHz LSB at 6 GHz, binary
Cfp2    xf2 vss                      {0.55f*cscale} $ Cp of 0.7 fF with the local net
Nsf2    xf2 finen2 vss vss           nmos_lvt nfin=4 $ binary with the unit, RC under 2 ps
Cfu1    ring3 xf1                    {0.372f*cscale} $ 1.0 MHz LSB at 6 GHz, binary
Cfp1    xf1 vss                      {0.2f*cscale} $ Cp of 0.35 fF with the local net
Nsf1    xf1 finen1 vss vss           nmos_lvt nfin=2 $ binary with the unit, RC under 2 ps
Cfu0    ring3 xf0                    {0.186f*cscale} $ 1.0 MHz LSB at 6 GHz, binary
Cfp0    xf0 vss                      {0.025f*cscale} $ Cp of 0.175 fF with the local net
Nsf0    xf0 finen0 vss vss           nmos_lvt nfin=1 $ binary with the unit, RC under 2 ps

* prop unit on ring3
Cpu     ring3 xp                     {0.21f*cscale} $ 1.2 fine LSB, about 0.4 ps a cycle each way at 6.5 GHz
Cpp     xp vss                       {0.025f*cscale} $ Cp of 0.175 fF with the local net, as fine bit 0
Nsp     xp propn vss vss             nmos_lvt nfin=1 $ minimum, unit is tiny

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
Nop     out ring1 vdd vdd            pmos_lvt nfin=4 $ drives a 4-fin splitter input
Non     out ring1 vss vss            nmos_lvt nfin=4 $ drives a 4-fin splitter input
Ntp     tap ring2 vdd vdd            pmos_lvt nfin=4 $ drives a 6-fin divider clock gate
Ntn     tap ring2 vss vss            nmos_lvt nfin=4 $ drives a 6-fin divider clock gate

* ---------------------------------------------------------------------------
* Local nets
* ---------------------------------------------------------------------------
Cvring   vring  vss {0.15f*cscale}
Cring1   ring1  vss {0.15f*cscale}
Cring2   ring2  vss {0.15f*cscale}
Cring3   ring3  vss {0.15f*cscale}
Cbandn5  bandn5 vss {0.15f*cscale}
Cbandn4  bandn4 vss {0.15f*cscale}
Cbandn3  bandn3 vss {0.15f*cscale}
Cbandn2  bandn2 vss {0.15f*cscale}
Cbandn1  bandn1 vss {0.15f*cscale}
Cbandn0  bandn0 vss {0.15f*cscale}
Cxb1_5   xb1_5  vss {0.15f*cscale}
Cxb1_4   xb1_4  vss {0.15f*cscale}
Cxb1_3   xb1_3  vss {0.15f*cscale}
Cxb1_2   xb1_2  vss {0.15f*cscale}
Cxb1_1   xb1_1  vss {0.15f*cscale}
Cxb1_0   xb1_0  vss {0.15f*cscale}
Cxb2_5   xb2_5  vss {0.15f*cscale}
Cxb2_4   xb2_4  vss {0.15f*cscale}
Cxb2_3   xb2_3  vss {0.15f*cscale}
Cxb2_2   xb2_2  vss {0.15f*cscale}
Cxb2_1   xb2_1  vss {0.15f*cscale}
Cxb2_0   xb2_0  vss {0.15f*cscale}
Cxb3_5   xb3_5  vss {0.15f*cscale}
Cxb3_4   xb3_4  vss {0.15f*cscale}
Cxb3_3   xb3_3  vss {0.15f*cscale}
Cxb3_2   xb3_2  vss {0.15f*cscale}
Cxb3_1   xb3_1  vss {0.15f*cscale}
Cxb3_0   xb3_0  vss {0.15f*cscale}
Cfinen8  finen8 vss {0.15f*cscale}
Cfinen7  finen7 vss {0.15f*cscale}
Cfinen6  finen6 vss {0.15f*cscale}
Cfinen5  finen5 vss {0.15f*cscale}
Cfinen4  finen4 vss {0.15f*cscale}
Cfinen3  finen3 vss {0.15f*cscale}
Cfinen2  finen2 vss {0.15f*cscale}
Cfinen1  finen1 vss {0.15f*cscale}
Cfinen0  finen0 vss {0.15f*cscale}
Cxf8     xf8    vss {0.15f*cscale}
Cxf7     xf7    vss {0.15f*cscale}
Cxf6     xf6    vss {0.15f*cscale}
Cxf5     xf5    vss {0.15f*cscale}
Cxf4     xf4    vss {0.15f*cscale}
Cxf3     xf3    vss {0.15f*cscale}
Cxf2     xf2    vss {0.15f*cscale}
Cxf1     xf1    vss {0.15f*cscale}
Cxf0     xf0    vss {0.15f*cscale}
Cpropn   propn  vss {0.15f*cscale}
Cxp      xp     vss {0.15f*cscale}
Cout     out    vss {0.15f*cscale}
Ctap     tap    vss {0.15f*cscale}
.ends dco
