* ============================================================================
* splitter.sp   complementary pair from the single-ended DCO output
* ============================================================================
.subckt splitter in outp outn vdd vss

* ---------------------------------------------------------------------------
* True path, two inverters
* ---------------------------------------------------------------------------
* The DCO output is high for 50.8 to 51.6 % of the period, because the
* ring's starved pull-up is slower than its pull-down. The output stages
* below are skewed to take that out, so that both spine lines reach the far
* end near 50 %.
Nmp1   mid   in    vdd   vdd   pmos_lvt  nfin=2   $ light load on the DCO output stage
Nmn1   mid   in    vss   vss   nmos_lvt  nfin=2   $ matches Nmp1, lvt n and p are balanced
Nmp2   outp  mid   vdd   vdd   pmos_lvt  nfin=4   $ fanout 2 into the gate inputs
Nmn2   outp  mid   vss   vss   nmos_lvt  nfin=5   $ one fin over Nmp2, ends the true high time early

* ---------------------------------------------------------------------------
* Complement path, pass gate and one inverter
* ---------------------------------------------------------------------------
* The always-on pass gate matches the delay of the first inverter of the
* true path, and the weak cross-coupled pair below aligns what is left.
Nmp3   pass  vss   in    vdd   pmos_lvt  nfin=2   $ same input load as Nmp1
Nmn3   pass  vdd   in    vss   nmos_lvt  nfin=2   $ same input load as Nmn1
Nmp4   outn  pass  vdd   vdd   pmos_lvt  nfin=5   $ one fin over Nmn4, ends the complement low time early
Nmn4   outn  pass  vss   vss   nmos_lvt  nfin=3   $ one fin short, starts the complement low time late

* ---------------------------------------------------------------------------
* Output cross-coupling
* ---------------------------------------------------------------------------
Nmp5   outn  outp  vdd   vdd   pmos_lvt  nfin=1   $ a quarter of the output drive, aligns without latching
Nmn5   outn  outp  vss   vss   nmos_lvt  nfin=1   $ matches Nmp5
Nmp6   outp  outn  vdd   vdd   pmos_lvt  nfin=1   $ mirror of Nmp5
Nmn6   outp  outn  vss   vss   nmos_lvt  nfin=1   $ mirror of Nmn5

* ---------------------------------------------------------------------------
* Local-net loads
* ---------------------------------------------------------------------------
Cmid   mid   vss   {0.15f*wire*cscale}
Cpass  pass  vss   {0.15f*wire*cscale}
Coutp  outp  vss   {0.15f*wire*cscale}
Coutn  outn  vss   {0.15f*wire*cscale}
.ends splitter
