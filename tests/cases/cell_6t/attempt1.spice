* sram_cell: single-ended loadless 6T cell with a PMOS foot

.subckt sram_cell wl wz wo bl vdd vss

* storage pair, no pull-down
* long, since at l = 0.15 its leakage is a hundred times what ma0 can sink from a stored 0
xmp0 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* long so that its inverted gate loads q against the foot's coupling (about 4.9 fF)
xmp1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* write access, row selected
* smallest width that the lvt model covers, sets the leakage that the foot must sink
xma0 q wz a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.0588 pd=1.38 ps=0.7
xma1 qb wo a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.0588 pd=1.38 ps=0.7

* read driver and row access
* long for its lower threshold, drain shared with the mirrored neighbour
xmr bl wl a vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.1134 as=0.1176 pd=1.1 ps=1.12

* foot, source and body on a in its own n-well
* width from the hold leakage balance against ma0, ma1 and mr at sf, 1.98 V, 70 C
xmf vss q a a sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1134 as=0.0588 pd=1.38 ps=0.7

* foot well to substrate, about 0.84 um by 1.4 um
xdwell vss a sky130_fd_pr__model__parasitic__diode_pd2nw area=1.2 perim=4.5

* wire load inside the cell
cq q vss 0.3f
cqb qb vss 0.3f
ca a vss 0.3f

.ends sram_cell
