first_gate: one-column read of a stored 0 from the leakage-settled hold state

vsup vdd 0 {vdd}

* read sequencing through kit inverters, each source the complement
vpcn pcn 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 4.0n 0 4.05n {vdd})
xipc pcn 0 0 vdd vdd pc_b sky130_fd_sc_hd__inv_2
vwln wln 0 pwl(0 {vdd} 1.05n {vdd} 1.1n 0 3.6n 0 3.65n {vdd})
xiwl wln 0 0 vdd vdd rwl0 sky130_fd_sc_hd__inv_4
vsenn senn 0 pwl(0 {vdd} 2.6n {vdd} 2.65n 0 3.2n 0 3.25n {vdd})
xisen senn 0 0 vdd vdd sen sky130_fd_sc_hd__inv_2
vhigh high 0 {vdd}
xiidle high 0 0 vdd vdd idle_low sky130_fd_sc_hd__inv_4

* the column, cell 0 read, the other 15 hold 1, the write lines held low by their drivers
xc0 rwl0 idle_low wz wo rbl vdd 0 sram_cell
xc1 idle_low idle_low wz wo rbl vdd 0 sram_cell
xc2 idle_low idle_low wz wo rbl vdd 0 sram_cell
xc3 idle_low idle_low wz wo rbl vdd 0 sram_cell
xc4 idle_low idle_low wz wo rbl vdd 0 sram_cell
xc5 idle_low idle_low wz wo rbl vdd 0 sram_cell
xc6 idle_low idle_low wz wo rbl vdd 0 sram_cell
xc7 idle_low idle_low wz wo rbl vdd 0 sram_cell
xc8 idle_low idle_low wz wo rbl vdd 0 sram_cell
xc9 idle_low idle_low wz wo rbl vdd 0 sram_cell
xc10 idle_low idle_low wz wo rbl vdd 0 sram_cell
xc11 idle_low idle_low wz wo rbl vdd 0 sram_cell
xc12 idle_low idle_low wz wo rbl vdd 0 sram_cell
xc13 idle_low idle_low wz wo rbl vdd 0 sram_cell
xc14 idle_low idle_low wz wo rbl vdd 0 sram_cell
xc15 idle_low idle_low wz wo rbl vdd 0 sram_cell
xcol rbl pc_b idle_low idle_low sen dout wz wo vdd 0 column_io
xload dout 0 0 vdd vdd load sky130_fd_sc_hd__buf_2

* the other 15 read selects on the row line, and the wires as extracted from the drawn array
cwl rwl0 0 40f
cwz wz 0 16.7f
cwo wo 0 17.6f
crbl rbl 0 12.8f

* sense inverter copy for the trip sweep
vtrip trip_in 0 0
xtrip trip_in trip_out vdd 0 cio_sense

* hold state, settled by the operating point
.nodeset v(xc0.q)=0 v(xc0.qb)={vdd} v(xc0.a0)=0 v(xc0.a1)=0
.nodeset v(xc1.q)={vdd} v(xc1.qb)=0 v(xc1.a0)=0 v(xc1.a1)=0
.nodeset v(xc2.q)={vdd} v(xc2.qb)=0 v(xc2.a0)=0 v(xc2.a1)=0
.nodeset v(xc3.q)={vdd} v(xc3.qb)=0 v(xc3.a0)=0 v(xc3.a1)=0
.nodeset v(xc4.q)={vdd} v(xc4.qb)=0 v(xc4.a0)=0 v(xc4.a1)=0
.nodeset v(xc5.q)={vdd} v(xc5.qb)=0 v(xc5.a0)=0 v(xc5.a1)=0
.nodeset v(xc6.q)={vdd} v(xc6.qb)=0 v(xc6.a0)=0 v(xc6.a1)=0
.nodeset v(xc7.q)={vdd} v(xc7.qb)=0 v(xc7.a0)=0 v(xc7.a1)=0
.nodeset v(xc8.q)={vdd} v(xc8.qb)=0 v(xc8.a0)=0 v(xc8.a1)=0
.nodeset v(xc9.q)={vdd} v(xc9.qb)=0 v(xc9.a0)=0 v(xc9.a1)=0
.nodeset v(xc10.q)={vdd} v(xc10.qb)=0 v(xc10.a0)=0 v(xc10.a1)=0
.nodeset v(xc11.q)={vdd} v(xc11.qb)=0 v(xc11.a0)=0 v(xc11.a1)=0
.nodeset v(xc12.q)={vdd} v(xc12.qb)=0 v(xc12.a0)=0 v(xc12.a1)=0
.nodeset v(xc13.q)={vdd} v(xc13.qb)=0 v(xc13.a0)=0 v(xc13.a1)=0
.nodeset v(xc14.q)={vdd} v(xc14.qb)=0 v(xc14.a0)=0 v(xc14.a1)=0
.nodeset v(xc15.q)={vdd} v(xc15.qb)=0 v(xc15.a0)=0 v(xc15.a1)=0

.csparam vdd_v={vdd}

.control
option num_threads=1 gmin=1e-18
save v(trip_in) v(trip_out) v(rbl) v(rwl0) v(xc0.q) v(xc0.qb) v(dout)
let half = vdd_v/2
set half = "$&half"

op
let q_hold_mv = v(xc0.q)*1000
let qb_hold_v = v(xc0.qb)
print q_hold_mv qb_hold_v

dc vtrip 0 $&vdd_v 1m
meas dc trip_v find v(trip_in) when v(trip_out)=$half
let target = trip_v - 0.15
set target = "$&target"
set trip = "$&trip_v"

* steps of up to 10 ps, as in the drawn array's array_read bench
tran 10p 4.5n
let trip_v = $trip
meas tran t_wl when v(rwl0)=$half rise=1
meas tran t_rbl when v(rbl)=$target fall=1 from=1n
let read_ns = (t_rbl - t_wl)*1e9
meas tran rbl_at find v(rbl) at=t_rbl
meas tran q_peak max v(xc0.q) from=1n to=4.5n
meas tran dout_end find v(dout) at=4.4n
let q_peak_mv = q_peak*1000
let read_ok = dout_end lt $half
print trip_v read_ns rbl_at q_peak_mv read_ok
.endc

.end
