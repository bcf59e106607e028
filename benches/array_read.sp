array_read: read of a stored 0 in the cell farthest from the row driver and from the sense

.include ../spice/column_io.spice

vsup vdd 0 {vdd}

* read sequencing through kit inverters, each source the complement
vpcn pcn 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 3.4n 0 3.45n {vdd})
xipc pcn 0 0 vdd vdd pc_b sky130_fd_sc_hd__inv_4
vrwln rwln 0 pwl(0 {vdd} 1.05n {vdd} 1.1n 0 3.0n 0 3.05n {vdd})
xirwl rwln 0 0 vdd vdd rwl15 sky130_fd_sc_hd__inv_4

* every other line held low by its own kit inverter
vhigh high 0 {vdd}
xirow high 0 0 vdd vdd rwl_low sky130_fd_sc_hd__inv_4
xiwwl high 0 0 vdd vdd wwl_low sky130_fd_sc_hd__inv_4
xiwz high 0 0 vdd vdd wz_low sky130_fd_sc_hd__inv_4
xiwo high 0 0 vdd vdd wo_low sky130_fd_sc_hd__inv_4

* the drawn array; row 15 is farthest from the sense and column 15 from the row driver
xarr rwl_low rwl_low rwl_low rwl_low rwl_low rwl_low rwl_low rwl_low rwl_low rwl_low rwl_low
+ rwl_low rwl_low rwl_low rwl_low rwl15 wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low
+ wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wz_low wz_low wz_low
+ wz_low wz_low wz_low wz_low wz_low wz_low wz_low wz_low wz_low wz_low wz_low wz_low wz_low
+ wo_low wo_low wo_low wo_low wo_low wo_low wo_low wo_low wo_low wo_low wo_low wo_low wo_low
+ wo_low wo_low wo_low rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12
+ rbl13 rbl14 rbl15 rrbl vdd 0 sram_array

* read bitline precharge as in column_io, on every column and on the replica bitline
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
vtrip trip_in 0 pwl(0 {0.1*vdd} 0.5n {0.1*vdd} 2.5n {0.9*vdd} 4.5n {0.1*vdd})
xtrip trip_in trip_out vdd 0 cio_sense

* hold state: the read cell stores 0 and every other cell 1; the operating point needs a
* guess for every cell, or it falls back to gmin stepping and loses the stored 0
.nodeset v(xarr.xr0c0_q)={vdd} v(xarr.xr0c0_qb)=0 v(xarr.xr0c0_a0)=0 v(xarr.xr0c0_a1)=0
.nodeset v(xarr.xr0c1_q)={vdd} v(xarr.xr0c1_qb)=0 v(xarr.xr0c1_a0)=0 v(xarr.xr0c1_a1)=0
.nodeset v(xarr.xr0c2_q)={vdd} v(xarr.xr0c2_qb)=0 v(xarr.xr0c2_a0)=0 v(xarr.xr0c2_a1)=0
.nodeset v(xarr.xr0c3_q)={vdd} v(xarr.xr0c3_qb)=0 v(xarr.xr0c3_a0)=0 v(xarr.xr0c3_a1)=0
.nodeset v(xarr.xr0c4_q)={vdd} v(xarr.xr0c4_qb)=0 v(xarr.xr0c4_a0)=0 v(xarr.xr0c4_a1)=0
.nodeset v(xarr.xr0c5_q)={vdd} v(xarr.xr0c5_qb)=0 v(xarr.xr0c5_a0)=0 v(xarr.xr0c5_a1)=0
.nodeset v(xarr.xr0c6_q)={vdd} v(xarr.xr0c6_qb)=0 v(xarr.xr0c6_a0)=0 v(xarr.xr0c6_a1)=0
.nodeset v(xarr.xr0c7_q)={vdd} v(xarr.xr0c7_qb)=0 v(xarr.xr0c7_a0)=0 v(xarr.xr0c7_a1)=0
.nodeset v(xarr.xr0c8_q)={vdd} v(xarr.xr0c8_qb)=0 v(xarr.xr0c8_a0)=0 v(xarr.xr0c8_a1)=0
.nodeset v(xarr.xr0c9_q)={vdd} v(xarr.xr0c9_qb)=0 v(xarr.xr0c9_a0)=0 v(xarr.xr0c9_a1)=0
.nodeset v(xarr.xr0c10_q)={vdd} v(xarr.xr0c10_qb)=0 v(xarr.xr0c10_a0)=0 v(xarr.xr0c10_a1)=0
.nodeset v(xarr.xr0c11_q)={vdd} v(xarr.xr0c11_qb)=0 v(xarr.xr0c11_a0)=0 v(xarr.xr0c11_a1)=0
.nodeset v(xarr.xr0c12_q)={vdd} v(xarr.xr0c12_qb)=0 v(xarr.xr0c12_a0)=0 v(xarr.xr0c12_a1)=0
.nodeset v(xarr.xr0c13_q)={vdd} v(xarr.xr0c13_qb)=0 v(xarr.xr0c13_a0)=0 v(xarr.xr0c13_a1)=0
.nodeset v(xarr.xr0c14_q)={vdd} v(xarr.xr0c14_qb)=0 v(xarr.xr0c14_a0)=0 v(xarr.xr0c14_a1)=0
.nodeset v(xarr.xr0c15_q)={vdd} v(xarr.xr0c15_qb)=0 v(xarr.xr0c15_a0)=0 v(xarr.xr0c15_a1)=0
.nodeset v(xarr.xr1c0_q)={vdd} v(xarr.xr1c0_qb)=0 v(xarr.xr1c0_a0)=0 v(xarr.xr1c0_a1)=0
.nodeset v(xarr.xr1c1_q)={vdd} v(xarr.xr1c1_qb)=0 v(xarr.xr1c1_a0)=0 v(xarr.xr1c1_a1)=0
.nodeset v(xarr.xr1c2_q)={vdd} v(xarr.xr1c2_qb)=0 v(xarr.xr1c2_a0)=0 v(xarr.xr1c2_a1)=0
.nodeset v(xarr.xr1c3_q)={vdd} v(xarr.xr1c3_qb)=0 v(xarr.xr1c3_a0)=0 v(xarr.xr1c3_a1)=0
.nodeset v(xarr.xr1c4_q)={vdd} v(xarr.xr1c4_qb)=0 v(xarr.xr1c4_a0)=0 v(xarr.xr1c4_a1)=0
.nodeset v(xarr.xr1c5_q)={vdd} v(xarr.xr1c5_qb)=0 v(xarr.xr1c5_a0)=0 v(xarr.xr1c5_a1)=0
.nodeset v(xarr.xr1c6_q)={vdd} v(xarr.xr1c6_qb)=0 v(xarr.xr1c6_a0)=0 v(xarr.xr1c6_a1)=0
.nodeset v(xarr.xr1c7_q)={vdd} v(xarr.xr1c7_qb)=0 v(xarr.xr1c7_a0)=0 v(xarr.xr1c7_a1)=0
.nodeset v(xarr.xr1c8_q)={vdd} v(xarr.xr1c8_qb)=0 v(xarr.xr1c8_a0)=0 v(xarr.xr1c8_a1)=0
.nodeset v(xarr.xr1c9_q)={vdd} v(xarr.xr1c9_qb)=0 v(xarr.xr1c9_a0)=0 v(xarr.xr1c9_a1)=0
.nodeset v(xarr.xr1c10_q)={vdd} v(xarr.xr1c10_qb)=0 v(xarr.xr1c10_a0)=0 v(xarr.xr1c10_a1)=0
.nodeset v(xarr.xr1c11_q)={vdd} v(xarr.xr1c11_qb)=0 v(xarr.xr1c11_a0)=0 v(xarr.xr1c11_a1)=0
.nodeset v(xarr.xr1c12_q)={vdd} v(xarr.xr1c12_qb)=0 v(xarr.xr1c12_a0)=0 v(xarr.xr1c12_a1)=0
.nodeset v(xarr.xr1c13_q)={vdd} v(xarr.xr1c13_qb)=0 v(xarr.xr1c13_a0)=0 v(xarr.xr1c13_a1)=0
.nodeset v(xarr.xr1c14_q)={vdd} v(xarr.xr1c14_qb)=0 v(xarr.xr1c14_a0)=0 v(xarr.xr1c14_a1)=0
.nodeset v(xarr.xr1c15_q)={vdd} v(xarr.xr1c15_qb)=0 v(xarr.xr1c15_a0)=0 v(xarr.xr1c15_a1)=0
.nodeset v(xarr.xr2c0_q)={vdd} v(xarr.xr2c0_qb)=0 v(xarr.xr2c0_a0)=0 v(xarr.xr2c0_a1)=0
.nodeset v(xarr.xr2c1_q)={vdd} v(xarr.xr2c1_qb)=0 v(xarr.xr2c1_a0)=0 v(xarr.xr2c1_a1)=0
.nodeset v(xarr.xr2c2_q)={vdd} v(xarr.xr2c2_qb)=0 v(xarr.xr2c2_a0)=0 v(xarr.xr2c2_a1)=0
.nodeset v(xarr.xr2c3_q)={vdd} v(xarr.xr2c3_qb)=0 v(xarr.xr2c3_a0)=0 v(xarr.xr2c3_a1)=0
.nodeset v(xarr.xr2c4_q)={vdd} v(xarr.xr2c4_qb)=0 v(xarr.xr2c4_a0)=0 v(xarr.xr2c4_a1)=0
.nodeset v(xarr.xr2c5_q)={vdd} v(xarr.xr2c5_qb)=0 v(xarr.xr2c5_a0)=0 v(xarr.xr2c5_a1)=0
.nodeset v(xarr.xr2c6_q)={vdd} v(xarr.xr2c6_qb)=0 v(xarr.xr2c6_a0)=0 v(xarr.xr2c6_a1)=0
.nodeset v(xarr.xr2c7_q)={vdd} v(xarr.xr2c7_qb)=0 v(xarr.xr2c7_a0)=0 v(xarr.xr2c7_a1)=0
.nodeset v(xarr.xr2c8_q)={vdd} v(xarr.xr2c8_qb)=0 v(xarr.xr2c8_a0)=0 v(xarr.xr2c8_a1)=0
.nodeset v(xarr.xr2c9_q)={vdd} v(xarr.xr2c9_qb)=0 v(xarr.xr2c9_a0)=0 v(xarr.xr2c9_a1)=0
.nodeset v(xarr.xr2c10_q)={vdd} v(xarr.xr2c10_qb)=0 v(xarr.xr2c10_a0)=0 v(xarr.xr2c10_a1)=0
.nodeset v(xarr.xr2c11_q)={vdd} v(xarr.xr2c11_qb)=0 v(xarr.xr2c11_a0)=0 v(xarr.xr2c11_a1)=0
.nodeset v(xarr.xr2c12_q)={vdd} v(xarr.xr2c12_qb)=0 v(xarr.xr2c12_a0)=0 v(xarr.xr2c12_a1)=0
.nodeset v(xarr.xr2c13_q)={vdd} v(xarr.xr2c13_qb)=0 v(xarr.xr2c13_a0)=0 v(xarr.xr2c13_a1)=0
.nodeset v(xarr.xr2c14_q)={vdd} v(xarr.xr2c14_qb)=0 v(xarr.xr2c14_a0)=0 v(xarr.xr2c14_a1)=0
.nodeset v(xarr.xr2c15_q)={vdd} v(xarr.xr2c15_qb)=0 v(xarr.xr2c15_a0)=0 v(xarr.xr2c15_a1)=0
.nodeset v(xarr.xr3c0_q)={vdd} v(xarr.xr3c0_qb)=0 v(xarr.xr3c0_a0)=0 v(xarr.xr3c0_a1)=0
.nodeset v(xarr.xr3c1_q)={vdd} v(xarr.xr3c1_qb)=0 v(xarr.xr3c1_a0)=0 v(xarr.xr3c1_a1)=0
.nodeset v(xarr.xr3c2_q)={vdd} v(xarr.xr3c2_qb)=0 v(xarr.xr3c2_a0)=0 v(xarr.xr3c2_a1)=0
.nodeset v(xarr.xr3c3_q)={vdd} v(xarr.xr3c3_qb)=0 v(xarr.xr3c3_a0)=0 v(xarr.xr3c3_a1)=0
.nodeset v(xarr.xr3c4_q)={vdd} v(xarr.xr3c4_qb)=0 v(xarr.xr3c4_a0)=0 v(xarr.xr3c4_a1)=0
.nodeset v(xarr.xr3c5_q)={vdd} v(xarr.xr3c5_qb)=0 v(xarr.xr3c5_a0)=0 v(xarr.xr3c5_a1)=0
.nodeset v(xarr.xr3c6_q)={vdd} v(xarr.xr3c6_qb)=0 v(xarr.xr3c6_a0)=0 v(xarr.xr3c6_a1)=0
.nodeset v(xarr.xr3c7_q)={vdd} v(xarr.xr3c7_qb)=0 v(xarr.xr3c7_a0)=0 v(xarr.xr3c7_a1)=0
.nodeset v(xarr.xr3c8_q)={vdd} v(xarr.xr3c8_qb)=0 v(xarr.xr3c8_a0)=0 v(xarr.xr3c8_a1)=0
.nodeset v(xarr.xr3c9_q)={vdd} v(xarr.xr3c9_qb)=0 v(xarr.xr3c9_a0)=0 v(xarr.xr3c9_a1)=0
.nodeset v(xarr.xr3c10_q)={vdd} v(xarr.xr3c10_qb)=0 v(xarr.xr3c10_a0)=0 v(xarr.xr3c10_a1)=0
.nodeset v(xarr.xr3c11_q)={vdd} v(xarr.xr3c11_qb)=0 v(xarr.xr3c11_a0)=0 v(xarr.xr3c11_a1)=0
.nodeset v(xarr.xr3c12_q)={vdd} v(xarr.xr3c12_qb)=0 v(xarr.xr3c12_a0)=0 v(xarr.xr3c12_a1)=0
.nodeset v(xarr.xr3c13_q)={vdd} v(xarr.xr3c13_qb)=0 v(xarr.xr3c13_a0)=0 v(xarr.xr3c13_a1)=0
.nodeset v(xarr.xr3c14_q)={vdd} v(xarr.xr3c14_qb)=0 v(xarr.xr3c14_a0)=0 v(xarr.xr3c14_a1)=0
.nodeset v(xarr.xr3c15_q)={vdd} v(xarr.xr3c15_qb)=0 v(xarr.xr3c15_a0)=0 v(xarr.xr3c15_a1)=0
.nodeset v(xarr.xr4c0_q)={vdd} v(xarr.xr4c0_qb)=0 v(xarr.xr4c0_a0)=0 v(xarr.xr4c0_a1)=0
.nodeset v(xarr.xr4c1_q)={vdd} v(xarr.xr4c1_qb)=0 v(xarr.xr4c1_a0)=0 v(xarr.xr4c1_a1)=0
.nodeset v(xarr.xr4c2_q)={vdd} v(xarr.xr4c2_qb)=0 v(xarr.xr4c2_a0)=0 v(xarr.xr4c2_a1)=0
.nodeset v(xarr.xr4c3_q)={vdd} v(xarr.xr4c3_qb)=0 v(xarr.xr4c3_a0)=0 v(xarr.xr4c3_a1)=0
.nodeset v(xarr.xr4c4_q)={vdd} v(xarr.xr4c4_qb)=0 v(xarr.xr4c4_a0)=0 v(xarr.xr4c4_a1)=0
.nodeset v(xarr.xr4c5_q)={vdd} v(xarr.xr4c5_qb)=0 v(xarr.xr4c5_a0)=0 v(xarr.xr4c5_a1)=0
.nodeset v(xarr.xr4c6_q)={vdd} v(xarr.xr4c6_qb)=0 v(xarr.xr4c6_a0)=0 v(xarr.xr4c6_a1)=0
.nodeset v(xarr.xr4c7_q)={vdd} v(xarr.xr4c7_qb)=0 v(xarr.xr4c7_a0)=0 v(xarr.xr4c7_a1)=0
.nodeset v(xarr.xr4c8_q)={vdd} v(xarr.xr4c8_qb)=0 v(xarr.xr4c8_a0)=0 v(xarr.xr4c8_a1)=0
.nodeset v(xarr.xr4c9_q)={vdd} v(xarr.xr4c9_qb)=0 v(xarr.xr4c9_a0)=0 v(xarr.xr4c9_a1)=0
.nodeset v(xarr.xr4c10_q)={vdd} v(xarr.xr4c10_qb)=0 v(xarr.xr4c10_a0)=0 v(xarr.xr4c10_a1)=0
.nodeset v(xarr.xr4c11_q)={vdd} v(xarr.xr4c11_qb)=0 v(xarr.xr4c11_a0)=0 v(xarr.xr4c11_a1)=0
.nodeset v(xarr.xr4c12_q)={vdd} v(xarr.xr4c12_qb)=0 v(xarr.xr4c12_a0)=0 v(xarr.xr4c12_a1)=0
.nodeset v(xarr.xr4c13_q)={vdd} v(xarr.xr4c13_qb)=0 v(xarr.xr4c13_a0)=0 v(xarr.xr4c13_a1)=0
.nodeset v(xarr.xr4c14_q)={vdd} v(xarr.xr4c14_qb)=0 v(xarr.xr4c14_a0)=0 v(xarr.xr4c14_a1)=0
.nodeset v(xarr.xr4c15_q)={vdd} v(xarr.xr4c15_qb)=0 v(xarr.xr4c15_a0)=0 v(xarr.xr4c15_a1)=0
.nodeset v(xarr.xr5c0_q)={vdd} v(xarr.xr5c0_qb)=0 v(xarr.xr5c0_a0)=0 v(xarr.xr5c0_a1)=0
.nodeset v(xarr.xr5c1_q)={vdd} v(xarr.xr5c1_qb)=0 v(xarr.xr5c1_a0)=0 v(xarr.xr5c1_a1)=0
.nodeset v(xarr.xr5c2_q)={vdd} v(xarr.xr5c2_qb)=0 v(xarr.xr5c2_a0)=0 v(xarr.xr5c2_a1)=0
.nodeset v(xarr.xr5c3_q)={vdd} v(xarr.xr5c3_qb)=0 v(xarr.xr5c3_a0)=0 v(xarr.xr5c3_a1)=0
.nodeset v(xarr.xr5c4_q)={vdd} v(xarr.xr5c4_qb)=0 v(xarr.xr5c4_a0)=0 v(xarr.xr5c4_a1)=0
.nodeset v(xarr.xr5c5_q)={vdd} v(xarr.xr5c5_qb)=0 v(xarr.xr5c5_a0)=0 v(xarr.xr5c5_a1)=0
.nodeset v(xarr.xr5c6_q)={vdd} v(xarr.xr5c6_qb)=0 v(xarr.xr5c6_a0)=0 v(xarr.xr5c6_a1)=0
.nodeset v(xarr.xr5c7_q)={vdd} v(xarr.xr5c7_qb)=0 v(xarr.xr5c7_a0)=0 v(xarr.xr5c7_a1)=0
.nodeset v(xarr.xr5c8_q)={vdd} v(xarr.xr5c8_qb)=0 v(xarr.xr5c8_a0)=0 v(xarr.xr5c8_a1)=0
.nodeset v(xarr.xr5c9_q)={vdd} v(xarr.xr5c9_qb)=0 v(xarr.xr5c9_a0)=0 v(xarr.xr5c9_a1)=0
.nodeset v(xarr.xr5c10_q)={vdd} v(xarr.xr5c10_qb)=0 v(xarr.xr5c10_a0)=0 v(xarr.xr5c10_a1)=0
.nodeset v(xarr.xr5c11_q)={vdd} v(xarr.xr5c11_qb)=0 v(xarr.xr5c11_a0)=0 v(xarr.xr5c11_a1)=0
.nodeset v(xarr.xr5c12_q)={vdd} v(xarr.xr5c12_qb)=0 v(xarr.xr5c12_a0)=0 v(xarr.xr5c12_a1)=0
.nodeset v(xarr.xr5c13_q)={vdd} v(xarr.xr5c13_qb)=0 v(xarr.xr5c13_a0)=0 v(xarr.xr5c13_a1)=0
.nodeset v(xarr.xr5c14_q)={vdd} v(xarr.xr5c14_qb)=0 v(xarr.xr5c14_a0)=0 v(xarr.xr5c14_a1)=0
.nodeset v(xarr.xr5c15_q)={vdd} v(xarr.xr5c15_qb)=0 v(xarr.xr5c15_a0)=0 v(xarr.xr5c15_a1)=0
.nodeset v(xarr.xr6c0_q)={vdd} v(xarr.xr6c0_qb)=0 v(xarr.xr6c0_a0)=0 v(xarr.xr6c0_a1)=0
.nodeset v(xarr.xr6c1_q)={vdd} v(xarr.xr6c1_qb)=0 v(xarr.xr6c1_a0)=0 v(xarr.xr6c1_a1)=0
.nodeset v(xarr.xr6c2_q)={vdd} v(xarr.xr6c2_qb)=0 v(xarr.xr6c2_a0)=0 v(xarr.xr6c2_a1)=0
.nodeset v(xarr.xr6c3_q)={vdd} v(xarr.xr6c3_qb)=0 v(xarr.xr6c3_a0)=0 v(xarr.xr6c3_a1)=0
.nodeset v(xarr.xr6c4_q)={vdd} v(xarr.xr6c4_qb)=0 v(xarr.xr6c4_a0)=0 v(xarr.xr6c4_a1)=0
.nodeset v(xarr.xr6c5_q)={vdd} v(xarr.xr6c5_qb)=0 v(xarr.xr6c5_a0)=0 v(xarr.xr6c5_a1)=0
.nodeset v(xarr.xr6c6_q)={vdd} v(xarr.xr6c6_qb)=0 v(xarr.xr6c6_a0)=0 v(xarr.xr6c6_a1)=0
.nodeset v(xarr.xr6c7_q)={vdd} v(xarr.xr6c7_qb)=0 v(xarr.xr6c7_a0)=0 v(xarr.xr6c7_a1)=0
.nodeset v(xarr.xr6c8_q)={vdd} v(xarr.xr6c8_qb)=0 v(xarr.xr6c8_a0)=0 v(xarr.xr6c8_a1)=0
.nodeset v(xarr.xr6c9_q)={vdd} v(xarr.xr6c9_qb)=0 v(xarr.xr6c9_a0)=0 v(xarr.xr6c9_a1)=0
.nodeset v(xarr.xr6c10_q)={vdd} v(xarr.xr6c10_qb)=0 v(xarr.xr6c10_a0)=0 v(xarr.xr6c10_a1)=0
.nodeset v(xarr.xr6c11_q)={vdd} v(xarr.xr6c11_qb)=0 v(xarr.xr6c11_a0)=0 v(xarr.xr6c11_a1)=0
.nodeset v(xarr.xr6c12_q)={vdd} v(xarr.xr6c12_qb)=0 v(xarr.xr6c12_a0)=0 v(xarr.xr6c12_a1)=0
.nodeset v(xarr.xr6c13_q)={vdd} v(xarr.xr6c13_qb)=0 v(xarr.xr6c13_a0)=0 v(xarr.xr6c13_a1)=0
.nodeset v(xarr.xr6c14_q)={vdd} v(xarr.xr6c14_qb)=0 v(xarr.xr6c14_a0)=0 v(xarr.xr6c14_a1)=0
.nodeset v(xarr.xr6c15_q)={vdd} v(xarr.xr6c15_qb)=0 v(xarr.xr6c15_a0)=0 v(xarr.xr6c15_a1)=0
.nodeset v(xarr.xr7c0_q)={vdd} v(xarr.xr7c0_qb)=0 v(xarr.xr7c0_a0)=0 v(xarr.xr7c0_a1)=0
.nodeset v(xarr.xr7c1_q)={vdd} v(xarr.xr7c1_qb)=0 v(xarr.xr7c1_a0)=0 v(xarr.xr7c1_a1)=0
.nodeset v(xarr.xr7c2_q)={vdd} v(xarr.xr7c2_qb)=0 v(xarr.xr7c2_a0)=0 v(xarr.xr7c2_a1)=0
.nodeset v(xarr.xr7c3_q)={vdd} v(xarr.xr7c3_qb)=0 v(xarr.xr7c3_a0)=0 v(xarr.xr7c3_a1)=0
.nodeset v(xarr.xr7c4_q)={vdd} v(xarr.xr7c4_qb)=0 v(xarr.xr7c4_a0)=0 v(xarr.xr7c4_a1)=0
.nodeset v(xarr.xr7c5_q)={vdd} v(xarr.xr7c5_qb)=0 v(xarr.xr7c5_a0)=0 v(xarr.xr7c5_a1)=0
.nodeset v(xarr.xr7c6_q)={vdd} v(xarr.xr7c6_qb)=0 v(xarr.xr7c6_a0)=0 v(xarr.xr7c6_a1)=0
.nodeset v(xarr.xr7c7_q)={vdd} v(xarr.xr7c7_qb)=0 v(xarr.xr7c7_a0)=0 v(xarr.xr7c7_a1)=0
.nodeset v(xarr.xr7c8_q)={vdd} v(xarr.xr7c8_qb)=0 v(xarr.xr7c8_a0)=0 v(xarr.xr7c8_a1)=0
.nodeset v(xarr.xr7c9_q)={vdd} v(xarr.xr7c9_qb)=0 v(xarr.xr7c9_a0)=0 v(xarr.xr7c9_a1)=0
.nodeset v(xarr.xr7c10_q)={vdd} v(xarr.xr7c10_qb)=0 v(xarr.xr7c10_a0)=0 v(xarr.xr7c10_a1)=0
.nodeset v(xarr.xr7c11_q)={vdd} v(xarr.xr7c11_qb)=0 v(xarr.xr7c11_a0)=0 v(xarr.xr7c11_a1)=0
.nodeset v(xarr.xr7c12_q)={vdd} v(xarr.xr7c12_qb)=0 v(xarr.xr7c12_a0)=0 v(xarr.xr7c12_a1)=0
.nodeset v(xarr.xr7c13_q)={vdd} v(xarr.xr7c13_qb)=0 v(xarr.xr7c13_a0)=0 v(xarr.xr7c13_a1)=0
.nodeset v(xarr.xr7c14_q)={vdd} v(xarr.xr7c14_qb)=0 v(xarr.xr7c14_a0)=0 v(xarr.xr7c14_a1)=0
.nodeset v(xarr.xr7c15_q)={vdd} v(xarr.xr7c15_qb)=0 v(xarr.xr7c15_a0)=0 v(xarr.xr7c15_a1)=0
.nodeset v(xarr.xr8c0_q)={vdd} v(xarr.xr8c0_qb)=0 v(xarr.xr8c0_a0)=0 v(xarr.xr8c0_a1)=0
.nodeset v(xarr.xr8c1_q)={vdd} v(xarr.xr8c1_qb)=0 v(xarr.xr8c1_a0)=0 v(xarr.xr8c1_a1)=0
.nodeset v(xarr.xr8c2_q)={vdd} v(xarr.xr8c2_qb)=0 v(xarr.xr8c2_a0)=0 v(xarr.xr8c2_a1)=0
.nodeset v(xarr.xr8c3_q)={vdd} v(xarr.xr8c3_qb)=0 v(xarr.xr8c3_a0)=0 v(xarr.xr8c3_a1)=0
.nodeset v(xarr.xr8c4_q)={vdd} v(xarr.xr8c4_qb)=0 v(xarr.xr8c4_a0)=0 v(xarr.xr8c4_a1)=0
.nodeset v(xarr.xr8c5_q)={vdd} v(xarr.xr8c5_qb)=0 v(xarr.xr8c5_a0)=0 v(xarr.xr8c5_a1)=0
.nodeset v(xarr.xr8c6_q)={vdd} v(xarr.xr8c6_qb)=0 v(xarr.xr8c6_a0)=0 v(xarr.xr8c6_a1)=0
.nodeset v(xarr.xr8c7_q)={vdd} v(xarr.xr8c7_qb)=0 v(xarr.xr8c7_a0)=0 v(xarr.xr8c7_a1)=0
.nodeset v(xarr.xr8c8_q)={vdd} v(xarr.xr8c8_qb)=0 v(xarr.xr8c8_a0)=0 v(xarr.xr8c8_a1)=0
.nodeset v(xarr.xr8c9_q)={vdd} v(xarr.xr8c9_qb)=0 v(xarr.xr8c9_a0)=0 v(xarr.xr8c9_a1)=0
.nodeset v(xarr.xr8c10_q)={vdd} v(xarr.xr8c10_qb)=0 v(xarr.xr8c10_a0)=0 v(xarr.xr8c10_a1)=0
.nodeset v(xarr.xr8c11_q)={vdd} v(xarr.xr8c11_qb)=0 v(xarr.xr8c11_a0)=0 v(xarr.xr8c11_a1)=0
.nodeset v(xarr.xr8c12_q)={vdd} v(xarr.xr8c12_qb)=0 v(xarr.xr8c12_a0)=0 v(xarr.xr8c12_a1)=0
.nodeset v(xarr.xr8c13_q)={vdd} v(xarr.xr8c13_qb)=0 v(xarr.xr8c13_a0)=0 v(xarr.xr8c13_a1)=0
.nodeset v(xarr.xr8c14_q)={vdd} v(xarr.xr8c14_qb)=0 v(xarr.xr8c14_a0)=0 v(xarr.xr8c14_a1)=0
.nodeset v(xarr.xr8c15_q)={vdd} v(xarr.xr8c15_qb)=0 v(xarr.xr8c15_a0)=0 v(xarr.xr8c15_a1)=0
.nodeset v(xarr.xr9c0_q)={vdd} v(xarr.xr9c0_qb)=0 v(xarr.xr9c0_a0)=0 v(xarr.xr9c0_a1)=0
.nodeset v(xarr.xr9c1_q)={vdd} v(xarr.xr9c1_qb)=0 v(xarr.xr9c1_a0)=0 v(xarr.xr9c1_a1)=0
.nodeset v(xarr.xr9c2_q)={vdd} v(xarr.xr9c2_qb)=0 v(xarr.xr9c2_a0)=0 v(xarr.xr9c2_a1)=0
.nodeset v(xarr.xr9c3_q)={vdd} v(xarr.xr9c3_qb)=0 v(xarr.xr9c3_a0)=0 v(xarr.xr9c3_a1)=0
.nodeset v(xarr.xr9c4_q)={vdd} v(xarr.xr9c4_qb)=0 v(xarr.xr9c4_a0)=0 v(xarr.xr9c4_a1)=0
.nodeset v(xarr.xr9c5_q)={vdd} v(xarr.xr9c5_qb)=0 v(xarr.xr9c5_a0)=0 v(xarr.xr9c5_a1)=0
.nodeset v(xarr.xr9c6_q)={vdd} v(xarr.xr9c6_qb)=0 v(xarr.xr9c6_a0)=0 v(xarr.xr9c6_a1)=0
.nodeset v(xarr.xr9c7_q)={vdd} v(xarr.xr9c7_qb)=0 v(xarr.xr9c7_a0)=0 v(xarr.xr9c7_a1)=0
.nodeset v(xarr.xr9c8_q)={vdd} v(xarr.xr9c8_qb)=0 v(xarr.xr9c8_a0)=0 v(xarr.xr9c8_a1)=0
.nodeset v(xarr.xr9c9_q)={vdd} v(xarr.xr9c9_qb)=0 v(xarr.xr9c9_a0)=0 v(xarr.xr9c9_a1)=0
.nodeset v(xarr.xr9c10_q)={vdd} v(xarr.xr9c10_qb)=0 v(xarr.xr9c10_a0)=0 v(xarr.xr9c10_a1)=0
.nodeset v(xarr.xr9c11_q)={vdd} v(xarr.xr9c11_qb)=0 v(xarr.xr9c11_a0)=0 v(xarr.xr9c11_a1)=0
.nodeset v(xarr.xr9c12_q)={vdd} v(xarr.xr9c12_qb)=0 v(xarr.xr9c12_a0)=0 v(xarr.xr9c12_a1)=0
.nodeset v(xarr.xr9c13_q)={vdd} v(xarr.xr9c13_qb)=0 v(xarr.xr9c13_a0)=0 v(xarr.xr9c13_a1)=0
.nodeset v(xarr.xr9c14_q)={vdd} v(xarr.xr9c14_qb)=0 v(xarr.xr9c14_a0)=0 v(xarr.xr9c14_a1)=0
.nodeset v(xarr.xr9c15_q)={vdd} v(xarr.xr9c15_qb)=0 v(xarr.xr9c15_a0)=0 v(xarr.xr9c15_a1)=0
.nodeset v(xarr.xr10c0_q)={vdd} v(xarr.xr10c0_qb)=0 v(xarr.xr10c0_a0)=0 v(xarr.xr10c0_a1)=0
.nodeset v(xarr.xr10c1_q)={vdd} v(xarr.xr10c1_qb)=0 v(xarr.xr10c1_a0)=0 v(xarr.xr10c1_a1)=0
.nodeset v(xarr.xr10c2_q)={vdd} v(xarr.xr10c2_qb)=0 v(xarr.xr10c2_a0)=0 v(xarr.xr10c2_a1)=0
.nodeset v(xarr.xr10c3_q)={vdd} v(xarr.xr10c3_qb)=0 v(xarr.xr10c3_a0)=0 v(xarr.xr10c3_a1)=0
.nodeset v(xarr.xr10c4_q)={vdd} v(xarr.xr10c4_qb)=0 v(xarr.xr10c4_a0)=0 v(xarr.xr10c4_a1)=0
.nodeset v(xarr.xr10c5_q)={vdd} v(xarr.xr10c5_qb)=0 v(xarr.xr10c5_a0)=0 v(xarr.xr10c5_a1)=0
.nodeset v(xarr.xr10c6_q)={vdd} v(xarr.xr10c6_qb)=0 v(xarr.xr10c6_a0)=0 v(xarr.xr10c6_a1)=0
.nodeset v(xarr.xr10c7_q)={vdd} v(xarr.xr10c7_qb)=0 v(xarr.xr10c7_a0)=0 v(xarr.xr10c7_a1)=0
.nodeset v(xarr.xr10c8_q)={vdd} v(xarr.xr10c8_qb)=0 v(xarr.xr10c8_a0)=0 v(xarr.xr10c8_a1)=0
.nodeset v(xarr.xr10c9_q)={vdd} v(xarr.xr10c9_qb)=0 v(xarr.xr10c9_a0)=0 v(xarr.xr10c9_a1)=0
.nodeset v(xarr.xr10c10_q)={vdd} v(xarr.xr10c10_qb)=0 v(xarr.xr10c10_a0)=0 v(xarr.xr10c10_a1)=0
.nodeset v(xarr.xr10c11_q)={vdd} v(xarr.xr10c11_qb)=0 v(xarr.xr10c11_a0)=0 v(xarr.xr10c11_a1)=0
.nodeset v(xarr.xr10c12_q)={vdd} v(xarr.xr10c12_qb)=0 v(xarr.xr10c12_a0)=0 v(xarr.xr10c12_a1)=0
.nodeset v(xarr.xr10c13_q)={vdd} v(xarr.xr10c13_qb)=0 v(xarr.xr10c13_a0)=0 v(xarr.xr10c13_a1)=0
.nodeset v(xarr.xr10c14_q)={vdd} v(xarr.xr10c14_qb)=0 v(xarr.xr10c14_a0)=0 v(xarr.xr10c14_a1)=0
.nodeset v(xarr.xr10c15_q)={vdd} v(xarr.xr10c15_qb)=0 v(xarr.xr10c15_a0)=0 v(xarr.xr10c15_a1)=0
.nodeset v(xarr.xr11c0_q)={vdd} v(xarr.xr11c0_qb)=0 v(xarr.xr11c0_a0)=0 v(xarr.xr11c0_a1)=0
.nodeset v(xarr.xr11c1_q)={vdd} v(xarr.xr11c1_qb)=0 v(xarr.xr11c1_a0)=0 v(xarr.xr11c1_a1)=0
.nodeset v(xarr.xr11c2_q)={vdd} v(xarr.xr11c2_qb)=0 v(xarr.xr11c2_a0)=0 v(xarr.xr11c2_a1)=0
.nodeset v(xarr.xr11c3_q)={vdd} v(xarr.xr11c3_qb)=0 v(xarr.xr11c3_a0)=0 v(xarr.xr11c3_a1)=0
.nodeset v(xarr.xr11c4_q)={vdd} v(xarr.xr11c4_qb)=0 v(xarr.xr11c4_a0)=0 v(xarr.xr11c4_a1)=0
.nodeset v(xarr.xr11c5_q)={vdd} v(xarr.xr11c5_qb)=0 v(xarr.xr11c5_a0)=0 v(xarr.xr11c5_a1)=0
.nodeset v(xarr.xr11c6_q)={vdd} v(xarr.xr11c6_qb)=0 v(xarr.xr11c6_a0)=0 v(xarr.xr11c6_a1)=0
.nodeset v(xarr.xr11c7_q)={vdd} v(xarr.xr11c7_qb)=0 v(xarr.xr11c7_a0)=0 v(xarr.xr11c7_a1)=0
.nodeset v(xarr.xr11c8_q)={vdd} v(xarr.xr11c8_qb)=0 v(xarr.xr11c8_a0)=0 v(xarr.xr11c8_a1)=0
.nodeset v(xarr.xr11c9_q)={vdd} v(xarr.xr11c9_qb)=0 v(xarr.xr11c9_a0)=0 v(xarr.xr11c9_a1)=0
.nodeset v(xarr.xr11c10_q)={vdd} v(xarr.xr11c10_qb)=0 v(xarr.xr11c10_a0)=0 v(xarr.xr11c10_a1)=0
.nodeset v(xarr.xr11c11_q)={vdd} v(xarr.xr11c11_qb)=0 v(xarr.xr11c11_a0)=0 v(xarr.xr11c11_a1)=0
.nodeset v(xarr.xr11c12_q)={vdd} v(xarr.xr11c12_qb)=0 v(xarr.xr11c12_a0)=0 v(xarr.xr11c12_a1)=0
.nodeset v(xarr.xr11c13_q)={vdd} v(xarr.xr11c13_qb)=0 v(xarr.xr11c13_a0)=0 v(xarr.xr11c13_a1)=0
.nodeset v(xarr.xr11c14_q)={vdd} v(xarr.xr11c14_qb)=0 v(xarr.xr11c14_a0)=0 v(xarr.xr11c14_a1)=0
.nodeset v(xarr.xr11c15_q)={vdd} v(xarr.xr11c15_qb)=0 v(xarr.xr11c15_a0)=0 v(xarr.xr11c15_a1)=0
.nodeset v(xarr.xr12c0_q)={vdd} v(xarr.xr12c0_qb)=0 v(xarr.xr12c0_a0)=0 v(xarr.xr12c0_a1)=0
.nodeset v(xarr.xr12c1_q)={vdd} v(xarr.xr12c1_qb)=0 v(xarr.xr12c1_a0)=0 v(xarr.xr12c1_a1)=0
.nodeset v(xarr.xr12c2_q)={vdd} v(xarr.xr12c2_qb)=0 v(xarr.xr12c2_a0)=0 v(xarr.xr12c2_a1)=0
.nodeset v(xarr.xr12c3_q)={vdd} v(xarr.xr12c3_qb)=0 v(xarr.xr12c3_a0)=0 v(xarr.xr12c3_a1)=0
.nodeset v(xarr.xr12c4_q)={vdd} v(xarr.xr12c4_qb)=0 v(xarr.xr12c4_a0)=0 v(xarr.xr12c4_a1)=0
.nodeset v(xarr.xr12c5_q)={vdd} v(xarr.xr12c5_qb)=0 v(xarr.xr12c5_a0)=0 v(xarr.xr12c5_a1)=0
.nodeset v(xarr.xr12c6_q)={vdd} v(xarr.xr12c6_qb)=0 v(xarr.xr12c6_a0)=0 v(xarr.xr12c6_a1)=0
.nodeset v(xarr.xr12c7_q)={vdd} v(xarr.xr12c7_qb)=0 v(xarr.xr12c7_a0)=0 v(xarr.xr12c7_a1)=0
.nodeset v(xarr.xr12c8_q)={vdd} v(xarr.xr12c8_qb)=0 v(xarr.xr12c8_a0)=0 v(xarr.xr12c8_a1)=0
.nodeset v(xarr.xr12c9_q)={vdd} v(xarr.xr12c9_qb)=0 v(xarr.xr12c9_a0)=0 v(xarr.xr12c9_a1)=0
.nodeset v(xarr.xr12c10_q)={vdd} v(xarr.xr12c10_qb)=0 v(xarr.xr12c10_a0)=0 v(xarr.xr12c10_a1)=0
.nodeset v(xarr.xr12c11_q)={vdd} v(xarr.xr12c11_qb)=0 v(xarr.xr12c11_a0)=0 v(xarr.xr12c11_a1)=0
.nodeset v(xarr.xr12c12_q)={vdd} v(xarr.xr12c12_qb)=0 v(xarr.xr12c12_a0)=0 v(xarr.xr12c12_a1)=0
.nodeset v(xarr.xr12c13_q)={vdd} v(xarr.xr12c13_qb)=0 v(xarr.xr12c13_a0)=0 v(xarr.xr12c13_a1)=0
.nodeset v(xarr.xr12c14_q)={vdd} v(xarr.xr12c14_qb)=0 v(xarr.xr12c14_a0)=0 v(xarr.xr12c14_a1)=0
.nodeset v(xarr.xr12c15_q)={vdd} v(xarr.xr12c15_qb)=0 v(xarr.xr12c15_a0)=0 v(xarr.xr12c15_a1)=0
.nodeset v(xarr.xr13c0_q)={vdd} v(xarr.xr13c0_qb)=0 v(xarr.xr13c0_a0)=0 v(xarr.xr13c0_a1)=0
.nodeset v(xarr.xr13c1_q)={vdd} v(xarr.xr13c1_qb)=0 v(xarr.xr13c1_a0)=0 v(xarr.xr13c1_a1)=0
.nodeset v(xarr.xr13c2_q)={vdd} v(xarr.xr13c2_qb)=0 v(xarr.xr13c2_a0)=0 v(xarr.xr13c2_a1)=0
.nodeset v(xarr.xr13c3_q)={vdd} v(xarr.xr13c3_qb)=0 v(xarr.xr13c3_a0)=0 v(xarr.xr13c3_a1)=0
.nodeset v(xarr.xr13c4_q)={vdd} v(xarr.xr13c4_qb)=0 v(xarr.xr13c4_a0)=0 v(xarr.xr13c4_a1)=0
.nodeset v(xarr.xr13c5_q)={vdd} v(xarr.xr13c5_qb)=0 v(xarr.xr13c5_a0)=0 v(xarr.xr13c5_a1)=0
.nodeset v(xarr.xr13c6_q)={vdd} v(xarr.xr13c6_qb)=0 v(xarr.xr13c6_a0)=0 v(xarr.xr13c6_a1)=0
.nodeset v(xarr.xr13c7_q)={vdd} v(xarr.xr13c7_qb)=0 v(xarr.xr13c7_a0)=0 v(xarr.xr13c7_a1)=0
.nodeset v(xarr.xr13c8_q)={vdd} v(xarr.xr13c8_qb)=0 v(xarr.xr13c8_a0)=0 v(xarr.xr13c8_a1)=0
.nodeset v(xarr.xr13c9_q)={vdd} v(xarr.xr13c9_qb)=0 v(xarr.xr13c9_a0)=0 v(xarr.xr13c9_a1)=0
.nodeset v(xarr.xr13c10_q)={vdd} v(xarr.xr13c10_qb)=0 v(xarr.xr13c10_a0)=0 v(xarr.xr13c10_a1)=0
.nodeset v(xarr.xr13c11_q)={vdd} v(xarr.xr13c11_qb)=0 v(xarr.xr13c11_a0)=0 v(xarr.xr13c11_a1)=0
.nodeset v(xarr.xr13c12_q)={vdd} v(xarr.xr13c12_qb)=0 v(xarr.xr13c12_a0)=0 v(xarr.xr13c12_a1)=0
.nodeset v(xarr.xr13c13_q)={vdd} v(xarr.xr13c13_qb)=0 v(xarr.xr13c13_a0)=0 v(xarr.xr13c13_a1)=0
.nodeset v(xarr.xr13c14_q)={vdd} v(xarr.xr13c14_qb)=0 v(xarr.xr13c14_a0)=0 v(xarr.xr13c14_a1)=0
.nodeset v(xarr.xr13c15_q)={vdd} v(xarr.xr13c15_qb)=0 v(xarr.xr13c15_a0)=0 v(xarr.xr13c15_a1)=0
.nodeset v(xarr.xr14c0_q)={vdd} v(xarr.xr14c0_qb)=0 v(xarr.xr14c0_a0)=0 v(xarr.xr14c0_a1)=0
.nodeset v(xarr.xr14c1_q)={vdd} v(xarr.xr14c1_qb)=0 v(xarr.xr14c1_a0)=0 v(xarr.xr14c1_a1)=0
.nodeset v(xarr.xr14c2_q)={vdd} v(xarr.xr14c2_qb)=0 v(xarr.xr14c2_a0)=0 v(xarr.xr14c2_a1)=0
.nodeset v(xarr.xr14c3_q)={vdd} v(xarr.xr14c3_qb)=0 v(xarr.xr14c3_a0)=0 v(xarr.xr14c3_a1)=0
.nodeset v(xarr.xr14c4_q)={vdd} v(xarr.xr14c4_qb)=0 v(xarr.xr14c4_a0)=0 v(xarr.xr14c4_a1)=0
.nodeset v(xarr.xr14c5_q)={vdd} v(xarr.xr14c5_qb)=0 v(xarr.xr14c5_a0)=0 v(xarr.xr14c5_a1)=0
.nodeset v(xarr.xr14c6_q)={vdd} v(xarr.xr14c6_qb)=0 v(xarr.xr14c6_a0)=0 v(xarr.xr14c6_a1)=0
.nodeset v(xarr.xr14c7_q)={vdd} v(xarr.xr14c7_qb)=0 v(xarr.xr14c7_a0)=0 v(xarr.xr14c7_a1)=0
.nodeset v(xarr.xr14c8_q)={vdd} v(xarr.xr14c8_qb)=0 v(xarr.xr14c8_a0)=0 v(xarr.xr14c8_a1)=0
.nodeset v(xarr.xr14c9_q)={vdd} v(xarr.xr14c9_qb)=0 v(xarr.xr14c9_a0)=0 v(xarr.xr14c9_a1)=0
.nodeset v(xarr.xr14c10_q)={vdd} v(xarr.xr14c10_qb)=0 v(xarr.xr14c10_a0)=0 v(xarr.xr14c10_a1)=0
.nodeset v(xarr.xr14c11_q)={vdd} v(xarr.xr14c11_qb)=0 v(xarr.xr14c11_a0)=0 v(xarr.xr14c11_a1)=0
.nodeset v(xarr.xr14c12_q)={vdd} v(xarr.xr14c12_qb)=0 v(xarr.xr14c12_a0)=0 v(xarr.xr14c12_a1)=0
.nodeset v(xarr.xr14c13_q)={vdd} v(xarr.xr14c13_qb)=0 v(xarr.xr14c13_a0)=0 v(xarr.xr14c13_a1)=0
.nodeset v(xarr.xr14c14_q)={vdd} v(xarr.xr14c14_qb)=0 v(xarr.xr14c14_a0)=0 v(xarr.xr14c14_a1)=0
.nodeset v(xarr.xr14c15_q)={vdd} v(xarr.xr14c15_qb)=0 v(xarr.xr14c15_a0)=0 v(xarr.xr14c15_a1)=0
.nodeset v(xarr.xr15c0_q)={vdd} v(xarr.xr15c0_qb)=0 v(xarr.xr15c0_a0)=0 v(xarr.xr15c0_a1)=0
.nodeset v(xarr.xr15c1_q)={vdd} v(xarr.xr15c1_qb)=0 v(xarr.xr15c1_a0)=0 v(xarr.xr15c1_a1)=0
.nodeset v(xarr.xr15c2_q)={vdd} v(xarr.xr15c2_qb)=0 v(xarr.xr15c2_a0)=0 v(xarr.xr15c2_a1)=0
.nodeset v(xarr.xr15c3_q)={vdd} v(xarr.xr15c3_qb)=0 v(xarr.xr15c3_a0)=0 v(xarr.xr15c3_a1)=0
.nodeset v(xarr.xr15c4_q)={vdd} v(xarr.xr15c4_qb)=0 v(xarr.xr15c4_a0)=0 v(xarr.xr15c4_a1)=0
.nodeset v(xarr.xr15c5_q)={vdd} v(xarr.xr15c5_qb)=0 v(xarr.xr15c5_a0)=0 v(xarr.xr15c5_a1)=0
.nodeset v(xarr.xr15c6_q)={vdd} v(xarr.xr15c6_qb)=0 v(xarr.xr15c6_a0)=0 v(xarr.xr15c6_a1)=0
.nodeset v(xarr.xr15c7_q)={vdd} v(xarr.xr15c7_qb)=0 v(xarr.xr15c7_a0)=0 v(xarr.xr15c7_a1)=0
.nodeset v(xarr.xr15c8_q)={vdd} v(xarr.xr15c8_qb)=0 v(xarr.xr15c8_a0)=0 v(xarr.xr15c8_a1)=0
.nodeset v(xarr.xr15c9_q)={vdd} v(xarr.xr15c9_qb)=0 v(xarr.xr15c9_a0)=0 v(xarr.xr15c9_a1)=0
.nodeset v(xarr.xr15c10_q)={vdd} v(xarr.xr15c10_qb)=0 v(xarr.xr15c10_a0)=0 v(xarr.xr15c10_a1)=0
.nodeset v(xarr.xr15c11_q)={vdd} v(xarr.xr15c11_qb)=0 v(xarr.xr15c11_a0)=0 v(xarr.xr15c11_a1)=0
.nodeset v(xarr.xr15c12_q)={vdd} v(xarr.xr15c12_qb)=0 v(xarr.xr15c12_a0)=0 v(xarr.xr15c12_a1)=0
.nodeset v(xarr.xr15c13_q)={vdd} v(xarr.xr15c13_qb)=0 v(xarr.xr15c13_a0)=0 v(xarr.xr15c13_a1)=0
.nodeset v(xarr.xr15c14_q)={vdd} v(xarr.xr15c14_qb)=0 v(xarr.xr15c14_a0)=0 v(xarr.xr15c14_a1)=0
.nodeset v(xarr.xr15c15_q)=0 v(xarr.xr15c15_qb)={vdd} v(xarr.xr15c15_a0)=0 v(xarr.xr15c15_a1)=0

.csparam vdd_v={vdd}

.control
* the floating lows settle in the operating point, so gmin stays low, and a point that does
* not converge within these counts ends the run
option num_threads=1 gmin=1e-18 itl1=200 gminsteps=20 srcsteps=20
save v(trip_in) v(trip_out) v(rbl15) v(rwl15) v(xarr.xr15c15_q) v(xarr.xr15c15_qb) v(sense)
let half = vdd_v/2
set half = "$&half"

* a dc sweep would solve the whole array at every step, so the trip is the mean of the
* crossings of two slow ramps, whose delays cancel in the mean
* steps of up to 10 ps: read_ns, the trip and q's peak agree with 2 ps steps within 0.1 ps and
* 0.01 mV at ss_cold, and the run takes half the time
tran 10p 4.6n
meas tran trip_up find v(trip_in) when v(trip_out)=$half fall=1
meas tran trip_down find v(trip_in) when v(trip_out)=$half rise=1
let trip_v = (trip_up + trip_down)/2
let target = trip_v - 0.15
set target = "$&target"
meas tran q_hold find v(xarr.xr15c15_q) at=0.4n
meas tran qb_hold_v find v(xarr.xr15c15_qb) at=0.4n
let q_hold_mv = q_hold*1000
meas tran t_rwl when v(rwl15)=$half rise=1
meas tran t_rbl when v(rbl15)=$target fall=1 from=1n
let read_ns = (t_rbl - t_rwl)*1e9
meas tran rbl_at find v(rbl15) at=t_rbl
meas tran q_peak max v(xarr.xr15c15_q) from=1n to=3.4n
meas tran sense_end find v(sense) at=2.9n
let q_peak_mv = q_peak*1000
let read_ok = sense_end gt $half
print q_hold_mv qb_hold_v trip_v read_ns rbl_at q_peak_mv read_ok
.endc

.end
