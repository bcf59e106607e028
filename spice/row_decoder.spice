* row_decoder: 4-to-16 row decoder with wl, wz and wo drivers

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

* final stage, copied by the control block as its row line replica
* wide pull-up for the timed rise of wl and wz
* The pull-down of wl and wz stays narrow on purpose: a faster wl fall kicks the access nodes of the row
* further below ground, and a faster wz fall leaves a written 0 further below ground.
xmpo line lb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmno line lb vss vss sky130_fd_pr__nfet_01v8 w={pull_down} l=0.15 ad={0.29*pull_down} as={0.29*pull_down} pd={2*pull_down+0.58} ps={2*pull_down+0.58}

* power-up leaker, gate on the supply
* below about 0.8 v of supply no driver conducts and the array's coupling lifts the line to
* about 0.3 of the supply. low threshold so it holds the line from about 0.45 v at ss and 0 c,
* long so it adds only about 10 ps to the rise at ss.
xmleak line vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rdec_drv

.subckt rdec_row plo phi wl_en wz_en wo_en wl wz wo vdd vss

* row select
* settles well before the enables, so minimum-ratio sizes suffice
xmpa selb plo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb selb phi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna selb plo s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb s phi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the sel inputs of three drivers, 18 um of gate
xmps sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmns sel selb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* line drivers
xdwl sel wl_en wl vdd vss rdec_drv
xdwz sel wz_en wz vdd vss rdec_drv
* wo may fall fast, since its kick lands on the low qb of a new 1 and the swap waits for it
xdwo sel wo_en wo vdd vss rdec_drv pull_down=4

.ends rdec_row

.subckt row_decoder a0 a1 a2 a3 wl_en wz_en wo_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wz0 wz1 wz2 wz3 wz4 wz5 wz6 wz7 wz8 wz9 wz10 wz11 wz12 wz13 wz14 wz15 wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15 vdd vss

* predecoders
xplo a0 a1 plo0 plo1 plo2 plo3 vdd vss rdec_pre
xphi a2 a3 phi0 phi1 phi2 phi3 vdd vss rdec_pre

* rows
* the enables are not buffered here, to keep one stage off the enable to row line path.
* each enable pin carries 16 driver nands, about 72 um of gate.
xrow0 plo0 phi0 wl_en wz_en wo_en wl0 wz0 wo0 vdd vss rdec_row
xrow1 plo1 phi0 wl_en wz_en wo_en wl1 wz1 wo1 vdd vss rdec_row
xrow2 plo2 phi0 wl_en wz_en wo_en wl2 wz2 wo2 vdd vss rdec_row
xrow3 plo3 phi0 wl_en wz_en wo_en wl3 wz3 wo3 vdd vss rdec_row
xrow4 plo0 phi1 wl_en wz_en wo_en wl4 wz4 wo4 vdd vss rdec_row
xrow5 plo1 phi1 wl_en wz_en wo_en wl5 wz5 wo5 vdd vss rdec_row
xrow6 plo2 phi1 wl_en wz_en wo_en wl6 wz6 wo6 vdd vss rdec_row
xrow7 plo3 phi1 wl_en wz_en wo_en wl7 wz7 wo7 vdd vss rdec_row
xrow8 plo0 phi2 wl_en wz_en wo_en wl8 wz8 wo8 vdd vss rdec_row
xrow9 plo1 phi2 wl_en wz_en wo_en wl9 wz9 wo9 vdd vss rdec_row
xrow10 plo2 phi2 wl_en wz_en wo_en wl10 wz10 wo10 vdd vss rdec_row
xrow11 plo3 phi2 wl_en wz_en wo_en wl11 wz11 wo11 vdd vss rdec_row
xrow12 plo0 phi3 wl_en wz_en wo_en wl12 wz12 wo12 vdd vss rdec_row
xrow13 plo1 phi3 wl_en wz_en wo_en wl13 wz13 wo13 vdd vss rdec_row
xrow14 plo2 phi3 wl_en wz_en wo_en wl14 wz14 wo14 vdd vss rdec_row
xrow15 plo3 phi3 wl_en wz_en wo_en wl15 wz15 wo15 vdd vss rdec_row

.ends row_decoder
