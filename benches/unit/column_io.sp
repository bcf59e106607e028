column_io unit bench: three reads (0, 1, 0) and two writes (1, 0) on one column

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/column_io.spice

vsup vdd 0 {vdd}

* read timing, cycles at 2, 12 and 22 ns
vpc_b pc_b_src 0 pwl(0 0 2.5n 0 2.55n {vdd} 5.6n {vdd} 5.65n 0
+ 12.5n 0 12.55n {vdd} 15.6n {vdd} 15.65n 0 22.5n 0 22.55n {vdd} 25.6n {vdd} 25.65n 0)
vwl_n wl_n 0 pwl(0 {vdd} 2.9n {vdd} 2.95n 0 5.3n 0 5.35n {vdd}
+ 12.9n {vdd} 12.95n 0 15.3n 0 15.35n {vdd} 22.9n {vdd} 22.95n 0 25.3n 0 25.35n {vdd})
vsen sen_src 0 pwl(0 0 4n 0 4.05n {vdd} 5n {vdd} 5.05n 0
+ 14n 0 14.05n {vdd} 15n {vdd} 15.05n 0 24n 0 24.05n {vdd} 25n {vdd} 25.05n 0)

* stored data, 0 then 1 then 0
vqb qb_src 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 22n 0 22.05n {vdd})

* write timing, cycles at 32 (write 1) and 42 ns (write 0)
vdin din_src 0 pwl(0 0 32.2n 0 32.25n {vdd} 42.2n {vdd} 42.25n 0)
vwpulse wpulse_src 0 pwl(0 0 32.5n 0 32.55n {vdd} 34.5n {vdd} 34.55n 0
+ 42.5n 0 42.55n {vdd} 44.5n {vdd} 44.55n 0)

* input drivers
xbpc pc_b_src 0 0 vdd vdd pc_b sky130_fd_sc_hd__buf_2
xbwp wpulse_src 0 0 vdd vdd wpulse sky130_fd_sc_hd__buf_2
xbdi din_src 0 0 vdd vdd din sky130_fd_sc_hd__buf_2
xbse sen_src 0 0 vdd vdd sen sky130_fd_sc_hd__buf_2
xiwl wl_n 0 0 vdd vdd rwl sky130_fd_sc_hd__inv_2
xbqb qb_src 0 0 vdd vdd qb sky130_fd_sc_hd__buf_2

xcol rbl pc_b wpulse din sen dout wz wo vdd 0 column_io

* read port of the addressed cell
xmra rbl rwl x 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1176 pd=1.13 ps=1.12
xmrd x qb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1218 pd=1.12 ps=1.13

* loads: the 16 access gates of each write line, with their channels to vss, and the wires
xwz_gates 0 wz 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=2.24 as=2.24 pd=20.5 ps=20.5
xwo_gates 0 wo 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.5 ad=0.94 as=0.94 pd=11.2 ps=11.2
cwz wz 0 14f
cwo wo 0 14f
crwl rwl 0 50f
crbl rbl 0 13.5f
cdout dout 0 10f
xbout dout 0 0 vdd vdd dout_far sky130_fd_sc_hd__buf_2

* sense inverter alone for the trip sweep
vtrip trip_in 0 0
xtrip trip_in trip_out vdd 0 cio_sense

* latch starts at 1 so the first read moves dout
.nodeset v(xcol.latch)={vdd} v(xcol.latch_b)=0

.csparam vdd_v={vdd}

.control
option num_threads=1
let half = vdd_v/2
let high90 = 0.9*vdd_v
let low10 = 0.1*vdd_v
let high95 = 0.95*vdd_v
set half = "$&half"
set high90 = "$&high90"
set low10 = "$&low10"
set high95 = "$&high95"

dc vtrip 0 $&vdd_v 1m
meas dc trip_v when v(trip_out)=v(trip_in)
let target = trip_v - 0.15
set target = "$&target"
set trip = "$&trip_v"

tran 5p 52n

* read bitline discharge, reads 1 and 3
meas tran t_wl1 when v(rwl)=$half rise=1
meas tran t_rbl1 when v(rbl)=$target fall=1
meas tran t_wl3 when v(rwl)=$half rise=3
meas tran t_rbl3 when v(rbl)=$target fall=2
let rbl_fall_ns = (t_rbl1 - t_wl1)*1e9
let rbl_fall3_ns = (t_rbl3 - t_wl3)*1e9

* sense to dout
meas tran t_sen2 when v(sen)=$half rise=2
meas tran t_dout2 when v(dout)=$half rise=1
meas tran t_sen3 when v(sen)=$half rise=3
meas tran t_dout3 when v(dout)=$half fall=2
let sen_dout_fall_ns = (t_dout3 - t_sen3)*1e9
let sen_dout_rise_ns = (t_dout2 - t_sen2)*1e9
let sen_dout_ns = (sen_dout_fall_ns gt sen_dout_rise_ns)*sen_dout_fall_ns + (sen_dout_fall_ns le sen_dout_rise_ns)*sen_dout_rise_ns

* precharge after read 1
meas tran t_pc when v(pc_b)=$half fall=1
meas tran rbl_start find v(rbl) at=t_pc
meas tran t_rbl95 when v(rbl)=$high95 rise=1
let prech_ns = (t_rbl95 - t_pc)*1e9

* write lines: wo in the write of 1, wz in the write of 0, from wpulse at half supply
meas tran t_wp1_up when v(wpulse)=$half rise=1
meas tran t_wp1_down when v(wpulse)=$half fall=1
meas tran t_wp0_up when v(wpulse)=$half rise=2
meas tran t_wp0_down when v(wpulse)=$half fall=2
meas tran t_wo_up when v(wo)=$high90 rise=1
meas tran t_wo_down when v(wo)=$low10 fall=1
meas tran t_wz_up when v(wz)=$high90 rise=1 from=40n
meas tran t_wz_down when v(wz)=$low10 fall=1 from=40n
let wo_rise_ns = (t_wo_up - t_wp1_up)*1e9
let wo_fall_ns = (t_wo_down - t_wp1_down)*1e9
let wz_rise_ns = (t_wz_up - t_wp0_up)*1e9
let wz_fall_ns = (t_wz_down - t_wp0_down)*1e9

* the other line of each write stays low, and both stay low in the reads
meas tran wz_in_write1 max v(wz) from=32n to=40n
meas tran wo_in_write0 max v(wo) from=42n to=50n
meas tran wz_in_reads max v(wz) from=0 to=30n
meas tran wo_in_reads max v(wo) from=0 to=30n
let write_lines_ok = (wz_in_write1 lt $low10)*(wo_in_write0 lt $low10)*(wz_in_reads lt $low10)*(wo_in_reads lt $low10)

* dout held from sen falling to the next sen rising, and through both writes
meas tran hold1_max max v(dout) from=5n to=14n
meas tran hold2_min min v(dout) from=15n to=24n
meas tran hold3_max max v(dout) from=25n to=52n
let dout_hold_ok = (hold1_max lt $low10)*(hold2_min gt $high90)*(hold3_max lt $low10)

meas tran rbl_one_min min v(rbl) from=12n to=16n

echo "trip_v = $trip"
print rbl_fall_ns rbl_fall3_ns sen_dout_ns sen_dout_rise_ns sen_dout_fall_ns
print prech_ns rbl_start wo_rise_ns wo_fall_ns wz_rise_ns wz_fall_ns
print dout_hold_ok write_lines_ok hold1_max hold2_min hold3_max rbl_one_min
.endc
.end
