start: registered inputs to the row enable, through the control's clock pulse and read latch
.include header.spice
.include cells.spice
.include kit_cells.spice
.csparam vdd_v={vdd}

vsup vdd 0 {vdd}

* an idle cycle at 2 ns, then a read of word 5 at 12 ns
vclk clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vce ce_src 0 pwl(0 0 7n 0 7.05n {vdd})
xbce ce_src 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
vwe we 0 0
vup up_src 0 pwl(0 0 7n 0 7.05n {vdd})
vdown down_src 0 pwl(0 {vdd} 7n {vdd} 7.05n 0)
xbup up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xbdown down_src 0 0 vdd vdd down sky130_fd_sc_hd__buf_2
vdin din 0 0

* registers, control and the row decoder as its load
xregs clk ce we up down up down din din din din din din din din din din din din din din din din
+ ce_q we_q a0_q a1_q a2_q a3_q d0_q d1_q d2_q d3_q d4_q d5_q d6_q d7_q d8_q d9_q d10_q d11_q d12_q d13_q d14_q d15_q vdd 0 input_regs
xctl clk ce_q we_q rrbl pc_b rwl_en wwl_en wpulse sen vdd 0 control
.ic v(xctl.read_run)=0 v(xctl.read_run_b)={vdd} v(xctl.write_run)=0 v(xctl.write_run_b)={vdd}
.ic v(xctl.done)=0 v(xctl.done_b)={vdd} v(xctl.back)=0 v(xctl.back_b)={vdd} v(xctl.xrep.qb)={vdd}
.nodeset v(xctl.xrep.q)=0 v(xctl.xrep.a0)=0 v(xctl.xrep.a1)=0
xdec a0_q a1_q a2_q a3_q rwl_en wwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 row_decoder

.control
option num_threads=1 klu itl1=200 gminsteps=20 srcsteps=20
save v(clk) v(ce_q) v(a0_q) v(a1_q) v(a2_q) v(a3_q) v(rwl_en)
tran 20p 15n
let half = vdd_v/2
set half = "$&half"
meas tran t_clk when v(clk)=$half rise=2
meas tran t_ce when v(ce_q)=$half rise=1 from=10n
meas tran t_a0 when v(a0_q)=$half rise=1 from=10n
meas tran t_a1 when v(a1_q)=$half fall=1 from=10n
meas tran t_a2 when v(a2_q)=$half rise=1 from=10n
meas tran t_a3 when v(a3_q)=$half fall=1 from=10n
meas tran t_enable when v(rwl_en)=$half rise=1 from=10n
let t_q = t_ce
if t_a0 gt t_q
  let t_q = t_a0
end
if t_a1 gt t_q
  let t_q = t_a1
end
if t_a2 gt t_q
  let t_q = t_a2
end
if t_a3 gt t_q
  let t_q = t_a3
end
let start_clock_to_q_ns = (t_q - t_clk)*1e9
let start_ns = (t_enable - t_q)*1e9
print start_clock_to_q_ns start_ns
.endc

.end
