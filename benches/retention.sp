retention: a stored 0 through 1 us of reads of the other 15 cells of its column

vsup vdd 0 {vdd}

* read sequencing at 100 MHz through kit inverters, each source the complement
vpcn pcn 0 pulse({vdd} 0 0.5n 0.05n 0.05n 2.3n 10n)
xipc pcn 0 0 vdd vdd pc_b sky130_fd_sc_hd__inv_2
vsenn senn 0 pulse({vdd} 0 1.7n 0.05n 0.05n 0.6n 10n)
xisen senn 0 0 vdd vdd sen sky130_fd_sc_hd__inv_2
vhigh high 0 {vdd}
xipark 0 0 0 vdd vdd park sky130_fd_sc_hd__inv_2
xiidle high 0 0 vdd vdd idle_low sky130_fd_sc_hd__inv_4

* rows 1 to 15 read in turn for 1 us, then row 0 once
vwl1n wl1n 0 pulse({vdd} 0 1n 0.05n 0.05n 1.5n 150n)
xiwl1 wl1n 0 0 vdd vdd wl1 sky130_fd_sc_hd__inv_4
vwl2n wl2n 0 pulse({vdd} 0 11n 0.05n 0.05n 1.5n 150n)
xiwl2 wl2n 0 0 vdd vdd wl2 sky130_fd_sc_hd__inv_4
vwl3n wl3n 0 pulse({vdd} 0 21n 0.05n 0.05n 1.5n 150n)
xiwl3 wl3n 0 0 vdd vdd wl3 sky130_fd_sc_hd__inv_4
vwl4n wl4n 0 pulse({vdd} 0 31n 0.05n 0.05n 1.5n 150n)
xiwl4 wl4n 0 0 vdd vdd wl4 sky130_fd_sc_hd__inv_4
vwl5n wl5n 0 pulse({vdd} 0 41n 0.05n 0.05n 1.5n 150n)
xiwl5 wl5n 0 0 vdd vdd wl5 sky130_fd_sc_hd__inv_4
vwl6n wl6n 0 pulse({vdd} 0 51n 0.05n 0.05n 1.5n 150n)
xiwl6 wl6n 0 0 vdd vdd wl6 sky130_fd_sc_hd__inv_4
vwl7n wl7n 0 pulse({vdd} 0 61n 0.05n 0.05n 1.5n 150n)
xiwl7 wl7n 0 0 vdd vdd wl7 sky130_fd_sc_hd__inv_4
vwl8n wl8n 0 pulse({vdd} 0 71n 0.05n 0.05n 1.5n 150n)
xiwl8 wl8n 0 0 vdd vdd wl8 sky130_fd_sc_hd__inv_4
vwl9n wl9n 0 pulse({vdd} 0 81n 0.05n 0.05n 1.5n 150n)
xiwl9 wl9n 0 0 vdd vdd wl9 sky130_fd_sc_hd__inv_4
vwl10n wl10n 0 pulse({vdd} 0 91n 0.05n 0.05n 1.5n 150n)
xiwl10 wl10n 0 0 vdd vdd wl10 sky130_fd_sc_hd__inv_4
vwl11n wl11n 0 pulse({vdd} 0 101n 0.05n 0.05n 1.5n 150n)
xiwl11 wl11n 0 0 vdd vdd wl11 sky130_fd_sc_hd__inv_4
vwl12n wl12n 0 pulse({vdd} 0 111n 0.05n 0.05n 1.5n 150n)
xiwl12 wl12n 0 0 vdd vdd wl12 sky130_fd_sc_hd__inv_4
vwl13n wl13n 0 pulse({vdd} 0 121n 0.05n 0.05n 1.5n 150n)
xiwl13 wl13n 0 0 vdd vdd wl13 sky130_fd_sc_hd__inv_4
vwl14n wl14n 0 pulse({vdd} 0 131n 0.05n 0.05n 1.5n 150n)
xiwl14 wl14n 0 0 vdd vdd wl14 sky130_fd_sc_hd__inv_4
vwl15n wl15n 0 pulse({vdd} 0 141n 0.05n 0.05n 1.5n 150n)
xiwl15 wl15n 0 0 vdd vdd wl15 sky130_fd_sc_hd__inv_4
vwl0n wl0n 0 pwl(0 {vdd} 1001n {vdd} 1001.05n 0 1002.55n 0 1002.6n {vdd})
xiwl0 wl0n 0 0 vdd vdd wl0 sky130_fd_sc_hd__inv_4

* the column, write lines held low
xc0 wl0 idle_low idle_low bl rbl vdd 0 sram_cell
xc1 wl1 idle_low idle_low bl rbl vdd 0 sram_cell
xc2 wl2 idle_low idle_low bl rbl vdd 0 sram_cell
xc3 wl3 idle_low idle_low bl rbl vdd 0 sram_cell
xc4 wl4 idle_low idle_low bl rbl vdd 0 sram_cell
xc5 wl5 idle_low idle_low bl rbl vdd 0 sram_cell
xc6 wl6 idle_low idle_low bl rbl vdd 0 sram_cell
xc7 wl7 idle_low idle_low bl rbl vdd 0 sram_cell
xc8 wl8 idle_low idle_low bl rbl vdd 0 sram_cell
xc9 wl9 idle_low idle_low bl rbl vdd 0 sram_cell
xc10 wl10 idle_low idle_low bl rbl vdd 0 sram_cell
xc11 wl11 idle_low idle_low bl rbl vdd 0 sram_cell
xc12 wl12 idle_low idle_low bl rbl vdd 0 sram_cell
xc13 wl13 idle_low idle_low bl rbl vdd 0 sram_cell
xc14 wl14 idle_low idle_low bl rbl vdd 0 sram_cell
xc15 wl15 idle_low idle_low bl rbl vdd 0 sram_cell
xcol bl rbl pc_b park idle_low idle_low idle_low sen dout vdd 0 column_io
xload dout 0 0 vdd vdd load sky130_fd_sc_hd__buf_2

* loads of the other 15 cells on each row line and the column wires
cwl0 wl0 0 90f
cwl1 wl1 0 90f
cwl2 wl2 0 90f
cwl3 wl3 0 90f
cwl4 wl4 0 90f
cwl5 wl5 0 90f
cwl6 wl6 0 90f
cwl7 wl7 0 90f
cwl8 wl8 0 90f
cwl9 wl9 0 90f
cwl10 wl10 0 90f
cwl11 wl11 0 90f
cwl12 wl12 0 90f
cwl13 wl13 0 90f
cwl14 wl14 0 90f
cwl15 wl15 0 90f
cbl bl 0 6f
crbl rbl 0 6f

* hold state, settled by the operating point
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
save v(xc0.q) v(xc0.qb) v(dout) v(sen)
tran 20p 1010n
meas tran q_peak max v(xc0.q) from=0 to=1000n
meas tran q_end find v(xc0.q) at=1000n
meas tran qb_end find v(xc0.qb) at=1000n
meas tran dout_end find v(dout) at=1009n
let q_peak_mv = q_peak*1000
let held = (q_end lt 0.1*vdd_v) * (qb_end gt 0.9*vdd_v) * (dout_end lt 0.5*vdd_v)
print held q_peak_mv
.endc

.end
