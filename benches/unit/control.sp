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

xctl clk ce_q we_q rrbl pc_b rwl_en wwl_en wpulse sen vdd 0 control

* replica read column on a row line that follows rwl_en through a kit buffer, one row selected
xbwl rwl_en 0 0 vdd vdd row sky130_fd_sc_hd__buf_4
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
crwl rwl_en 0 100f
cwwl wwl_en 0 100f
cwp wpulse 0 100f
csen sen 0 50f

* idle start, the sequencer loops have no other stable operating point but the solver can stall in them
.nodeset v(xctl.read_run)=0 v(xctl.write_run)=0 v(xctl.done)=0 v(xctl.back)=0 v(xctl.read_end)=0 v(xctl.write_end)=0
* the write replica holding a 1, as after power-up, so that the first write must clear it first
.nodeset v(xctl.xrep.q)={vdd} v(xctl.xrep.qb)=0

.csparam vdd_v={vdd}

.control
option num_threads=1
save clk ce_q we_q pc_b rwl_en wwl_en wpulse sen
+ xctl.xrep.wwl xctl.xrep.wo xctl.xrep.wz xctl.xrep.q xctl.read_run xctl.write_run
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
meas tran r_wl_rise when v(rwl_en)=$half rise=1 from=0.5n
meas tran r_sen_rise when v(sen)=$half rise=1 from=0.5n
meas tran r_sen_fall when v(sen)=$half fall=1 from=0.5n
meas tran r_wl_fall when v(rwl_en)=$half fall=1 from=0.5n
meas tran r_pcb_fall when v(pc_b)=$half fall=1 from=0.5n
let read_pc_b_rise = (r_pcb_rise - clk_r1)*1e9
let read_rwl_en_rise = (r_wl_rise - clk_r1)*1e9
let read_sen_rise = (r_sen_rise - clk_r1)*1e9
let read_sen_fall = (r_sen_fall - clk_r1)*1e9
let read_rwl_en_fall = (r_wl_fall - clk_r1)*1e9
let read_pc_b_fall = (r_pcb_fall - clk_r1)*1e9
print read_pc_b_rise read_rwl_en_rise read_sen_rise read_sen_fall read_rwl_en_fall read_pc_b_fall

* write at 11 ns, the replica cleared at its start
meas tran clk_w1 when v(clk)=$half rise=1 from=10.5n
meas tran w_wp_rise when v(wpulse)=$half rise=1 from=10.5n
meas tran w_wl_rise when v(wwl_en)=$half rise=1 from=10.5n
meas tran w_q_start find v(xctl.xrep.q) at=10.5n
meas tran w_wp_fall when v(wpulse)=$half fall=1 from=10.5n
meas tran w_wl_fall when v(wwl_en)=$half fall=1 from=10.5n
meas tran w_run_fall when v(xctl.write_run)=$half fall=1 from=10.5n
meas tran w_q_end find v(xctl.xrep.q) at=20n
let write_wpulse_rise = (w_wp_rise - clk_w1)*1e9
let write_wwl_en_rise = (w_wl_rise - clk_w1)*1e9
let write_wpulse_fall = (w_wp_fall - clk_w1)*1e9
let write_wwl_en_fall = (w_wl_fall - clk_w1)*1e9
let write_end = (w_run_fall - clk_w1)*1e9
print write_wpulse_rise write_wwl_en_rise write_wpulse_fall write_wwl_en_fall write_end

* second write at 41 ns, clock held high, the replica written 1 and then 0
meas tran clk_w2 when v(clk)=$half rise=1 from=40.5n
meas tran w2_wp_rise when v(wpulse)=$half rise=1 from=40.5n
meas tran w2_wl_rise when v(wwl_en)=$half rise=1 from=40.5n
meas tran w2_q_high when v(xctl.xrep.q)=$high rise=1 from=40.5n
meas tran w2_wp_fall when v(wpulse)=$half fall=1 from=40.5n
meas tran w2_wl_fall when v(wwl_en)=$half fall=1 from=40.5n
meas tran w2_wo_low when v(xctl.xrep.wo)=$low fall=1 from=40.5n
meas tran w2_wz_start when v(xctl.xrep.wz)=$low rise=1 from=40.5n
meas tran w2_wz_low when v(xctl.xrep.wz)=$low fall=1 from=40.5n
meas tran w2_q_low when v(xctl.xrep.q)=$low fall=1 from=40.5n
meas tran w2_row_fall when v(xctl.xrep.wwl)=$half fall=1 from=40.5n
meas tran w2_run_fall when v(xctl.write_run)=$half fall=1 from=40.5n
meas tran w2_q_end find v(xctl.xrep.q) at=70n
let write2_wpulse_rise = (w2_wp_rise - clk_w2)*1e9
let write2_replica_written = (w2_q_high - clk_w2)*1e9
let write2_wpulse_fall = (w2_wp_fall - clk_w2)*1e9
let write2_replica_wz_rise = (w2_wz_start - clk_w2)*1e9
let write2_replica_cleared = (w2_q_low - clk_w2)*1e9
let write2_wwl_en_fall = (w2_wl_fall - clk_w2)*1e9
let write2_end = (w2_run_fall - clk_w2)*1e9
print write2_wpulse_rise write2_replica_written write2_wpulse_fall write2_replica_wz_rise
print write2_replica_cleared write2_wwl_en_fall write2_end

* later reads, for ordering
meas tran clk_r2 when v(clk)=$half rise=1 from=20.5n
meas tran r2_pcb_rise when v(pc_b)=$half rise=1 from=20.5n
meas tran r2_wl_rise when v(rwl_en)=$half rise=1 from=20.5n
meas tran r2_sen_fall when v(sen)=$half fall=1 from=20.5n
meas tran r2_wl_fall when v(rwl_en)=$half fall=1 from=20.5n
meas tran r2_pcb_fall when v(pc_b)=$half fall=1 from=20.5n
meas tran clk_r3 when v(clk)=$half rise=1 from=75.5n
meas tran r3_pcb_rise when v(pc_b)=$half rise=1 from=75.5n
meas tran r3_wl_rise when v(rwl_en)=$half rise=1 from=75.5n
meas tran r3_sen_fall when v(sen)=$half fall=1 from=75.5n
meas tran r3_wl_fall when v(rwl_en)=$half fall=1 from=75.5n
meas tran r3_pcb_fall when v(pc_b)=$half fall=1 from=75.5n

* lines that must stay low: sen, rwl_en and pc_b in writes, wpulse and wwl_en in reads and idle
meas tran sen_in_write1 max v(sen) from=11n to=21n
meas tran sen_in_write2 max v(sen) from=41n to=71n
meas tran rwl_in_write1 max v(rwl_en) from=11n to=21n
meas tran rwl_in_write2 max v(rwl_en) from=41n to=71n
meas tran pcb_in_write1 max v(pc_b) from=11n to=21n
meas tran pcb_in_write2 max v(pc_b) from=41n to=71n
meas tran wp_in_reads max v(wpulse) from=0 to=11n
meas tran wwl_in_reads max v(wwl_en) from=0 to=11n
meas tran wp_in_read2 max v(wpulse) from=21n to=41n
meas tran wwl_in_read2 max v(wwl_en) from=21n to=41n
meas tran wp_in_read3 max v(wpulse) from=71n to=100n
meas tran wwl_in_read3 max v(wwl_en) from=71n to=100n
meas tran rwl_in_idle max v(rwl_en) from=31n to=41n
meas tran pcb_in_idle max v(pc_b) from=31n to=41n

* ordering, 1 when every check holds
let read_order = (r_pcb_rise lt r_wl_rise) and (r_sen_rise gt r_wl_rise) and (r_pcb_fall gt r_sen_fall) and (r_pcb_fall gt (r_wl_fall + 150e-12))
let read_order = read_order and (r2_pcb_rise lt r2_wl_rise) and (r2_pcb_fall gt r2_sen_fall) and (r2_pcb_fall gt (r2_wl_fall + 150e-12))
let read_order = read_order and (r3_pcb_rise lt r3_wl_rise) and (r3_pcb_fall gt r3_sen_fall) and (r3_pcb_fall gt (r3_wl_fall + 150e-12))
* wpulse and wwl_en rise within 0.1 ns of each other and wpulse falls first; the first write,
* which clears the replica, still gives a pulse of 0.5 ns or more and leaves the replica at 0;
* in the second the replica's wz rises only after its wo is low and is low again before its wwl
* falls
let write_order = (abs(w_wp_rise - w_wl_rise) lt 100e-12) and (w_wp_fall lt w_wl_fall) and (w_q_start gt $high)
let write_order = write_order and (w_wp_fall gt (w_wp_rise + 0.5e-9)) and (w_q_end lt $low) and (w_run_fall lt 20e-9)
let write_order = write_order and (abs(w2_wp_rise - w2_wl_rise) lt 100e-12) and (w2_wp_fall lt w2_wl_fall)
let write_order = write_order and (w2_q_high lt w2_wp_fall) and (w2_wz_start gt w2_wo_low)
let write_order = write_order and (w2_row_fall gt w2_wz_low) and (w2_q_end lt $low) and (w2_run_fall lt 70e-9)
let quiet = (sen_in_write1 lt $low) and (sen_in_write2 lt $low) and (rwl_in_write1 lt $low) and (rwl_in_write2 lt $low)
let quiet = quiet and (pcb_in_write1 lt $low) and (pcb_in_write2 lt $low) and (rwl_in_idle lt $low) and (pcb_in_idle lt $low)
let quiet = quiet and (wp_in_reads lt $low) and (wwl_in_reads lt $low) and (wp_in_read2 lt $low) and (wwl_in_read2 lt $low)
let quiet = quiet and (wp_in_read3 lt $low) and (wwl_in_read3 lt $low)
let order_ok = read_order and write_order and quiet
print read_order write_order quiet order_ok
let first_pulse = (w_wp_fall - w_wp_rise)*1e9
let replica_wz_after_wo = (w2_wz_start - w2_wo_low)*1e9
let replica_wwl_after_wz = (w2_row_fall - w2_wz_low)*1e9
let read_wl_to_pc_b = (r_pcb_fall - r_wl_fall)*1e9
print first_pulse replica_wz_after_wo replica_wwl_after_wz read_wl_to_pc_b

* idle levels, clock stopped high then low
meas tran idle_high_pc_b find v(pc_b) at=70.9n
meas tran idle_high_rwl_en find v(rwl_en) at=70.9n
meas tran idle_high_wwl_en find v(wwl_en) at=70.9n
meas tran idle_high_wpulse find v(wpulse) at=70.9n
meas tran idle_high_sen find v(sen) at=70.9n
meas tran idle_low_pc_b find v(pc_b) at=99.9n
meas tran idle_low_rwl_en find v(rwl_en) at=99.9n
meas tran idle_low_wwl_en find v(wwl_en) at=99.9n
meas tran idle_low_wpulse find v(wpulse) at=99.9n
meas tran idle_low_sen find v(sen) at=99.9n
.endc
.end
