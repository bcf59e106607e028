* stored words of the margin bench, held through the operating point
* written by scripts/gen_benches.py, do not edit
* hold switches, open from 1 ps on
.model hold_sw sw vt=0.5 vh=0 ron=1 roff=1e18
vhold_on hold_on 0 pwl(0 1 1p 0)
shold_xr0c0_q xr0c0.q vdd hold_on 0 hold_sw
shold_xr1c0_q xr1c0.q vdd hold_on 0 hold_sw
shold_xr2c0_q xr2c0.q vdd hold_on 0 hold_sw
shold_xr3c0_q xr3c0.q vdd hold_on 0 hold_sw
shold_xr4c0_q xr4c0.q vdd hold_on 0 hold_sw
shold_xr5c0_qb xr5c0.qb vdd hold_on 0 hold_sw
shold_xr6c0_q xr6c0.q vdd hold_on 0 hold_sw
shold_xr7c0_q xr7c0.q vdd hold_on 0 hold_sw
shold_xr8c0_q xr8c0.q vdd hold_on 0 hold_sw
shold_xr9c0_q xr9c0.q vdd hold_on 0 hold_sw
shold_xr10c0_q xr10c0.q vdd hold_on 0 hold_sw
shold_xr11c0_q xr11c0.q vdd hold_on 0 hold_sw
shold_xr12c0_q xr12c0.q vdd hold_on 0 hold_sw
shold_xr13c0_q xr13c0.q vdd hold_on 0 hold_sw
shold_xr14c0_q xr14c0.q vdd hold_on 0 hold_sw
shold_xr15c0_q xr15c0.q vdd hold_on 0 hold_sw
shold_xr0c1_qb xr0c1.qb vdd hold_on 0 hold_sw
shold_xr1c1_qb xr1c1.qb vdd hold_on 0 hold_sw
shold_xr2c1_qb xr2c1.qb vdd hold_on 0 hold_sw
shold_xr3c1_qb xr3c1.qb vdd hold_on 0 hold_sw
shold_xr4c1_qb xr4c1.qb vdd hold_on 0 hold_sw
shold_xr5c1_q xr5c1.q vdd hold_on 0 hold_sw
shold_xr6c1_qb xr6c1.qb vdd hold_on 0 hold_sw
shold_xr7c1_qb xr7c1.qb vdd hold_on 0 hold_sw
shold_xr8c1_qb xr8c1.qb vdd hold_on 0 hold_sw
shold_xr9c1_qb xr9c1.qb vdd hold_on 0 hold_sw
shold_xr10c1_qb xr10c1.qb vdd hold_on 0 hold_sw
shold_xr11c1_qb xr11c1.qb vdd hold_on 0 hold_sw
shold_xr12c1_qb xr12c1.qb vdd hold_on 0 hold_sw
shold_xr13c1_qb xr13c1.qb vdd hold_on 0 hold_sw
shold_xr14c1_qb xr14c1.qb vdd hold_on 0 hold_sw
shold_xr15c1_qb xr15c1.qb vdd hold_on 0 hold_sw
shold_xr0c2_qb xr0c2.qb vdd hold_on 0 hold_sw
shold_xr1c2_qb xr1c2.qb vdd hold_on 0 hold_sw
shold_xr2c2_qb xr2c2.qb vdd hold_on 0 hold_sw
shold_xr3c2_qb xr3c2.qb vdd hold_on 0 hold_sw
shold_xr4c2_qb xr4c2.qb vdd hold_on 0 hold_sw
shold_xr5c2_qb xr5c2.qb vdd hold_on 0 hold_sw
shold_xr6c2_qb xr6c2.qb vdd hold_on 0 hold_sw
shold_xr7c2_qb xr7c2.qb vdd hold_on 0 hold_sw
shold_xr8c2_qb xr8c2.qb vdd hold_on 0 hold_sw
shold_xr9c2_qb xr9c2.qb vdd hold_on 0 hold_sw
shold_xr10c2_qb xr10c2.qb vdd hold_on 0 hold_sw
shold_xr11c2_qb xr11c2.qb vdd hold_on 0 hold_sw
shold_xr12c2_qb xr12c2.qb vdd hold_on 0 hold_sw
shold_xr13c2_qb xr13c2.qb vdd hold_on 0 hold_sw
shold_xr14c2_qb xr14c2.qb vdd hold_on 0 hold_sw
shold_xr15c2_qb xr15c2.qb vdd hold_on 0 hold_sw
shold_xr0c3_q xr0c3.q vdd hold_on 0 hold_sw
shold_xr1c3_q xr1c3.q vdd hold_on 0 hold_sw
shold_xr2c3_q xr2c3.q vdd hold_on 0 hold_sw
shold_xr3c3_q xr3c3.q vdd hold_on 0 hold_sw
shold_xr4c3_q xr4c3.q vdd hold_on 0 hold_sw
shold_xr5c3_q xr5c3.q vdd hold_on 0 hold_sw
shold_xr6c3_q xr6c3.q vdd hold_on 0 hold_sw
shold_xr7c3_q xr7c3.q vdd hold_on 0 hold_sw
shold_xr8c3_q xr8c3.q vdd hold_on 0 hold_sw
shold_xr9c3_q xr9c3.q vdd hold_on 0 hold_sw
shold_xr10c3_q xr10c3.q vdd hold_on 0 hold_sw
shold_xr11c3_q xr11c3.q vdd hold_on 0 hold_sw
shold_xr12c3_q xr12c3.q vdd hold_on 0 hold_sw
shold_xr13c3_q xr13c3.q vdd hold_on 0 hold_sw
shold_xr14c3_q xr14c3.q vdd hold_on 0 hold_sw
shold_xr15c3_q xr15c3.q vdd hold_on 0 hold_sw
* the sequencer idle, the flops holding what their inputs give, the output latches at 0
shold_xctl_read_run xctl.read_run 0 hold_on 0 hold_sw
shold_xctl_read_run_b xctl.read_run_b vdd hold_on 0 hold_sw
shold_xctl_write_run xctl.write_run 0 hold_on 0 hold_sw
shold_xctl_write_run_b xctl.write_run_b vdd hold_on 0 hold_sw
shold_xctl_done xctl.done 0 hold_on 0 hold_sw
shold_xctl_done_b xctl.done_b vdd hold_on 0 hold_sw
shold_xctl_back xctl.back 0 hold_on 0 hold_sw
shold_xctl_back_b xctl.back_b vdd hold_on 0 hold_sw
shold_xctl_xrep_qb xctl.xrep.qb vdd hold_on 0 hold_sw
shold_xffce_s xffce.s 0 hold_on 0 hold_sw
shold_xffwe_s xffwe.s vdd hold_on 0 hold_sw
shold_xffa0_s xffa0.s 0 hold_on 0 hold_sw
shold_xffa1_s xffa1.s vdd hold_on 0 hold_sw
shold_xffa2_s xffa2.s 0 hold_on 0 hold_sw
shold_xffa3_s xffa3.s vdd hold_on 0 hold_sw
shold_xcol0_latch xcol0.latch 0 hold_on 0 hold_sw
shold_xcol1_latch xcol1.latch 0 hold_on 0 hold_sw
shold_xcol2_latch xcol2.latch 0 hold_on 0 hold_sw
shold_xcol3_latch xcol3.latch 0 hold_on 0 hold_sw
