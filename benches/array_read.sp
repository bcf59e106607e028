array_read: read of a stored 0 in the cell farthest from the row driver and from the sense

.include ../spice/column_io.spice

vsup vdd 0 {vdd}

* read sequencing through kit inverters, each source the complement
vpcn pcn 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 4.0n 0 4.05n {vdd})
xipc pcn 0 0 vdd vdd pc_b sky130_fd_sc_hd__inv_4
vwln wln 0 pwl(0 {vdd} 1.05n {vdd} 1.1n 0 3.6n 0 3.65n {vdd})
xiwl wln 0 0 vdd vdd wl15 sky130_fd_sc_hd__inv_8
vhigh high 0 {vdd}
xiidle high 0 0 vdd vdd idle sky130_fd_sc_hd__inv_8
xipark high 0 0 vdd vdd park_low sky130_fd_sc_hd__inv_4

* the drawn array; row 15 is farthest from the sense and column 15 from the row driver
xarr idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle wl15 idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle park_low park_low park_low park_low park_low
+ park_low park_low park_low park_low park_low park_low park_low park_low park_low park_low park_low
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rrbl vdd 0
+ sram_array

* read bitline precharge as in column_io, on every column and the replica column
xprech0 rbl0 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech1 rbl1 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech2 rbl2 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech3 rbl3 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech4 rbl4 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech5 rbl5 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech6 rbl6 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech7 rbl7 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech8 rbl8 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech9 rbl9 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech10 rbl10 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech11 rbl11 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech12 rbl12 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech13 rbl13 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech14 rbl14 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprech15 rbl15 pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprechr rrbl pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense rbl15 sense vdd 0 cio_sense
xload sense 0 0 vdd vdd latch_in sky130_fd_sc_hd__inv_1

* sense inverter copy for the trip, ramped up and down through it during the transient
vtrip trip_in 0 pwl(0 {0.3*vdd} 0.5n {0.3*vdd} 4.5n {0.65*vdd} 8.5n {0.3*vdd})
xtrip trip_in trip_out vdd 0 cio_sense

* hold state, cell 15 of column 15 storing 0 and every other cell 1; the operating point
* needs a guess for every cell, or it falls back to gmin stepping and loses the stored 0
.nodeset v(xarr.xr15c15.q)=0 v(xarr.xr15c15.qb)={vdd} v(xarr.xr15c15.a)=0
.nodeset v(xarr.xr0c0.q)={vdd} v(xarr.xr0c0.qb)=0 v(xarr.xr0c0.a)=0
.nodeset v(xarr.xr0c1.q)={vdd} v(xarr.xr0c1.qb)=0 v(xarr.xr0c1.a)=0
.nodeset v(xarr.xr0c2.q)={vdd} v(xarr.xr0c2.qb)=0 v(xarr.xr0c2.a)=0
.nodeset v(xarr.xr0c3.q)={vdd} v(xarr.xr0c3.qb)=0 v(xarr.xr0c3.a)=0
.nodeset v(xarr.xr0c4.q)={vdd} v(xarr.xr0c4.qb)=0 v(xarr.xr0c4.a)=0
.nodeset v(xarr.xr0c5.q)={vdd} v(xarr.xr0c5.qb)=0 v(xarr.xr0c5.a)=0
.nodeset v(xarr.xr0c6.q)={vdd} v(xarr.xr0c6.qb)=0 v(xarr.xr0c6.a)=0
.nodeset v(xarr.xr0c7.q)={vdd} v(xarr.xr0c7.qb)=0 v(xarr.xr0c7.a)=0
.nodeset v(xarr.xr0c8.q)={vdd} v(xarr.xr0c8.qb)=0 v(xarr.xr0c8.a)=0
.nodeset v(xarr.xr0c9.q)={vdd} v(xarr.xr0c9.qb)=0 v(xarr.xr0c9.a)=0
.nodeset v(xarr.xr0c10.q)={vdd} v(xarr.xr0c10.qb)=0 v(xarr.xr0c10.a)=0
.nodeset v(xarr.xr0c11.q)={vdd} v(xarr.xr0c11.qb)=0 v(xarr.xr0c11.a)=0
.nodeset v(xarr.xr0c12.q)={vdd} v(xarr.xr0c12.qb)=0 v(xarr.xr0c12.a)=0
.nodeset v(xarr.xr0c13.q)={vdd} v(xarr.xr0c13.qb)=0 v(xarr.xr0c13.a)=0
.nodeset v(xarr.xr0c14.q)={vdd} v(xarr.xr0c14.qb)=0 v(xarr.xr0c14.a)=0
.nodeset v(xarr.xr0c15.q)={vdd} v(xarr.xr0c15.qb)=0 v(xarr.xr0c15.a)=0
.nodeset v(xarr.xr1c0.q)={vdd} v(xarr.xr1c0.qb)=0 v(xarr.xr1c0.a)=0
.nodeset v(xarr.xr1c1.q)={vdd} v(xarr.xr1c1.qb)=0 v(xarr.xr1c1.a)=0
.nodeset v(xarr.xr1c2.q)={vdd} v(xarr.xr1c2.qb)=0 v(xarr.xr1c2.a)=0
.nodeset v(xarr.xr1c3.q)={vdd} v(xarr.xr1c3.qb)=0 v(xarr.xr1c3.a)=0
.nodeset v(xarr.xr1c4.q)={vdd} v(xarr.xr1c4.qb)=0 v(xarr.xr1c4.a)=0
.nodeset v(xarr.xr1c5.q)={vdd} v(xarr.xr1c5.qb)=0 v(xarr.xr1c5.a)=0
.nodeset v(xarr.xr1c6.q)={vdd} v(xarr.xr1c6.qb)=0 v(xarr.xr1c6.a)=0
.nodeset v(xarr.xr1c7.q)={vdd} v(xarr.xr1c7.qb)=0 v(xarr.xr1c7.a)=0
.nodeset v(xarr.xr1c8.q)={vdd} v(xarr.xr1c8.qb)=0 v(xarr.xr1c8.a)=0
.nodeset v(xarr.xr1c9.q)={vdd} v(xarr.xr1c9.qb)=0 v(xarr.xr1c9.a)=0
.nodeset v(xarr.xr1c10.q)={vdd} v(xarr.xr1c10.qb)=0 v(xarr.xr1c10.a)=0
.nodeset v(xarr.xr1c11.q)={vdd} v(xarr.xr1c11.qb)=0 v(xarr.xr1c11.a)=0
.nodeset v(xarr.xr1c12.q)={vdd} v(xarr.xr1c12.qb)=0 v(xarr.xr1c12.a)=0
.nodeset v(xarr.xr1c13.q)={vdd} v(xarr.xr1c13.qb)=0 v(xarr.xr1c13.a)=0
.nodeset v(xarr.xr1c14.q)={vdd} v(xarr.xr1c14.qb)=0 v(xarr.xr1c14.a)=0
.nodeset v(xarr.xr1c15.q)={vdd} v(xarr.xr1c15.qb)=0 v(xarr.xr1c15.a)=0
.nodeset v(xarr.xr2c0.q)={vdd} v(xarr.xr2c0.qb)=0 v(xarr.xr2c0.a)=0
.nodeset v(xarr.xr2c1.q)={vdd} v(xarr.xr2c1.qb)=0 v(xarr.xr2c1.a)=0
.nodeset v(xarr.xr2c2.q)={vdd} v(xarr.xr2c2.qb)=0 v(xarr.xr2c2.a)=0
.nodeset v(xarr.xr2c3.q)={vdd} v(xarr.xr2c3.qb)=0 v(xarr.xr2c3.a)=0
.nodeset v(xarr.xr2c4.q)={vdd} v(xarr.xr2c4.qb)=0 v(xarr.xr2c4.a)=0
.nodeset v(xarr.xr2c5.q)={vdd} v(xarr.xr2c5.qb)=0 v(xarr.xr2c5.a)=0
.nodeset v(xarr.xr2c6.q)={vdd} v(xarr.xr2c6.qb)=0 v(xarr.xr2c6.a)=0
.nodeset v(xarr.xr2c7.q)={vdd} v(xarr.xr2c7.qb)=0 v(xarr.xr2c7.a)=0
.nodeset v(xarr.xr2c8.q)={vdd} v(xarr.xr2c8.qb)=0 v(xarr.xr2c8.a)=0
.nodeset v(xarr.xr2c9.q)={vdd} v(xarr.xr2c9.qb)=0 v(xarr.xr2c9.a)=0
.nodeset v(xarr.xr2c10.q)={vdd} v(xarr.xr2c10.qb)=0 v(xarr.xr2c10.a)=0
.nodeset v(xarr.xr2c11.q)={vdd} v(xarr.xr2c11.qb)=0 v(xarr.xr2c11.a)=0
.nodeset v(xarr.xr2c12.q)={vdd} v(xarr.xr2c12.qb)=0 v(xarr.xr2c12.a)=0
.nodeset v(xarr.xr2c13.q)={vdd} v(xarr.xr2c13.qb)=0 v(xarr.xr2c13.a)=0
.nodeset v(xarr.xr2c14.q)={vdd} v(xarr.xr2c14.qb)=0 v(xarr.xr2c14.a)=0
.nodeset v(xarr.xr2c15.q)={vdd} v(xarr.xr2c15.qb)=0 v(xarr.xr2c15.a)=0
.nodeset v(xarr.xr3c0.q)={vdd} v(xarr.xr3c0.qb)=0 v(xarr.xr3c0.a)=0
.nodeset v(xarr.xr3c1.q)={vdd} v(xarr.xr3c1.qb)=0 v(xarr.xr3c1.a)=0
.nodeset v(xarr.xr3c2.q)={vdd} v(xarr.xr3c2.qb)=0 v(xarr.xr3c2.a)=0
.nodeset v(xarr.xr3c3.q)={vdd} v(xarr.xr3c3.qb)=0 v(xarr.xr3c3.a)=0
.nodeset v(xarr.xr3c4.q)={vdd} v(xarr.xr3c4.qb)=0 v(xarr.xr3c4.a)=0
.nodeset v(xarr.xr3c5.q)={vdd} v(xarr.xr3c5.qb)=0 v(xarr.xr3c5.a)=0
.nodeset v(xarr.xr3c6.q)={vdd} v(xarr.xr3c6.qb)=0 v(xarr.xr3c6.a)=0
.nodeset v(xarr.xr3c7.q)={vdd} v(xarr.xr3c7.qb)=0 v(xarr.xr3c7.a)=0
.nodeset v(xarr.xr3c8.q)={vdd} v(xarr.xr3c8.qb)=0 v(xarr.xr3c8.a)=0
.nodeset v(xarr.xr3c9.q)={vdd} v(xarr.xr3c9.qb)=0 v(xarr.xr3c9.a)=0
.nodeset v(xarr.xr3c10.q)={vdd} v(xarr.xr3c10.qb)=0 v(xarr.xr3c10.a)=0
.nodeset v(xarr.xr3c11.q)={vdd} v(xarr.xr3c11.qb)=0 v(xarr.xr3c11.a)=0
.nodeset v(xarr.xr3c12.q)={vdd} v(xarr.xr3c12.qb)=0 v(xarr.xr3c12.a)=0
.nodeset v(xarr.xr3c13.q)={vdd} v(xarr.xr3c13.qb)=0 v(xarr.xr3c13.a)=0
.nodeset v(xarr.xr3c14.q)={vdd} v(xarr.xr3c14.qb)=0 v(xarr.xr3c14.a)=0
.nodeset v(xarr.xr3c15.q)={vdd} v(xarr.xr3c15.qb)=0 v(xarr.xr3c15.a)=0
.nodeset v(xarr.xr4c0.q)={vdd} v(xarr.xr4c0.qb)=0 v(xarr.xr4c0.a)=0
.nodeset v(xarr.xr4c1.q)={vdd} v(xarr.xr4c1.qb)=0 v(xarr.xr4c1.a)=0
.nodeset v(xarr.xr4c2.q)={vdd} v(xarr.xr4c2.qb)=0 v(xarr.xr4c2.a)=0
.nodeset v(xarr.xr4c3.q)={vdd} v(xarr.xr4c3.qb)=0 v(xarr.xr4c3.a)=0
.nodeset v(xarr.xr4c4.q)={vdd} v(xarr.xr4c4.qb)=0 v(xarr.xr4c4.a)=0
.nodeset v(xarr.xr4c5.q)={vdd} v(xarr.xr4c5.qb)=0 v(xarr.xr4c5.a)=0
.nodeset v(xarr.xr4c6.q)={vdd} v(xarr.xr4c6.qb)=0 v(xarr.xr4c6.a)=0
.nodeset v(xarr.xr4c7.q)={vdd} v(xarr.xr4c7.qb)=0 v(xarr.xr4c7.a)=0
.nodeset v(xarr.xr4c8.q)={vdd} v(xarr.xr4c8.qb)=0 v(xarr.xr4c8.a)=0
.nodeset v(xarr.xr4c9.q)={vdd} v(xarr.xr4c9.qb)=0 v(xarr.xr4c9.a)=0
.nodeset v(xarr.xr4c10.q)={vdd} v(xarr.xr4c10.qb)=0 v(xarr.xr4c10.a)=0
.nodeset v(xarr.xr4c11.q)={vdd} v(xarr.xr4c11.qb)=0 v(xarr.xr4c11.a)=0
.nodeset v(xarr.xr4c12.q)={vdd} v(xarr.xr4c12.qb)=0 v(xarr.xr4c12.a)=0
.nodeset v(xarr.xr4c13.q)={vdd} v(xarr.xr4c13.qb)=0 v(xarr.xr4c13.a)=0
.nodeset v(xarr.xr4c14.q)={vdd} v(xarr.xr4c14.qb)=0 v(xarr.xr4c14.a)=0
.nodeset v(xarr.xr4c15.q)={vdd} v(xarr.xr4c15.qb)=0 v(xarr.xr4c15.a)=0
.nodeset v(xarr.xr5c0.q)={vdd} v(xarr.xr5c0.qb)=0 v(xarr.xr5c0.a)=0
.nodeset v(xarr.xr5c1.q)={vdd} v(xarr.xr5c1.qb)=0 v(xarr.xr5c1.a)=0
.nodeset v(xarr.xr5c2.q)={vdd} v(xarr.xr5c2.qb)=0 v(xarr.xr5c2.a)=0
.nodeset v(xarr.xr5c3.q)={vdd} v(xarr.xr5c3.qb)=0 v(xarr.xr5c3.a)=0
.nodeset v(xarr.xr5c4.q)={vdd} v(xarr.xr5c4.qb)=0 v(xarr.xr5c4.a)=0
.nodeset v(xarr.xr5c5.q)={vdd} v(xarr.xr5c5.qb)=0 v(xarr.xr5c5.a)=0
.nodeset v(xarr.xr5c6.q)={vdd} v(xarr.xr5c6.qb)=0 v(xarr.xr5c6.a)=0
.nodeset v(xarr.xr5c7.q)={vdd} v(xarr.xr5c7.qb)=0 v(xarr.xr5c7.a)=0
.nodeset v(xarr.xr5c8.q)={vdd} v(xarr.xr5c8.qb)=0 v(xarr.xr5c8.a)=0
.nodeset v(xarr.xr5c9.q)={vdd} v(xarr.xr5c9.qb)=0 v(xarr.xr5c9.a)=0
.nodeset v(xarr.xr5c10.q)={vdd} v(xarr.xr5c10.qb)=0 v(xarr.xr5c10.a)=0
.nodeset v(xarr.xr5c11.q)={vdd} v(xarr.xr5c11.qb)=0 v(xarr.xr5c11.a)=0
.nodeset v(xarr.xr5c12.q)={vdd} v(xarr.xr5c12.qb)=0 v(xarr.xr5c12.a)=0
.nodeset v(xarr.xr5c13.q)={vdd} v(xarr.xr5c13.qb)=0 v(xarr.xr5c13.a)=0
.nodeset v(xarr.xr5c14.q)={vdd} v(xarr.xr5c14.qb)=0 v(xarr.xr5c14.a)=0
.nodeset v(xarr.xr5c15.q)={vdd} v(xarr.xr5c15.qb)=0 v(xarr.xr5c15.a)=0
.nodeset v(xarr.xr6c0.q)={vdd} v(xarr.xr6c0.qb)=0 v(xarr.xr6c0.a)=0
.nodeset v(xarr.xr6c1.q)={vdd} v(xarr.xr6c1.qb)=0 v(xarr.xr6c1.a)=0
.nodeset v(xarr.xr6c2.q)={vdd} v(xarr.xr6c2.qb)=0 v(xarr.xr6c2.a)=0
.nodeset v(xarr.xr6c3.q)={vdd} v(xarr.xr6c3.qb)=0 v(xarr.xr6c3.a)=0
.nodeset v(xarr.xr6c4.q)={vdd} v(xarr.xr6c4.qb)=0 v(xarr.xr6c4.a)=0
.nodeset v(xarr.xr6c5.q)={vdd} v(xarr.xr6c5.qb)=0 v(xarr.xr6c5.a)=0
.nodeset v(xarr.xr6c6.q)={vdd} v(xarr.xr6c6.qb)=0 v(xarr.xr6c6.a)=0
.nodeset v(xarr.xr6c7.q)={vdd} v(xarr.xr6c7.qb)=0 v(xarr.xr6c7.a)=0
.nodeset v(xarr.xr6c8.q)={vdd} v(xarr.xr6c8.qb)=0 v(xarr.xr6c8.a)=0
.nodeset v(xarr.xr6c9.q)={vdd} v(xarr.xr6c9.qb)=0 v(xarr.xr6c9.a)=0
.nodeset v(xarr.xr6c10.q)={vdd} v(xarr.xr6c10.qb)=0 v(xarr.xr6c10.a)=0
.nodeset v(xarr.xr6c11.q)={vdd} v(xarr.xr6c11.qb)=0 v(xarr.xr6c11.a)=0
.nodeset v(xarr.xr6c12.q)={vdd} v(xarr.xr6c12.qb)=0 v(xarr.xr6c12.a)=0
.nodeset v(xarr.xr6c13.q)={vdd} v(xarr.xr6c13.qb)=0 v(xarr.xr6c13.a)=0
.nodeset v(xarr.xr6c14.q)={vdd} v(xarr.xr6c14.qb)=0 v(xarr.xr6c14.a)=0
.nodeset v(xarr.xr6c15.q)={vdd} v(xarr.xr6c15.qb)=0 v(xarr.xr6c15.a)=0
.nodeset v(xarr.xr7c0.q)={vdd} v(xarr.xr7c0.qb)=0 v(xarr.xr7c0.a)=0
.nodeset v(xarr.xr7c1.q)={vdd} v(xarr.xr7c1.qb)=0 v(xarr.xr7c1.a)=0
.nodeset v(xarr.xr7c2.q)={vdd} v(xarr.xr7c2.qb)=0 v(xarr.xr7c2.a)=0
.nodeset v(xarr.xr7c3.q)={vdd} v(xarr.xr7c3.qb)=0 v(xarr.xr7c3.a)=0
.nodeset v(xarr.xr7c4.q)={vdd} v(xarr.xr7c4.qb)=0 v(xarr.xr7c4.a)=0
.nodeset v(xarr.xr7c5.q)={vdd} v(xarr.xr7c5.qb)=0 v(xarr.xr7c5.a)=0
.nodeset v(xarr.xr7c6.q)={vdd} v(xarr.xr7c6.qb)=0 v(xarr.xr7c6.a)=0
.nodeset v(xarr.xr7c7.q)={vdd} v(xarr.xr7c7.qb)=0 v(xarr.xr7c7.a)=0
.nodeset v(xarr.xr7c8.q)={vdd} v(xarr.xr7c8.qb)=0 v(xarr.xr7c8.a)=0
.nodeset v(xarr.xr7c9.q)={vdd} v(xarr.xr7c9.qb)=0 v(xarr.xr7c9.a)=0
.nodeset v(xarr.xr7c10.q)={vdd} v(xarr.xr7c10.qb)=0 v(xarr.xr7c10.a)=0
.nodeset v(xarr.xr7c11.q)={vdd} v(xarr.xr7c11.qb)=0 v(xarr.xr7c11.a)=0
.nodeset v(xarr.xr7c12.q)={vdd} v(xarr.xr7c12.qb)=0 v(xarr.xr7c12.a)=0
.nodeset v(xarr.xr7c13.q)={vdd} v(xarr.xr7c13.qb)=0 v(xarr.xr7c13.a)=0
.nodeset v(xarr.xr7c14.q)={vdd} v(xarr.xr7c14.qb)=0 v(xarr.xr7c14.a)=0
.nodeset v(xarr.xr7c15.q)={vdd} v(xarr.xr7c15.qb)=0 v(xarr.xr7c15.a)=0
.nodeset v(xarr.xr8c0.q)={vdd} v(xarr.xr8c0.qb)=0 v(xarr.xr8c0.a)=0
.nodeset v(xarr.xr8c1.q)={vdd} v(xarr.xr8c1.qb)=0 v(xarr.xr8c1.a)=0
.nodeset v(xarr.xr8c2.q)={vdd} v(xarr.xr8c2.qb)=0 v(xarr.xr8c2.a)=0
.nodeset v(xarr.xr8c3.q)={vdd} v(xarr.xr8c3.qb)=0 v(xarr.xr8c3.a)=0
.nodeset v(xarr.xr8c4.q)={vdd} v(xarr.xr8c4.qb)=0 v(xarr.xr8c4.a)=0
.nodeset v(xarr.xr8c5.q)={vdd} v(xarr.xr8c5.qb)=0 v(xarr.xr8c5.a)=0
.nodeset v(xarr.xr8c6.q)={vdd} v(xarr.xr8c6.qb)=0 v(xarr.xr8c6.a)=0
.nodeset v(xarr.xr8c7.q)={vdd} v(xarr.xr8c7.qb)=0 v(xarr.xr8c7.a)=0
.nodeset v(xarr.xr8c8.q)={vdd} v(xarr.xr8c8.qb)=0 v(xarr.xr8c8.a)=0
.nodeset v(xarr.xr8c9.q)={vdd} v(xarr.xr8c9.qb)=0 v(xarr.xr8c9.a)=0
.nodeset v(xarr.xr8c10.q)={vdd} v(xarr.xr8c10.qb)=0 v(xarr.xr8c10.a)=0
.nodeset v(xarr.xr8c11.q)={vdd} v(xarr.xr8c11.qb)=0 v(xarr.xr8c11.a)=0
.nodeset v(xarr.xr8c12.q)={vdd} v(xarr.xr8c12.qb)=0 v(xarr.xr8c12.a)=0
.nodeset v(xarr.xr8c13.q)={vdd} v(xarr.xr8c13.qb)=0 v(xarr.xr8c13.a)=0
.nodeset v(xarr.xr8c14.q)={vdd} v(xarr.xr8c14.qb)=0 v(xarr.xr8c14.a)=0
.nodeset v(xarr.xr8c15.q)={vdd} v(xarr.xr8c15.qb)=0 v(xarr.xr8c15.a)=0
.nodeset v(xarr.xr9c0.q)={vdd} v(xarr.xr9c0.qb)=0 v(xarr.xr9c0.a)=0
.nodeset v(xarr.xr9c1.q)={vdd} v(xarr.xr9c1.qb)=0 v(xarr.xr9c1.a)=0
.nodeset v(xarr.xr9c2.q)={vdd} v(xarr.xr9c2.qb)=0 v(xarr.xr9c2.a)=0
.nodeset v(xarr.xr9c3.q)={vdd} v(xarr.xr9c3.qb)=0 v(xarr.xr9c3.a)=0
.nodeset v(xarr.xr9c4.q)={vdd} v(xarr.xr9c4.qb)=0 v(xarr.xr9c4.a)=0
.nodeset v(xarr.xr9c5.q)={vdd} v(xarr.xr9c5.qb)=0 v(xarr.xr9c5.a)=0
.nodeset v(xarr.xr9c6.q)={vdd} v(xarr.xr9c6.qb)=0 v(xarr.xr9c6.a)=0
.nodeset v(xarr.xr9c7.q)={vdd} v(xarr.xr9c7.qb)=0 v(xarr.xr9c7.a)=0
.nodeset v(xarr.xr9c8.q)={vdd} v(xarr.xr9c8.qb)=0 v(xarr.xr9c8.a)=0
.nodeset v(xarr.xr9c9.q)={vdd} v(xarr.xr9c9.qb)=0 v(xarr.xr9c9.a)=0
.nodeset v(xarr.xr9c10.q)={vdd} v(xarr.xr9c10.qb)=0 v(xarr.xr9c10.a)=0
.nodeset v(xarr.xr9c11.q)={vdd} v(xarr.xr9c11.qb)=0 v(xarr.xr9c11.a)=0
.nodeset v(xarr.xr9c12.q)={vdd} v(xarr.xr9c12.qb)=0 v(xarr.xr9c12.a)=0
.nodeset v(xarr.xr9c13.q)={vdd} v(xarr.xr9c13.qb)=0 v(xarr.xr9c13.a)=0
.nodeset v(xarr.xr9c14.q)={vdd} v(xarr.xr9c14.qb)=0 v(xarr.xr9c14.a)=0
.nodeset v(xarr.xr9c15.q)={vdd} v(xarr.xr9c15.qb)=0 v(xarr.xr9c15.a)=0
.nodeset v(xarr.xr10c0.q)={vdd} v(xarr.xr10c0.qb)=0 v(xarr.xr10c0.a)=0
.nodeset v(xarr.xr10c1.q)={vdd} v(xarr.xr10c1.qb)=0 v(xarr.xr10c1.a)=0
.nodeset v(xarr.xr10c2.q)={vdd} v(xarr.xr10c2.qb)=0 v(xarr.xr10c2.a)=0
.nodeset v(xarr.xr10c3.q)={vdd} v(xarr.xr10c3.qb)=0 v(xarr.xr10c3.a)=0
.nodeset v(xarr.xr10c4.q)={vdd} v(xarr.xr10c4.qb)=0 v(xarr.xr10c4.a)=0
.nodeset v(xarr.xr10c5.q)={vdd} v(xarr.xr10c5.qb)=0 v(xarr.xr10c5.a)=0
.nodeset v(xarr.xr10c6.q)={vdd} v(xarr.xr10c6.qb)=0 v(xarr.xr10c6.a)=0
.nodeset v(xarr.xr10c7.q)={vdd} v(xarr.xr10c7.qb)=0 v(xarr.xr10c7.a)=0
.nodeset v(xarr.xr10c8.q)={vdd} v(xarr.xr10c8.qb)=0 v(xarr.xr10c8.a)=0
.nodeset v(xarr.xr10c9.q)={vdd} v(xarr.xr10c9.qb)=0 v(xarr.xr10c9.a)=0
.nodeset v(xarr.xr10c10.q)={vdd} v(xarr.xr10c10.qb)=0 v(xarr.xr10c10.a)=0
.nodeset v(xarr.xr10c11.q)={vdd} v(xarr.xr10c11.qb)=0 v(xarr.xr10c11.a)=0
.nodeset v(xarr.xr10c12.q)={vdd} v(xarr.xr10c12.qb)=0 v(xarr.xr10c12.a)=0
.nodeset v(xarr.xr10c13.q)={vdd} v(xarr.xr10c13.qb)=0 v(xarr.xr10c13.a)=0
.nodeset v(xarr.xr10c14.q)={vdd} v(xarr.xr10c14.qb)=0 v(xarr.xr10c14.a)=0
.nodeset v(xarr.xr10c15.q)={vdd} v(xarr.xr10c15.qb)=0 v(xarr.xr10c15.a)=0
.nodeset v(xarr.xr11c0.q)={vdd} v(xarr.xr11c0.qb)=0 v(xarr.xr11c0.a)=0
.nodeset v(xarr.xr11c1.q)={vdd} v(xarr.xr11c1.qb)=0 v(xarr.xr11c1.a)=0
.nodeset v(xarr.xr11c2.q)={vdd} v(xarr.xr11c2.qb)=0 v(xarr.xr11c2.a)=0
.nodeset v(xarr.xr11c3.q)={vdd} v(xarr.xr11c3.qb)=0 v(xarr.xr11c3.a)=0
.nodeset v(xarr.xr11c4.q)={vdd} v(xarr.xr11c4.qb)=0 v(xarr.xr11c4.a)=0
.nodeset v(xarr.xr11c5.q)={vdd} v(xarr.xr11c5.qb)=0 v(xarr.xr11c5.a)=0
.nodeset v(xarr.xr11c6.q)={vdd} v(xarr.xr11c6.qb)=0 v(xarr.xr11c6.a)=0
.nodeset v(xarr.xr11c7.q)={vdd} v(xarr.xr11c7.qb)=0 v(xarr.xr11c7.a)=0
.nodeset v(xarr.xr11c8.q)={vdd} v(xarr.xr11c8.qb)=0 v(xarr.xr11c8.a)=0
.nodeset v(xarr.xr11c9.q)={vdd} v(xarr.xr11c9.qb)=0 v(xarr.xr11c9.a)=0
.nodeset v(xarr.xr11c10.q)={vdd} v(xarr.xr11c10.qb)=0 v(xarr.xr11c10.a)=0
.nodeset v(xarr.xr11c11.q)={vdd} v(xarr.xr11c11.qb)=0 v(xarr.xr11c11.a)=0
.nodeset v(xarr.xr11c12.q)={vdd} v(xarr.xr11c12.qb)=0 v(xarr.xr11c12.a)=0
.nodeset v(xarr.xr11c13.q)={vdd} v(xarr.xr11c13.qb)=0 v(xarr.xr11c13.a)=0
.nodeset v(xarr.xr11c14.q)={vdd} v(xarr.xr11c14.qb)=0 v(xarr.xr11c14.a)=0
.nodeset v(xarr.xr11c15.q)={vdd} v(xarr.xr11c15.qb)=0 v(xarr.xr11c15.a)=0
.nodeset v(xarr.xr12c0.q)={vdd} v(xarr.xr12c0.qb)=0 v(xarr.xr12c0.a)=0
.nodeset v(xarr.xr12c1.q)={vdd} v(xarr.xr12c1.qb)=0 v(xarr.xr12c1.a)=0
.nodeset v(xarr.xr12c2.q)={vdd} v(xarr.xr12c2.qb)=0 v(xarr.xr12c2.a)=0
.nodeset v(xarr.xr12c3.q)={vdd} v(xarr.xr12c3.qb)=0 v(xarr.xr12c3.a)=0
.nodeset v(xarr.xr12c4.q)={vdd} v(xarr.xr12c4.qb)=0 v(xarr.xr12c4.a)=0
.nodeset v(xarr.xr12c5.q)={vdd} v(xarr.xr12c5.qb)=0 v(xarr.xr12c5.a)=0
.nodeset v(xarr.xr12c6.q)={vdd} v(xarr.xr12c6.qb)=0 v(xarr.xr12c6.a)=0
.nodeset v(xarr.xr12c7.q)={vdd} v(xarr.xr12c7.qb)=0 v(xarr.xr12c7.a)=0
.nodeset v(xarr.xr12c8.q)={vdd} v(xarr.xr12c8.qb)=0 v(xarr.xr12c8.a)=0
.nodeset v(xarr.xr12c9.q)={vdd} v(xarr.xr12c9.qb)=0 v(xarr.xr12c9.a)=0
.nodeset v(xarr.xr12c10.q)={vdd} v(xarr.xr12c10.qb)=0 v(xarr.xr12c10.a)=0
.nodeset v(xarr.xr12c11.q)={vdd} v(xarr.xr12c11.qb)=0 v(xarr.xr12c11.a)=0
.nodeset v(xarr.xr12c12.q)={vdd} v(xarr.xr12c12.qb)=0 v(xarr.xr12c12.a)=0
.nodeset v(xarr.xr12c13.q)={vdd} v(xarr.xr12c13.qb)=0 v(xarr.xr12c13.a)=0
.nodeset v(xarr.xr12c14.q)={vdd} v(xarr.xr12c14.qb)=0 v(xarr.xr12c14.a)=0
.nodeset v(xarr.xr12c15.q)={vdd} v(xarr.xr12c15.qb)=0 v(xarr.xr12c15.a)=0
.nodeset v(xarr.xr13c0.q)={vdd} v(xarr.xr13c0.qb)=0 v(xarr.xr13c0.a)=0
.nodeset v(xarr.xr13c1.q)={vdd} v(xarr.xr13c1.qb)=0 v(xarr.xr13c1.a)=0
.nodeset v(xarr.xr13c2.q)={vdd} v(xarr.xr13c2.qb)=0 v(xarr.xr13c2.a)=0
.nodeset v(xarr.xr13c3.q)={vdd} v(xarr.xr13c3.qb)=0 v(xarr.xr13c3.a)=0
.nodeset v(xarr.xr13c4.q)={vdd} v(xarr.xr13c4.qb)=0 v(xarr.xr13c4.a)=0
.nodeset v(xarr.xr13c5.q)={vdd} v(xarr.xr13c5.qb)=0 v(xarr.xr13c5.a)=0
.nodeset v(xarr.xr13c6.q)={vdd} v(xarr.xr13c6.qb)=0 v(xarr.xr13c6.a)=0
.nodeset v(xarr.xr13c7.q)={vdd} v(xarr.xr13c7.qb)=0 v(xarr.xr13c7.a)=0
.nodeset v(xarr.xr13c8.q)={vdd} v(xarr.xr13c8.qb)=0 v(xarr.xr13c8.a)=0
.nodeset v(xarr.xr13c9.q)={vdd} v(xarr.xr13c9.qb)=0 v(xarr.xr13c9.a)=0
.nodeset v(xarr.xr13c10.q)={vdd} v(xarr.xr13c10.qb)=0 v(xarr.xr13c10.a)=0
.nodeset v(xarr.xr13c11.q)={vdd} v(xarr.xr13c11.qb)=0 v(xarr.xr13c11.a)=0
.nodeset v(xarr.xr13c12.q)={vdd} v(xarr.xr13c12.qb)=0 v(xarr.xr13c12.a)=0
.nodeset v(xarr.xr13c13.q)={vdd} v(xarr.xr13c13.qb)=0 v(xarr.xr13c13.a)=0
.nodeset v(xarr.xr13c14.q)={vdd} v(xarr.xr13c14.qb)=0 v(xarr.xr13c14.a)=0
.nodeset v(xarr.xr13c15.q)={vdd} v(xarr.xr13c15.qb)=0 v(xarr.xr13c15.a)=0
.nodeset v(xarr.xr14c0.q)={vdd} v(xarr.xr14c0.qb)=0 v(xarr.xr14c0.a)=0
.nodeset v(xarr.xr14c1.q)={vdd} v(xarr.xr14c1.qb)=0 v(xarr.xr14c1.a)=0
.nodeset v(xarr.xr14c2.q)={vdd} v(xarr.xr14c2.qb)=0 v(xarr.xr14c2.a)=0
.nodeset v(xarr.xr14c3.q)={vdd} v(xarr.xr14c3.qb)=0 v(xarr.xr14c3.a)=0
.nodeset v(xarr.xr14c4.q)={vdd} v(xarr.xr14c4.qb)=0 v(xarr.xr14c4.a)=0
.nodeset v(xarr.xr14c5.q)={vdd} v(xarr.xr14c5.qb)=0 v(xarr.xr14c5.a)=0
.nodeset v(xarr.xr14c6.q)={vdd} v(xarr.xr14c6.qb)=0 v(xarr.xr14c6.a)=0
.nodeset v(xarr.xr14c7.q)={vdd} v(xarr.xr14c7.qb)=0 v(xarr.xr14c7.a)=0
.nodeset v(xarr.xr14c8.q)={vdd} v(xarr.xr14c8.qb)=0 v(xarr.xr14c8.a)=0
.nodeset v(xarr.xr14c9.q)={vdd} v(xarr.xr14c9.qb)=0 v(xarr.xr14c9.a)=0
.nodeset v(xarr.xr14c10.q)={vdd} v(xarr.xr14c10.qb)=0 v(xarr.xr14c10.a)=0
.nodeset v(xarr.xr14c11.q)={vdd} v(xarr.xr14c11.qb)=0 v(xarr.xr14c11.a)=0
.nodeset v(xarr.xr14c12.q)={vdd} v(xarr.xr14c12.qb)=0 v(xarr.xr14c12.a)=0
.nodeset v(xarr.xr14c13.q)={vdd} v(xarr.xr14c13.qb)=0 v(xarr.xr14c13.a)=0
.nodeset v(xarr.xr14c14.q)={vdd} v(xarr.xr14c14.qb)=0 v(xarr.xr14c14.a)=0
.nodeset v(xarr.xr14c15.q)={vdd} v(xarr.xr14c15.qb)=0 v(xarr.xr14c15.a)=0
.nodeset v(xarr.xr15c0.q)={vdd} v(xarr.xr15c0.qb)=0 v(xarr.xr15c0.a)=0
.nodeset v(xarr.xr15c1.q)={vdd} v(xarr.xr15c1.qb)=0 v(xarr.xr15c1.a)=0
.nodeset v(xarr.xr15c2.q)={vdd} v(xarr.xr15c2.qb)=0 v(xarr.xr15c2.a)=0
.nodeset v(xarr.xr15c3.q)={vdd} v(xarr.xr15c3.qb)=0 v(xarr.xr15c3.a)=0
.nodeset v(xarr.xr15c4.q)={vdd} v(xarr.xr15c4.qb)=0 v(xarr.xr15c4.a)=0
.nodeset v(xarr.xr15c5.q)={vdd} v(xarr.xr15c5.qb)=0 v(xarr.xr15c5.a)=0
.nodeset v(xarr.xr15c6.q)={vdd} v(xarr.xr15c6.qb)=0 v(xarr.xr15c6.a)=0
.nodeset v(xarr.xr15c7.q)={vdd} v(xarr.xr15c7.qb)=0 v(xarr.xr15c7.a)=0
.nodeset v(xarr.xr15c8.q)={vdd} v(xarr.xr15c8.qb)=0 v(xarr.xr15c8.a)=0
.nodeset v(xarr.xr15c9.q)={vdd} v(xarr.xr15c9.qb)=0 v(xarr.xr15c9.a)=0
.nodeset v(xarr.xr15c10.q)={vdd} v(xarr.xr15c10.qb)=0 v(xarr.xr15c10.a)=0
.nodeset v(xarr.xr15c11.q)={vdd} v(xarr.xr15c11.qb)=0 v(xarr.xr15c11.a)=0
.nodeset v(xarr.xr15c12.q)={vdd} v(xarr.xr15c12.qb)=0 v(xarr.xr15c12.a)=0
.nodeset v(xarr.xr15c13.q)={vdd} v(xarr.xr15c13.qb)=0 v(xarr.xr15c13.a)=0
.nodeset v(xarr.xr15c14.q)={vdd} v(xarr.xr15c14.qb)=0 v(xarr.xr15c14.a)=0

.csparam vdd_v={vdd}

.control
option num_threads=1 gmin=1e-18
save v(trip_in) v(trip_out) v(rbl15) v(wl15) v(xarr.xr15c15.q) v(xarr.xr15c15.qb) v(sense)
let half = vdd_v/2
set half = "$&half"

* a dc sweep would solve the whole array at every step, so the trip is the mean of the
* crossings of two slow ramps, whose delays cancel in the mean
tran 2p 8.6n
meas tran trip_up find v(trip_in) when v(trip_out)=$half fall=1
meas tran trip_down find v(trip_in) when v(trip_out)=$half rise=1
let trip_v = (trip_up + trip_down)/2
let target = trip_v - 0.15
set target = "$&target"
meas tran q_hold find v(xarr.xr15c15.q) at=0.4n
meas tran qb_hold_v find v(xarr.xr15c15.qb) at=0.4n
let q_hold_mv = q_hold*1000
meas tran t_wl when v(wl15)=$half rise=1
meas tran t_rbl when v(rbl15)=$target fall=1 from=1n
let read_ns = (t_rbl - t_wl)*1e9
meas tran rbl_at find v(rbl15) at=t_rbl
meas tran q_peak max v(xarr.xr15c15.q) from=1n to=4.5n
meas tran sense_end find v(sense) at=3.5n
let q_peak_mv = q_peak*1000
let read_ok = sense_end gt $half
print q_hold_mv qb_hold_v trip_v read_ns rbl_at q_peak_mv read_ok
.endc

.end
