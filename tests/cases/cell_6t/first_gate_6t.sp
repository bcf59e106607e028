first gate: one-column read of a stored 0 from the leakage-settled hold state

vsup vdd 0 {vdd}

* bench drivers, kit inverters on stepped sources
vpcn pcn 0 pwl(0 0 0.1n 0 0.15n {vdd} 0.9n {vdd} 0.95n 0)
vparkn parkn 0 pwl(0 0 0.05n 0 0.1n {vdd})
vwln wln 0 pwl(0 {vdd} 1.05n {vdd} 1.1n 0)
xipc pcn 0 0 vdd vdd pc_b sky130_fd_sc_hd__inv_2
xipk parkn 0 0 vdd vdd park sky130_fd_sc_hd__inv_2
xiwl wln 0 0 vdd vdd wl sky130_fd_sc_hd__inv_4

* the column, cell 0 read, the other 15 hold 1
xc0 wl 0 0 bl vdd 0 sram_cell
xc1 0 0 0 bl vdd 0 sram_cell
xc2 0 0 0 bl vdd 0 sram_cell
xc3 0 0 0 bl vdd 0 sram_cell
xc4 0 0 0 bl vdd 0 sram_cell
xc5 0 0 0 bl vdd 0 sram_cell
xc6 0 0 0 bl vdd 0 sram_cell
xc7 0 0 0 bl vdd 0 sram_cell
xc8 0 0 0 bl vdd 0 sram_cell
xc9 0 0 0 bl vdd 0 sram_cell
xc10 0 0 0 bl vdd 0 sram_cell
xc11 0 0 0 bl vdd 0 sram_cell
xc12 0 0 0 bl vdd 0 sram_cell
xc13 0 0 0 bl vdd 0 sram_cell
xc14 0 0 0 bl vdd 0 sram_cell
xc15 0 0 0 bl vdd 0 sram_cell

* row line load of the other 15 cells and wire, bitline wire
cwl wl 0 20f
cbl bl 0 5f

* precharge and park
xpc bl pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk bl park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* sense inverter with a replica foot, and a copy for the trip sweep
xsp so bl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xsn so bl sx 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xsf 0 0 sx sx sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
vtrip tin 0 0
xtp to tin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xtn to tin tx 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xtf 0 0 tx tx sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2268 as=0.2268 pd=2.22 ps=2.22

* hold state guess, settled by the operating point
.nodeset v(xc0.q)=0 v(xc0.qb)={vdd} v(xc0.a)=0
.nodeset v(xc1.q)={vdd} v(xc1.qb)=0 v(xc1.a)=0
.nodeset v(xc2.q)={vdd} v(xc2.qb)=0 v(xc2.a)=0
.nodeset v(xc3.q)={vdd} v(xc3.qb)=0 v(xc3.a)=0
.nodeset v(xc4.q)={vdd} v(xc4.qb)=0 v(xc4.a)=0
.nodeset v(xc5.q)={vdd} v(xc5.qb)=0 v(xc5.a)=0
.nodeset v(xc6.q)={vdd} v(xc6.qb)=0 v(xc6.a)=0
.nodeset v(xc7.q)={vdd} v(xc7.qb)=0 v(xc7.a)=0
.nodeset v(xc8.q)={vdd} v(xc8.qb)=0 v(xc8.a)=0
.nodeset v(xc9.q)={vdd} v(xc9.qb)=0 v(xc9.a)=0
.nodeset v(xc10.q)={vdd} v(xc10.qb)=0 v(xc10.a)=0
.nodeset v(xc11.q)={vdd} v(xc11.qb)=0 v(xc11.a)=0
.nodeset v(xc12.q)={vdd} v(xc12.qb)=0 v(xc12.a)=0
.nodeset v(xc13.q)={vdd} v(xc13.qb)=0 v(xc13.a)=0
.nodeset v(xc14.q)={vdd} v(xc14.qb)=0 v(xc14.a)=0
.nodeset v(xc15.q)={vdd} v(xc15.qb)=0 v(xc15.a)=0

.csparam vdd_v={vdd}

.control
option num_threads=1 gmin=1e-18
save v(to) v(tin) v(bl) v(wl) v(xc0.q) v(xc0.a) v(xc1.q)
let half = vdd_v/2
set half = "$&half"

op
let q_hold_mv = v(xc0.q)*1000
let a_hold_mv = v(xc0.a)*1000
let q1_hold_v = v(xc1.q)
print q_hold_mv a_hold_mv q1_hold_v

dc vtrip 0 $&vdd_v 2m
meas dc trip_v find v(tin) when v(to)=$half
let target = 0.72*vdd_v - 0.15
set target = "$&target"
print trip_v

tran 2p 3.5n
meas tran t_wl when v(wl)=$half rise=1
meas tran t_bl when v(bl)=$target fall=1 from=1n
let read_ns = (t_bl - t_wl)*1e9
meas tran bl_at find v(bl) at=t_bl
meas tran q_peak max v(xc0.q) from=1n to=3.5n
meas tran bl_floor min v(bl) from=1n to=3.5n
let q_peak_mv = q_peak*1000
print read_ns bl_at q_peak_mv bl_floor
.endc
.end
