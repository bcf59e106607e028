* column_io: precharge, sense inverter, output latch and the two write line drivers of one column

* sense inverter
.subckt cio_sense rbl sense vdd vss
* a strong low-threshold nfet puts the trip near 0.37 vdd, well below mid-supply, because a
* stored 0 pulls rbl to vss within the read while a stored 1 droops through its floating low
xmp sense rbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn sense rbl vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cio_sense

* column write line driver, copied by the control block for its write replica
.subckt cio_write_drive pulse data line vdd vss
* data settles before the pulse, so the pulse device sits nearest the output
xmpa line_b pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb line_b data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna line_b pulse mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb mid data vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 16 access gates and the line's wire, about 90 fF on wz
* Both sides stay narrow on purpose. The line rises before wwl, so a slow rise costs no write
* time and lifts the half-selected lows less, and a faster fall leaves a written 0 further below
* ground.
xmpo line line_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmno line line_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* power-up leaker, gate on the supply, as on the row lines
xmleak line vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cio_write_drive

.subckt column_io rbl pc_b wpulse din sen dout wz wo vdd vss

* read bitline precharge
* 95 % of vdd on 15 fF in about 0.4 ns at ss_cold, half the budget, and little drain on rbl
xprech rbl pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* write data
xdinp din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdinn din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* column write lines, wz raised to write 0 and wo to write 1 while wpulse is high
xdwz wpulse din_b wz vdd vss cio_write_drive
xdwo wpulse din wo vdd vss cio_write_drive

* sense
xsense rbl sense vdd vss cio_sense

* latch clock
xsenp sen_b sen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsenn sen_b sen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch input, open while sen is high
* wide, so that the latch turns over within the short sen pulse at 1.62 v
xlip1 pass_up sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlip2 latch sen_b pass_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlin2 latch sen pass_down vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlin1 pass_down sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch storage
xlsp latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlsn latch_b latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback, on while sen is low
xlfp1 hold_up latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlfp2 latch sen hold_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlfn2 latch sen_b hold_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlfn1 hold_down latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
* sized for a buf_2 input plus 10 fF of wire
xoutp dout latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn dout latch_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends column_io
