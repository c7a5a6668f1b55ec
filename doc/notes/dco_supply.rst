Ring supply drift and a regulated ring rail
===========================================

1 The failure
-------------

The ring runs under a PMOS header that the bias cell turns fully on, so its
speed follows the supply. At typical, band 47 at mid-scale of the fine bank
moved from 5.595 to 6.527 GHz over 0.665 to 0.735 V (933 MHz, 13.3 MHz a
mV) and by 710 MHz over -40 to 125 C. A fine LSB of band 47 at typical is
about 0.53 MHz at mid-scale (the dco bench's curves in the model case file
of the run of commit 75ff034), so the supply range moves the ring by about
1,750 fine LSB, against the 512 LSB (about 270 MHz) on either side of
mid-scale. A part that locks at one end of the supply range and drifts
slowly to the other rails its fine code, and loss of lock restarts the band
search. The figures in MHz are from scratch transients of the dco bench deck
made for commit 30a3cd9 (band 47, 12 counted cycles), not from a signoff
run; that DCO had a 9-bit fine bank of twice the present LSB.

Lock is held through a supply drift only as slow as the tracking gear
follows. The logic bench's drift cases ask for 0.0102 fine LSB a reference
cycle, 2.55 LSB a microsecond, which at band 47 and typical is 1.36 MHz a
microsecond, or about 0.10 mV a microsecond of supply. A faster supply move
drops lock, and with lock low the gate request falls and the far-end clock
stops until the loop pulls in again.

2 Candidate fix, not yet adopted
--------------------------------

A scratch study turned the header into the pass device of a one-stage
regulator. An NMOS error amplifier (slvt input pair, PMOS mirror load
returned to vdd) compares a divided copy of the ring rail with a
weak-inversion beta-multiplier reference that is itself supplied from the
rail. A start-up path pulls the header gate low while the rail is dead. The
header grows from 192 to 384 fins for dropout at ss and 0.665 V, and the
fixed ring loads drop from 40 to 25 fF a node to keep 6.5 GHz in the top
band at ss on the 0.55 V rail.

The study's figures, band 51 at mid-scale of that 9-bit fine bank, are
given below.

==========================  =============  ===============
condition                   header only    regulated rail
==========================  =============  ===============
0.665 to 0.735 V, 25 C      933 MHz        32 MHz
-40 to 125 C, 0.70 V        710 MHz        149 MHz
bias power                  0              2.3 uW
==========================  =============  ===============

It is not adopted, because a .noise run of the regulator with the ring
replaced by 450 ohm and the 500 fF rail capacitor gave 250 nV/sqrt(Hz) on the
rail, flat from 1 to 100 MHz. With 16 to 22 MHz of ring frequency per mV of
rail, that is about -50 dBc/Hz at 1 MHz against the -85 dBc/Hz that the
jitter budget allows the ring. The regulator also passes supply noise above
100 MHz (-9 dB at 100 MHz), it moves the output duty from 50.8 to 54.5 %
because the output inverter runs from vdd, and its start-up at ss, 0.665 V,
-40 C was not run. A quieter reference (more current, or a slow filter with a
fast pre-charge inside the 16-cycle bias step) is the next step.

The study's bias netlist is kept below for that work. It was simulated only
in the scratch study described above.

::

   * ===========================================================================
   * bias_reg.sp   regulator for the DCO ring rail
   * ===========================================================================
   .subckt bias_reg en vbp vring vdd vss
   
   * ---------------------------------------------------------------------------
   * Reference
   * ---------------------------------------------------------------------------
   * The beta multiplier runs from the regulated rail. From vdd its current
   * moved 6.6 % over the supply range through drain-induced barrier lowering.
   * vref is left unfiltered, because an RC on it held the start-up past 40 ns.
   Nrp1    vref  pg    vring vring      pmos_lvt nfin=4  $ 0.5 uA a fin, weak inversion
   Nrp2    pg    pg    vring vring      pmos_lvt nfin=4  $ mirror of Nrp1
   Rlift   vref  ng                     {44k*rscale}     $ PTAT lift sets the rail's slope
   Nrn1    ng    ng    vss   vss        nmos_lvt nfin=4  $ 0.5 uA a fin, weak inversion
   Nrn2    pg    ng    ns    vss        nmos_lvt nfin=32 $ 8 to 1 density gives the PTAT step
   Rptat   ns    vss                    {35k*rscale}     $ 2 uA from the PTAT step
   
   * ---------------------------------------------------------------------------
   * Start-up
   * ---------------------------------------------------------------------------
   Rsu     en    sx                     {1Meg*rscale}    $ 0.7 uA, beaten by Nsense
   Nsense  sx    ng    vss   vss        nmos_lvt nfin=4  $ sinks 2 uA once the core runs
   Nkick1  pg    sx    vss   vss        nmos_lvt nfin=1  $ starts the core, off in operation
   Nkick2  vbp   sx    vss   vss        nmos_lvt nfin=1  $ raises the rail while it is dead
   
   * ---------------------------------------------------------------------------
   * Error amplifier
   * ---------------------------------------------------------------------------
   Rtop    vring fb                     {82k*rscale}     $ rail at 1.82 times vref
   Rbot    fb    vss                    {100k*rscale}    $ 3 uA divider
   Nin1    da    fb    tail  vss        nmos_slvt nfin=4 $ low Vgs keeps the tail above 0.1 V
   Nin2    vbp   vref  tail  vss        nmos_slvt nfin=4 $ low Vgs keeps the tail above 0.1 V
   Nld1    da    da    vdd   vdd        pmos_lvt nfin=4  $ load on vdd, vbp follows the supply
   Nld2    vbp   da    vdd   vdd        pmos_lvt nfin=4  $ load on vdd, vbp follows the supply
   Ntail   tail  ng    vss   vss        nmos_lvt nfin=8  $ twice the core current, 4 uA
   Ccomp   vbp   vdd                    {30f*cscale}     $ dominant pole near 9 MHz
   
   * ---------------------------------------------------------------------------
   * Enable
   * ---------------------------------------------------------------------------
   Noff    vbp   en    vdd   vdd        pmos_lvt nfin=2  $ header off, beats the 4 uA tail
   
   * ---------------------------------------------------------------------------
   * Local nets
   * ---------------------------------------------------------------------------
   Cref    vref  vss {0.15f*cscale}
   Cpg     pg    vss {0.15f*cscale}
   Cng     ng    vss {0.15f*cscale}
   Cns     ns    vss {0.15f*cscale}
   Csx     sx    vss {0.15f*cscale}
   Cfb     fb    vss {0.15f*cscale}
   Cda     da    vss {0.15f*cscale}
   Ctail   tail  vss {0.15f*cscale}
   Cvbp    vbp   vss {0.15f*cscale}
   .ends bias_reg
