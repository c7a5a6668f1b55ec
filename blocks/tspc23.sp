* ============================================================================
* tspc23.sp   TSPC 2/3 divider cell with modulus chain
* ============================================================================
.subckt tspc23 in modin p restartb out modout vdd vss

* ---------------------------------------------------------------------------
* Prescaler flip-flop, q+ = NOR(q, modout & p)
* ---------------------------------------------------------------------------
* Each clocked pull-up device sits next to its dynamic node, and the static
* p device sits next to xa, so no stack node can dump charge onto a held-low
* xa or xm when q falls or modout rises during the evaluate phase.
Nmp1   a1     q        vdd    vdd   pmos_lvt  nfin=2   $ three-high stack, charges xa in half of a 154 ps cycle
Nmp2   a2     modout   a1     vdd   pmos_lvt  nfin=2   $ swallow leg, matches Nmp1
Nmp3   a2     p        a1     vdd   pmos_lvt  nfin=2   $ static program bit, matches Nmp1
Nmp4   xa     in       a2     vdd   pmos_lvt  nfin=2   $ clocked device next to xa, matches Nmp1
Nmn1   xa     q        vss    vss   nmos_lvt  nfin=1   $ single device to ground, minimum
Nmn2   xa     p        a3     vss   nmos_lvt  nfin=1   $ static program bit, minimum
Nmn3   a3     modout   vss    vss   nmos_lvt  nfin=1   $ swallow leg, minimum
Nmp5   ya     in       vdd    vdd   pmos_lvt  nfin=1   $ precharge of two gate loads
Nmn4   ya     xa       foot   vss   nmos_rvt  nfin=2   $ higher threshold ignores the clock kick on a held-low xa
Nmp6   q      ya       vdd    vdd   pmos_lvt  nfin=2   $ drives the output inverter and two stack gates
Nmn5   q      in       a4     vss   nmos_lvt  nfin=2   $ three-high pull-down, twice Nmp6's share
Nmn6   a4     ya       a5     vss   nmos_lvt  nfin=2   $ matches Nmn5
Nmn7   a5     restartb vss    vss   nmos_lvt  nfin=2   $ opens the pull-down during restart, matches Nmn5
Nmp7   q      restartb vdd    vdd   pmos_lvt  nfin=1   $ holds q high during restart, static

* ---------------------------------------------------------------------------
* Modulus flip-flop, modoutb+ = NAND(q, modin)
* ---------------------------------------------------------------------------
Nmp8   m1     q        vdd    vdd   pmos_lvt  nfin=1   $ minimum, this path has a full cycle of slack
Nmp9   m1     modin    vdd    vdd   pmos_lvt  nfin=1   $ minimum, parallel pull-up
Nmp10  xm     in       m1     vdd   pmos_lvt  nfin=1   $ clocked device next to xm, minimum
Nmn8   xm     q        m2     vss   nmos_lvt  nfin=1   $ minimum, two-high stack
Nmn9   m2     modin    vss    vss   nmos_lvt  nfin=1   $ minimum, two-high stack
Nmp11  ym     in       vdd    vdd   pmos_lvt  nfin=1   $ precharge of two gate loads
Nmn10  ym     xm       foot   vss   nmos_rvt  nfin=1   $ higher threshold ignores the clock kick on a held-low xm
Nmp12  modoutb ym      vdd    vdd   pmos_lvt  nfin=1   $ drives one inverter
Nmn11  modoutb in      a6     vss   nmos_lvt  nfin=1   $ clocked pull-down, minimum
Nmn12  a6     ym       vss    vss   nmos_lvt  nfin=1   $ matches Nmn11
Nmp13  modoutb restartb vdd   vdd   pmos_lvt  nfin=1   $ parks modoutb high during restart, static

* The foot is shared by both evaluate stages. Both precharged nodes are
* high while in is low, so the shared node cannot couple them.
Nmn13  foot   in       vss    vss   nmos_lvt  nfin=3   $ carries both evaluate currents

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
* q floats while in is low and is too slow to clock the next cell, whose
* own output then races through its open first stage. The inverter gives
* the next cell a sharp clock, which triggers it on the falling edge of q.
Nmp14  out    q        vdd    vdd   pmos_lvt  nfin=3   $ clocks the next cell, eleven fins of gates
Nmn14  out    q        vss    vss   nmos_lvt  nfin=3   $ matches Nmp14
Nmp15  modout modoutb  vdd    vdd   pmos_lvt  nfin=1   $ drives the previous cell and the swallow leg
Nmn15  modout modoutb  vss    vss   nmos_lvt  nfin=1   $ matches Nmp15

* ---------------------------------------------------------------------------
* Local-net loads
* ---------------------------------------------------------------------------
Ca1      a1       vss  {0.15f*wire*cscale}
Ca2      a2       vss  {0.15f*wire*cscale}
Ca3      a3       vss  {0.15f*wire*cscale}
Ca4      a4       vss  {0.15f*wire*cscale}
Ca5      a5       vss  {0.15f*wire*cscale}
Ca6      a6       vss  {0.15f*wire*cscale}
Cm1      m1       vss  {0.15f*wire*cscale}
Cm2      m2       vss  {0.15f*wire*cscale}
Cxa      xa       vss  {0.15f*wire*cscale}
Cya      ya       vss  {0.15f*wire*cscale}
Cxm      xm       vss  {0.15f*wire*cscale}
Cym      ym       vss  {0.15f*wire*cscale}
Cfoot    foot     vss  {0.15f*wire*cscale}
Cq       q        vss  {0.15f*wire*cscale}
Cmodoutb modoutb  vss  {0.15f*wire*cscale}
Cout     out      vss  {0.15f*wire*cscale}
Cmodout  modout   vss  {0.15f*wire*cscale}
.ends tspc23
