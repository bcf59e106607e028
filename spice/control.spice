* control: self-timed read and write sequencer, started by the rising clock edge

.subckt ctl_inv a y vdd vss
* small, drives one or two gates
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctl_inv

.subckt ctl_inv_wide a y vdd vss
* drives one input of a wide gate
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctl_inv_wide

.subckt ctl_drive a y vdd vss
* about 0.1 ns into 70 fF of wire at tt
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ctl_drive

.subckt ctl_drive_wide a y vdd vss
* sen, 16 latch clocks and their wire, in a short pulse
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ctl_drive_wide

.subckt ctl_nand2 a b y vdd vss
* stacked pull-down widened to match the single pull-up, drives a ctl_drive
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends ctl_nand2

* or of two active-low terms, drives the wire itself to save two stages
.subckt ctl_nand2_drive a b y vdd vss
* each pull-up alone matches ctl_drive
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stack of two at twice the ctl_drive width
xna y a mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ctl_nand2_drive

.subckt ctl_nor2 a b y vdd vss
* stacked pull-up wide, the latches and flags set through it
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ctl_nor2

.subckt ctl_nor3 a b c y vdd vss
* three-high pull-up, wide so the set pulse reaches the latch in one gate delay
xpa mida a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb midb b mida vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpc y c midb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctl_nor3

.subckt ctl_nand3 a b c y vdd vss
* c nearest the output, for the input that arrives last
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna low a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb mid b low vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc y c mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ctl_nand3

* row enable driver, 16 decoder nands of 4.5 um each and 8 fF of wire
.subckt ctl_enable_drive a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ctl_enable_drive

* wl_en driver, same load as ctl_enable_drive
* smaller than ctl_enable_drive because every read charges its gates and drains
.subckt ctl_nand2_enable a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ctl_nand2_enable

* read half of the wl_en driver's input, sized to it
.subckt ctl_nand3_read a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* c nearest the output, for the input that arrives last
xna low a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnb mid b low vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnc y c mid vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends ctl_nand3_read

.subckt ctl_nand2_wide a b y vdd vss
* drives a ctl_nand2_enable
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ctl_nand2_wide

* wr_step driver, 16 write drivers and both bit replicas, about 120 um of gate
* only the fall at the swap is timed, so the pull-up stays small
.subckt ctl_step_drive a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ctl_step_drive

* delay units, slow on a rising input and fast on a falling one
* every chain therefore clears within a few gate delays when its latch resets
.subckt ctl_delay a y vdd vss
* strong side for the fast reset
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long pull-down then long pull-up set about 0.3 ns at tt
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong side for the fast reset
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctl_delay

.subckt ctl_delay_short a y vdd vss
* strong side for the fast reset
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* shorter channels, about 0.2 ns at tt
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong side for the fast reset
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctl_delay_short

* low-level detector, output high below about 0.35 vdd
* the trip cannot go much under the lvt threshold, so the slow rise of the output covers the line's tail to 0.1 vdd
.subckt ctl_detect_low a y vdd vss
* long pull-up, weak against the pull-down and slow on the rising output
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low threshold for the lowest trip, l=0.5 keeps the gate load on the line small
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctl_detect_low

* early detector for the rising replica bitline, output low above about 0.25 vdd
* the wz path behind it is longer than the rest of the bitline's rise
.subckt ctl_detect_rise a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ctl_detect_rise

* fast low-level detector, trip near 0.4 vdd, for a replica whose tail below the trip
* is shorter than the two gates that follow
.subckt ctl_detect_fast a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ctl_detect_fast

* read detector, output high once the replica bitline falls below about 0.6 vdd in a read
* one gate from the bitline to keep the read window short, which bounds the droop of a stored 1
.subckt ctl_detect_read rbl idle y vdd vss
xpa mid idle vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb y rbl mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna y rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctl_detect_read

* replica row driver, a copy of the decoder's rdec_drv with sel held on
.subckt ctl_row_driver en line vdd vss pull_down=1.5
xpa sel_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb sel_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna sel_b en mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb mid vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpd line sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd line sel_b vss vss sky130_fd_pr__nfet_01v8 w={pull_down} l=0.15 ad={0.29*pull_down} as={0.29*pull_down} pd={2*pull_down+0.58} ps={2*pull_down+0.58}
xleak line vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctl_row_driver

* replica wo line, with low high while the line is low and flipped high once its replica cell holds a 1
* one device carries the gates of the row's 16 ma1 with source and drain grounded, so it loads the line
* at least as much as the real row, whose access nodes sit high in the columns that write 0
.subckt ctl_wo_replica en clear low q_low flipped vdd vss
xdrv en line vdd vss ctl_row_driver pull_down=4
xgates vss line vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
* wire of a drawn wo line, from the array extraction
cline line vss 25f
* line-low detector, trip near 0.3 vdd so that the swap starts only once ma1 is off
xlp low line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln low line vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica cell, written 1 over a held 0 through the line
* a device copy of sram_cell, whose q is not a port, so its sizes must follow the cell's
* Step 1 must last until the new 1 has turned mp1 off. Ended earlier, mp1 recharges qb to
* 0.2 to 0.4 v, out of its band, and q rises through the weak mp0 in about 0.6 ns at ss_cold,
* which no copy of the line's own rise tracks. mr is on the line as wl rises with wo.
xmp0 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xmp1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xma1 qb line a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1134 as=0.0588 pd=1.38 ps=0.7
xmr vss line a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.145 as=0.14 pd=1.29 ps=1.28
xmf vss q a a sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
xmrd vss qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1218 pd=1.12 ps=1.13
* held at 0 outside step 1, in place of ma0
xclear q clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.28
* internal wiring of a drawn cell
cq q vss 1.5f
cqb qb vss 1.5f
* trip near mid-supply
xqp q_low q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn q_low q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqi q_low flipped vdd vss ctl_inv
.ends ctl_wo_replica

* replica wz line, output high while the line is low
* one device carries the gates of the row's 16 ma0
.subckt ctl_wz_replica en low vdd vss
xdrv en line vdd vss ctl_row_driver
xgates vss line vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* wire of a drawn wz line, from the array extraction
cline line vss 22f
xdet line low vdd vss ctl_detect_low
.ends ctl_wz_replica

* replica bitline, a copy of the column write driver from the wr_step inverter on
* with its enables held on and din tied
.subckt ctl_bit_replica step din din_b line vdd vss
xstepp step_b step vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstepn step_b step vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselp1 select_mid din vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselp2 select_mid step_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselp3 drive_gate din_b select_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselp4 drive_gate step select_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xseln1 select_true din vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xseln2 drive_gate step_b select_true vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xseln3 select_flip din_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xseln4 drive_gate step select_flip vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrvpd drive_up drive_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrvpe line vss drive_up vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrvne line vdd drive_down vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrvnd drive_down drive_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* column load, the 16 mr drains in one device, the park device, the wire and the open row's access node
xcells line vss vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=2.32 as=2.32 pd=20.64 ps=20.64
xpark line vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cline line vss 14f
.ends ctl_bit_replica

* copy of the column's sense inverter, the replica bitline's load and detector
.subckt ctl_sense rbl sense vdd vss
xmp sense rbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn sense rbl vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctl_sense

.subckt control clk ce_q we_q rrbl pc_b park wl_en wz_en wo_en wr_step wr_en sen vdd vss

* clock edge pulse
* the pulse starts about 0.45 ns after clk at tt, once ce_q and we_q have settled
xclk1 clk clk_late vdd vss ctl_delay
xclk2 clk_late clk_later vdd vss ctl_delay
xclk3 clk_later clk_later_b vdd vss ctl_inv
xpulse clk_late clk_later_b pulse_b vdd vss ctl_nand2

* cycle kind
xceb ce_q ce_b vdd vss ctl_inv
xweb we_q we_b vdd vss ctl_inv
xsetr pulse_b ce_b we_q set_read vdd vss ctl_nor3
xsetw pulse_b ce_b we_b set_write vdd vss ctl_nor3

* read sequence
xrlat1 set_read read_run read_run_b vdd vss ctl_nor2
xrlat2 read_end read_run_b read_run vdd vss ctl_nor2

* two stages only, the decoder in front of the row lines adds to the precharge lead
xrd1 read_run read_run_1 vdd vss ctl_inv
xrd2 read_run_1 read_wl_on vdd vss ctl_inv_wide

* replica read bitline, loaded like a real one by a precharge device and a sense inverter
xrpre rrbl pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsense rrbl replica_sense vdd vss ctl_sense

* detector, enabled only in reads because the replica also discharges in every write
xrdet rrbl read_run_b detect vdd vss ctl_detect_read
xrdet1 detect detect_b vdd vss ctl_inv_wide

* sen pulse from the detection, the latches are open only while it is high
* a delay unit rather than two inverters, which left a runt pulse (1.25 v of 1.62 v) at ff,
* 70 c and 1.62 v with mismatch
xrd3 detect detect_late_2 vdd vss ctl_delay_short
xrd5 detect_late_2 detect_late_b vdd vss ctl_inv

* precharge only after wl has fallen and the latches have closed
xrd8 detect read_end_1 vdd vss ctl_delay
xrd9 read_end_1 read_end vdd vss ctl_delay_short
xrd10 read_end read_end_b vdd vss ctl_inv

* write step 1
xwlat1 set_write write_run write_run_b vdd vss ctl_nor2
xwlat2 write_end write_run_b write_run vdd vss ctl_nor2

* wo waits for the bitlines to reach the complement, timed, not tracked
xwd1 write_run write_wl_on vdd vss ctl_delay_short
xwd2 write_wl_on write_wl_on_b vdd vss ctl_inv

* wo ends once its replica cell has flipped
* the flag is latched so that it holds while the line falls again, and it is cleared only after write_wl_on
xwor wo_en write_wl_on_b wo_low wo_written_b wo_flipped vdd vss ctl_wo_replica
xwol1 wo_flipped wo_risen wo_risen_b vdd vss ctl_nor2
xwol2 write_wl_on_b wo_risen_b wo_risen vdd vss ctl_nor2

* swap after the wo replica is low
xswap wo_risen wo_low wr_step vdd vss ctl_step_drive

* step 2 once both replica bitlines are under way
xblu wr_step vdd vss bit_up vdd vss ctl_bit_replica
xbld wr_step vss vdd bit_down vdd vss ctl_bit_replica
xblu1 bit_up up_seen_b vdd vss ctl_detect_rise
xblu2 up_seen_b up_seen vdd vss ctl_inv_wide
xbld1 bit_down down_seen vdd vss ctl_detect_fast
xbld2 down_seen down_seen_b vdd vss ctl_inv
xswapped up_seen_b down_seen_b swapped vdd vss ctl_nor2
xswapped1 swapped swapped_b vdd vss ctl_inv

* wz ends once its replica has risen, cleared only after swapped
xwzr wz_en wz_low vdd vss ctl_wz_replica
xwzl wz_low wz_low_b vdd vss ctl_inv
xwzl1 wz_low_b wz_risen wz_risen_b vdd vss ctl_nor2
xwzl2 swapped_b wz_risen_b wz_risen vdd vss ctl_nor2

* release after the wz replica is low
xrel1 wz_risen wz_low release_b vdd vss ctl_nand2
xrel2 release_b release vdd vss ctl_inv
xwd8 release write_wl_off vdd vss ctl_delay
xwd9 write_wl_off write_end vdd vss ctl_delay_short
xwd10 write_wl_off write_wl_off_b vdd vss ctl_inv
xwd11 write_end write_end_b vdd vss ctl_inv

* precharge off
xpcr read_run read_end_b pc_read_b vdd vss ctl_nand2
xpcw write_run write_end_b pc_write_b vdd vss ctl_nand2
xpc pc_read_b pc_write_b pc_b vdd vss ctl_nand2_drive

* row enables
* the detection ends wl_en at once; read_end_b holds it low while read_wl_on falls after
* read_run, which detect_b follows sooner
xwlr read_wl_on detect_b read_end_b wl_read_b vdd vss ctl_nand3_read
xwlw write_wl_on write_wl_off_b wl_write_b vdd vss ctl_nand2_wide
xwl wl_read_b wl_write_b wl_en vdd vss ctl_nand2_enable
* the replica cell ends wo in one gate, and the flag holds it off after
xwo1 write_wl_on wo_risen_b wo_written_b wo_on_b vdd vss ctl_nand3
xwo2 wo_on_b wo_en vdd vss ctl_enable_drive
xwz1 wz_risen_b down_seen up_seen wz_on_b vdd vss ctl_nand3
xwz2 wz_on_b wz_en vdd vss ctl_enable_drive

* sense enable
xsen1 detect detect_late_b sen_b vdd vss ctl_nand2_wide
xsen2 sen_b sen vdd vss ctl_drive_wide

* write drivers and park
xwr1 write_run release_b drive_b vdd vss ctl_nand2
xwr2 drive_b wr_en vdd vss ctl_drive
xpk1 drive_b drive vdd vss ctl_inv
xpk2 drive park vdd vss ctl_drive

.ends control
