write_mismatch: one word written twice running and read back, three columns
* written by scripts/gen_write_mismatch.py, do not edit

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

* the macro's registers for ce, we, the address and the three data bits, and its
* clock buffer; the other 13 din flops sit on the gated din clock, whose gate's latch
* stands as clock load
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
cck ck 0 1.6f
cckb ckb 0 1.1f
xctl clk ce_q we_q rrbl pc_b park wl_en wz_en wo_en wr_step wr_en sen vdd 0 control

* decoder path of the written word; the other rows' nand inputs and enable gates
* stand as loads, and their lines are held at vss as their drivers hold them
xplo a0_q a1_q plo0 plo1 plo2 plo3 vdd 0 rdec_pre
xphi a2_q a3_q phi0 phi1 phi2 phi3 vdd 0 rdec_pre
xrow plo1 phi2 wl_en wz_en wo_en wl wz wo vdd 0 rdec_row
cplo0 plo0 0 10.4f
cphi0 phi0 0 10.4f
cplo1 plo1 0 7.8f
cphi1 phi1 0 10.4f
cplo2 plo2 0 10.4f
cphi2 phi2 0 7.8f
cplo3 plo3 0 10.4f
cphi3 phi3 0 10.4f
cwl_en wl_en 0 95.8f
cwz_en wz_en 0 95.8f
cwo_en wo_en 0 95.8f

* column periphery
xcol0 bl0 rbl0 pc_b park wr_step wr_en d0_q sen dout0 vdd 0 column_io
xload0 dout0 0 0 vdd vdd load0 sky130_fd_sc_hd__buf_2
cload0 dout0 0 5f
xcol1 bl1 rbl1 pc_b park wr_step wr_en d1_q sen dout1 vdd 0 column_io
xload1 dout1 0 0 vdd vdd load1 sky130_fd_sc_hd__buf_2
cload1 dout1 0 5f
xcol2 bl2 rbl2 pc_b park wr_step wr_en d2_q sen dout2 vdd 0 column_io
xload2 dout2 0 0 vdd vdd load2 sky130_fd_sc_hd__buf_2
cload2 dout2 0 5f

* columns with cells, and the replica read column
.include $ROOT/benches/write_mismatch/columns.spice
crrbl rrbl 0 10f

* the other columns as loads, and the wires of the array and macro
cwl wl 0 90.2f
cwz wz 0 69.4f
cwo wo 0 33.0f
cbl0 bl0 0 6f
crbl0 rbl0 0 6f
cbl1 bl1 0 6f
crbl1 rbl1 0 6f
cbl2 bl2 0 6f
crbl2 rbl2 0 6f
cwr_step wr_step 0 140.0f
cwr_en wr_en 0 63.3f
csen sen 0 59.4f
cpc_b pc_b 0 45.1f
cpark park 0 33.4f

* stored words at power-up; the run starts from these with uic, so no operating point
* is solved and none can fall back to a transient one
.include $ROOT/benches/write_mismatch/stored_words.spice
* sequencer idle
.ic v(xctl.read_run)=0 v(xctl.read_run_b)={vdd}
.ic v(xctl.write_run)=0 v(xctl.write_run_b)={vdd}
.ic v(xctl.wo_risen)=0 v(xctl.wo_risen_b)={vdd}
.ic v(xctl.wz_risen)=0 v(xctl.wz_risen_b)={vdd}

.control
option num_threads=1 klu
save v(vdd) v(wl) v(wz) v(wo) v(wr_step) v(bl0) v(dout0) v(bl1) v(dout1) v(bl2) v(dout2) v(xr0c0.q) v(xr0c0.qb) v(xr1c0.q) v(xr1c0.qb) v(xr2c0.q) v(xr2c0.qb) v(xr3c0.q) v(xr3c0.qb) v(xr4c0.q) v(xr4c0.qb) v(xr5c0.q) v(xr5c0.qb) v(xr6c0.q) v(xr6c0.qb) v(xr7c0.q) v(xr7c0.qb) v(xr8c0.q) v(xr8c0.qb) v(xr9c0.q) v(xr9c0.qb) v(xr10c0.q) v(xr10c0.qb) v(xr11c0.q) v(xr11c0.qb) v(xr12c0.q) v(xr12c0.qb) v(xr13c0.q) v(xr13c0.qb) v(xr14c0.q) v(xr14c0.qb) v(xr15c0.q) v(xr15c0.qb) v(xr0c1.q) v(xr0c1.qb) v(xr1c1.q) v(xr1c1.qb) v(xr2c1.q) v(xr2c1.qb) v(xr3c1.q) v(xr3c1.qb) v(xr4c1.q) v(xr4c1.qb) v(xr5c1.q) v(xr5c1.qb) v(xr6c1.q) v(xr6c1.qb) v(xr7c1.q) v(xr7c1.qb) v(xr8c1.q) v(xr8c1.qb) v(xr9c1.q) v(xr9c1.qb) v(xr10c1.q) v(xr10c1.qb) v(xr11c1.q) v(xr11c1.qb) v(xr12c1.q) v(xr12c1.qb) v(xr13c1.q) v(xr13c1.qb) v(xr14c1.q) v(xr14c1.qb) v(xr15c1.q) v(xr15c1.qb) v(xr0c2.q) v(xr0c2.qb) v(xr1c2.q) v(xr1c2.qb) v(xr2c2.q) v(xr2c2.qb) v(xr3c2.q) v(xr3c2.qb) v(xr4c2.q) v(xr4c2.qb) v(xr5c2.q) v(xr5c2.qb) v(xr6c2.q) v(xr6c2.qb) v(xr7c2.q) v(xr7c2.qb) v(xr8c2.q) v(xr8c2.qb) v(xr9c2.q) v(xr9c2.qb) v(xr10c2.q) v(xr10c2.qb) v(xr11c2.q) v(xr11c2.qb) v(xr12c2.q) v(xr12c2.qb) v(xr13c2.q) v(xr13c2.qb) v(xr14c2.q) v(xr14c2.qb) v(xr15c2.q) v(xr15c2.qb)
tran 50p 27.0n uic

* one time column, named columns, and every value to 18 digits, so that it reads back
* exactly as ngspice held it
set wr_singlescale
set wr_vecnames
set numdgt=17
wrdata write_waves.txt all
.endc

.end
