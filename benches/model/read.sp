read: row enable to data-out, through the row decoder, the replica read column and the columns
.include header.spice
.include cells.spice
.include kit_cells.spice
.include storage.spice
.csparam vdd_v={vdd}

vsup vdd 0 {vdd}

* a read of word 5 from the clock edge at 2 ns, with settled registers
vclk clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vce ce_q 0 {vdd}
vwe we_q 0 0
va0 a0 0 {vdd}
va1 a1 0 0
va2 a2 0 {vdd}
va3 a3 0 0
vdin din 0 0

xctl clk ce_q we_q rrbl pc_b rwl_en wwl_en wpulse sen vdd 0 control
* the sequencer idle and the write replica holding its 0 through the operating point, by
* the hold switches of the storage include
shold_xctl_read_run xctl.read_run 0 hold_on 0 hold_sw
shold_xctl_read_run_b xctl.read_run_b vdd hold_on 0 hold_sw
shold_xctl_write_run xctl.write_run 0 hold_on 0 hold_sw
shold_xctl_write_run_b xctl.write_run_b vdd hold_on 0 hold_sw
shold_xctl_done xctl.done 0 hold_on 0 hold_sw
shold_xctl_done_b xctl.done_b vdd hold_on 0 hold_sw
shold_xctl_back xctl.back 0 hold_on 0 hold_sw
shold_xctl_back_b xctl.back_b vdd hold_on 0 hold_sw
shold_xctl_xrep_qb xctl.xrep.qb vdd hold_on 0 hold_sw
xdec a0 a1 a2 a3 rwl_en wwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 row_decoder
xarr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wz0 wz1 wz2 wz3 wz4 wz5 wz6 wz7 wz8 wz9 wz10 wz11 wz12 wz13 wz14 wz15
+ wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rrbl vdd 0 sram_array
.include columns.spice

* wire loads of the lines across the columns, as in the macro
cw_pc_b pc_b 0 10f
cw_wpulse wpulse 0 10f
cw_sen sen 0 10f
cw_rwl_en rwl_en 0 8f
cw_wwl_en wwl_en 0 8f

.control
option num_threads=1 klu itl1=200 gminsteps=20 srcsteps=20
save v(rwl_en) v(rwl5) v(sen) v(rrbl) v(rbl0) v(rbl1) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 50p 15n
let half = vdd_v/2
set half = "$&half"
meas tran t_enable when v(rwl_en)=$half rise=1
meas tran t_wl when v(rwl5)=$half rise=1
meas tran t_sense when v(sen)=$half rise=1

* every latch starts at the complement of word 5, so every dout must cross once
* a failed measure keeps the value before it, so a bit that never crossed is not counted, and
* a read that moved fewer than 16 counts as a failed read
let t_last = t_sense
let crossed = 0
let bit = 0
repeat 16
  set node = "dout$&bit"
  let t_bit = 0
  meas tran t_bit when v($node)=$half cross=1
  let crossed = crossed + (t_bit gt 0)
  if t_bit gt t_last
    let t_last = t_bit
  end
  let bit = bit + 1
end
let wordline_ns = (t_wl - t_enable)*1e9
let replica_ns = (t_sense - t_wl)*1e9
let output_ns = (t_last - t_sense)*1e9 + 1e3*(crossed ne 16)
print wordline_ns replica_ns output_ns crossed
wrdata read_waves.txt v(rwl5) v(rrbl) v(rbl0) v(rbl1) v(sen)
.endc

.end
