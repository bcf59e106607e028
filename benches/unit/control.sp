control unit bench: read, write, read, idle, write with the clock stopped high, read, clock stopped low

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/control.spice
.include spice/column_io.spice
.include spice/sram_replica.spice
.temp 27
.param vdd=1.8
.param tcq=0.3n

vsup vdd 0 {vdd}

* stimulus, registered inputs switch tcq after each clock rise
vclk clk_in 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0
+ 21n 0 21.05n {vdd} 26n {vdd} 26.05n 0 31n 0 31.05n {vdd} 36n {vdd} 36.05n 0
+ 41n 0 41.05n {vdd} 71n {vdd} 71.05n 0 76n 0 76.05n {vdd} 81n {vdd} 81.05n 0)
vce ce_in 0 pwl(0 0 '1n+tcq' 0 '1.05n+tcq' {vdd} '31n+tcq' {vdd} '31.05n+tcq' 0
+ '41n+tcq' 0 '41.05n+tcq' {vdd})
vwe we_in 0 pwl(0 0 '11n+tcq' 0 '11.05n+tcq' {vdd} '21n+tcq' {vdd} '21.05n+tcq' 0
+ '31n+tcq' 0 '31.05n+tcq' {vdd} '76n+tcq' {vdd} '76.05n+tcq' 0)

* kit drivers
xbclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbce ce_in 0 0 vdd vdd ce_q sky130_fd_sc_hd__buf_2
xbwe we_in 0 0 vdd vdd we_q sky130_fd_sc_hd__buf_2

xctl clk ce_q we_q rrbl pc_b park wl_en wz_en wo_en wr_step wr_en sen vdd 0 control

* replica read column on a row line that follows wl_en through a kit buffer, one row selected
xbwl wl_en 0 0 vdd vdd row sky130_fd_sc_hd__buf_4
crow row 0 100f
xrep0 row rrbl vdd 0 sram_replica
xrep1 row rrbl vdd 0 sram_replica
xoff0 0 rrbl vdd 0 sram_replica
xoff1 0 rrbl vdd 0 sram_replica
xoff2 0 rrbl vdd 0 sram_replica
xoff3 0 rrbl vdd 0 sram_replica
xoff4 0 rrbl vdd 0 sram_replica
xoff5 0 rrbl vdd 0 sram_replica
xoff6 0 rrbl vdd 0 sram_replica
xoff7 0 rrbl vdd 0 sram_replica
xoff8 0 rrbl vdd 0 sram_replica
xoff9 0 rrbl vdd 0 sram_replica
xoff10 0 rrbl vdd 0 sram_replica
xoff11 0 rrbl vdd 0 sram_replica
xoff12 0 rrbl vdd 0 sram_replica
xoff13 0 rrbl vdd 0 sram_replica
xoff14 0 rrbl vdd 0 sram_replica
xoff15 0 rrbl vdd 0 sram_replica
xoff16 0 rrbl vdd 0 sram_replica
xoff17 0 rrbl vdd 0 sram_replica
xoff18 0 rrbl vdd 0 sram_replica
xoff19 0 rrbl vdd 0 sram_replica
xoff20 0 rrbl vdd 0 sram_replica
xoff21 0 rrbl vdd 0 sram_replica
xoff22 0 rrbl vdd 0 sram_replica
xoff23 0 rrbl vdd 0 sram_replica
xoff24 0 rrbl vdd 0 sram_replica
xoff25 0 rrbl vdd 0 sram_replica
xoff26 0 rrbl vdd 0 sram_replica
xoff27 0 rrbl vdd 0 sram_replica
xoff28 0 rrbl vdd 0 sram_replica
xoff29 0 rrbl vdd 0 sram_replica
crrbl rrbl 0 10f

* output wire loads
cpc pc_b 0 70f
cpk park 0 50f
cwl wl_en 0 50f
cwz wz_en 0 50f
cwo wo_en 0 50f
cws wr_step 0 50f
cwr wr_en 0 50f
csen sen 0 50f

* idle start, the sequencer loops have no other stable operating point but the solver can stall in them
.nodeset v(xctl.read_run)=0 v(xctl.write_run)=0 v(xctl.wo_risen)=0 v(xctl.wz_risen)=0 v(xctl.read_end)=0 v(xctl.write_end)=0

.csparam vdd_v={vdd}

.control
option num_threads=1
save clk ce_q we_q pc_b park wl_en wz_en wo_en wr_step wr_en sen
+ xctl.xwor.line xctl.xwzr.line xctl.bit_up xctl.bit_down xctl.read_run xctl.write_run
+ xctl.set_read xctl.set_write
tran 2p 100n

let half = vdd_v/2
let low = 0.1*vdd_v
let high = 0.9*vdd_v
set half = "$&half"
set low = "$&low"
set high = "$&high"

* read at 1 ns
meas tran clk_r1 when v(clk)=$half rise=1 from=0.5n
meas tran r_pcb_rise when v(pc_b)=$half rise=1 from=0.5n
meas tran r_wl_rise when v(wl_en)=$half rise=1 from=0.5n
meas tran r_sen_rise when v(sen)=$half rise=1 from=0.5n
meas tran r_sen_fall when v(sen)=$half fall=1 from=0.5n
meas tran r_wl_fall when v(wl_en)=$half fall=1 from=0.5n
meas tran r_pcb_fall when v(pc_b)=$half fall=1 from=0.5n
let read_pc_b_rise = (r_pcb_rise - clk_r1)*1e9
let read_wl_en_rise = (r_wl_rise - clk_r1)*1e9
let read_sen_rise = (r_sen_rise - clk_r1)*1e9
let read_sen_fall = (r_sen_fall - clk_r1)*1e9
let read_wl_en_fall = (r_wl_fall - clk_r1)*1e9
let read_pc_b_fall = (r_pcb_fall - clk_r1)*1e9
print read_pc_b_rise read_wl_en_rise read_sen_rise read_sen_fall read_wl_en_fall read_pc_b_fall

* write at 11 ns
meas tran clk_w1 when v(clk)=$half rise=1 from=10.5n
meas tran w_pcb_rise when v(pc_b)=$half rise=1 from=10.5n
meas tran w_wr_rise when v(wr_en)=$half rise=1 from=10.5n
meas tran w_park_fall when v(park)=$half fall=1 from=10.5n
meas tran w_wl_rise when v(wl_en)=$half rise=1 from=10.5n
meas tran w_wo_rise when v(wo_en)=$half rise=1 from=10.5n
meas tran w_wo_fall when v(wo_en)=$half fall=1 from=10.5n
meas tran w_wo_line_low when v(xctl.xwor.line)=$low fall=1 from=10.5n
meas tran w_step_start when v(wr_step)=$high fall=1 from=10.5n
meas tran w_step_fall when v(wr_step)=$half fall=1 from=10.5n
meas tran w_up_high when v(xctl.bit_up)=$high rise=1 from=10.5n
meas tran w_down_low when v(xctl.bit_down)=$low fall=1 from=10.5n
meas tran w_wz_start when v(wz_en)=$low rise=1 from=10.5n
meas tran w_wz_rise when v(wz_en)=$half rise=1 from=10.5n
meas tran w_wz_fall when v(wz_en)=$half fall=1 from=10.5n
meas tran w_wz_line_low when v(xctl.xwzr.line)=$low fall=1 from=10.5n
meas tran w_wr_fall when v(wr_en)=$half fall=1 from=10.5n
meas tran w_park_rise when v(park)=$half rise=1 from=10.5n
meas tran w_wl_fall when v(wl_en)=$half fall=1 from=10.5n
meas tran w_pcb_fall when v(pc_b)=$half fall=1 from=10.5n
meas tran w_step_rise when v(wr_step)=$half rise=1 from=10.5n
let write_pc_b_rise = (w_pcb_rise - clk_w1)*1e9
let write_wr_en_rise = (w_wr_rise - clk_w1)*1e9
let write_park_fall = (w_park_fall - clk_w1)*1e9
let write_wl_en_rise = (w_wl_rise - clk_w1)*1e9
let write_wo_en_rise = (w_wo_rise - clk_w1)*1e9
let write_wo_en_fall = (w_wo_fall - clk_w1)*1e9
let write_wo_replica_low = (w_wo_line_low - clk_w1)*1e9
let write_wr_step_fall = (w_step_fall - clk_w1)*1e9
let write_bit_replica_swung = (max(w_up_high, w_down_low) - clk_w1)*1e9
let write_wz_en_rise = (w_wz_rise - clk_w1)*1e9
let write_wz_en_fall = (w_wz_fall - clk_w1)*1e9
let write_wz_replica_low = (w_wz_line_low - clk_w1)*1e9
let write_wr_en_fall = (w_wr_fall - clk_w1)*1e9
let write_park_rise = (w_park_rise - clk_w1)*1e9
let write_wl_en_fall = (w_wl_fall - clk_w1)*1e9
let write_pc_b_fall = (w_pcb_fall - clk_w1)*1e9
let write_wr_step_rise = (w_step_rise - clk_w1)*1e9
print write_pc_b_rise write_wr_en_rise write_park_fall write_wl_en_rise write_wo_en_rise write_wo_en_fall
print write_wo_replica_low write_wr_step_fall write_bit_replica_swung write_wz_en_rise write_wz_en_fall
print write_wz_replica_low write_wr_en_fall write_park_rise write_wl_en_fall write_pc_b_fall write_wr_step_rise

* later cycles, for ordering
meas tran clk_r2 when v(clk)=$half rise=1 from=20.5n
meas tran r2_pcb_rise when v(pc_b)=$half rise=1 from=20.5n
meas tran r2_wl_rise when v(wl_en)=$half rise=1 from=20.5n
meas tran r2_sen_fall when v(sen)=$half fall=1 from=20.5n
meas tran r2_wl_fall when v(wl_en)=$half fall=1 from=20.5n
meas tran r2_pcb_fall when v(pc_b)=$half fall=1 from=20.5n
meas tran clk_w2 when v(clk)=$half rise=1 from=40.5n
meas tran w2_wo_line_low when v(xctl.xwor.line)=$low fall=1 from=40.5n
meas tran w2_step_start when v(wr_step)=$high fall=1 from=40.5n
meas tran w2_up_high when v(xctl.bit_up)=$high rise=1 from=40.5n
meas tran w2_down_low when v(xctl.bit_down)=$low fall=1 from=40.5n
meas tran w2_wz_start when v(wz_en)=$low rise=1 from=40.5n
meas tran w2_park_rise when v(park)=$half rise=1 from=40.5n
meas tran w2_wl_fall when v(wl_en)=$half fall=1 from=40.5n
meas tran w2_pcb_fall when v(pc_b)=$half fall=1 from=40.5n
meas tran w2_pcb_rise when v(pc_b)=$half rise=1 from=40.5n
meas tran w2_wl_rise when v(wl_en)=$half rise=1 from=40.5n
meas tran clk_r3 when v(clk)=$half rise=1 from=75.5n
meas tran r3_pcb_rise when v(pc_b)=$half rise=1 from=75.5n
meas tran r3_wl_rise when v(wl_en)=$half rise=1 from=75.5n
meas tran r3_sen_fall when v(sen)=$half fall=1 from=75.5n
meas tran r3_wl_fall when v(wl_en)=$half fall=1 from=75.5n
meas tran r3_pcb_fall when v(pc_b)=$half fall=1 from=75.5n
meas tran sen_in_write1 max v(sen) from=11n to=21n
meas tran sen_in_write2 max v(sen) from=41n to=71n
meas tran wl_in_idle max v(wl_en) from=31n to=41n
meas tran pcb_in_idle max v(pc_b) from=31n to=41n
meas tran wr_in_idle max v(wr_en) from=31n to=41n

* ordering, 1 when every check holds
let read_order = (r_pcb_rise lt r_wl_rise) and (r_sen_rise gt r_wl_rise) and (r_pcb_fall gt r_sen_fall) and (r_pcb_fall gt (r_wl_fall + 150e-12))
let read_order = read_order and (r2_pcb_rise lt r2_wl_rise) and (r2_pcb_fall gt r2_sen_fall) and (r2_pcb_fall gt (r2_wl_fall + 150e-12))
let read_order = read_order and (r3_pcb_rise lt r3_wl_rise) and (r3_pcb_fall gt r3_sen_fall) and (r3_pcb_fall gt (r3_wl_fall + 150e-12))
let write_order = (w_pcb_rise lt w_wl_rise) and (w_wr_rise lt w_wo_rise) and (w_park_fall lt w_wo_rise)
let write_order = write_order and (w_step_start gt w_wo_line_low) and (w_wz_start gt w_up_high) and (w_wz_start gt w_down_low)
let write_order = write_order and (w_wr_fall gt w_wz_line_low) and (w_park_rise gt w_wz_line_low) and (w_wl_fall gt (w_park_rise + 150e-12))
let write_order = write_order and (w_pcb_fall gt (w_wl_fall + 150e-12)) and (w_step_rise gt w_wr_fall)
let write_order = write_order and (w2_pcb_rise lt w2_wl_rise) and (w2_step_start gt w2_wo_line_low)
let write_order = write_order and (w2_wz_start gt w2_up_high) and (w2_wz_start gt w2_down_low)
let write_order = write_order and (w2_wl_fall gt (w2_park_rise + 150e-12)) and (w2_pcb_fall gt (w2_wl_fall + 150e-12))
let quiet = (sen_in_write1 lt low) and (sen_in_write2 lt low) and (wl_in_idle lt low) and (pcb_in_idle lt low) and (wr_in_idle lt low)
let order_ok = read_order and write_order and quiet
print read_order write_order quiet order_ok
let swap_margin = (w_step_start - w_wo_line_low)*1e9
let wz_margin = (w_wz_start - max(w_up_high, w_down_low))*1e9
let release_margin = (w_wr_fall - w_wz_line_low)*1e9
let park_to_wl_fall = (w_wl_fall - w_park_rise)*1e9
let read_wl_to_pc_b = (r_pcb_fall - r_wl_fall)*1e9
let write_wl_to_pc_b = (w_pcb_fall - w_wl_fall)*1e9
print swap_margin wz_margin release_margin park_to_wl_fall read_wl_to_pc_b write_wl_to_pc_b

* idle levels, clock stopped high then low
meas tran idle_high_pc_b find v(pc_b) at=70.9n
meas tran idle_high_park find v(park) at=70.9n
meas tran idle_high_wl_en find v(wl_en) at=70.9n
meas tran idle_high_wz_en find v(wz_en) at=70.9n
meas tran idle_high_wo_en find v(wo_en) at=70.9n
meas tran idle_high_wr_step find v(wr_step) at=70.9n
meas tran idle_high_wr_en find v(wr_en) at=70.9n
meas tran idle_high_sen find v(sen) at=70.9n
meas tran idle_low_pc_b find v(pc_b) at=99.9n
meas tran idle_low_park find v(park) at=99.9n
meas tran idle_low_wl_en find v(wl_en) at=99.9n
meas tran idle_low_wr_step find v(wr_step) at=99.9n
meas tran idle_low_sen find v(sen) at=99.9n
.endc
.end
