mamspineclock closed loop, behavioural blocks
* ============================================================================
* loop_model.sp   behavioural loop around the co-simulated logic
* ============================================================================

* ---------------------------------------------------------------------------
* Supply and run parameters
* ---------------------------------------------------------------------------
vdd  vdd  0  {vdd}
.include loop_run.sp

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------
* rst starts high and pulses low, because d_cosim inputs start at 0 and a
* reset held low from time 0 gives the logic no edge.
vrst  rst  0  pwl(0 {vdd} 10p {vdd} 15p 0 30p 0 35p {vdd})

* ---------------------------------------------------------------------------
* Reference into the logic
* ---------------------------------------------------------------------------
arefbuf  [ref_in]  [ref_d]  bridge_in

* ---------------------------------------------------------------------------
* DCO and divider
* ---------------------------------------------------------------------------
Ndco  vbp
+     band5 band4 band3 band2 band1 band0
+     fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+     prop3 prop2 prop1 prop0
+     out tap p3 p2 p1 p0 restart fb noise vdd 0
+     dco_model
rbp   vbp  0  1meg          $ DC path for the model's unused bias pin
cout  out  0  {1f*cscale}   $ small load on the model's 200 Ohm output

* ---------------------------------------------------------------------------
* Detector
* ---------------------------------------------------------------------------
abbpd  ref_d  fb_d  null  null  late_d  early_d  detector_model

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
* The detector balances with FB and REF changing in the same instant, and
* the co-simulation then stalled at the logic's inputs. FB reaches the FB
* counter 50 ps later, which it does not mind.
afbcount  fb_d  fb_count_d  fb_count_delay
.model fb_count_delay d_buffer rise_delay=50p fall_delay=50p

alogic [ref_d rst_d fb_count_d early_d late_d]
+      [band5_d band4_d band3_d band2_d band1_d band0_d
+       fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+       prop3_d prop2_d prop1_d prop0_d p3_d p2_d p1_d p0_d
+       restart_d en_req_d regen_req_d lock_d cal_fail_d]
+      logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["loop_top"] delay={logic_delay}

* ---------------------------------------------------------------------------
* Bridges
* ---------------------------------------------------------------------------
abridge_band5    [band5_d]    [band5]    bridge_out
abridge_band4    [band4_d]    [band4]    bridge_out
abridge_band3    [band3_d]    [band3]    bridge_out
abridge_band2    [band2_d]    [band2]    bridge_out
abridge_band1    [band1_d]    [band1]    bridge_out
abridge_band0    [band0_d]    [band0]    bridge_out
abridge_fine9    [fine9_d]    [fine9]    bridge_out
abridge_fine8    [fine8_d]    [fine8]    bridge_out
abridge_fine7    [fine7_d]    [fine7]    bridge_out
abridge_fine6    [fine6_d]    [fine6]    bridge_out
abridge_fine5    [fine5_d]    [fine5]    bridge_out
abridge_fine4    [fine4_d]    [fine4]    bridge_out
abridge_fine3    [fine3_d]    [fine3]    bridge_out
abridge_fine2    [fine2_d]    [fine2]    bridge_out
abridge_fine1    [fine1_d]    [fine1]    bridge_out
abridge_fine0    [fine0_d]    [fine0]    bridge_out
abridge_prop3    [prop3_d]    [prop3]    bridge_out
abridge_prop2    [prop2_d]    [prop2]    bridge_out
abridge_prop1    [prop1_d]    [prop1]    bridge_out
abridge_prop0    [prop0_d]    [prop0]    bridge_out
abridge_p3       [p3_d]       [p3]       bridge_out
abridge_p2       [p2_d]       [p2]       bridge_out
abridge_p1       [p1_d]       [p1]       bridge_out
abridge_p0       [p0_d]       [p0]       bridge_out
abridge_restart  [restart_d]  [restart]  bridge_out
abridge_fb       [fb]         [fb_d]     bridge_in
abridge_rst      [rst]        [rst_d]    bridge_in

.model bridge_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
+                 rise_delay={bridge_delay} fall_delay={bridge_delay}
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                 t_rise={code_edge} t_fall={code_edge}

* ---------------------------------------------------------------------------
* Transient and waves
* ---------------------------------------------------------------------------
.control
* the behavioural DCO, compiled into the run folder
pre_osdi dco.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 10p $&stop_time 0 $&max_step
wrdata waves.txt v(ref_in) v(fb)
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
