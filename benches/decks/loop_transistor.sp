mamspineclock closed loop, every block as transistors
* ============================================================================
* loop_transistor.sp   whole transistor loop with the clock spine
* ============================================================================

* ---------------------------------------------------------------------------
* Supply, reference and run parameters
* ---------------------------------------------------------------------------
vdd   vdd      0       {vdd}
rref  ref_src  ref_in  50      $ source impedance of the reference
.include loop_run.sp
.include ../../blocks/divider.sp

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------
* rst starts high and pulses low, because d_cosim inputs start at 0 and a
* reset held low from time 0 gives the logic no edge.
vrst  rst  0  pwl(0 {vdd} 10p {vdd} 15p 0 30p 0 35p {vdd})

* ---------------------------------------------------------------------------
* Reference buffer
* ---------------------------------------------------------------------------
xrefbuf  ref_in  ref  vdd  0  refbuf

* ---------------------------------------------------------------------------
* DCO
* ---------------------------------------------------------------------------
xbias  vdd  vbp  vdd  0  bias
xdco   vbp
+      band5 band4 band3 band2 band1 band0
+      fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+      prop3 prop2 prop1 prop0
+      out tap vring vdd 0
+      dco
.ic v(xdco.ring1)=0

* ---------------------------------------------------------------------------
* Divider and detector
* ---------------------------------------------------------------------------
xdivider  tap  p3 p2 p1 p0  restart  fb  vdd  0  divider
xbbpd     fb   ref  early  late  vdd  0  bbpd

* ---------------------------------------------------------------------------
* Spine
* ---------------------------------------------------------------------------
xsplitter  out  vring  sp    sn  vdd  0  splitter
xgate      sp   sn    en_req  regen_req  gp  gn  regen_en  vdd  0  gate
xdriver    gp   gn    np  nn  vdd  0  spine_driver
xlinep     np   fp    0  spine_line
xlinen     nn   fn    0  spine_line
xpair      fp   fn    regen_en  vdd  0  farend_pair
xrxp       fp   tapp  vdd  0  farend_rx
xrxn       fn   tapn  vdd  0  farend_rx

ctapp  tapp  0  {4f*cscale}   $ stands for the clock taps
ctapn  tapn  0  {4f*cscale}   $ matches ctapp

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
alogic [ref_d rst_d fb_d early_d late_d]
+      [band5_d band4_d band3_d band2_d band1_d band0_d
+       fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+       prop3_d prop2_d prop1_d prop0_d p3_d p2_d p1_d p0_d
+       restart_d en_req_d regen_req_d lock_d cal_fail_d]
+      logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["loop_top"] delay={logic_delay}

* ---------------------------------------------------------------------------
* Bridges to the blocks
* ---------------------------------------------------------------------------
* A bridge straight onto gates alone aborted with a time step too small, so
* each drives through 1 kOhm into 2 fF of line.
abridge_band5     [band5_d]       [band5_source]  bridge_out
rline_band5       band5_source    band5           1k   $ 2 ps RC with cline_band5
cline_band5       band5           0               2f   $ short line at the pins
abridge_band4     [band4_d]       [band4_source]  bridge_out
rline_band4       band4_source    band4           1k   $ matches rline_band5
cline_band4       band4           0               2f   $ matches cline_band5
abridge_band3     [band3_d]       [band3_source]  bridge_out
rline_band3       band3_source    band3           1k   $ matches rline_band5
cline_band3       band3           0               2f   $ matches cline_band5
abridge_band2     [band2_d]       [band2_source]  bridge_out
rline_band2       band2_source    band2           1k   $ matches rline_band5
cline_band2       band2           0               2f   $ matches cline_band5
abridge_band1     [band1_d]       [band1_source]  bridge_out
rline_band1       band1_source    band1           1k   $ matches rline_band5
cline_band1       band1           0               2f   $ matches cline_band5
abridge_band0     [band0_d]       [band0_source]  bridge_out
rline_band0       band0_source    band0           1k   $ matches rline_band5
cline_band0       band0           0               2f   $ matches cline_band5
abridge_fine9     [fine9_d]       [fine9_source]  bridge_out
rline_fine9       fine9_source    fine9           1k   $ matches rline_band5
cline_fine9       fine9           0               2f   $ matches cline_band5
abridge_fine8     [fine8_d]       [fine8_source]  bridge_out
rline_fine8       fine8_source    fine8           1k   $ matches rline_band5
cline_fine8       fine8           0               2f   $ matches cline_band5
abridge_fine7     [fine7_d]       [fine7_source]  bridge_out
rline_fine7       fine7_source    fine7           1k   $ matches rline_band5
cline_fine7       fine7           0               2f   $ matches cline_band5
abridge_fine6     [fine6_d]       [fine6_source]  bridge_out
rline_fine6       fine6_source    fine6           1k   $ matches rline_band5
cline_fine6       fine6           0               2f   $ matches cline_band5
abridge_fine5     [fine5_d]       [fine5_source]  bridge_out
rline_fine5       fine5_source    fine5           1k   $ matches rline_band5
cline_fine5       fine5           0               2f   $ matches cline_band5
abridge_fine4     [fine4_d]       [fine4_source]  bridge_out
rline_fine4       fine4_source    fine4           1k   $ matches rline_band5
cline_fine4       fine4           0               2f   $ matches cline_band5
abridge_fine3     [fine3_d]       [fine3_source]  bridge_out
rline_fine3       fine3_source    fine3           1k   $ matches rline_band5
cline_fine3       fine3           0               2f   $ matches cline_band5
abridge_fine2     [fine2_d]       [fine2_source]  bridge_out
rline_fine2       fine2_source    fine2           1k   $ matches rline_band5
cline_fine2       fine2           0               2f   $ matches cline_band5
abridge_fine1     [fine1_d]       [fine1_source]  bridge_out
rline_fine1       fine1_source    fine1           1k   $ matches rline_band5
cline_fine1       fine1           0               2f   $ matches cline_band5
abridge_fine0     [fine0_d]       [fine0_source]  bridge_out
rline_fine0       fine0_source    fine0           1k   $ matches rline_band5
cline_fine0       fine0           0               2f   $ matches cline_band5
abridge_prop3     [prop3_d]       [prop3_source]  bridge_out
rline_prop3       prop3_source    prop3           1k   $ matches rline_band5
cline_prop3       prop3           0               2f   $ matches cline_band5
abridge_prop2     [prop2_d]       [prop2_source]  bridge_out
rline_prop2       prop2_source    prop2           1k   $ matches rline_band5
cline_prop2       prop2           0               2f   $ matches cline_band5
abridge_prop1     [prop1_d]       [prop1_source]  bridge_out
rline_prop1       prop1_source    prop1           1k   $ matches rline_band5
cline_prop1       prop1           0               2f   $ matches cline_band5
abridge_prop0     [prop0_d]       [prop0_source]  bridge_out
rline_prop0       prop0_source    prop0           1k   $ matches rline_band5
cline_prop0       prop0           0               2f   $ matches cline_band5
abridge_p3        [p3_d]          [p3_source]     bridge_out
rline_p3          p3_source       p3              1k   $ matches rline_band5
cline_p3          p3              0               2f   $ matches cline_band5
abridge_p2        [p2_d]          [p2_source]     bridge_out
rline_p2          p2_source       p2              1k   $ matches rline_band5
cline_p2          p2              0               2f   $ matches cline_band5
abridge_p1        [p1_d]          [p1_source]     bridge_out
rline_p1          p1_source       p1              1k   $ matches rline_band5
cline_p1          p1              0               2f   $ matches cline_band5
abridge_p0        [p0_d]          [p0_source]     bridge_out
rline_p0          p0_source       p0              1k   $ matches rline_band5
cline_p0          p0              0               2f   $ matches cline_band5
abridge_restart   [restart_d]     [restart_source] bridge_out
rline_restart     restart_source  restart         1k   $ matches rline_band5
cline_restart     restart         0               2f   $ matches cline_band5
abridge_en_req    [en_req_d]      [en_req_source] bridge_out
rline_en_req      en_req_source   en_req          1k   $ matches rline_band5
cline_en_req      en_req          0               2f   $ matches cline_band5
abridge_regen_req [regen_req_d]   [regen_req_source] bridge_out
rline_regen_req   regen_req_source regen_req       1k   $ matches rline_band5
cline_regen_req   regen_req       0               2f   $ matches cline_band5

* ---------------------------------------------------------------------------
* Bridges to the logic
* ---------------------------------------------------------------------------
abridge_ref     [ref]       [ref_d]     bridge_in
Nbridgep_ref    ref_gate    ref    vdd  vdd  pmos_lvt  nfin=1   $ gate load of a logic input
Nbridgen_ref    ref_gate    ref    0    0    nmos_lvt  nfin=1   $ matches Nbridgep_ref
cbridge_ref     ref_gate    0      {0.15f*cscale}               $ one local net
abridge_rst     [rst]       [rst_d]     bridge_in
abridge_fb      [fb]        [fb_d]      bridge_in
Nbridgep_fb     fb_gate     fb     vdd  vdd  pmos_lvt  nfin=1   $ matches Nbridgep_ref
Nbridgen_fb     fb_gate     fb     0    0    nmos_lvt  nfin=1   $ matches Nbridgen_ref
cbridge_fb      fb_gate     0      {0.15f*cscale}               $ matches cbridge_ref
abridge_early   [early]     [early_d]   bridge_in
Nbridgep_early  early_gate  early  vdd  vdd  pmos_lvt  nfin=1   $ matches Nbridgep_ref
Nbridgen_early  early_gate  early  0    0    nmos_lvt  nfin=1   $ matches Nbridgen_ref
cbridge_early   early_gate  0      {0.15f*cscale}               $ matches cbridge_ref
abridge_late    [late]      [late_d]    bridge_in
Nbridgep_late   late_gate   late   vdd  vdd  pmos_lvt  nfin=1   $ matches Nbridgep_ref
Nbridgen_late   late_gate   late   0    0    nmos_lvt  nfin=1   $ matches Nbridgen_ref
cbridge_late    late_gate   0      {0.15f*cscale}               $ matches cbridge_ref

.model bridge_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
+                 rise_delay={bridge_delay} fall_delay={bridge_delay}
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                 t_rise={code_edge} t_fall={code_edge}

* ---------------------------------------------------------------------------
* Tolerances
* ---------------------------------------------------------------------------
* The DCO bench and the detector swap both stopped with a time step too
* small at the default tolerances.
.options abstol=1e-10 chgtol=1e-16
.csparam threshold={vdd/2}

* ---------------------------------------------------------------------------
* Transient, supply current and FB offset a cycle
* ---------------------------------------------------------------------------
* The run starts from zero with uic, because the TSPC divider has no
* operating point. The logic holds it in restart until reset is released.
*
* With the spine switching, the supply current is also taken over whole
* REF cycles from the first REF edge after the true gate output rises to
* REF edge switching_edges (the last when 0), and the far-end waves are
* written for the bench to reduce to edges.
.control
set num_threads=1
if xspice_trtol > 0
  set xtrtol=$&xspice_trtol
end
tran 1p $&stop_time 0 $&max_step uic
let tran_end = time[length(time)-1]
print tran_end
meas tran supply_current avg i(vdd) from=$&supply_from to=$&stop_time
let supply_ma = -supply_current * 1e3
print supply_ma
if switching = 1
  meas tran gate_open when v(gp)=$&threshold rise=1
  meas tran on_start when v(ref)=$&threshold rise=1 td=$&gate_open
  if switching_edges > 0
    meas tran on_stop when v(ref)=$&threshold rise=$&switching_edges
  else
    meas tran on_stop when v(ref)=$&threshold rise=last
  end
  meas tran switching_current avg i(vdd) from=$&on_start to=$&on_stop
  let switching_ma = -switching_current * 1e3
  print switching_ma
  let switching_from_ns = on_start * 1e9
  let switching_to_ns = on_stop * 1e9
  print switching_from_ns
  print switching_to_ns
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  wrdata farend.txt v(out) v(gp) v(fp) v(fn)
end
let k = 1
while k <= cycles
  meas tran ref_edge when v(ref)=$&threshold rise=$&k
  let window = ref_edge - 2e-9
  meas tran fb_delay trig v(ref) val=$&threshold rise=$&k targ v(fb) val=$&threshold td=$&window rise=1
  let offset = fb_delay * 1e12
  echo "edges $&k $&ref_edge $&offset"
  let k = k + 1
end
.endc
.end
