* row_decoder: 4-to-16 row decoder with a read and a write wordline driver a row

.subckt rdec_and2 a b y vdd vss
* small nand, its only load is the output inverter
xmpa yb a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb yb b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna yb a s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb s b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives four row nand inputs
xmpo y yb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmno y yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rdec_and2

.subckt rdec_pre x0 x1 p0 p1 p2 p3 vdd vss

* complements, two and2 inputs each
xmp0 x0b x0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn0 x0b x0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp1 x1b x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 x1b x1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* one-hot terms
xt0 x1b x0b p0 vdd vss rdec_and2
xt1 x1b x0 p1 vdd vss rdec_and2
xt2 x1 x0b p2 vdd vss rdec_and2
xt3 x1 x0 p3 vdd vss rdec_and2

.ends rdec_pre

.subckt rdec_drv sel en line vdd vss pull_down=1.5

* gate nand, en nearest the output since it arrives last
* en pfet sized for the line fall, the sel pfet only acts while en is low
xmpa lb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpb lb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide stack for a sharp lb fall, sel device widest as it does not load the enable
xmna lb en s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnb s sel vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* final stage, copied by the control block as its write wordline replica
* wide pull-up for the timed rise of rwl and wwl
* The pull-down of wwl stays narrow on purpose: a faster fall kicks the access nodes of the row
* further below ground.
xmpo line lb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmno line lb vss vss sky130_fd_pr__nfet_01v8 w={pull_down} l=0.15 ad={0.29*pull_down} as={0.29*pull_down} pd={2*pull_down+0.58} ps={2*pull_down+0.58}

* power-up leaker, gate on the supply
* below about 0.8 v of supply no driver conducts and the array's coupling lifts the line to
* about 0.3 of the supply. low threshold so it holds the line from about 0.45 v at ss and 0 c,
* long so it adds only about 10 ps to the rise at ss.
xmleak line vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rdec_drv

.subckt rdec_row plo phi rwl_en wwl_en rwl wwl vdd vss

* row select
* settles well before the enables, so minimum-ratio sizes suffice
xmpa selb plo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb selb phi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna selb plo s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb s phi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the sel inputs of two drivers, 12 um of gate
xmps sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmns sel selb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* line drivers
* rwl carries only the read selects, so its fall may be fast
xdrwl sel rwl_en rwl vdd vss rdec_drv pull_down=4
xdwwl sel wwl_en wwl vdd vss rdec_drv

.ends rdec_row

.subckt row_decoder a0 a1 a2 a3 rwl_en wwl_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vss

* predecoders
xplo a0 a1 plo0 plo1 plo2 plo3 vdd vss rdec_pre
xphi a2 a3 phi0 phi1 phi2 phi3 vdd vss rdec_pre

* rows
* the enables are not buffered here, to keep one stage off the enable to row line path.
* each enable pin carries 16 driver nands, about 72 um of gate.
xrow0 plo0 phi0 rwl_en wwl_en rwl0 wwl0 vdd vss rdec_row
xrow1 plo1 phi0 rwl_en wwl_en rwl1 wwl1 vdd vss rdec_row
xrow2 plo2 phi0 rwl_en wwl_en rwl2 wwl2 vdd vss rdec_row
xrow3 plo3 phi0 rwl_en wwl_en rwl3 wwl3 vdd vss rdec_row
xrow4 plo0 phi1 rwl_en wwl_en rwl4 wwl4 vdd vss rdec_row
xrow5 plo1 phi1 rwl_en wwl_en rwl5 wwl5 vdd vss rdec_row
xrow6 plo2 phi1 rwl_en wwl_en rwl6 wwl6 vdd vss rdec_row
xrow7 plo3 phi1 rwl_en wwl_en rwl7 wwl7 vdd vss rdec_row
xrow8 plo0 phi2 rwl_en wwl_en rwl8 wwl8 vdd vss rdec_row
xrow9 plo1 phi2 rwl_en wwl_en rwl9 wwl9 vdd vss rdec_row
xrow10 plo2 phi2 rwl_en wwl_en rwl10 wwl10 vdd vss rdec_row
xrow11 plo3 phi2 rwl_en wwl_en rwl11 wwl11 vdd vss rdec_row
xrow12 plo0 phi3 rwl_en wwl_en rwl12 wwl12 vdd vss rdec_row
xrow13 plo1 phi3 rwl_en wwl_en rwl13 wwl13 vdd vss rdec_row
xrow14 plo2 phi3 rwl_en wwl_en rwl14 wwl14 vdd vss rdec_row
xrow15 plo3 phi3 rwl_en wwl_en rwl15 wwl15 vdd vss rdec_row

.ends row_decoder
