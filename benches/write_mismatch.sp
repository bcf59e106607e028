write_mismatch: one word written twice running over fresh values and read back, four columns
* written by scripts/gen_write_mismatch.py, do not edit
* scripts/check_write_mismatch.py takes the bench's figures from write_waves.txt

vsup vdd 0 {vdd}

* clock and inputs through kit buffers
vclk clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10.0n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vce ce_src 0 pwl(0 {1*vdd})
xbce ce_src 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
vwe we_src 0 pwl(0 {1*vdd} 17.000n {1*vdd} 17.050n {0*vdd})
xbwe we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
vaddr0 addr0_src 0 pwl(0 {1*vdd})
xbaddr0 addr0_src 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
vaddr1 addr1_src 0 pwl(0 {0*vdd})
xbaddr1 addr1_src 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
vaddr2 addr2_src 0 pwl(0 {0*vdd})
xbaddr2 addr2_src 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
vaddr3 addr3_src 0 pwl(0 {1*vdd})
xbaddr3 addr3_src 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2
vdin0 din0_src 0 pwl(0 {0*vdd})
xbdin0 din0_src 0 0 vdd vdd din0 sky130_fd_sc_hd__buf_2
vdin1 din1_src 0 pwl(0 {1*vdd} 7.000n {1*vdd} 7.050n {0*vdd})
xbdin1 din1_src 0 0 vdd vdd din1 sky130_fd_sc_hd__buf_2
vdin2 din2_src 0 pwl(0 {0*vdd} 7.000n {0*vdd} 7.050n {1*vdd} 17.000n {1*vdd} 17.050n {0*vdd})
xbdin2 din2_src 0 0 vdd vdd din2 sky130_fd_sc_hd__buf_2
vdin3 din3_src 0 pwl(0 {1*vdd} 17.000n {1*vdd} 17.050n {0*vdd})
xbdin3 din3_src 0 0 vdd vdd din3 sky130_fd_sc_hd__buf_2

* the macro's registers for ce, we, the address and the four data bits, and its clock
* buffer; the din flops sit on the main clock, and the din clock gate stands as load
xclkbuf clk ck ckb vdd 0 regs_clock
xffce ce ck ckb ce_q vdd 0 regs_dff
xffwe we ck ckb we_q vdd 0 regs_dff
xffa0 addr0 ck ckb a0_q vdd 0 regs_dff
xffa1 addr1 ck ckb a1_q vdd 0 regs_dff
xffa2 addr2 ck ckb a2_q vdd 0 regs_dff
xffa3 addr3 ck ckb a3_q vdd 0 regs_dff
xffd0 din0 ck ckb d0_q vdd 0 regs_dff
xffd1 din1 ck ckb d1_q vdd 0 regs_dff
xffd2 din2 ck ckb d2_q vdd 0 regs_dff
xffd3 din3 ck ckb d3_q vdd 0 regs_dff
cclk_gate clk 0 10.4f
cck_gate ck 0 1.6f
cckb_gate ckb 0 1.1f

xctl clk ce_q we_q rrbl pc_b rwl_en wwl_en wpulse sen vdd 0 control

* decoder path of the written word; the other rows' lines stay at vss, as their drivers
* hold them
xplo a0_q a1_q plo0 plo1 plo2 plo3 vdd 0 rdec_pre
xphi a2_q a3_q phi0 phi1 phi2 phi3 vdd 0 rdec_pre
xrow plo1 phi2 rwl_en wwl_en rwl wwl vdd 0 rdec_row
cplo0 plo0 0 10.4f
cphi0 phi0 0 10.4f
cplo1 plo1 0 7.8f
cphi1 phi1 0 10.4f
cplo2 plo2 0 10.4f
cphi2 phi2 0 7.8f
cplo3 plo3 0 10.4f
cphi3 phi3 0 10.4f
crwl_en rwl_en 0 95.8f
cwwl_en wwl_en 0 95.8f

* column periphery and the next stage on dout
xcol0 rbl0 pc_b wpulse d0_q sen dout0 wz0 wo0 vdd 0 column_io
xload0 dout0 0 0 vdd vdd load0 sky130_fd_sc_hd__buf_2
cload0 dout0 0 5f
xcol1 rbl1 pc_b wpulse d1_q sen dout1 wz1 wo1 vdd 0 column_io
xload1 dout1 0 0 vdd vdd load1 sky130_fd_sc_hd__buf_2
cload1 dout1 0 5f
xcol2 rbl2 pc_b wpulse d2_q sen dout2 wz2 wo2 vdd 0 column_io
xload2 dout2 0 0 vdd vdd load2 sky130_fd_sc_hd__buf_2
cload2 dout2 0 5f
xcol3 rbl3 pc_b wpulse d3_q sen dout3 wz3 wo3 vdd 0 column_io
xload3 dout3 0 0 vdd vdd load3 sky130_fd_sc_hd__buf_2
cload3 dout3 0 5f

* columns with cells, and the replica read column
.include $ROOT/benches/write_mismatch/columns.spice

* the row's gates in the columns left out, as devices so that their charge follows the
* channel; one device each, since a load needs no mismatch of its own
xrwl_gates 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=1.44 as=1.44 pd=13.56 ps=13.56
xwwl_gates 0 wwl 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=3.36 as=3.48 pd=30.72 ps=30.96

* wires of the array
crwl rwl 0 30.0f
cwwl wwl 0 30.0f
cwz0 wz0 0 14.0f
cwo0 wo0 0 14.0f
crbl0 rbl0 0 13.5f
cwz1 wz1 0 14.0f
cwo1 wo1 0 14.0f
crbl1 rbl1 0 13.5f
cwz2 wz2 0 14.0f
cwo2 wo2 0 14.0f
crbl2 rbl2 0 13.5f
cwz3 wz3 0 14.0f
cwo3 wo3 0 14.0f
crbl3 rbl3 0 13.5f
crrbl rrbl 0 20.8f

* the columns left out on the control lines, and the lines' wire
cwpulse wpulse 0 103.6f
csen sen 0 63.4f
cpc_b pc_b 0 25.6f

* stored words: a switch holds each high node at vdd through the operating point, where
* its on pfet keeps it, and the floating low and the access nodes settle to their
* leakage-held levels
.include $ROOT/benches/write_mismatch/stored_words.spice
* sequencer idle and the write replica holding its 0, as in the macro bench; with nodesets
* alone the solver can settle a nor latch with both nodes near mid-supply
shold_xctl_read_run xctl.read_run 0 hold_on 0 hold_sw
shold_xctl_read_run_b xctl.read_run_b vdd hold_on 0 hold_sw
shold_xctl_write_run xctl.write_run 0 hold_on 0 hold_sw
shold_xctl_write_run_b xctl.write_run_b vdd hold_on 0 hold_sw
shold_xctl_done xctl.done 0 hold_on 0 hold_sw
shold_xctl_done_b xctl.done_b vdd hold_on 0 hold_sw
shold_xctl_back xctl.back 0 hold_on 0 hold_sw
shold_xctl_back_b xctl.back_b vdd hold_on 0 hold_sw
shold_xctl_xrep_qb xctl.xrep.qb vdd hold_on 0 hold_sw
* the output latches start at 0
shold_xcol0_latch xcol0.latch 0 hold_on 0 hold_sw
shold_xcol1_latch xcol1.latch 0 hold_on 0 hold_sw
shold_xcol2_latch xcol2.latch 0 hold_on 0 hold_sw
shold_xcol3_latch xcol3.latch 0 hold_on 0 hold_sw

.control
* the floating lows settle in the operating point, so gmin stays low, and a point that
* fails ends the run rather than falling back to a transient
option num_threads=1 klu gmin=1e-15 itl1=200 gminsteps=20 srcsteps=20
optran 1 1 1 0 10u 0
save v(vdd) v(wwl) v(xctl.xrep.q) v(wz0) v(wz1) v(wo1) v(wz2) v(wo2) v(wo3) v(dout0) v(dout1) v(dout2) v(dout3) v(xr0c0.q) v(xr0c0.qb) v(xr1c0.q) v(xr1c0.qb) v(xr2c0.q) v(xr2c0.qb) v(xr3c0.q) v(xr3c0.qb) v(xr4c0.q) v(xr4c0.qb) v(xr5c0.q) v(xr5c0.qb) v(xr6c0.q) v(xr6c0.qb) v(xr7c0.q) v(xr7c0.qb) v(xr8c0.q) v(xr8c0.qb) v(xr9c0.q) v(xr9c0.qb) v(xr10c0.q) v(xr10c0.qb) v(xr11c0.q) v(xr11c0.qb) v(xr12c0.q) v(xr12c0.qb) v(xr13c0.q) v(xr13c0.qb) v(xr14c0.q) v(xr14c0.qb) v(xr15c0.q) v(xr15c0.qb) v(xr0c1.q) v(xr0c1.qb) v(xr1c1.q) v(xr1c1.qb) v(xr2c1.q) v(xr2c1.qb) v(xr3c1.q) v(xr3c1.qb) v(xr4c1.q) v(xr4c1.qb) v(xr5c1.q) v(xr5c1.qb) v(xr6c1.q) v(xr6c1.qb) v(xr7c1.q) v(xr7c1.qb) v(xr8c1.q) v(xr8c1.qb) v(xr9c1.q) v(xr9c1.qb) v(xr10c1.q) v(xr10c1.qb) v(xr11c1.q) v(xr11c1.qb) v(xr12c1.q) v(xr12c1.qb) v(xr13c1.q) v(xr13c1.qb) v(xr14c1.q) v(xr14c1.qb) v(xr15c1.q) v(xr15c1.qb) v(xr0c2.q) v(xr0c2.qb) v(xr1c2.q) v(xr1c2.qb) v(xr2c2.q) v(xr2c2.qb) v(xr3c2.q) v(xr3c2.qb) v(xr4c2.q) v(xr4c2.qb) v(xr5c2.q) v(xr5c2.qb) v(xr6c2.q) v(xr6c2.qb) v(xr7c2.q) v(xr7c2.qb) v(xr8c2.q) v(xr8c2.qb) v(xr9c2.q) v(xr9c2.qb) v(xr10c2.q) v(xr10c2.qb) v(xr11c2.q) v(xr11c2.qb) v(xr12c2.q) v(xr12c2.qb) v(xr13c2.q) v(xr13c2.qb) v(xr14c2.q) v(xr14c2.qb) v(xr15c2.q) v(xr15c2.qb) v(xr0c3.q) v(xr0c3.qb) v(xr1c3.q) v(xr1c3.qb) v(xr2c3.q) v(xr2c3.qb) v(xr3c3.q) v(xr3c3.qb) v(xr4c3.q) v(xr4c3.qb) v(xr5c3.q) v(xr5c3.qb) v(xr6c3.q) v(xr6c3.qb) v(xr7c3.q) v(xr7c3.qb) v(xr8c3.q) v(xr8c3.qb) v(xr9c3.q) v(xr9c3.qb) v(xr10c3.q) v(xr10c3.qb) v(xr11c3.q) v(xr11c3.qb) v(xr12c3.q) v(xr12c3.qb) v(xr13c3.q) v(xr13c3.qb) v(xr14c3.q) v(xr14c3.qb) v(xr15c3.q) v(xr15c3.qb)
tran 20p 27.0n

* one time column, named columns, and every value to 18 digits
set wr_singlescale
set wr_vecnames
set numdgt=17
wrdata write_waves.txt all
.endc

.end
