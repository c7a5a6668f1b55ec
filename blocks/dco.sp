* ===========================================================================
* dco.sp   three-stage ring DCO with band, fine and prop banks
* ===========================================================================
.subckt dco vbp band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 prop3 prop2 prop1 prop0 out tap vring vdd vss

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
* Hold rail
* ---------------------------------------------------------------------------
* Both nodes of every fine and prop switch sit at vhold, open or closed, so
* a code change moves no charge onto ring3. A node held at vdd instead dumps
* its charge when the switch closes, 33 fC and a 9 to 13 ps phase step on
* the 255 to 256 carry. vhold stays above the 0.2 V swing of an open node,
* which keeps the open switch off.
Rht     vdd vhold                    {7.7k*rscale} $ 0.35 vdd, 2.7 kOhm source settles the rail in 3 ns
Rhb     vhold vss                    {4.15k*rscale} $ 0.35 vdd, 2.7 kOhm source settles the rail in 3 ns
Chold   vhold vss                    {0.5p*cscale} $ takes the gate kicks of a carry

* ---------------------------------------------------------------------------
* Fine bank
* ---------------------------------------------------------------------------
* Series units: the step is Cu^2/(Cu + Cp) less Cu/(M + 1), where M*Cu is
* the decap on the switch's far node. Each local net is counted inside its
* Cp or decap, so bits 9 to 1 keep an exact binary weight. Bit 0 cannot
* follow that form, because the local net alone is more than half of bit
* 1's Cp, so its unit and decap were set by simulation to half of bit 1.

* code drivers
Nfp9    finen9 fine9 vdd vdd          pmos_lvt nfin=128 $ holds the switch gate still against the node ripple
Nfn9    finen9 fine9 vss vss          nmos_lvt nfin=128 $ holds the switch gate still against the node ripple
Nfp8    finen8 fine8 vdd vdd          pmos_lvt nfin=64 $ holds the switch gate still against the node ripple
Nfn8    finen8 fine8 vss vss          nmos_lvt nfin=64 $ holds the switch gate still against the node ripple
Nfp7    finen7 fine7 vdd vdd          pmos_lvt nfin=32 $ holds the switch gate still against the node ripple
Nfn7    finen7 fine7 vss vss          nmos_lvt nfin=32 $ holds the switch gate still against the node ripple
Nfp6    finen6 fine6 vdd vdd          pmos_lvt nfin=16 $ holds the switch gate still against the node ripple
Nfn6    finen6 fine6 vss vss          nmos_lvt nfin=16 $ holds the switch gate still against the node ripple
Nfp5    finen5 fine5 vdd vdd          pmos_lvt nfin=8 $ holds the switch gate still against the node ripple
Nfn5    finen5 fine5 vss vss          nmos_lvt nfin=8 $ holds the switch gate still against the node ripple
Nfp4    finen4 fine4 vdd vdd          pmos_lvt nfin=4 $ holds the switch gate still against the node ripple
Nfn4    finen4 fine4 vss vss          nmos_lvt nfin=4 $ holds the switch gate still against the node ripple
Nfp3    finen3 fine3 vdd vdd          pmos_lvt nfin=2 $ settles well inside a reference cycle
Nfn3    finen3 fine3 vss vss          nmos_lvt nfin=2 $ settles well inside a reference cycle
Nfp2    finen2 fine2 vdd vdd          pmos_lvt nfin=2 $ settles well inside a reference cycle
Nfn2    finen2 fine2 vss vss          nmos_lvt nfin=2 $ settles well inside a reference cycle
Nfp1    finen1 fine1 vdd vdd          pmos_lvt nfin=2 $ settles well inside a reference cycle
Nfn1    finen1 fine1 vss vss          nmos_lvt nfin=2 $ settles well inside a reference cycle
Nfp0    finen0 fine0 vdd vdd          pmos_lvt nfin=2 $ settles well inside a reference cycle
Nfn0    finen0 fine0 vss vss          nmos_lvt nfin=2 $ settles well inside a reference cycle

* units on ring3
Cfu9    ring3 xf9                    {61.44f*cscale} $ 512 LSB of 0.048 fF, binary
Cfp9    xf9 vss                      {40.81f*cscale} $ Cp of 40.96 fF with the local net
Nsf9    xf9 finen9 sf9 vss           nmos_lvt nfin=256 $ one fin two LSB, binary with the unit
Cfs9    sf9 vss                      {245.61f*cscale} $ M = 4, 245.76 fF with the local net
Rfx9    xf9 vhold                    {3.90625k*rscale} $ 2 MOhm an LSB, 6x the reactance of Cp at 6 GHz
Rfs9    sf9 vhold                    {3.90625k*rscale} $ 2 MOhm an LSB, 36x the reactance of the decap at 6 GHz
Cfu8    ring3 xf8                    {30.72f*cscale} $ 256 LSB of 0.048 fF, binary
Cfp8    xf8 vss                      {20.33f*cscale} $ Cp of 20.48 fF with the local net
Nsf8    xf8 finen8 sf8 vss           nmos_lvt nfin=128 $ one fin two LSB, binary with the unit
Cfs8    sf8 vss                      {122.73f*cscale} $ M = 4, 122.88 fF with the local net
Rfx8    xf8 vhold                    {7.8125k*rscale} $ 2 MOhm an LSB, 6x the reactance of Cp at 6 GHz
Rfs8    sf8 vhold                    {7.8125k*rscale} $ 2 MOhm an LSB, 36x the reactance of the decap at 6 GHz
Cfu7    ring3 xf7                    {15.36f*cscale} $ 128 LSB of 0.048 fF, binary
Cfp7    xf7 vss                      {10.09f*cscale} $ Cp of 10.24 fF with the local net
Nsf7    xf7 finen7 sf7 vss           nmos_lvt nfin=64 $ one fin two LSB, binary with the unit
Cfs7    sf7 vss                      {61.29f*cscale} $ M = 4, 61.44 fF with the local net
Rfx7    xf7 vhold                    {15.625k*rscale} $ 2 MOhm an LSB, 6x the reactance of Cp at 6 GHz
Rfs7    sf7 vhold                    {15.625k*rscale} $ 2 MOhm an LSB, 36x the reactance of the decap at 6 GHz
Cfu6    ring3 xf6                    {7.68f*cscale} $ 64 LSB of 0.048 fF, binary
Cfp6    xf6 vss                      {4.97f*cscale} $ Cp of 5.12 fF with the local net
Nsf6    xf6 finen6 sf6 vss           nmos_lvt nfin=32 $ one fin two LSB, binary with the unit
Cfs6    sf6 vss                      {30.57f*cscale} $ M = 4, 30.72 fF with the local net
Rfx6    xf6 vhold                    {31.25k*rscale} $ 2 MOhm an LSB, 6x the reactance of Cp at 6 GHz
Rfs6    sf6 vhold                    {31.25k*rscale} $ 2 MOhm an LSB, 36x the reactance of the decap at 6 GHz
Cfu5    ring3 xf5                    {3.84f*cscale} $ 32 LSB of 0.048 fF, binary
Cfp5    xf5 vss                      {2.41f*cscale} $ Cp of 2.56 fF with the local net
Nsf5    xf5 finen5 sf5 vss           nmos_lvt nfin=16 $ one fin two LSB, binary with the unit
Cfs5    sf5 vss                      {15.21f*cscale} $ M = 4, 15.36 fF with the local net
Rfx5    xf5 vhold                    {62.5k*rscale} $ 2 MOhm an LSB, 6x the reactance of Cp at 6 GHz
Rfs5    sf5 vhold                    {62.5k*rscale} $ 2 MOhm an LSB, 36x the reactance of the decap at 6 GHz
Cfu4    ring3 xf4                    {1.92f*cscale} $ 16 LSB of 0.048 fF, binary
Cfp4    xf4 vss                      {1.13f*cscale} $ Cp of 1.28 fF with the local net
Nsf4    xf4 finen4 sf4 vss           nmos_lvt nfin=8 $ one fin two LSB, binary with the unit
Cfs4    sf4 vss                      {7.53f*cscale} $ M = 4, 7.68 fF with the local net
Rfx4    xf4 vhold                    {125k*rscale} $ 2 MOhm an LSB, 6x the reactance of Cp at 6 GHz
Rfs4    sf4 vhold                    {125k*rscale} $ 2 MOhm an LSB, 36x the reactance of the decap at 6 GHz
Cfu3    ring3 xf3                    {0.96f*cscale} $ 8 LSB of 0.048 fF, binary
Cfp3    xf3 vss                      {0.49f*cscale} $ Cp of 0.64 fF with the local net
Nsf3    xf3 finen3 sf3 vss           nmos_lvt nfin=4 $ one fin two LSB, binary with the unit
Cfs3    sf3 vss                      {3.69f*cscale} $ M = 4, 3.84 fF with the local net
Rfx3    xf3 vhold                    {250k*rscale} $ 2 MOhm an LSB, 6x the reactance of Cp at 6 GHz
Rfs3    sf3 vhold                    {250k*rscale} $ 2 MOhm an LSB, 36x the reactance of the decap at 6 GHz
Cfu2    ring3 xf2                    {0.48f*cscale} $ 4 LSB of 0.048 fF, binary
Cfp2    xf2 vss                      {0.17f*cscale} $ Cp of 0.32 fF with the local net
Nsf2    xf2 finen2 sf2 vss           nmos_lvt nfin=2 $ one fin two LSB, binary with the unit
Cfs2    sf2 vss                      {1.77f*cscale} $ M = 4, 1.92 fF with the local net
Rfx2    xf2 vhold                    {500k*rscale} $ 2 MOhm an LSB, 6x the reactance of Cp at 6 GHz
Rfs2    sf2 vhold                    {500k*rscale} $ 2 MOhm an LSB, 36x the reactance of the decap at 6 GHz
Cfu1    ring3 xf1                    {0.24f*cscale} $ 2 LSB of 0.048 fF, binary
Cfp1    xf1 vss                      {0.01f*cscale} $ Cp of 0.16 fF with the local net
Nsf1    xf1 finen1 sf1 vss           nmos_lvt nfin=1 $ one fin two LSB, binary with the unit
Cfs1    sf1 vss                      {0.81f*cscale} $ M = 4, 0.96 fF with the local net
Rfx1    xf1 vhold                    {1meg*rscale} $ 2 MOhm an LSB, 6x the reactance of Cp at 6 GHz
Rfs1    sf1 vhold                    {1meg*rscale} $ 2 MOhm an LSB, 36x the reactance of the decap at 6 GHz
Cfu0    ring3 xf0                    {0.13f*cscale} $ half LSB, the local net alone as Cp
Nsf0    xf0 finen0 sf0 vss           nmos_lvt nfin=1 $ minimum switch, as bit 1
Cfs0    sf0 vss                      {1.33f*cscale} $ 1.48 fF with the local net, step near its ceiling
Rfx0    xf0 vhold                    {2meg*rscale} $ 2 MOhm an LSB, 6x the reactance of Cp at 6 GHz
Rfs0    sf0 vhold                    {2meg*rscale} $ 2 MOhm an LSB, 70x the reactance of the decap at 6 GHz

* ---------------------------------------------------------------------------
* Proportional bank
* ---------------------------------------------------------------------------
* Four binary bits in the fine bank's form. A unit steps 0.01 fF, a tenth of
* a fine LSB and 0.087 of the former single cell, so that settings 4 to 15
* hold 0.45 ps a reference cycle over the corners.

* code drivers
Npp3    propn3 prop3 vdd vdd         pmos_lvt nfin=4 $ half the switch fins, as the fine drivers
Npn3    propn3 prop3 vss vss         nmos_lvt nfin=4 $ half the switch fins, as the fine drivers
Npp2    propn2 prop2 vdd vdd         pmos_lvt nfin=2 $ half the switch fins, as the fine drivers
Npn2    propn2 prop2 vss vss         nmos_lvt nfin=2 $ half the switch fins, as the fine drivers
Npp1    propn1 prop1 vdd vdd         pmos_lvt nfin=1 $ half the switch fins, as the fine drivers
Npn1    propn1 prop1 vss vss         nmos_lvt nfin=1 $ half the switch fins, as the fine drivers
Npp0    propn0 prop0 vdd vdd         pmos_lvt nfin=1 $ minimum, drives one switch fin
Npn0    propn0 prop0 vss vss         nmos_lvt nfin=1 $ minimum, drives one switch fin

* units on ring3
Cpu3    ring3 xp3                    {0.456f*cscale} $ 8 units, binary
Cpp3    xp3 vss                      {1.45f*cscale} $ Cp of 1.6 fF with the local net
Nsp3    xp3 propn3 sp3 vss           nmos_lvt nfin=8 $ one fin a unit, binary with the unit
Cps3    sp3 vss                      {8.97f*cscale} $ M = 20, 9.12 fF with the local net
Rpx3    xp3 vhold                    {125k*rscale} $ 1 MOhm a unit, 7.5x the reactance of Cp at 6 GHz
Rps3    sp3 vhold                    {125k*rscale} $ 1 MOhm a unit, 43x the reactance of the decap at 6 GHz
Cpu2    ring3 xp2                    {0.228f*cscale} $ 4 units, binary
Cpp2    xp2 vss                      {0.65f*cscale} $ Cp of 0.8 fF with the local net
Nsp2    xp2 propn2 sp2 vss           nmos_lvt nfin=4 $ one fin a unit, binary with the unit
Cps2    sp2 vss                      {4.41f*cscale} $ M = 20, 4.56 fF with the local net
Rpx2    xp2 vhold                    {250k*rscale} $ 1 MOhm a unit, 7.5x the reactance of Cp at 6 GHz
Rps2    sp2 vhold                    {250k*rscale} $ 1 MOhm a unit, 43x the reactance of the decap at 6 GHz
Cpu1    ring3 xp1                    {0.114f*cscale} $ 2 units, binary
Cpp1    xp1 vss                      {0.25f*cscale} $ Cp of 0.4 fF with the local net
Nsp1    xp1 propn1 sp1 vss           nmos_lvt nfin=2 $ one fin a unit, binary with the unit
Cps1    sp1 vss                      {2.13f*cscale} $ M = 20, 2.28 fF with the local net
Rpx1    xp1 vhold                    {500k*rscale} $ 1 MOhm a unit, 7.5x the reactance of Cp at 6 GHz
Rps1    sp1 vhold                    {500k*rscale} $ 1 MOhm a unit, 43x the reactance of the decap at 6 GHz
Cpu0    ring3 xp0                    {0.057f*cscale} $ 1 unit, binary
Cpp0    xp0 vss                      {0.05f*cscale} $ Cp of 0.2 fF with the local net
Nsp0    xp0 propn0 sp0 vss           nmos_lvt nfin=1 $ one fin a unit, binary with the unit
Cps0    sp0 vss                      {0.99f*cscale} $ M = 20, 1.14 fF with the local net
Rpx0    xp0 vhold                    {1meg*rscale} $ 1 MOhm a unit, 7.5x the reactance of Cp at 6 GHz
Rps0    sp0 vhold                    {1meg*rscale} $ 1 MOhm a unit, 43x the reactance of the decap at 6 GHz

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
* The output row runs from the ring rail, so that its trip point sits at
* the centre of the ring's swing at every corner. vring is a port because
* the splitter's first stages run from it too.
Nop     out ring1 vring vring        pmos_lvt nfin=6 $ 1.5x n puts the trip point at half the rail, 6 to 4 read 49.9 to 50.3 % over corners
Non     out ring1 vss vss            nmos_lvt nfin=4 $ drives the splitter's 2-fin inverter and pass gate
Ntp     tap ring2 vdd vdd            pmos_lvt nfin=4 $ drives a 6-fin divider clock gate
Ntn     tap ring2 vss vss            nmos_lvt nfin=4 $ drives a 6-fin divider clock gate

* ---------------------------------------------------------------------------
* Local nets
* ---------------------------------------------------------------------------
Cvring   vring  vss {0.15f*wire*cscale}
Cring1   ring1  vss {0.15f*wire*cscale}
Cring2   ring2  vss {0.15f*wire*cscale}
Cring3   ring3  vss {0.15f*wire*cscale}
Cbandn5  bandn5 vss {0.15f*wire*cscale}
Cbandn4  bandn4 vss {0.15f*wire*cscale}
Cbandn3  bandn3 vss {0.15f*wire*cscale}
Cbandn2  bandn2 vss {0.15f*wire*cscale}
Cbandn1  bandn1 vss {0.15f*wire*cscale}
Cbandn0  bandn0 vss {0.15f*wire*cscale}
Cxb1_5   xb1_5  vss {0.15f*wire*cscale}
Cxb1_4   xb1_4  vss {0.15f*wire*cscale}
Cxb1_3   xb1_3  vss {0.15f*wire*cscale}
Cxb1_2   xb1_2  vss {0.15f*wire*cscale}
Cxb1_1   xb1_1  vss {0.15f*wire*cscale}
Cxb1_0   xb1_0  vss {0.15f*wire*cscale}
Cxb2_5   xb2_5  vss {0.15f*wire*cscale}
Cxb2_4   xb2_4  vss {0.15f*wire*cscale}
Cxb2_3   xb2_3  vss {0.15f*wire*cscale}
Cxb2_2   xb2_2  vss {0.15f*wire*cscale}
Cxb2_1   xb2_1  vss {0.15f*wire*cscale}
Cxb2_0   xb2_0  vss {0.15f*wire*cscale}
Cxb3_5   xb3_5  vss {0.15f*wire*cscale}
Cxb3_4   xb3_4  vss {0.15f*wire*cscale}
Cxb3_3   xb3_3  vss {0.15f*wire*cscale}
Cxb3_2   xb3_2  vss {0.15f*wire*cscale}
Cxb3_1   xb3_1  vss {0.15f*wire*cscale}
Cxb3_0   xb3_0  vss {0.15f*wire*cscale}
Cfinen9  finen9 vss {0.15f*wire*cscale}
Cfinen8  finen8 vss {0.15f*wire*cscale}
Cfinen7  finen7 vss {0.15f*wire*cscale}
Cfinen6  finen6 vss {0.15f*wire*cscale}
Cfinen5  finen5 vss {0.15f*wire*cscale}
Cfinen4  finen4 vss {0.15f*wire*cscale}
Cfinen3  finen3 vss {0.15f*wire*cscale}
Cfinen2  finen2 vss {0.15f*wire*cscale}
Cfinen1  finen1 vss {0.15f*wire*cscale}
Cfinen0  finen0 vss {0.15f*wire*cscale}
Cxf9     xf9    vss {0.15f*wire*cscale}
Cxf8     xf8    vss {0.15f*wire*cscale}
Cxf7     xf7    vss {0.15f*wire*cscale}
Cxf6     xf6    vss {0.15f*wire*cscale}
Cxf5     xf5    vss {0.15f*wire*cscale}
Cxf4     xf4    vss {0.15f*wire*cscale}
Cxf3     xf3    vss {0.15f*wire*cscale}
Cxf2     xf2    vss {0.15f*wire*cscale}
Cxf1     xf1    vss {0.15f*wire*cscale}
Cxf0     xf0    vss {0.15f*wire*cscale}
Csf9     sf9    vss {0.15f*wire*cscale}
Csf8     sf8    vss {0.15f*wire*cscale}
Csf7     sf7    vss {0.15f*wire*cscale}
Csf6     sf6    vss {0.15f*wire*cscale}
Csf5     sf5    vss {0.15f*wire*cscale}
Csf4     sf4    vss {0.15f*wire*cscale}
Csf3     sf3    vss {0.15f*wire*cscale}
Csf2     sf2    vss {0.15f*wire*cscale}
Csf1     sf1    vss {0.15f*wire*cscale}
Csf0     sf0    vss {0.15f*wire*cscale}
Cpropn3  propn3 vss {0.15f*wire*cscale}
Cpropn2  propn2 vss {0.15f*wire*cscale}
Cpropn1  propn1 vss {0.15f*wire*cscale}
Cpropn0  propn0 vss {0.15f*wire*cscale}
Cxp3     xp3    vss {0.15f*wire*cscale}
Cxp2     xp2    vss {0.15f*wire*cscale}
Cxp1     xp1    vss {0.15f*wire*cscale}
Cxp0     xp0    vss {0.15f*wire*cscale}
Csp3     sp3    vss {0.15f*wire*cscale}
Csp2     sp2    vss {0.15f*wire*cscale}
Csp1     sp1    vss {0.15f*wire*cscale}
Csp0     sp0    vss {0.15f*wire*cscale}
Cout     out    vss {0.15f*wire*cscale}
Ctap     tap    vss {0.15f*wire*cscale}
.ends dco
