* sram_replica: read port of the replica read column, a copy of the cell's read port storing 0

.subckt sram_replica rwl rbl vdd vss
* the driver's gate on vdd stands for the high qb of a stored 0
xmrd x vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1218 pd=1.12 ps=1.13
xmra rbl rwl x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1176 pd=1.13 ps=1.12
.ends sram_replica
