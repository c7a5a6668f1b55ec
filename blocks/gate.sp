* ============================================================================
* gate.sp   DCO-clocked glitch-free clock gate and mode switch
* ============================================================================

.subckt gate inp inn en_req regen_req outp outn regen_en vdd vss

* ---------------------------------------------------------------------------
* Enable synchroniser and gating latch
* ---------------------------------------------------------------------------
* The request is sampled on the rising inp edge and released to the gating
* latch, which is open only while inp is low, so the enable always settles
* while both gated outputs are parked.
Xen1   en_req  en1  en1b  inn  inp  vdd  vss  gate_latch
Xen2   en1     en2  en2b  inp  inn  vdd  vss  gate_latch
Xen3   en2     en3  en3b  inn  inp  vdd  vss  gate_latch

* enable buffers
Nmp10  engb  en3   vdd   vdd   pmos_lvt  nfin=2   $ fanout 3 from the minimum latch
Nmn10  engb  en3   vss   vss   nmos_lvt  nfin=2   $ fanout 3 from the minimum latch
Nmp11  eng   engb  vdd   vdd   pmos_lvt  nfin=4   $ settles eng within a half period at ss
Nmn11  eng   engb  vss   vss   nmos_lvt  nfin=4   $ drives four NAND inputs

* ---------------------------------------------------------------------------
* Mode synchroniser
* ---------------------------------------------------------------------------
* regen_en moves just after a falling inp edge, in step with the enable.
Xrg1   regen_req  rg1       rg1b  inp  inn  vdd  vss  gate_latch
Xrg2   rg1        regen_en  rg2b  inn  inp  vdd  vss  gate_latch

* ---------------------------------------------------------------------------
* True output, parks low
* ---------------------------------------------------------------------------
Nmp1   pa    inp   vdd   vdd   pmos_lvt  nfin=2   $ NAND half of the output pair
Nmp2   pa    eng   vdd   vdd   pmos_lvt  nfin=2   $ NAND half of the output pair
Nmn1   pa    inp   pst   vss   nmos_lvt  nfin=3   $ stack slowed to cancel the NAND-INV duty skew
Nmn2   pst   eng   vss   vss   nmos_lvt  nfin=3   $ same as Nmn1
Nmp3   outp  pa    vdd   vdd   pmos_lvt  nfin=4   $ fanout 2 into the spine driver
Nmn3   outp  pa    vss   vss   nmos_lvt  nfin=4   $ fanout 2 into the spine driver

* ---------------------------------------------------------------------------
* Complement output, parks high
* ---------------------------------------------------------------------------
* The inverter comes before the NAND here and after it above, so each
* output sees one inverter and one NAND on both edges.
Nmp4   na    inn   vdd   vdd   pmos_lvt  nfin=2   $ same input load as the true NAND
Nmn4   na    inn   vss   vss   nmos_lvt  nfin=2   $ same input load as the true NAND
Nmp5   outn  na    vdd   vdd   pmos_lvt  nfin=4   $ drives the spine driver like Nmp3
Nmp6   outn  eng   vdd   vdd   pmos_lvt  nfin=4   $ drives the spine driver like Nmp3
Nmn5   outn  na    nst   vss   nmos_lvt  nfin=6   $ stack slowed to cancel the INV-NAND duty skew
Nmn6   nst   eng   vss   vss   nmos_lvt  nfin=6   $ same as Nmn5

* ---------------------------------------------------------------------------
* Output cross-coupling
* ---------------------------------------------------------------------------
Nmp7   outn  outp  vdd   vdd   pmos_lvt  nfin=1   $ quarter drive, aligns the pair without latching
Nmn7   outn  outp  vss   vss   nmos_lvt  nfin=1   $ quarter drive, aligns the pair without latching
Nmp8   outp  outn  vdd   vdd   pmos_lvt  nfin=1   $ mirror of Nmp7
Nmn8   outp  outn  vss   vss   nmos_lvt  nfin=1   $ mirror of Nmn7

* ---------------------------------------------------------------------------
* Local-net loads
* ---------------------------------------------------------------------------
* Latch outputs carry their load inside gate_latch.
Ceng   eng       vss   {0.15f*wire*cscale}
Cengb  engb      vss   {0.15f*wire*cscale}
Cpa    pa        vss   {0.15f*wire*cscale}
Cpst   pst       vss   {0.15f*wire*cscale}
Cna    na        vss   {0.15f*wire*cscale}
Cnst   nst       vss   {0.15f*wire*cscale}
Coutp  outp      vss   {0.15f*wire*cscale}
Coutn  outn      vss   {0.15f*wire*cscale}
.ends gate

* ---------------------------------------------------------------------------
* Transmission-gate latch, transparent while clk is high
* ---------------------------------------------------------------------------
.subckt gate_latch d q qb clk clkb vdd vss
Nmn1   x     clk   d     vss   nmos_lvt  nfin=1   $ minimum, the request is static for many cycles
Nmp1   x     clkb  d     vdd   pmos_lvt  nfin=1   $ minimum, the request is static for many cycles
Nmp2   qb    x     vdd   vdd   pmos_lvt  nfin=1   $ drives one inverter and a pass gate
Nmn2   qb    x     vss   vss   nmos_lvt  nfin=1   $ drives one inverter and a pass gate
Nmp3   q     qb    vdd   vdd   pmos_lvt  nfin=1   $ drives the next latch, a buffer or the pair enable
Nmn3   q     qb    vss   vss   nmos_lvt  nfin=1   $ drives the next latch, a buffer or the pair enable
Nmn4   x     clkb  q     vss   nmos_lvt  nfin=1   $ keeper pass gate, minimum
Nmp4   x     clk   q     vdd   pmos_lvt  nfin=1   $ keeper pass gate, minimum
Cx     x     vss   {0.15f*wire*cscale}
Cq     q     vss   {0.15f*wire*cscale}
Cqb    qb    vss   {0.15f*wire*cscale}
.ends gate_latch
