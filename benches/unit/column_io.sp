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
vwr_step wr_step_src 0 pwl(0 0 32.3n 0 32.35n {vdd} 34.5n {vdd} 34.55n 0
+ 42.3n 0 42.35n {vdd} 44.5n {vdd} 44.55n 0)
vpark park_src 0 pwl(0 {vdd} 32.5n {vdd} 32.55n 0 37.3n 0 37.35n {vdd}
+ 42.5n {vdd} 42.55n 0 47.3n 0 47.35n {vdd})
vwr_en wr_en_src 0 pwl(0 0 32.7n 0 32.75n {vdd} 37n {vdd} 37.05n 0
+ 42.7n 0 42.75n {vdd} 47n {vdd} 47.05n 0)

* input drivers
xbpc pc_b_src 0 0 vdd vdd pc_b sky130_fd_sc_hd__buf_2
xbpk park_src 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
xbws wr_step_src 0 0 vdd vdd wr_step sky130_fd_sc_hd__buf_2
xbwe wr_en_src 0 0 vdd vdd wr_en sky130_fd_sc_hd__buf_2
xbdi din_src 0 0 vdd vdd din sky130_fd_sc_hd__buf_2
xbse sen_src 0 0 vdd vdd sen sky130_fd_sc_hd__buf_2
xiwl wl_n 0 0 vdd vdd wl sky130_fd_sc_hd__inv_2
xbqb qb_src 0 0 vdd vdd qb sky130_fd_sc_hd__buf_2

xcol bl rbl pc_b park wr_step wr_en din sen dout vdd 0 column_io

* read port of the addressed cell
xmra rbl wl x 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrd x qb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* loads
cwl wl 0 100f
cbl bl 0 20f
crbl rbl 0 15f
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
meas tran t_wl1 when v(wl)=$half rise=1
meas tran t_rbl1 when v(rbl)=$target fall=1
meas tran t_wl3 when v(wl)=$half rise=3
meas tran t_rbl3 when v(rbl)=$target fall=2
let rbl_fall_ns = (t_rbl1 - t_wl1)*1e9
let rbl_fall3_ns = (t_rbl3 - t_wl3)*1e9

* sense to dout
meas tran t_sen1 when v(sen)=$half rise=1
meas tran t_dout1 when v(dout)=$half fall=1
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

* write bitline, step 2 of write 1 and of write 0
meas tran t_step1 when v(wr_step)=$half fall=1
meas tran t_bl_rise when v(bl)=$high90 rise=1 from=34n
meas tran t_step0 when v(wr_step)=$half fall=2
meas tran t_bl_fall when v(bl)=$low10 fall=1 from=44n
let bl_rise_ns = (t_bl_rise - t_step1)*1e9
let bl_fall_ns = (t_bl_fall - t_step0)*1e9
let bl_swing_ns = (bl_rise_ns gt bl_fall_ns)*bl_rise_ns + (bl_rise_ns le bl_fall_ns)*bl_fall_ns

* park after write 1
meas tran t_park when v(park)=$half rise=1
meas tran t_bl_park when v(bl)=$low10 fall=1 from=37n
let park_ns = (t_bl_park - t_park)*1e9

* dout held from sen falling to the next sen rising
meas tran hold1_max max v(dout) from=5n to=14n
meas tran hold2_min min v(dout) from=15n to=24n
meas tran hold3_max max v(dout) from=25n to=52n
let dout_hold_ok = (hold1_max lt $low10)*(hold2_min gt $high90)*(hold3_max lt $low10)

meas tran rbl_one_min min v(rbl) from=12n to=16n

echo "trip_v = $trip"
print rbl_fall_ns rbl_fall3_ns sen_dout_ns sen_dout_rise_ns sen_dout_fall_ns
print prech_ns rbl_start bl_swing_ns bl_rise_ns bl_fall_ns park_ns
print dout_hold_ok hold1_max hold2_min hold3_max rbl_one_min
.endc
.end
