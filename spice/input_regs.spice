* input_regs: address, data and control registers on the rising clock edge

.subckt regs_dff d ck ckb q vdd vss

* master, open while ck is low
* near minimum, since setup has margin and a slow master keeps new data out of the
* slave while ck and ckb are both high after the falling clock edge
xmpi pi d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpic mb ck pi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnic mb ckb ni vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmni ni d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the keeper and the slave input
xmpm m mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnm m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper, minimum since it never fights the input stage
xmpk pk m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpkc mb ckb pk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnkc mb ck nk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnk nk m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while ck is high
* wide, it sets the clock to q delay
xmps ps m vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpsc s ckb ps vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnsc s ck ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns ns m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeper, minimum
xmpf sk s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnf sk s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpt pt sk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmptc s ck pt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmntc s ckb nt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnt nt sk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, sized for 10 fF and its route
xmpo q s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmno q s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends regs_dff

.subckt regs_clock clk ck ckb vdd vss

* clock buffer of ce, we, the address and the din clock gate
* ckb is taken from the first stage to open the slave pull-up one stage earlier.
* it carries 17 um of flop and latch gates and the second stage
xmpb0 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnb0 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 17 um of flop and latch gates, strong to keep the ck lag behind ckb short
xmpb1 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnb1 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends regs_clock

.subckt regs_clock_gate clk ck ckb en gck gckb vdd vss

* enable latch, open while ck is low. A we that arrives late in the cycle reaches the nand late and
* delays the din clock, so the path from we to m is sized for speed on the rising side, which turns
* the clock on; the falling side only turns it off for a read, where the din registers are not used.
xmpi pi en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpic mb ck pi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pulls mb down as we rises: twice the flop's on the clock side, a load on ckb that the other flops
* feel as about 2 ps on ck, and four times on the we side, where the pin's buf_2 pays
xmnic mb ckb ni vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmni ni en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives the nand's 4.8 um and the keeper: wide pull-up for a fast rising m, minimum pull-down
xmpm m mb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnm m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpk pk m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpkc mb ckb pk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnkc mb ck nk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnk nk m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gated clock, in place of the first buffer stage
* The latch closes one stage after clk rises, so m is held while the nand passes the edge,
* and while clk is low the nand holds gckb high whatever the latch does.
xmpga gckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds gckb high through a read's clock pulse only, so near minimum to keep m light
xmpgb gckb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnga gckb clk gmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmngb gmid m vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 43 um of din flop gates
xmpg1 gck gckb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmng1 gck gckb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends regs_clock_gate

.subckt input_regs clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ce_q we_q a0_q a1_q a2_q a3_q d0_q d1_q d2_q d3_q d4_q d5_q d6_q d7_q d8_q d9_q d10_q d11_q d12_q d13_q d14_q d15_q vdd vss

* clock buffer
xclk clk ck ckb vdd vss regs_clock

* din clock, running only in cycles that capture we high
xgate clk ck ckb we dck dckb vdd vss regs_clock_gate

* flops
xce ce ck ckb ce_q vdd vss regs_dff
xwe we ck ckb we_q vdd vss regs_dff
xa0 a0 ck ckb a0_q vdd vss regs_dff
xa1 a1 ck ckb a1_q vdd vss regs_dff
xa2 a2 ck ckb a2_q vdd vss regs_dff
xa3 a3 ck ckb a3_q vdd vss regs_dff
xd0 d0 dck dckb d0_q vdd vss regs_dff
xd1 d1 dck dckb d1_q vdd vss regs_dff
xd2 d2 dck dckb d2_q vdd vss regs_dff
xd3 d3 dck dckb d3_q vdd vss regs_dff
xd4 d4 dck dckb d4_q vdd vss regs_dff
xd5 d5 dck dckb d5_q vdd vss regs_dff
xd6 d6 dck dckb d6_q vdd vss regs_dff
xd7 d7 dck dckb d7_q vdd vss regs_dff
xd8 d8 dck dckb d8_q vdd vss regs_dff
xd9 d9 dck dckb d9_q vdd vss regs_dff
xd10 d10 dck dckb d10_q vdd vss regs_dff
xd11 d11 dck dckb d11_q vdd vss regs_dff
xd12 d12 dck dckb d12_q vdd vss regs_dff
xd13 d13 dck dckb d13_q vdd vss regs_dff
xd14 d14 dck dckb d14_q vdd vss regs_dff
xd15 d15 dck dckb d15_q vdd vss regs_dff

.ends input_regs
