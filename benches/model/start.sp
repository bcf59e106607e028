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
xctl clk ce_q we_q rrbl pc_b park wl_en wz_en wo_en wr_step wr_en sen vdd 0 control
.ic v(xctl.read_run)=0 v(xctl.read_run_b)={vdd} v(xctl.write_run)=0 v(xctl.write_run_b)={vdd}
xdec a0_q a1_q a2_q a3_q wl_en wz_en wo_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wz0 wz1 wz2 wz3 wz4 wz5 wz6 wz7 wz8 wz9 wz10 wz11 wz12 wz13 wz14 wz15
+ wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15 vdd 0 row_decoder

.control
option num_threads=1 klu itl1=200 gminsteps=20 srcsteps=20
save v(clk) v(ce_q) v(a0_q) v(a1_q) v(a2_q) v(a3_q) v(wl_en)
tran 20p 15n
let half = vdd_v/2
set half = "$&half"
meas tran t_clk when v(clk)=$half rise=2
meas tran t_ce when v(ce_q)=$half rise=1 from=10n
meas tran t_a0 when v(a0_q)=$half rise=1 from=10n
meas tran t_a1 when v(a1_q)=$half fall=1 from=10n
meas tran t_a2 when v(a2_q)=$half rise=1 from=10n
meas tran t_a3 when v(a3_q)=$half fall=1 from=10n
meas tran t_enable when v(wl_en)=$half rise=1 from=10n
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
