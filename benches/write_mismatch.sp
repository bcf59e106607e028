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

.csparam vdd_v={vdd}

.control
option num_threads=1 klu
save v(wl) v(wz) v(wo) v(wr_step) v(bl0) v(dout0) v(bl1) v(dout1) v(bl2) v(dout2) v(xr0c0.q) v(xr0c0.qb) v(xr1c0.q) v(xr1c0.qb) v(xr2c0.q) v(xr2c0.qb) v(xr3c0.q) v(xr3c0.qb) v(xr4c0.q) v(xr4c0.qb) v(xr5c0.q) v(xr5c0.qb) v(xr6c0.q) v(xr6c0.qb) v(xr7c0.q) v(xr7c0.qb) v(xr8c0.q) v(xr8c0.qb) v(xr9c0.q) v(xr9c0.qb) v(xr10c0.q) v(xr10c0.qb) v(xr11c0.q) v(xr11c0.qb) v(xr12c0.q) v(xr12c0.qb) v(xr13c0.q) v(xr13c0.qb) v(xr14c0.q) v(xr14c0.qb) v(xr15c0.q) v(xr15c0.qb) v(xr0c1.q) v(xr0c1.qb) v(xr1c1.q) v(xr1c1.qb) v(xr2c1.q) v(xr2c1.qb) v(xr3c1.q) v(xr3c1.qb) v(xr4c1.q) v(xr4c1.qb) v(xr5c1.q) v(xr5c1.qb) v(xr6c1.q) v(xr6c1.qb) v(xr7c1.q) v(xr7c1.qb) v(xr8c1.q) v(xr8c1.qb) v(xr9c1.q) v(xr9c1.qb) v(xr10c1.q) v(xr10c1.qb) v(xr11c1.q) v(xr11c1.qb) v(xr12c1.q) v(xr12c1.qb) v(xr13c1.q) v(xr13c1.qb) v(xr14c1.q) v(xr14c1.qb) v(xr15c1.q) v(xr15c1.qb) v(xr0c2.q) v(xr0c2.qb) v(xr1c2.q) v(xr1c2.qb) v(xr2c2.q) v(xr2c2.qb) v(xr3c2.q) v(xr3c2.qb) v(xr4c2.q) v(xr4c2.qb) v(xr5c2.q) v(xr5c2.qb) v(xr6c2.q) v(xr6c2.qb) v(xr7c2.q) v(xr7c2.qb) v(xr8c2.q) v(xr8c2.qb) v(xr9c2.q) v(xr9c2.qb) v(xr10c2.q) v(xr10c2.qb) v(xr11c2.q) v(xr11c2.qb) v(xr12c2.q) v(xr12c2.qb) v(xr13c2.q) v(xr13c2.qb) v(xr14c2.q) v(xr14c2.qb) v(xr15c2.q) v(xr15c2.qb)
tran 50p 27.0n uic

let half = vdd_v/2
set half = "$&half"
let low = 0.1*vdd_v
let high = 0.9*vdd_v
let write_errors = 57
let write = 0
let writes_timed = 0
let qb_step2 = -1
let qb_seen = 0
let wo_margin = 1
let wz_margin = 1
let release_margin = 1
let margins_seen = 0

* cycle 0: write 010
let win = (time gt 1.000e-9) * (time lt 11.000e-9)
let tail = (time gt 10.600e-9) * (time lt 11.000e-9)
let write_errors = write_errors - 1 + (vecmax(tail) lt 1)
* stored word at the end of the cycle; a low left outside its band is a slow write,
* which write_ns reports, and only a node on the wrong side is an error
let write_errors = write_errors - 1 + (vecmin(v(xr9c0.qb) - v(xr9c0.q) + 10*(1 - tail)) lt $half)
let write_errors = write_errors - 1 + (vecmin(v(xr9c1.q) - v(xr9c1.qb) + 10*(1 - tail)) lt $half)
let write_errors = write_errors - 1 + (vecmin(v(xr9c2.qb) - v(xr9c2.q) + 10*(1 - tail)) lt $half)
* wl rise to the last storage node in its band
let t_b = vecmin(time * (v(wl) gt $half) * win + (1 - (v(wl) gt $half) * win))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(wl) * (time eq t_a)) + vecmin(v(wl) * (time eq t_a)))
let v_b = (vecmax(v(wl) * (time eq t_b)) + vecmin(v(wl) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_wl = (t_a + (t_b - t_a) * ($half - v_a) / step) * found + (1 - found)
let t_last = t_wl
let t_a = vecmax(time * (1 - (v(xr9c0.q) lt low)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(xr9c0.q) * (time eq t_a)) + vecmin(v(xr9c0.q) * (time eq t_a)))
let v_b = (vecmax(v(xr9c0.q) * (time eq t_b)) + vecmin(v(xr9c0.q) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_bit = t_bit + (0 - t_bit) * (t_a eq 0)
let t_last = t_last + (t_bit - t_last) * (t_bit gt t_last)
let t_a = vecmax(time * (1 - (v(xr9c1.q) gt high)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(xr9c1.q) * (time eq t_a)) + vecmin(v(xr9c1.q) * (time eq t_a)))
let v_b = (vecmax(v(xr9c1.q) * (time eq t_b)) + vecmin(v(xr9c1.q) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (high - v_a) / step) * found + (1 - found)
let t_bit = t_bit + (0 - t_bit) * (t_a eq 0)
let t_last = t_last + (t_bit - t_last) * (t_bit gt t_last)
let t_a = vecmax(time * (1 - (v(xr9c2.q) lt low)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(xr9c2.q) * (time eq t_a)) + vecmin(v(xr9c2.q) * (time eq t_a)))
let v_b = (vecmax(v(xr9c2.q) * (time eq t_b)) + vecmin(v(xr9c2.q) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_bit = t_bit + (0 - t_bit) * (t_a eq 0)
let t_last = t_last + (t_bit - t_last) * (t_bit gt t_last)
let t_a = vecmax(time * (1 - (v(xr9c0.qb) gt high)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(xr9c0.qb) * (time eq t_a)) + vecmin(v(xr9c0.qb) * (time eq t_a)))
let v_b = (vecmax(v(xr9c0.qb) * (time eq t_b)) + vecmin(v(xr9c0.qb) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (high - v_a) / step) * found + (1 - found)
let t_bit = t_bit + (0 - t_bit) * (t_a eq 0)
let t_last = t_last + (t_bit - t_last) * (t_bit gt t_last)
let t_a = vecmax(time * (1 - (v(xr9c1.qb) lt low)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(xr9c1.qb) * (time eq t_a)) + vecmin(v(xr9c1.qb) * (time eq t_a)))
let v_b = (vecmax(v(xr9c1.qb) * (time eq t_b)) + vecmin(v(xr9c1.qb) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_bit = t_bit + (0 - t_bit) * (t_a eq 0)
let t_last = t_last + (t_bit - t_last) * (t_bit gt t_last)
let t_a = vecmax(time * (1 - (v(xr9c2.qb) gt high)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(xr9c2.qb) * (time eq t_a)) + vecmin(v(xr9c2.qb) * (time eq t_a)))
let v_b = (vecmax(v(xr9c2.qb) * (time eq t_b)) + vecmin(v(xr9c2.qb) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (high - v_a) / step) * found + (1 - found)
let t_bit = t_bit + (0 - t_bit) * (t_a eq 0)
let t_last = t_last + (t_bit - t_last) * (t_bit gt t_last)
let timed = t_wl lt 1
let writes_timed = writes_timed + timed
let write = write + (t_last - t_wl - write) * timed * ((t_last - t_wl) gt write)
* qb of the columns writing 1 at the first time point after wz passes half
let t_b = vecmin(time * (v(wz) gt $half) * win + (1 - (v(wz) gt $half) * win))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(wz) * (time eq t_a)) + vecmin(v(wz) * (time eq t_a)))
let v_b = (vecmax(v(wz) * (time eq t_b)) + vecmin(v(wz) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_wz = (t_a + (t_b - t_a) * ($half - v_a) / step) * found + (1 - found)
let t_at = vecmin(time * (time ge t_wz) + (time lt t_wz))
let qb_now = (vecmax(v(xr9c1.qb) * (time eq t_at)) + vecmin(v(xr9c1.qb) * (time eq t_at)))
let qb_step2 = qb_step2 + (qb_now - qb_step2) * (qb_now gt qb_step2)
let qb_seen = qb_seen + (t_wz lt 1)
* handshakes at 10% and 90% of vdd
let t_b = vecmin(time * (v(wr_step) lt $half) * (win * (time gt t_wl)) + (1 - (v(wr_step) lt $half) * (win * (time gt t_wl))))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(wr_step) * (time eq t_a)) + vecmin(v(wr_step) * (time eq t_a)))
let v_b = (vecmax(v(wr_step) * (time eq t_b)) + vecmin(v(wr_step) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_swap = (t_a + (t_b - t_a) * ($half - v_a) / step) * found + (1 - found)
let after_swap = win * (time gt t_swap)
let t_a = vecmax(time * (1 - (v(wo) lt low)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(wo) * (time eq t_a)) + vecmin(v(wo) * (time eq t_a)))
let v_b = (vecmax(v(wo) * (time eq t_b)) + vecmin(v(wo) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_wo_low = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_wo_low = t_wo_low + (1 - t_wo_low) * (t_a eq 0)
let t_b = vecmin(time * (v(wz) gt low) * win + (1 - (v(wz) gt low) * win))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(wz) * (time eq t_a)) + vecmin(v(wz) * (time eq t_a)))
let v_b = (vecmax(v(wz) * (time eq t_b)) + vecmin(v(wz) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_wz_up = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_a = vecmax(time * (1 - (v(wz) lt low)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(wz) * (time eq t_a)) + vecmin(v(wz) * (time eq t_a)))
let v_b = (vecmax(v(wz) * (time eq t_b)) + vecmin(v(wz) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_wz_low = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_wz_low = t_wz_low + (1 - t_wz_low) * (t_a eq 0)
let after_wz = win * (time gt t_wz_up)
let t_rise = 1
let t_swung = 0
let t_park = 1
let t_b = vecmin(time * (v(bl0) lt low) * after_swap + (1 - (v(bl0) lt low) * after_swap))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(bl0) * (time eq t_a)) + vecmin(v(bl0) * (time eq t_a)))
let v_b = (vecmax(v(bl0) * (time eq t_b)) + vecmin(v(bl0) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_swung = t_swung + (t_bit - t_swung) * (t_bit gt t_swung)
let t_b = vecmin(time * (v(bl1) gt low) * after_swap + (1 - (v(bl1) gt low) * after_swap))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(bl1) * (time eq t_a)) + vecmin(v(bl1) * (time eq t_a)))
let v_b = (vecmax(v(bl1) * (time eq t_b)) + vecmin(v(bl1) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_rise = t_rise + (t_bit - t_rise) * (t_bit lt t_rise)
let t_b = vecmin(time * (v(bl1) gt high) * after_swap + (1 - (v(bl1) gt high) * after_swap))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(bl1) * (time eq t_a)) + vecmin(v(bl1) * (time eq t_a)))
let v_b = (vecmax(v(bl1) * (time eq t_b)) + vecmin(v(bl1) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (high - v_a) / step) * found + (1 - found)
let t_swung = t_swung + (t_bit - t_swung) * (t_bit gt t_swung)
let t_b = vecmin(time * (v(bl1) lt high) * after_wz + (1 - (v(bl1) lt high) * after_wz))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(bl1) * (time eq t_a)) + vecmin(v(bl1) * (time eq t_a)))
let v_b = (vecmax(v(bl1) * (time eq t_b)) + vecmin(v(bl1) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (high - v_a) / step) * found + (1 - found)
let t_park = t_park + (t_bit - t_park) * (t_bit lt t_park)
let t_b = vecmin(time * (v(bl2) lt low) * after_swap + (1 - (v(bl2) lt low) * after_swap))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(bl2) * (time eq t_a)) + vecmin(v(bl2) * (time eq t_a)))
let v_b = (vecmax(v(bl2) * (time eq t_b)) + vecmin(v(bl2) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_swung = t_swung + (t_bit - t_swung) * (t_bit gt t_swung)
let found = (t_swap lt 1) * (t_rise lt 1) * (t_swung lt 1) * (t_wz_up lt 1) * (t_park lt 1)
let found = found * (t_wo_low lt 1) * (t_wz_low lt 1)
let margins_seen = margins_seen + found
let gap = t_rise - t_wo_low
let wo_margin = wo_margin + (gap - wo_margin) * (gap lt wo_margin)
let gap = t_wz_up - t_swung
let wz_margin = wz_margin + (gap - wz_margin) * (gap lt wz_margin)
let gap = t_park - t_wz_low
let release_margin = release_margin + (gap - release_margin) * (gap lt release_margin)
* the three parts of this write
let step1_ns = (t_wo_low - t_wl)*1e9
let swap_ns = (t_wz_up - t_wo_low)*1e9
let step2_ns = (t_last - t_wz_up)*1e9
print step1_ns swap_ns step2_ns

* cycle 1: write 001
let win = (time gt 11.000e-9) * (time lt 21.000e-9)
let tail = (time gt 20.600e-9) * (time lt 21.000e-9)
let write_errors = write_errors - 1 + (vecmax(tail) lt 1)
* stored word at the end of the cycle; a low left outside its band is a slow write,
* which write_ns reports, and only a node on the wrong side is an error
let write_errors = write_errors - 1 + (vecmin(v(xr9c0.qb) - v(xr9c0.q) + 10*(1 - tail)) lt $half)
let write_errors = write_errors - 1 + (vecmin(v(xr9c1.qb) - v(xr9c1.q) + 10*(1 - tail)) lt $half)
let write_errors = write_errors - 1 + (vecmin(v(xr9c2.q) - v(xr9c2.qb) + 10*(1 - tail)) lt $half)
* wl rise to the last storage node in its band
let t_b = vecmin(time * (v(wl) gt $half) * win + (1 - (v(wl) gt $half) * win))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(wl) * (time eq t_a)) + vecmin(v(wl) * (time eq t_a)))
let v_b = (vecmax(v(wl) * (time eq t_b)) + vecmin(v(wl) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_wl = (t_a + (t_b - t_a) * ($half - v_a) / step) * found + (1 - found)
let t_last = t_wl
let t_a = vecmax(time * (1 - (v(xr9c0.q) lt low)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(xr9c0.q) * (time eq t_a)) + vecmin(v(xr9c0.q) * (time eq t_a)))
let v_b = (vecmax(v(xr9c0.q) * (time eq t_b)) + vecmin(v(xr9c0.q) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_bit = t_bit + (0 - t_bit) * (t_a eq 0)
let t_last = t_last + (t_bit - t_last) * (t_bit gt t_last)
let t_a = vecmax(time * (1 - (v(xr9c1.q) lt low)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(xr9c1.q) * (time eq t_a)) + vecmin(v(xr9c1.q) * (time eq t_a)))
let v_b = (vecmax(v(xr9c1.q) * (time eq t_b)) + vecmin(v(xr9c1.q) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_bit = t_bit + (0 - t_bit) * (t_a eq 0)
let t_last = t_last + (t_bit - t_last) * (t_bit gt t_last)
let t_a = vecmax(time * (1 - (v(xr9c2.q) gt high)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(xr9c2.q) * (time eq t_a)) + vecmin(v(xr9c2.q) * (time eq t_a)))
let v_b = (vecmax(v(xr9c2.q) * (time eq t_b)) + vecmin(v(xr9c2.q) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (high - v_a) / step) * found + (1 - found)
let t_bit = t_bit + (0 - t_bit) * (t_a eq 0)
let t_last = t_last + (t_bit - t_last) * (t_bit gt t_last)
let t_a = vecmax(time * (1 - (v(xr9c0.qb) gt high)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(xr9c0.qb) * (time eq t_a)) + vecmin(v(xr9c0.qb) * (time eq t_a)))
let v_b = (vecmax(v(xr9c0.qb) * (time eq t_b)) + vecmin(v(xr9c0.qb) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (high - v_a) / step) * found + (1 - found)
let t_bit = t_bit + (0 - t_bit) * (t_a eq 0)
let t_last = t_last + (t_bit - t_last) * (t_bit gt t_last)
let t_a = vecmax(time * (1 - (v(xr9c1.qb) gt high)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(xr9c1.qb) * (time eq t_a)) + vecmin(v(xr9c1.qb) * (time eq t_a)))
let v_b = (vecmax(v(xr9c1.qb) * (time eq t_b)) + vecmin(v(xr9c1.qb) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (high - v_a) / step) * found + (1 - found)
let t_bit = t_bit + (0 - t_bit) * (t_a eq 0)
let t_last = t_last + (t_bit - t_last) * (t_bit gt t_last)
let t_a = vecmax(time * (1 - (v(xr9c2.qb) lt low)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(xr9c2.qb) * (time eq t_a)) + vecmin(v(xr9c2.qb) * (time eq t_a)))
let v_b = (vecmax(v(xr9c2.qb) * (time eq t_b)) + vecmin(v(xr9c2.qb) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_bit = t_bit + (0 - t_bit) * (t_a eq 0)
let t_last = t_last + (t_bit - t_last) * (t_bit gt t_last)
let timed = t_wl lt 1
let writes_timed = writes_timed + timed
let write = write + (t_last - t_wl - write) * timed * ((t_last - t_wl) gt write)
* qb of the columns writing 1 at the first time point after wz passes half
let t_b = vecmin(time * (v(wz) gt $half) * win + (1 - (v(wz) gt $half) * win))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(wz) * (time eq t_a)) + vecmin(v(wz) * (time eq t_a)))
let v_b = (vecmax(v(wz) * (time eq t_b)) + vecmin(v(wz) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_wz = (t_a + (t_b - t_a) * ($half - v_a) / step) * found + (1 - found)
let t_at = vecmin(time * (time ge t_wz) + (time lt t_wz))
let qb_now = (vecmax(v(xr9c2.qb) * (time eq t_at)) + vecmin(v(xr9c2.qb) * (time eq t_at)))
let qb_step2 = qb_step2 + (qb_now - qb_step2) * (qb_now gt qb_step2)
let qb_seen = qb_seen + (t_wz lt 1)
* handshakes at 10% and 90% of vdd
let t_b = vecmin(time * (v(wr_step) lt $half) * (win * (time gt t_wl)) + (1 - (v(wr_step) lt $half) * (win * (time gt t_wl))))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(wr_step) * (time eq t_a)) + vecmin(v(wr_step) * (time eq t_a)))
let v_b = (vecmax(v(wr_step) * (time eq t_b)) + vecmin(v(wr_step) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_swap = (t_a + (t_b - t_a) * ($half - v_a) / step) * found + (1 - found)
let after_swap = win * (time gt t_swap)
let t_a = vecmax(time * (1 - (v(wo) lt low)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(wo) * (time eq t_a)) + vecmin(v(wo) * (time eq t_a)))
let v_b = (vecmax(v(wo) * (time eq t_b)) + vecmin(v(wo) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_wo_low = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_wo_low = t_wo_low + (1 - t_wo_low) * (t_a eq 0)
let t_b = vecmin(time * (v(wz) gt low) * win + (1 - (v(wz) gt low) * win))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(wz) * (time eq t_a)) + vecmin(v(wz) * (time eq t_a)))
let v_b = (vecmax(v(wz) * (time eq t_b)) + vecmin(v(wz) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_wz_up = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_a = vecmax(time * (1 - (v(wz) lt low)) * win)
let t_b = vecmin(time * (time gt t_a) + (time le t_a))
let found = (t_a gt 0) * (t_b lt 1)
let v_a = (vecmax(v(wz) * (time eq t_a)) + vecmin(v(wz) * (time eq t_a)))
let v_b = (vecmax(v(wz) * (time eq t_b)) + vecmin(v(wz) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_wz_low = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_wz_low = t_wz_low + (1 - t_wz_low) * (t_a eq 0)
let after_wz = win * (time gt t_wz_up)
let t_rise = 1
let t_swung = 0
let t_park = 1
let t_b = vecmin(time * (v(bl0) lt low) * after_swap + (1 - (v(bl0) lt low) * after_swap))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(bl0) * (time eq t_a)) + vecmin(v(bl0) * (time eq t_a)))
let v_b = (vecmax(v(bl0) * (time eq t_b)) + vecmin(v(bl0) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_swung = t_swung + (t_bit - t_swung) * (t_bit gt t_swung)
let t_b = vecmin(time * (v(bl1) lt low) * after_swap + (1 - (v(bl1) lt low) * after_swap))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(bl1) * (time eq t_a)) + vecmin(v(bl1) * (time eq t_a)))
let v_b = (vecmax(v(bl1) * (time eq t_b)) + vecmin(v(bl1) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_swung = t_swung + (t_bit - t_swung) * (t_bit gt t_swung)
let t_b = vecmin(time * (v(bl2) gt low) * after_swap + (1 - (v(bl2) gt low) * after_swap))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(bl2) * (time eq t_a)) + vecmin(v(bl2) * (time eq t_a)))
let v_b = (vecmax(v(bl2) * (time eq t_b)) + vecmin(v(bl2) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (low - v_a) / step) * found + (1 - found)
let t_rise = t_rise + (t_bit - t_rise) * (t_bit lt t_rise)
let t_b = vecmin(time * (v(bl2) gt high) * after_swap + (1 - (v(bl2) gt high) * after_swap))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(bl2) * (time eq t_a)) + vecmin(v(bl2) * (time eq t_a)))
let v_b = (vecmax(v(bl2) * (time eq t_b)) + vecmin(v(bl2) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (high - v_a) / step) * found + (1 - found)
let t_swung = t_swung + (t_bit - t_swung) * (t_bit gt t_swung)
let t_b = vecmin(time * (v(bl2) lt high) * after_wz + (1 - (v(bl2) lt high) * after_wz))
let t_a = vecmax(time * (time lt t_b))
let found = t_b lt 1
let v_a = (vecmax(v(bl2) * (time eq t_a)) + vecmin(v(bl2) * (time eq t_a)))
let v_b = (vecmax(v(bl2) * (time eq t_b)) + vecmin(v(bl2) * (time eq t_b)))
let step = v_b - v_a
let step = step + 1e-30 * (step eq 0)
let t_bit = (t_a + (t_b - t_a) * (high - v_a) / step) * found + (1 - found)
let t_park = t_park + (t_bit - t_park) * (t_bit lt t_park)
let found = (t_swap lt 1) * (t_rise lt 1) * (t_swung lt 1) * (t_wz_up lt 1) * (t_park lt 1)
let found = found * (t_wo_low lt 1) * (t_wz_low lt 1)
let margins_seen = margins_seen + found
let gap = t_rise - t_wo_low
let wo_margin = wo_margin + (gap - wo_margin) * (gap lt wo_margin)
let gap = t_wz_up - t_swung
let wz_margin = wz_margin + (gap - wz_margin) * (gap lt wz_margin)
let gap = t_park - t_wz_low
let release_margin = release_margin + (gap - release_margin) * (gap lt release_margin)
* the three parts of this write
let step1_ns = (t_wo_low - t_wl)*1e9
let swap_ns = (t_wz_up - t_wo_low)*1e9
let step2_ns = (t_last - t_wz_up)*1e9
print step1_ns swap_ns step2_ns

* cycle 2: read 001
let win = (time gt 21.000e-9) * (time lt 27.000e-9)
let tail = (time gt 26.600e-9) * (time lt 27.000e-9)
let write_errors = write_errors - 1 + (vecmax(tail) lt 1)
let write_errors = write_errors - 1 + (vecmax(v(dout0) * tail) gt low)
let write_errors = write_errors - 1 + (vecmax(v(dout1) * tail) gt low)
let write_errors = write_errors - 1 + (vecmin(v(dout2) + 10*(1 - tail)) lt high)

* rest of the columns still hold their words
let tail = time gt 26.600e-9
foreach r 0 1 2 3 4 5 6 7 8 10 11 12 13 14 15
  let write_errors = write_errors - 1 + (vecmin(v(xr{$r}c0.q) - v(xr{$r}c0.qb) + 10*(1 - tail)) lt $half)
end
foreach r 0 1 2 3 4 5 6 7 8 10 11 12 13 14 15
  let write_errors = write_errors - 1 + (vecmin(v(xr{$r}c1.qb) - v(xr{$r}c1.q) + 10*(1 - tail)) lt $half)
end
foreach r 0 1 2 3 4 5 6 7 8 10 11 12 13 14 15
  let write_errors = write_errors - 1 + (vecmin(v(xr{$r}c2.q) - v(xr{$r}c2.qb) + 10*(1 - tail)) lt $half)
end

* every figure stays failed unless each write was timed and each event found
let write_ns = write*1e9 + 1e3*(writes_timed lt 2)
let qb_step2_mv = qb_step2*1e3 + 1e4*(qb_seen lt 2)
let wo_margin_ps = wo_margin*1e12 - 1e5*(margins_seen lt 2)
let wz_margin_ps = wz_margin*1e12 - 1e5*(margins_seen lt 2)
let release_margin_ps = release_margin*1e12 - 1e5*(margins_seen lt 2)
print write_errors write_ns qb_step2_mv wo_margin_ps wz_margin_ps release_margin_ps
.endc

.end
