margin: read margin of both stored values at sense time, macro periphery
* written by scripts/gen_benches.py, do not edit

vsup vdd 0 {vdd}

* clock and inputs through kit buffers
vclk clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10.0n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vce ce_src 0 pwl(0 {0*vdd} 7.000n {0*vdd} 7.050n {1*vdd})
xbce ce_src 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
vwe we_src 0 pwl(0 {0*vdd})
xbwe we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
vaddr0 addr0_src 0 pwl(0 {0*vdd} 7.000n {0*vdd} 7.050n {1*vdd})
xbaddr0 addr0_src 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
vaddr1 addr1_src 0 pwl(0 {0*vdd})
xbaddr1 addr1_src 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
vaddr2 addr2_src 0 pwl(0 {0*vdd} 7.000n {0*vdd} 7.050n {1*vdd})
xbaddr2 addr2_src 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
vaddr3 addr3_src 0 pwl(0 {0*vdd})
xbaddr3 addr3_src 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2
vdin0 din0_src 0 pwl(0 {0*vdd})
xbdin0 din0_src 0 0 vdd vdd din0 sky130_fd_sc_hd__buf_2
vdin1 din1_src 0 pwl(0 {0*vdd})
xbdin1 din1_src 0 0 vdd vdd din1 sky130_fd_sc_hd__buf_2
vdin2 din2_src 0 pwl(0 {0*vdd})
xbdin2 din2_src 0 0 vdd vdd din2 sky130_fd_sc_hd__buf_2
vdin3 din3_src 0 pwl(0 {0*vdd})
xbdin3 din3_src 0 0 vdd vdd din3 sky130_fd_sc_hd__buf_2
vdin4 din4_src 0 pwl(0 {0*vdd})
xbdin4 din4_src 0 0 vdd vdd din4 sky130_fd_sc_hd__buf_2
vdin5 din5_src 0 pwl(0 {0*vdd})
xbdin5 din5_src 0 0 vdd vdd din5 sky130_fd_sc_hd__buf_2
vdin6 din6_src 0 pwl(0 {0*vdd})
xbdin6 din6_src 0 0 vdd vdd din6 sky130_fd_sc_hd__buf_2
vdin7 din7_src 0 pwl(0 {0*vdd})
xbdin7 din7_src 0 0 vdd vdd din7 sky130_fd_sc_hd__buf_2
vdin8 din8_src 0 pwl(0 {0*vdd})
xbdin8 din8_src 0 0 vdd vdd din8 sky130_fd_sc_hd__buf_2
vdin9 din9_src 0 pwl(0 {0*vdd})
xbdin9 din9_src 0 0 vdd vdd din9 sky130_fd_sc_hd__buf_2
vdin10 din10_src 0 pwl(0 {0*vdd})
xbdin10 din10_src 0 0 vdd vdd din10 sky130_fd_sc_hd__buf_2
vdin11 din11_src 0 pwl(0 {0*vdd})
xbdin11 din11_src 0 0 vdd vdd din11 sky130_fd_sc_hd__buf_2
vdin12 din12_src 0 pwl(0 {0*vdd})
xbdin12 din12_src 0 0 vdd vdd din12 sky130_fd_sc_hd__buf_2
vdin13 din13_src 0 pwl(0 {0*vdd})
xbdin13 din13_src 0 0 vdd vdd din13 sky130_fd_sc_hd__buf_2
vdin14 din14_src 0 pwl(0 {0*vdd})
xbdin14 din14_src 0 0 vdd vdd din14 sky130_fd_sc_hd__buf_2
vdin15 din15_src 0 pwl(0 {0*vdd})
xbdin15 din15_src 0 0 vdd vdd din15 sky130_fd_sc_hd__buf_2

* periphery as in the macro
xregs clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 ce_q we_q a0_q a1_q a2_q a3_q d0_q d1_q d2_q d3_q d4_q d5_q d6_q d7_q d8_q d9_q d10_q d11_q d12_q d13_q d14_q d15_q vdd 0 input_regs
xctl clk ce_q we_q pc_b park wl_en wz_en wo_en wr_step wr_en sen vdd 0 control
xdec a0_q a1_q a2_q a3_q wl_en wz_en wo_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wz0 wz1 wz2 wz3 wz4 wz5 wz6 wz7 wz8 wz9 wz10 wz11 wz12 wz13 wz14 wz15 wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15 vdd 0 row_decoder
xcol0 bl0 rbl0 pc_b park wr_step wr_en d0_q sen dout0 vdd 0 column_io
xload0 dout0 0 0 vdd vdd load0 sky130_fd_sc_hd__buf_2
cload0 dout0 0 5f
xcol1 bl1 rbl1 pc_b park wr_step wr_en d1_q sen dout1 vdd 0 column_io
xload1 dout1 0 0 vdd vdd load1 sky130_fd_sc_hd__buf_2
cload1 dout1 0 5f
xcol2 bl2 rbl2 pc_b park wr_step wr_en d2_q sen dout2 vdd 0 column_io
xload2 dout2 0 0 vdd vdd load2 sky130_fd_sc_hd__buf_2
cload2 dout2 0 5f
xcol3 bl3 rbl3 pc_b park wr_step wr_en d3_q sen dout3 vdd 0 column_io
xload3 dout3 0 0 vdd vdd load3 sky130_fd_sc_hd__buf_2
cload3 dout3 0 5f

* columns with cells
xr0c0 wl0 wz0 wo0 bl0 rbl0 vdd 0 sram_cell
xr1c0 wl1 wz1 wo1 bl0 rbl0 vdd 0 sram_cell
xr2c0 wl2 wz2 wo2 bl0 rbl0 vdd 0 sram_cell
xr3c0 wl3 wz3 wo3 bl0 rbl0 vdd 0 sram_cell
xr4c0 wl4 wz4 wo4 bl0 rbl0 vdd 0 sram_cell
xr5c0 wl5 wz5 wo5 bl0 rbl0 vdd 0 sram_cell
xr6c0 wl6 wz6 wo6 bl0 rbl0 vdd 0 sram_cell
xr7c0 wl7 wz7 wo7 bl0 rbl0 vdd 0 sram_cell
xr8c0 wl8 wz8 wo8 bl0 rbl0 vdd 0 sram_cell
xr9c0 wl9 wz9 wo9 bl0 rbl0 vdd 0 sram_cell
xr10c0 wl10 wz10 wo10 bl0 rbl0 vdd 0 sram_cell
xr11c0 wl11 wz11 wo11 bl0 rbl0 vdd 0 sram_cell
xr12c0 wl12 wz12 wo12 bl0 rbl0 vdd 0 sram_cell
xr13c0 wl13 wz13 wo13 bl0 rbl0 vdd 0 sram_cell
xr14c0 wl14 wz14 wo14 bl0 rbl0 vdd 0 sram_cell
xr15c0 wl15 wz15 wo15 bl0 rbl0 vdd 0 sram_cell
xr0c1 wl0 wz0 wo0 bl1 rbl1 vdd 0 sram_cell
xr1c1 wl1 wz1 wo1 bl1 rbl1 vdd 0 sram_cell
xr2c1 wl2 wz2 wo2 bl1 rbl1 vdd 0 sram_cell
xr3c1 wl3 wz3 wo3 bl1 rbl1 vdd 0 sram_cell
xr4c1 wl4 wz4 wo4 bl1 rbl1 vdd 0 sram_cell
xr5c1 wl5 wz5 wo5 bl1 rbl1 vdd 0 sram_cell
xr6c1 wl6 wz6 wo6 bl1 rbl1 vdd 0 sram_cell
xr7c1 wl7 wz7 wo7 bl1 rbl1 vdd 0 sram_cell
xr8c1 wl8 wz8 wo8 bl1 rbl1 vdd 0 sram_cell
xr9c1 wl9 wz9 wo9 bl1 rbl1 vdd 0 sram_cell
xr10c1 wl10 wz10 wo10 bl1 rbl1 vdd 0 sram_cell
xr11c1 wl11 wz11 wo11 bl1 rbl1 vdd 0 sram_cell
xr12c1 wl12 wz12 wo12 bl1 rbl1 vdd 0 sram_cell
xr13c1 wl13 wz13 wo13 bl1 rbl1 vdd 0 sram_cell
xr14c1 wl14 wz14 wo14 bl1 rbl1 vdd 0 sram_cell
xr15c1 wl15 wz15 wo15 bl1 rbl1 vdd 0 sram_cell
xr0c2 wl0 wz0 wo0 bl2 rbl2 vdd 0 sram_cell
xr1c2 wl1 wz1 wo1 bl2 rbl2 vdd 0 sram_cell
xr2c2 wl2 wz2 wo2 bl2 rbl2 vdd 0 sram_cell
xr3c2 wl3 wz3 wo3 bl2 rbl2 vdd 0 sram_cell
xr4c2 wl4 wz4 wo4 bl2 rbl2 vdd 0 sram_cell
xr5c2 wl5 wz5 wo5 bl2 rbl2 vdd 0 sram_cell
xr6c2 wl6 wz6 wo6 bl2 rbl2 vdd 0 sram_cell
xr7c2 wl7 wz7 wo7 bl2 rbl2 vdd 0 sram_cell
xr8c2 wl8 wz8 wo8 bl2 rbl2 vdd 0 sram_cell
xr9c2 wl9 wz9 wo9 bl2 rbl2 vdd 0 sram_cell
xr10c2 wl10 wz10 wo10 bl2 rbl2 vdd 0 sram_cell
xr11c2 wl11 wz11 wo11 bl2 rbl2 vdd 0 sram_cell
xr12c2 wl12 wz12 wo12 bl2 rbl2 vdd 0 sram_cell
xr13c2 wl13 wz13 wo13 bl2 rbl2 vdd 0 sram_cell
xr14c2 wl14 wz14 wo14 bl2 rbl2 vdd 0 sram_cell
xr15c2 wl15 wz15 wo15 bl2 rbl2 vdd 0 sram_cell
xr0c3 wl0 wz0 wo0 bl3 rbl3 vdd 0 sram_cell
xr1c3 wl1 wz1 wo1 bl3 rbl3 vdd 0 sram_cell
xr2c3 wl2 wz2 wo2 bl3 rbl3 vdd 0 sram_cell
xr3c3 wl3 wz3 wo3 bl3 rbl3 vdd 0 sram_cell
xr4c3 wl4 wz4 wo4 bl3 rbl3 vdd 0 sram_cell
xr5c3 wl5 wz5 wo5 bl3 rbl3 vdd 0 sram_cell
xr6c3 wl6 wz6 wo6 bl3 rbl3 vdd 0 sram_cell
xr7c3 wl7 wz7 wo7 bl3 rbl3 vdd 0 sram_cell
xr8c3 wl8 wz8 wo8 bl3 rbl3 vdd 0 sram_cell
xr9c3 wl9 wz9 wo9 bl3 rbl3 vdd 0 sram_cell
xr10c3 wl10 wz10 wo10 bl3 rbl3 vdd 0 sram_cell
xr11c3 wl11 wz11 wo11 bl3 rbl3 vdd 0 sram_cell
xr12c3 wl12 wz12 wo12 bl3 rbl3 vdd 0 sram_cell
xr13c3 wl13 wz13 wo13 bl3 rbl3 vdd 0 sram_cell
xr14c3 wl14 wz14 wo14 bl3 rbl3 vdd 0 sram_cell
xr15c3 wl15 wz15 wo15 bl3 rbl3 vdd 0 sram_cell

* the other columns as loads, and the wires of the array and macro
cwl0 wl0 0 83.8f
cwz0 wz0 0 64.6f
cwo0 wo0 0 31.0f
cwl1 wl1 0 83.8f
cwz1 wz1 0 64.6f
cwo1 wo1 0 31.0f
cwl2 wl2 0 83.8f
cwz2 wz2 0 64.6f
cwo2 wo2 0 31.0f
cwl3 wl3 0 83.8f
cwz3 wz3 0 64.6f
cwo3 wo3 0 31.0f
cwl4 wl4 0 83.8f
cwz4 wz4 0 64.6f
cwo4 wo4 0 31.0f
cwl5 wl5 0 83.8f
cwz5 wz5 0 64.6f
cwo5 wo5 0 31.0f
cwl6 wl6 0 83.8f
cwz6 wz6 0 64.6f
cwo6 wo6 0 31.0f
cwl7 wl7 0 83.8f
cwz7 wz7 0 64.6f
cwo7 wo7 0 31.0f
cwl8 wl8 0 83.8f
cwz8 wz8 0 64.6f
cwo8 wo8 0 31.0f
cwl9 wl9 0 83.8f
cwz9 wz9 0 64.6f
cwo9 wo9 0 31.0f
cwl10 wl10 0 83.8f
cwz10 wz10 0 64.6f
cwo10 wo10 0 31.0f
cwl11 wl11 0 83.8f
cwz11 wz11 0 64.6f
cwo11 wo11 0 31.0f
cwl12 wl12 0 83.8f
cwz12 wz12 0 64.6f
cwo12 wo12 0 31.0f
cwl13 wl13 0 83.8f
cwz13 wz13 0 64.6f
cwo13 wo13 0 31.0f
cwl14 wl14 0 83.8f
cwz14 wz14 0 64.6f
cwo14 wo14 0 31.0f
cwl15 wl15 0 83.8f
cwz15 wz15 0 64.6f
cwo15 wo15 0 31.0f
cbl0 bl0 0 6f
crbl0 rbl0 0 6f
cbl1 bl1 0 6f
crbl1 rbl1 0 6f
cbl2 bl2 0 6f
crbl2 rbl2 0 6f
cbl3 bl3 0 6f
crbl3 rbl3 0 6f
cwr_step wr_step 0 130.0f
cwr_en wr_en 0 59.2f
csen sen 0 55.6f
cpc_b pc_b 0 42.4f
cpark park 0 31.6f
cwl_en wl_en 0 8f
cwz_en wz_en 0 8f
cwo_en wo_en 0 8f
cd4_q d4_q 0 7.7f
cd5_q d5_q 0 7.7f
cd6_q d6_q 0 7.7f
cd7_q d7_q 0 7.7f
cd8_q d8_q 0 7.7f
cd9_q d9_q 0 7.7f
cd10_q d10_q 0 7.7f
cd11_q d11_q 0 7.7f
cd12_q d12_q 0 7.7f
cd13_q d13_q 0 7.7f
cd14_q d14_q 0 7.7f
cd15_q d15_q 0 7.7f

* trip ramp on each read bitline, connected through 1 mohm only after the read
vforce force 0 pwl(0 0 18.0n 0 23.0n {vdd} 28.0n 0)
rforce0 force rbl0 1e12
rforce1 force rbl1 1e12
rforce2 force rbl2 1e12
rforce3 force rbl3 1e12

* stored words, held at their written levels through the operating point
.ic v(xr0c0.q)={1*vdd} v(xr0c0.qb)={0*vdd} v(xr0c0.a)=0
.ic v(xr1c0.q)={1*vdd} v(xr1c0.qb)={0*vdd} v(xr1c0.a)=0
.ic v(xr2c0.q)={1*vdd} v(xr2c0.qb)={0*vdd} v(xr2c0.a)=0
.ic v(xr3c0.q)={1*vdd} v(xr3c0.qb)={0*vdd} v(xr3c0.a)=0
.ic v(xr4c0.q)={1*vdd} v(xr4c0.qb)={0*vdd} v(xr4c0.a)=0
.ic v(xr5c0.q)={0*vdd} v(xr5c0.qb)={1*vdd} v(xr5c0.a)=0
.ic v(xr6c0.q)={1*vdd} v(xr6c0.qb)={0*vdd} v(xr6c0.a)=0
.ic v(xr7c0.q)={1*vdd} v(xr7c0.qb)={0*vdd} v(xr7c0.a)=0
.ic v(xr8c0.q)={1*vdd} v(xr8c0.qb)={0*vdd} v(xr8c0.a)=0
.ic v(xr9c0.q)={1*vdd} v(xr9c0.qb)={0*vdd} v(xr9c0.a)=0
.ic v(xr10c0.q)={1*vdd} v(xr10c0.qb)={0*vdd} v(xr10c0.a)=0
.ic v(xr11c0.q)={1*vdd} v(xr11c0.qb)={0*vdd} v(xr11c0.a)=0
.ic v(xr12c0.q)={1*vdd} v(xr12c0.qb)={0*vdd} v(xr12c0.a)=0
.ic v(xr13c0.q)={1*vdd} v(xr13c0.qb)={0*vdd} v(xr13c0.a)=0
.ic v(xr14c0.q)={1*vdd} v(xr14c0.qb)={0*vdd} v(xr14c0.a)=0
.ic v(xr15c0.q)={1*vdd} v(xr15c0.qb)={0*vdd} v(xr15c0.a)=0
.ic v(xr0c1.q)={0*vdd} v(xr0c1.qb)={1*vdd} v(xr0c1.a)=0
.ic v(xr1c1.q)={0*vdd} v(xr1c1.qb)={1*vdd} v(xr1c1.a)=0
.ic v(xr2c1.q)={0*vdd} v(xr2c1.qb)={1*vdd} v(xr2c1.a)=0
.ic v(xr3c1.q)={0*vdd} v(xr3c1.qb)={1*vdd} v(xr3c1.a)=0
.ic v(xr4c1.q)={0*vdd} v(xr4c1.qb)={1*vdd} v(xr4c1.a)=0
.ic v(xr5c1.q)={1*vdd} v(xr5c1.qb)={0*vdd} v(xr5c1.a)=0
.ic v(xr6c1.q)={0*vdd} v(xr6c1.qb)={1*vdd} v(xr6c1.a)=0
.ic v(xr7c1.q)={0*vdd} v(xr7c1.qb)={1*vdd} v(xr7c1.a)=0
.ic v(xr8c1.q)={0*vdd} v(xr8c1.qb)={1*vdd} v(xr8c1.a)=0
.ic v(xr9c1.q)={0*vdd} v(xr9c1.qb)={1*vdd} v(xr9c1.a)=0
.ic v(xr10c1.q)={0*vdd} v(xr10c1.qb)={1*vdd} v(xr10c1.a)=0
.ic v(xr11c1.q)={0*vdd} v(xr11c1.qb)={1*vdd} v(xr11c1.a)=0
.ic v(xr12c1.q)={0*vdd} v(xr12c1.qb)={1*vdd} v(xr12c1.a)=0
.ic v(xr13c1.q)={0*vdd} v(xr13c1.qb)={1*vdd} v(xr13c1.a)=0
.ic v(xr14c1.q)={0*vdd} v(xr14c1.qb)={1*vdd} v(xr14c1.a)=0
.ic v(xr15c1.q)={0*vdd} v(xr15c1.qb)={1*vdd} v(xr15c1.a)=0
.ic v(xr0c2.q)={0*vdd} v(xr0c2.qb)={1*vdd} v(xr0c2.a)=0
.ic v(xr1c2.q)={0*vdd} v(xr1c2.qb)={1*vdd} v(xr1c2.a)=0
.ic v(xr2c2.q)={0*vdd} v(xr2c2.qb)={1*vdd} v(xr2c2.a)=0
.ic v(xr3c2.q)={0*vdd} v(xr3c2.qb)={1*vdd} v(xr3c2.a)=0
.ic v(xr4c2.q)={0*vdd} v(xr4c2.qb)={1*vdd} v(xr4c2.a)=0
.ic v(xr5c2.q)={0*vdd} v(xr5c2.qb)={1*vdd} v(xr5c2.a)=0
.ic v(xr6c2.q)={0*vdd} v(xr6c2.qb)={1*vdd} v(xr6c2.a)=0
.ic v(xr7c2.q)={0*vdd} v(xr7c2.qb)={1*vdd} v(xr7c2.a)=0
.ic v(xr8c2.q)={0*vdd} v(xr8c2.qb)={1*vdd} v(xr8c2.a)=0
.ic v(xr9c2.q)={0*vdd} v(xr9c2.qb)={1*vdd} v(xr9c2.a)=0
.ic v(xr10c2.q)={0*vdd} v(xr10c2.qb)={1*vdd} v(xr10c2.a)=0
.ic v(xr11c2.q)={0*vdd} v(xr11c2.qb)={1*vdd} v(xr11c2.a)=0
.ic v(xr12c2.q)={0*vdd} v(xr12c2.qb)={1*vdd} v(xr12c2.a)=0
.ic v(xr13c2.q)={0*vdd} v(xr13c2.qb)={1*vdd} v(xr13c2.a)=0
.ic v(xr14c2.q)={0*vdd} v(xr14c2.qb)={1*vdd} v(xr14c2.a)=0
.ic v(xr15c2.q)={0*vdd} v(xr15c2.qb)={1*vdd} v(xr15c2.a)=0
.ic v(xr0c3.q)={1*vdd} v(xr0c3.qb)={0*vdd} v(xr0c3.a)=0
.ic v(xr1c3.q)={1*vdd} v(xr1c3.qb)={0*vdd} v(xr1c3.a)=0
.ic v(xr2c3.q)={1*vdd} v(xr2c3.qb)={0*vdd} v(xr2c3.a)=0
.ic v(xr3c3.q)={1*vdd} v(xr3c3.qb)={0*vdd} v(xr3c3.a)=0
.ic v(xr4c3.q)={1*vdd} v(xr4c3.qb)={0*vdd} v(xr4c3.a)=0
.ic v(xr5c3.q)={1*vdd} v(xr5c3.qb)={0*vdd} v(xr5c3.a)=0
.ic v(xr6c3.q)={1*vdd} v(xr6c3.qb)={0*vdd} v(xr6c3.a)=0
.ic v(xr7c3.q)={1*vdd} v(xr7c3.qb)={0*vdd} v(xr7c3.a)=0
.ic v(xr8c3.q)={1*vdd} v(xr8c3.qb)={0*vdd} v(xr8c3.a)=0
.ic v(xr9c3.q)={1*vdd} v(xr9c3.qb)={0*vdd} v(xr9c3.a)=0
.ic v(xr10c3.q)={1*vdd} v(xr10c3.qb)={0*vdd} v(xr10c3.a)=0
.ic v(xr11c3.q)={1*vdd} v(xr11c3.qb)={0*vdd} v(xr11c3.a)=0
.ic v(xr12c3.q)={1*vdd} v(xr12c3.qb)={0*vdd} v(xr12c3.a)=0
.ic v(xr13c3.q)={1*vdd} v(xr13c3.qb)={0*vdd} v(xr13c3.a)=0
.ic v(xr14c3.q)={1*vdd} v(xr14c3.qb)={0*vdd} v(xr14c3.a)=0
.ic v(xr15c3.q)={1*vdd} v(xr15c3.qb)={0*vdd} v(xr15c3.a)=0
.nodeset v(xctl.read_run)=0 v(xctl.write_run)=0 v(xctl.wo_risen)=0 v(xctl.wz_risen)=0 v(xctl.read_end)=0 v(xctl.write_end)=0

.csparam vdd_v={vdd}

.control
option num_threads=1 gmin=1e-15 klu
save v(force) v(sen) v(rbl0) v(xcol0.sense) v(dout0) v(rbl1) v(xcol1.sense) v(dout1) v(rbl2) v(xcol2.sense) v(dout2) v(rbl3) v(xcol3.sense) v(dout3)
let half = vdd_v/2
set half = "$&half"

* the read, then the trip ramp up and down with the bitlines forced
stop when time > 18.0n
tran 200p 28.0n
alter rforce0 resistance = 1e-3
alter rforce1 resistance = 1e-3
alter rforce2 resistance = 1e-3
alter rforce3 resistance = 1e-3
delete all
resume

meas tran t_sense when v(sen)=$half fall=1 from=11.0n to=18.0n
meas tran rbl0_at find v(rbl0) at=t_sense
meas tran dout0_end find v(dout0) at=17.5n
meas tran t0_up when v(xcol0.sense)=$half fall=1 from=18.2n to=23.0n
meas tran t0_down when v(xcol0.sense)=$half rise=1 from=23.0n to=28.0n
meas tran trip0_up find v(force) at=t0_up
meas tran trip0_down find v(force) at=t0_down
* the two ramp directions cancel the inverter delay
let trip0 = (trip0_up + trip0_down)/2
meas tran rbl1_at find v(rbl1) at=t_sense
meas tran dout1_end find v(dout1) at=17.5n
meas tran t1_up when v(xcol1.sense)=$half fall=1 from=18.2n to=23.0n
meas tran t1_down when v(xcol1.sense)=$half rise=1 from=23.0n to=28.0n
meas tran trip1_up find v(force) at=t1_up
meas tran trip1_down find v(force) at=t1_down
* the two ramp directions cancel the inverter delay
let trip1 = (trip1_up + trip1_down)/2
meas tran rbl2_at find v(rbl2) at=t_sense
meas tran dout2_end find v(dout2) at=17.5n
meas tran t2_up when v(xcol2.sense)=$half fall=1 from=18.2n to=23.0n
meas tran t2_down when v(xcol2.sense)=$half rise=1 from=23.0n to=28.0n
meas tran trip2_up find v(force) at=t2_up
meas tran trip2_down find v(force) at=t2_down
* the two ramp directions cancel the inverter delay
let trip2 = (trip2_up + trip2_down)/2
meas tran rbl3_at find v(rbl3) at=t_sense
meas tran dout3_end find v(dout3) at=17.5n
meas tran t3_up when v(xcol3.sense)=$half fall=1 from=18.2n to=23.0n
meas tran t3_down when v(xcol3.sense)=$half rise=1 from=23.0n to=28.0n
meas tran trip3_up find v(force) at=t3_up
meas tran trip3_down find v(force) at=t3_down
* the two ramp directions cancel the inverter delay
let trip3 = (trip3_up + trip3_down)/2
* column 0: stored 0, the other cells at 1, a wrong dout voids the margin
let margin0_mv = (trip0 - rbl0_at)*1000 - 1e4*(dout0_end gt $half)
print margin0_mv
* column 1: stored 1, the other cells at 0, a wrong dout voids the margin
let margin1_mv = (rbl1_at - trip1)*1000 - 1e4*(dout1_end lt $half)
print margin1_mv
* column 2: stored 0, the other cells at 0, a wrong dout voids the margin
let margin0_mv = (trip2 - rbl2_at)*1000 - 1e4*(dout2_end gt $half)
print margin0_mv
* column 3: stored 1, the other cells at 1, a wrong dout voids the margin
let margin1_mv = (rbl3_at - trip3)*1000 - 1e4*(dout3_end lt $half)
print margin1_mv
.endc

.end
