standby: supply current with the clock stopped low and then high
* written by scripts/gen_benches.py, do not edit

.include $ROOT/spice/sram16x16.spice

vsup vdd 0 {vdd}
vsup_macro vdd_macro 0 {vdd}

* clock and inputs through kit buffers
vclk clk_src 0 pwl(0 0 1.950n 0 2.050n {vdd} 6.950n {vdd} 7.050n 0 11.950n 0 12.050n {vdd} 16.950n {vdd} 17.050n 0 21.950n 0 22.050n {vdd} 26.950n {vdd} 27.050n 0 31.950n 0 32.050n {vdd} 36.950n {vdd} 37.050n 0 41.950n 0 42.050n {vdd} 46.950n {vdd} 47.050n 0 51.950n 0 52.050n {vdd} 56.950n {vdd} 57.050n 0 61.950n 0 62.050n {vdd} 66.950n {vdd} 67.050n 0 71.950n 0 72.050n {vdd} 76.950n {vdd} 77.050n 0 281.950n 0 282.050n {vdd})
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vce ce_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd})
xbce ce_src 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
vwe we_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd})
xbwe we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
vaddr0 addr0_src 0 pwl(0 {0*vdd} 27.000n {0*vdd} 27.050n {1*vdd} 37.000n {1*vdd} 37.050n {0*vdd} 47.000n {0*vdd} 47.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd})
xbaddr0 addr0_src 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
vaddr1 addr1_src 0 pwl(0 {0*vdd} 37.000n {0*vdd} 37.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd})
xbaddr1 addr1_src 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
vaddr2 addr2_src 0 pwl(0 {0*vdd})
xbaddr2 addr2_src 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
vaddr3 addr3_src 0 pwl(0 {0*vdd})
xbaddr3 addr3_src 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2
vdin0 din0_src 0 pwl(0 {0*vdd} 27.000n {0*vdd} 27.050n {1*vdd} 37.000n {1*vdd} 37.050n {0*vdd} 47.000n {0*vdd} 47.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd})
xbdin0 din0_src 0 0 vdd vdd din0 sky130_fd_sc_hd__buf_2
vdin1 din1_src 0 pwl(0 {0*vdd} 27.000n {0*vdd} 27.050n {1*vdd} 47.000n {1*vdd} 47.050n {0*vdd})
xbdin1 din1_src 0 0 vdd vdd din1 sky130_fd_sc_hd__buf_2
vdin2 din2_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 27.000n {1*vdd} 27.050n {0*vdd})
xbdin2 din2_src 0 0 vdd vdd din2 sky130_fd_sc_hd__buf_2
vdin3 din3_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 37.000n {1*vdd} 37.050n {0*vdd} 47.000n {0*vdd} 47.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd})
xbdin3 din3_src 0 0 vdd vdd din3 sky130_fd_sc_hd__buf_2
vdin4 din4_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 27.000n {1*vdd} 27.050n {0*vdd} 37.000n {0*vdd} 37.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd})
xbdin4 din4_src 0 0 vdd vdd din4 sky130_fd_sc_hd__buf_2
vdin5 din5_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 27.000n {1*vdd} 27.050n {0*vdd})
xbdin5 din5_src 0 0 vdd vdd din5 sky130_fd_sc_hd__buf_2
vdin6 din6_src 0 pwl(0 {0*vdd} 37.000n {0*vdd} 37.050n {1*vdd} 47.000n {1*vdd} 47.050n {0*vdd})
xbdin6 din6_src 0 0 vdd vdd din6 sky130_fd_sc_hd__buf_2
vdin7 din7_src 0 pwl(0 {0*vdd} 47.000n {0*vdd} 47.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd})
xbdin7 din7_src 0 0 vdd vdd din7 sky130_fd_sc_hd__buf_2
vdin8 din8_src 0 pwl(0 {0*vdd})
xbdin8 din8_src 0 0 vdd vdd din8 sky130_fd_sc_hd__buf_2
vdin9 din9_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 27.000n {1*vdd} 27.050n {0*vdd} 37.000n {0*vdd} 37.050n {1*vdd} 47.000n {1*vdd} 47.050n {0*vdd})
xbdin9 din9_src 0 0 vdd vdd din9 sky130_fd_sc_hd__buf_2
vdin10 din10_src 0 pwl(0 {0*vdd} 27.000n {0*vdd} 27.050n {1*vdd} 47.000n {1*vdd} 47.050n {0*vdd})
xbdin10 din10_src 0 0 vdd vdd din10 sky130_fd_sc_hd__buf_2
vdin11 din11_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 27.000n {1*vdd} 27.050n {0*vdd})
xbdin11 din11_src 0 0 vdd vdd din11 sky130_fd_sc_hd__buf_2
vdin12 din12_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 27.000n {1*vdd} 27.050n {0*vdd})
xbdin12 din12_src 0 0 vdd vdd din12 sky130_fd_sc_hd__buf_2
vdin13 din13_src 0 pwl(0 {0*vdd} 37.000n {0*vdd} 37.050n {1*vdd} 47.000n {1*vdd} 47.050n {0*vdd})
xbdin13 din13_src 0 0 vdd vdd din13 sky130_fd_sc_hd__buf_2
vdin14 din14_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 47.000n {1*vdd} 47.050n {0*vdd})
xbdin14 din14_src 0 0 vdd vdd din14 sky130_fd_sc_hd__buf_2
vdin15 din15_src 0 pwl(0 {0*vdd} 27.000n {0*vdd} 27.050n {1*vdd} 37.000n {1*vdd} 37.050n {0*vdd} 47.000n {0*vdd} 47.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd})
xbdin15 din15_src 0 0 vdd vdd din15 sky130_fd_sc_hd__buf_2

xdut clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_macro 0 sram16x16
xload0 dout0 0 0 vdd vdd load0 sky130_fd_sc_hd__buf_2
cload0 dout0 0 5f
xload1 dout1 0 0 vdd vdd load1 sky130_fd_sc_hd__buf_2
cload1 dout1 0 5f
xload2 dout2 0 0 vdd vdd load2 sky130_fd_sc_hd__buf_2
cload2 dout2 0 5f
xload3 dout3 0 0 vdd vdd load3 sky130_fd_sc_hd__buf_2
cload3 dout3 0 5f
xload4 dout4 0 0 vdd vdd load4 sky130_fd_sc_hd__buf_2
cload4 dout4 0 5f
xload5 dout5 0 0 vdd vdd load5 sky130_fd_sc_hd__buf_2
cload5 dout5 0 5f
xload6 dout6 0 0 vdd vdd load6 sky130_fd_sc_hd__buf_2
cload6 dout6 0 5f
xload7 dout7 0 0 vdd vdd load7 sky130_fd_sc_hd__buf_2
cload7 dout7 0 5f
xload8 dout8 0 0 vdd vdd load8 sky130_fd_sc_hd__buf_2
cload8 dout8 0 5f
xload9 dout9 0 0 vdd vdd load9 sky130_fd_sc_hd__buf_2
cload9 dout9 0 5f
xload10 dout10 0 0 vdd vdd load10 sky130_fd_sc_hd__buf_2
cload10 dout10 0 5f
xload11 dout11 0 0 vdd vdd load11 sky130_fd_sc_hd__buf_2
cload11 dout11 0 5f
xload12 dout12 0 0 vdd vdd load12 sky130_fd_sc_hd__buf_2
cload12 dout12 0 5f
xload13 dout13 0 0 vdd vdd load13 sky130_fd_sc_hd__buf_2
cload13 dout13 0 5f
xload14 dout14 0 0 vdd vdd load14 sky130_fd_sc_hd__buf_2
cload14 dout14 0 5f
xload15 dout15 0 0 vdd vdd load15 sky130_fd_sc_hd__buf_2
cload15 dout15 0 5f

* stored words
.ic v(xdut.xarr.xr0c0_q)={1*vdd} v(xdut.xarr.xr0c0_qb)={0*vdd} v(xdut.xarr.xr0c0_a)=0
.ic v(xdut.xarr.xr0c1_q)={1*vdd} v(xdut.xarr.xr0c1_qb)={0*vdd} v(xdut.xarr.xr0c1_a)=0
.ic v(xdut.xarr.xr0c2_q)={0*vdd} v(xdut.xarr.xr0c2_qb)={1*vdd} v(xdut.xarr.xr0c2_a)=0
.ic v(xdut.xarr.xr0c3_q)={0*vdd} v(xdut.xarr.xr0c3_qb)={1*vdd} v(xdut.xarr.xr0c3_a)=0
.ic v(xdut.xarr.xr0c4_q)={0*vdd} v(xdut.xarr.xr0c4_qb)={1*vdd} v(xdut.xarr.xr0c4_a)=0
.ic v(xdut.xarr.xr0c5_q)={0*vdd} v(xdut.xarr.xr0c5_qb)={1*vdd} v(xdut.xarr.xr0c5_a)=0
.ic v(xdut.xarr.xr0c6_q)={1*vdd} v(xdut.xarr.xr0c6_qb)={0*vdd} v(xdut.xarr.xr0c6_a)=0
.ic v(xdut.xarr.xr0c7_q)={1*vdd} v(xdut.xarr.xr0c7_qb)={0*vdd} v(xdut.xarr.xr0c7_a)=0
.ic v(xdut.xarr.xr0c8_q)={1*vdd} v(xdut.xarr.xr0c8_qb)={0*vdd} v(xdut.xarr.xr0c8_a)=0
.ic v(xdut.xarr.xr0c9_q)={0*vdd} v(xdut.xarr.xr0c9_qb)={1*vdd} v(xdut.xarr.xr0c9_a)=0
.ic v(xdut.xarr.xr0c10_q)={1*vdd} v(xdut.xarr.xr0c10_qb)={0*vdd} v(xdut.xarr.xr0c10_a)=0
.ic v(xdut.xarr.xr0c11_q)={0*vdd} v(xdut.xarr.xr0c11_qb)={1*vdd} v(xdut.xarr.xr0c11_a)=0
.ic v(xdut.xarr.xr0c12_q)={0*vdd} v(xdut.xarr.xr0c12_qb)={1*vdd} v(xdut.xarr.xr0c12_a)=0
.ic v(xdut.xarr.xr0c13_q)={1*vdd} v(xdut.xarr.xr0c13_qb)={0*vdd} v(xdut.xarr.xr0c13_a)=0
.ic v(xdut.xarr.xr0c14_q)={0*vdd} v(xdut.xarr.xr0c14_qb)={1*vdd} v(xdut.xarr.xr0c14_a)=0
.ic v(xdut.xarr.xr0c15_q)={1*vdd} v(xdut.xarr.xr0c15_qb)={0*vdd} v(xdut.xarr.xr0c15_a)=0
.ic v(xdut.xarr.xr1c0_q)={0*vdd} v(xdut.xarr.xr1c0_qb)={1*vdd} v(xdut.xarr.xr1c0_a)=0
.ic v(xdut.xarr.xr1c1_q)={0*vdd} v(xdut.xarr.xr1c1_qb)={1*vdd} v(xdut.xarr.xr1c1_a)=0
.ic v(xdut.xarr.xr1c2_q)={1*vdd} v(xdut.xarr.xr1c2_qb)={0*vdd} v(xdut.xarr.xr1c2_a)=0
.ic v(xdut.xarr.xr1c3_q)={0*vdd} v(xdut.xarr.xr1c3_qb)={1*vdd} v(xdut.xarr.xr1c3_a)=0
.ic v(xdut.xarr.xr1c4_q)={1*vdd} v(xdut.xarr.xr1c4_qb)={0*vdd} v(xdut.xarr.xr1c4_a)=0
.ic v(xdut.xarr.xr1c5_q)={1*vdd} v(xdut.xarr.xr1c5_qb)={0*vdd} v(xdut.xarr.xr1c5_a)=0
.ic v(xdut.xarr.xr1c6_q)={1*vdd} v(xdut.xarr.xr1c6_qb)={0*vdd} v(xdut.xarr.xr1c6_a)=0
.ic v(xdut.xarr.xr1c7_q)={1*vdd} v(xdut.xarr.xr1c7_qb)={0*vdd} v(xdut.xarr.xr1c7_a)=0
.ic v(xdut.xarr.xr1c8_q)={1*vdd} v(xdut.xarr.xr1c8_qb)={0*vdd} v(xdut.xarr.xr1c8_a)=0
.ic v(xdut.xarr.xr1c9_q)={1*vdd} v(xdut.xarr.xr1c9_qb)={0*vdd} v(xdut.xarr.xr1c9_a)=0
.ic v(xdut.xarr.xr1c10_q)={0*vdd} v(xdut.xarr.xr1c10_qb)={1*vdd} v(xdut.xarr.xr1c10_a)=0
.ic v(xdut.xarr.xr1c11_q)={1*vdd} v(xdut.xarr.xr1c11_qb)={0*vdd} v(xdut.xarr.xr1c11_a)=0
.ic v(xdut.xarr.xr1c12_q)={1*vdd} v(xdut.xarr.xr1c12_qb)={0*vdd} v(xdut.xarr.xr1c12_a)=0
.ic v(xdut.xarr.xr1c13_q)={1*vdd} v(xdut.xarr.xr1c13_qb)={0*vdd} v(xdut.xarr.xr1c13_a)=0
.ic v(xdut.xarr.xr1c14_q)={0*vdd} v(xdut.xarr.xr1c14_qb)={1*vdd} v(xdut.xarr.xr1c14_a)=0
.ic v(xdut.xarr.xr1c15_q)={0*vdd} v(xdut.xarr.xr1c15_qb)={1*vdd} v(xdut.xarr.xr1c15_a)=0
.ic v(xdut.xarr.xr2c0_q)={1*vdd} v(xdut.xarr.xr2c0_qb)={0*vdd} v(xdut.xarr.xr2c0_a)=0
.ic v(xdut.xarr.xr2c1_q)={0*vdd} v(xdut.xarr.xr2c1_qb)={1*vdd} v(xdut.xarr.xr2c1_a)=0
.ic v(xdut.xarr.xr2c2_q)={1*vdd} v(xdut.xarr.xr2c2_qb)={0*vdd} v(xdut.xarr.xr2c2_a)=0
.ic v(xdut.xarr.xr2c3_q)={1*vdd} v(xdut.xarr.xr2c3_qb)={0*vdd} v(xdut.xarr.xr2c3_a)=0
.ic v(xdut.xarr.xr2c4_q)={0*vdd} v(xdut.xarr.xr2c4_qb)={1*vdd} v(xdut.xarr.xr2c4_a)=0
.ic v(xdut.xarr.xr2c5_q)={1*vdd} v(xdut.xarr.xr2c5_qb)={0*vdd} v(xdut.xarr.xr2c5_a)=0
.ic v(xdut.xarr.xr2c6_q)={0*vdd} v(xdut.xarr.xr2c6_qb)={1*vdd} v(xdut.xarr.xr2c6_a)=0
.ic v(xdut.xarr.xr2c7_q)={1*vdd} v(xdut.xarr.xr2c7_qb)={0*vdd} v(xdut.xarr.xr2c7_a)=0
.ic v(xdut.xarr.xr2c8_q)={1*vdd} v(xdut.xarr.xr2c8_qb)={0*vdd} v(xdut.xarr.xr2c8_a)=0
.ic v(xdut.xarr.xr2c9_q)={0*vdd} v(xdut.xarr.xr2c9_qb)={1*vdd} v(xdut.xarr.xr2c9_a)=0
.ic v(xdut.xarr.xr2c10_q)={0*vdd} v(xdut.xarr.xr2c10_qb)={1*vdd} v(xdut.xarr.xr2c10_a)=0
.ic v(xdut.xarr.xr2c11_q)={1*vdd} v(xdut.xarr.xr2c11_qb)={0*vdd} v(xdut.xarr.xr2c11_a)=0
.ic v(xdut.xarr.xr2c12_q)={1*vdd} v(xdut.xarr.xr2c12_qb)={0*vdd} v(xdut.xarr.xr2c12_a)=0
.ic v(xdut.xarr.xr2c13_q)={0*vdd} v(xdut.xarr.xr2c13_qb)={1*vdd} v(xdut.xarr.xr2c13_a)=0
.ic v(xdut.xarr.xr2c14_q)={0*vdd} v(xdut.xarr.xr2c14_qb)={1*vdd} v(xdut.xarr.xr2c14_a)=0
.ic v(xdut.xarr.xr2c15_q)={1*vdd} v(xdut.xarr.xr2c15_qb)={0*vdd} v(xdut.xarr.xr2c15_a)=0
.ic v(xdut.xarr.xr3c0_q)={0*vdd} v(xdut.xarr.xr3c0_qb)={1*vdd} v(xdut.xarr.xr3c0_a)=0
.ic v(xdut.xarr.xr3c1_q)={1*vdd} v(xdut.xarr.xr3c1_qb)={0*vdd} v(xdut.xarr.xr3c1_a)=0
.ic v(xdut.xarr.xr3c2_q)={1*vdd} v(xdut.xarr.xr3c2_qb)={0*vdd} v(xdut.xarr.xr3c2_a)=0
.ic v(xdut.xarr.xr3c3_q)={0*vdd} v(xdut.xarr.xr3c3_qb)={1*vdd} v(xdut.xarr.xr3c3_a)=0
.ic v(xdut.xarr.xr3c4_q)={0*vdd} v(xdut.xarr.xr3c4_qb)={1*vdd} v(xdut.xarr.xr3c4_a)=0
.ic v(xdut.xarr.xr3c5_q)={1*vdd} v(xdut.xarr.xr3c5_qb)={0*vdd} v(xdut.xarr.xr3c5_a)=0
.ic v(xdut.xarr.xr3c6_q)={1*vdd} v(xdut.xarr.xr3c6_qb)={0*vdd} v(xdut.xarr.xr3c6_a)=0
.ic v(xdut.xarr.xr3c7_q)={0*vdd} v(xdut.xarr.xr3c7_qb)={1*vdd} v(xdut.xarr.xr3c7_a)=0
.ic v(xdut.xarr.xr3c8_q)={1*vdd} v(xdut.xarr.xr3c8_qb)={0*vdd} v(xdut.xarr.xr3c8_a)=0
.ic v(xdut.xarr.xr3c9_q)={1*vdd} v(xdut.xarr.xr3c9_qb)={0*vdd} v(xdut.xarr.xr3c9_a)=0
.ic v(xdut.xarr.xr3c10_q)={1*vdd} v(xdut.xarr.xr3c10_qb)={0*vdd} v(xdut.xarr.xr3c10_a)=0
.ic v(xdut.xarr.xr3c11_q)={1*vdd} v(xdut.xarr.xr3c11_qb)={0*vdd} v(xdut.xarr.xr3c11_a)=0
.ic v(xdut.xarr.xr3c12_q)={1*vdd} v(xdut.xarr.xr3c12_qb)={0*vdd} v(xdut.xarr.xr3c12_a)=0
.ic v(xdut.xarr.xr3c13_q)={1*vdd} v(xdut.xarr.xr3c13_qb)={0*vdd} v(xdut.xarr.xr3c13_a)=0
.ic v(xdut.xarr.xr3c14_q)={1*vdd} v(xdut.xarr.xr3c14_qb)={0*vdd} v(xdut.xarr.xr3c14_a)=0
.ic v(xdut.xarr.xr3c15_q)={0*vdd} v(xdut.xarr.xr3c15_qb)={1*vdd} v(xdut.xarr.xr3c15_a)=0
.ic v(xdut.xarr.xr4c0_q)={1*vdd} v(xdut.xarr.xr4c0_qb)={0*vdd} v(xdut.xarr.xr4c0_a)=0
.ic v(xdut.xarr.xr4c1_q)={1*vdd} v(xdut.xarr.xr4c1_qb)={0*vdd} v(xdut.xarr.xr4c1_a)=0
.ic v(xdut.xarr.xr4c2_q)={1*vdd} v(xdut.xarr.xr4c2_qb)={0*vdd} v(xdut.xarr.xr4c2_a)=0
.ic v(xdut.xarr.xr4c3_q)={1*vdd} v(xdut.xarr.xr4c3_qb)={0*vdd} v(xdut.xarr.xr4c3_a)=0
.ic v(xdut.xarr.xr4c4_q)={1*vdd} v(xdut.xarr.xr4c4_qb)={0*vdd} v(xdut.xarr.xr4c4_a)=0
.ic v(xdut.xarr.xr4c5_q)={0*vdd} v(xdut.xarr.xr4c5_qb)={1*vdd} v(xdut.xarr.xr4c5_a)=0
.ic v(xdut.xarr.xr4c6_q)={0*vdd} v(xdut.xarr.xr4c6_qb)={1*vdd} v(xdut.xarr.xr4c6_a)=0
.ic v(xdut.xarr.xr4c7_q)={0*vdd} v(xdut.xarr.xr4c7_qb)={1*vdd} v(xdut.xarr.xr4c7_a)=0
.ic v(xdut.xarr.xr4c8_q)={1*vdd} v(xdut.xarr.xr4c8_qb)={0*vdd} v(xdut.xarr.xr4c8_a)=0
.ic v(xdut.xarr.xr4c9_q)={0*vdd} v(xdut.xarr.xr4c9_qb)={1*vdd} v(xdut.xarr.xr4c9_a)=0
.ic v(xdut.xarr.xr4c10_q)={1*vdd} v(xdut.xarr.xr4c10_qb)={0*vdd} v(xdut.xarr.xr4c10_a)=0
.ic v(xdut.xarr.xr4c11_q)={1*vdd} v(xdut.xarr.xr4c11_qb)={0*vdd} v(xdut.xarr.xr4c11_a)=0
.ic v(xdut.xarr.xr4c12_q)={1*vdd} v(xdut.xarr.xr4c12_qb)={0*vdd} v(xdut.xarr.xr4c12_a)=0
.ic v(xdut.xarr.xr4c13_q)={0*vdd} v(xdut.xarr.xr4c13_qb)={1*vdd} v(xdut.xarr.xr4c13_a)=0
.ic v(xdut.xarr.xr4c14_q)={1*vdd} v(xdut.xarr.xr4c14_qb)={0*vdd} v(xdut.xarr.xr4c14_a)=0
.ic v(xdut.xarr.xr4c15_q)={1*vdd} v(xdut.xarr.xr4c15_qb)={0*vdd} v(xdut.xarr.xr4c15_a)=0
.ic v(xdut.xarr.xr5c0_q)={0*vdd} v(xdut.xarr.xr5c0_qb)={1*vdd} v(xdut.xarr.xr5c0_a)=0
.ic v(xdut.xarr.xr5c1_q)={0*vdd} v(xdut.xarr.xr5c1_qb)={1*vdd} v(xdut.xarr.xr5c1_a)=0
.ic v(xdut.xarr.xr5c2_q)={0*vdd} v(xdut.xarr.xr5c2_qb)={1*vdd} v(xdut.xarr.xr5c2_a)=0
.ic v(xdut.xarr.xr5c3_q)={0*vdd} v(xdut.xarr.xr5c3_qb)={1*vdd} v(xdut.xarr.xr5c3_a)=0
.ic v(xdut.xarr.xr5c4_q)={1*vdd} v(xdut.xarr.xr5c4_qb)={0*vdd} v(xdut.xarr.xr5c4_a)=0
.ic v(xdut.xarr.xr5c5_q)={0*vdd} v(xdut.xarr.xr5c5_qb)={1*vdd} v(xdut.xarr.xr5c5_a)=0
.ic v(xdut.xarr.xr5c6_q)={1*vdd} v(xdut.xarr.xr5c6_qb)={0*vdd} v(xdut.xarr.xr5c6_a)=0
.ic v(xdut.xarr.xr5c7_q)={1*vdd} v(xdut.xarr.xr5c7_qb)={0*vdd} v(xdut.xarr.xr5c7_a)=0
.ic v(xdut.xarr.xr5c8_q)={0*vdd} v(xdut.xarr.xr5c8_qb)={1*vdd} v(xdut.xarr.xr5c8_a)=0
.ic v(xdut.xarr.xr5c9_q)={1*vdd} v(xdut.xarr.xr5c9_qb)={0*vdd} v(xdut.xarr.xr5c9_a)=0
.ic v(xdut.xarr.xr5c10_q)={0*vdd} v(xdut.xarr.xr5c10_qb)={1*vdd} v(xdut.xarr.xr5c10_a)=0
.ic v(xdut.xarr.xr5c11_q)={0*vdd} v(xdut.xarr.xr5c11_qb)={1*vdd} v(xdut.xarr.xr5c11_a)=0
.ic v(xdut.xarr.xr5c12_q)={1*vdd} v(xdut.xarr.xr5c12_qb)={0*vdd} v(xdut.xarr.xr5c12_a)=0
.ic v(xdut.xarr.xr5c13_q)={1*vdd} v(xdut.xarr.xr5c13_qb)={0*vdd} v(xdut.xarr.xr5c13_a)=0
.ic v(xdut.xarr.xr5c14_q)={0*vdd} v(xdut.xarr.xr5c14_qb)={1*vdd} v(xdut.xarr.xr5c14_a)=0
.ic v(xdut.xarr.xr5c15_q)={1*vdd} v(xdut.xarr.xr5c15_qb)={0*vdd} v(xdut.xarr.xr5c15_a)=0
.ic v(xdut.xarr.xr6c0_q)={1*vdd} v(xdut.xarr.xr6c0_qb)={0*vdd} v(xdut.xarr.xr6c0_a)=0
.ic v(xdut.xarr.xr6c1_q)={0*vdd} v(xdut.xarr.xr6c1_qb)={1*vdd} v(xdut.xarr.xr6c1_a)=0
.ic v(xdut.xarr.xr6c2_q)={0*vdd} v(xdut.xarr.xr6c2_qb)={1*vdd} v(xdut.xarr.xr6c2_a)=0
.ic v(xdut.xarr.xr6c3_q)={1*vdd} v(xdut.xarr.xr6c3_qb)={0*vdd} v(xdut.xarr.xr6c3_a)=0
.ic v(xdut.xarr.xr6c4_q)={0*vdd} v(xdut.xarr.xr6c4_qb)={1*vdd} v(xdut.xarr.xr6c4_a)=0
.ic v(xdut.xarr.xr6c5_q)={0*vdd} v(xdut.xarr.xr6c5_qb)={1*vdd} v(xdut.xarr.xr6c5_a)=0
.ic v(xdut.xarr.xr6c6_q)={0*vdd} v(xdut.xarr.xr6c6_qb)={1*vdd} v(xdut.xarr.xr6c6_a)=0
.ic v(xdut.xarr.xr6c7_q)={1*vdd} v(xdut.xarr.xr6c7_qb)={0*vdd} v(xdut.xarr.xr6c7_a)=0
.ic v(xdut.xarr.xr6c8_q)={0*vdd} v(xdut.xarr.xr6c8_qb)={1*vdd} v(xdut.xarr.xr6c8_a)=0
.ic v(xdut.xarr.xr6c9_q)={0*vdd} v(xdut.xarr.xr6c9_qb)={1*vdd} v(xdut.xarr.xr6c9_a)=0
.ic v(xdut.xarr.xr6c10_q)={0*vdd} v(xdut.xarr.xr6c10_qb)={1*vdd} v(xdut.xarr.xr6c10_a)=0
.ic v(xdut.xarr.xr6c11_q)={0*vdd} v(xdut.xarr.xr6c11_qb)={1*vdd} v(xdut.xarr.xr6c11_a)=0
.ic v(xdut.xarr.xr6c12_q)={1*vdd} v(xdut.xarr.xr6c12_qb)={0*vdd} v(xdut.xarr.xr6c12_a)=0
.ic v(xdut.xarr.xr6c13_q)={0*vdd} v(xdut.xarr.xr6c13_qb)={1*vdd} v(xdut.xarr.xr6c13_a)=0
.ic v(xdut.xarr.xr6c14_q)={0*vdd} v(xdut.xarr.xr6c14_qb)={1*vdd} v(xdut.xarr.xr6c14_a)=0
.ic v(xdut.xarr.xr6c15_q)={0*vdd} v(xdut.xarr.xr6c15_qb)={1*vdd} v(xdut.xarr.xr6c15_a)=0
.ic v(xdut.xarr.xr7c0_q)={0*vdd} v(xdut.xarr.xr7c0_qb)={1*vdd} v(xdut.xarr.xr7c0_a)=0
.ic v(xdut.xarr.xr7c1_q)={1*vdd} v(xdut.xarr.xr7c1_qb)={0*vdd} v(xdut.xarr.xr7c1_a)=0
.ic v(xdut.xarr.xr7c2_q)={0*vdd} v(xdut.xarr.xr7c2_qb)={1*vdd} v(xdut.xarr.xr7c2_a)=0
.ic v(xdut.xarr.xr7c3_q)={0*vdd} v(xdut.xarr.xr7c3_qb)={1*vdd} v(xdut.xarr.xr7c3_a)=0
.ic v(xdut.xarr.xr7c4_q)={0*vdd} v(xdut.xarr.xr7c4_qb)={1*vdd} v(xdut.xarr.xr7c4_a)=0
.ic v(xdut.xarr.xr7c5_q)={0*vdd} v(xdut.xarr.xr7c5_qb)={1*vdd} v(xdut.xarr.xr7c5_a)=0
.ic v(xdut.xarr.xr7c6_q)={1*vdd} v(xdut.xarr.xr7c6_qb)={0*vdd} v(xdut.xarr.xr7c6_a)=0
.ic v(xdut.xarr.xr7c7_q)={0*vdd} v(xdut.xarr.xr7c7_qb)={1*vdd} v(xdut.xarr.xr7c7_a)=0
.ic v(xdut.xarr.xr7c8_q)={0*vdd} v(xdut.xarr.xr7c8_qb)={1*vdd} v(xdut.xarr.xr7c8_a)=0
.ic v(xdut.xarr.xr7c9_q)={1*vdd} v(xdut.xarr.xr7c9_qb)={0*vdd} v(xdut.xarr.xr7c9_a)=0
.ic v(xdut.xarr.xr7c10_q)={1*vdd} v(xdut.xarr.xr7c10_qb)={0*vdd} v(xdut.xarr.xr7c10_a)=0
.ic v(xdut.xarr.xr7c11_q)={0*vdd} v(xdut.xarr.xr7c11_qb)={1*vdd} v(xdut.xarr.xr7c11_a)=0
.ic v(xdut.xarr.xr7c12_q)={1*vdd} v(xdut.xarr.xr7c12_qb)={0*vdd} v(xdut.xarr.xr7c12_a)=0
.ic v(xdut.xarr.xr7c13_q)={1*vdd} v(xdut.xarr.xr7c13_qb)={0*vdd} v(xdut.xarr.xr7c13_a)=0
.ic v(xdut.xarr.xr7c14_q)={1*vdd} v(xdut.xarr.xr7c14_qb)={0*vdd} v(xdut.xarr.xr7c14_a)=0
.ic v(xdut.xarr.xr7c15_q)={1*vdd} v(xdut.xarr.xr7c15_qb)={0*vdd} v(xdut.xarr.xr7c15_a)=0
.ic v(xdut.xarr.xr8c0_q)={1*vdd} v(xdut.xarr.xr8c0_qb)={0*vdd} v(xdut.xarr.xr8c0_a)=0
.ic v(xdut.xarr.xr8c1_q)={1*vdd} v(xdut.xarr.xr8c1_qb)={0*vdd} v(xdut.xarr.xr8c1_a)=0
.ic v(xdut.xarr.xr8c2_q)={0*vdd} v(xdut.xarr.xr8c2_qb)={1*vdd} v(xdut.xarr.xr8c2_a)=0
.ic v(xdut.xarr.xr8c3_q)={1*vdd} v(xdut.xarr.xr8c3_qb)={0*vdd} v(xdut.xarr.xr8c3_a)=0
.ic v(xdut.xarr.xr8c4_q)={1*vdd} v(xdut.xarr.xr8c4_qb)={0*vdd} v(xdut.xarr.xr8c4_a)=0
.ic v(xdut.xarr.xr8c5_q)={1*vdd} v(xdut.xarr.xr8c5_qb)={0*vdd} v(xdut.xarr.xr8c5_a)=0
.ic v(xdut.xarr.xr8c6_q)={1*vdd} v(xdut.xarr.xr8c6_qb)={0*vdd} v(xdut.xarr.xr8c6_a)=0
.ic v(xdut.xarr.xr8c7_q)={0*vdd} v(xdut.xarr.xr8c7_qb)={1*vdd} v(xdut.xarr.xr8c7_a)=0
.ic v(xdut.xarr.xr8c8_q)={0*vdd} v(xdut.xarr.xr8c8_qb)={1*vdd} v(xdut.xarr.xr8c8_a)=0
.ic v(xdut.xarr.xr8c9_q)={0*vdd} v(xdut.xarr.xr8c9_qb)={1*vdd} v(xdut.xarr.xr8c9_a)=0
.ic v(xdut.xarr.xr8c10_q)={1*vdd} v(xdut.xarr.xr8c10_qb)={0*vdd} v(xdut.xarr.xr8c10_a)=0
.ic v(xdut.xarr.xr8c11_q)={0*vdd} v(xdut.xarr.xr8c11_qb)={1*vdd} v(xdut.xarr.xr8c11_a)=0
.ic v(xdut.xarr.xr8c12_q)={1*vdd} v(xdut.xarr.xr8c12_qb)={0*vdd} v(xdut.xarr.xr8c12_a)=0
.ic v(xdut.xarr.xr8c13_q)={0*vdd} v(xdut.xarr.xr8c13_qb)={1*vdd} v(xdut.xarr.xr8c13_a)=0
.ic v(xdut.xarr.xr8c14_q)={1*vdd} v(xdut.xarr.xr8c14_qb)={0*vdd} v(xdut.xarr.xr8c14_a)=0
.ic v(xdut.xarr.xr8c15_q)={0*vdd} v(xdut.xarr.xr8c15_qb)={1*vdd} v(xdut.xarr.xr8c15_a)=0
.ic v(xdut.xarr.xr9c0_q)={0*vdd} v(xdut.xarr.xr9c0_qb)={1*vdd} v(xdut.xarr.xr9c0_a)=0
.ic v(xdut.xarr.xr9c1_q)={0*vdd} v(xdut.xarr.xr9c1_qb)={1*vdd} v(xdut.xarr.xr9c1_a)=0
.ic v(xdut.xarr.xr9c2_q)={1*vdd} v(xdut.xarr.xr9c2_qb)={0*vdd} v(xdut.xarr.xr9c2_a)=0
.ic v(xdut.xarr.xr9c3_q)={1*vdd} v(xdut.xarr.xr9c3_qb)={0*vdd} v(xdut.xarr.xr9c3_a)=0
.ic v(xdut.xarr.xr9c4_q)={0*vdd} v(xdut.xarr.xr9c4_qb)={1*vdd} v(xdut.xarr.xr9c4_a)=0
.ic v(xdut.xarr.xr9c5_q)={1*vdd} v(xdut.xarr.xr9c5_qb)={0*vdd} v(xdut.xarr.xr9c5_a)=0
.ic v(xdut.xarr.xr9c6_q)={0*vdd} v(xdut.xarr.xr9c6_qb)={1*vdd} v(xdut.xarr.xr9c6_a)=0
.ic v(xdut.xarr.xr9c7_q)={0*vdd} v(xdut.xarr.xr9c7_qb)={1*vdd} v(xdut.xarr.xr9c7_a)=0
.ic v(xdut.xarr.xr9c8_q)={0*vdd} v(xdut.xarr.xr9c8_qb)={1*vdd} v(xdut.xarr.xr9c8_a)=0
.ic v(xdut.xarr.xr9c9_q)={1*vdd} v(xdut.xarr.xr9c9_qb)={0*vdd} v(xdut.xarr.xr9c9_a)=0
.ic v(xdut.xarr.xr9c10_q)={0*vdd} v(xdut.xarr.xr9c10_qb)={1*vdd} v(xdut.xarr.xr9c10_a)=0
.ic v(xdut.xarr.xr9c11_q)={1*vdd} v(xdut.xarr.xr9c11_qb)={0*vdd} v(xdut.xarr.xr9c11_a)=0
.ic v(xdut.xarr.xr9c12_q)={0*vdd} v(xdut.xarr.xr9c12_qb)={1*vdd} v(xdut.xarr.xr9c12_a)=0
.ic v(xdut.xarr.xr9c13_q)={1*vdd} v(xdut.xarr.xr9c13_qb)={0*vdd} v(xdut.xarr.xr9c13_a)=0
.ic v(xdut.xarr.xr9c14_q)={0*vdd} v(xdut.xarr.xr9c14_qb)={1*vdd} v(xdut.xarr.xr9c14_a)=0
.ic v(xdut.xarr.xr9c15_q)={0*vdd} v(xdut.xarr.xr9c15_qb)={1*vdd} v(xdut.xarr.xr9c15_a)=0
.ic v(xdut.xarr.xr10c0_q)={1*vdd} v(xdut.xarr.xr10c0_qb)={0*vdd} v(xdut.xarr.xr10c0_a)=0
.ic v(xdut.xarr.xr10c1_q)={0*vdd} v(xdut.xarr.xr10c1_qb)={1*vdd} v(xdut.xarr.xr10c1_a)=0
.ic v(xdut.xarr.xr10c2_q)={1*vdd} v(xdut.xarr.xr10c2_qb)={0*vdd} v(xdut.xarr.xr10c2_a)=0
.ic v(xdut.xarr.xr10c3_q)={0*vdd} v(xdut.xarr.xr10c3_qb)={1*vdd} v(xdut.xarr.xr10c3_a)=0
.ic v(xdut.xarr.xr10c4_q)={0*vdd} v(xdut.xarr.xr10c4_qb)={1*vdd} v(xdut.xarr.xr10c4_a)=0
.ic v(xdut.xarr.xr10c5_q)={1*vdd} v(xdut.xarr.xr10c5_qb)={0*vdd} v(xdut.xarr.xr10c5_a)=0
.ic v(xdut.xarr.xr10c6_q)={1*vdd} v(xdut.xarr.xr10c6_qb)={0*vdd} v(xdut.xarr.xr10c6_a)=0
.ic v(xdut.xarr.xr10c7_q)={1*vdd} v(xdut.xarr.xr10c7_qb)={0*vdd} v(xdut.xarr.xr10c7_a)=0
.ic v(xdut.xarr.xr10c8_q)={1*vdd} v(xdut.xarr.xr10c8_qb)={0*vdd} v(xdut.xarr.xr10c8_a)=0
.ic v(xdut.xarr.xr10c9_q)={1*vdd} v(xdut.xarr.xr10c9_qb)={0*vdd} v(xdut.xarr.xr10c9_a)=0
.ic v(xdut.xarr.xr10c10_q)={0*vdd} v(xdut.xarr.xr10c10_qb)={1*vdd} v(xdut.xarr.xr10c10_a)=0
.ic v(xdut.xarr.xr10c11_q)={1*vdd} v(xdut.xarr.xr10c11_qb)={0*vdd} v(xdut.xarr.xr10c11_a)=0
.ic v(xdut.xarr.xr10c12_q)={0*vdd} v(xdut.xarr.xr10c12_qb)={1*vdd} v(xdut.xarr.xr10c12_a)=0
.ic v(xdut.xarr.xr10c13_q)={0*vdd} v(xdut.xarr.xr10c13_qb)={1*vdd} v(xdut.xarr.xr10c13_a)=0
.ic v(xdut.xarr.xr10c14_q)={0*vdd} v(xdut.xarr.xr10c14_qb)={1*vdd} v(xdut.xarr.xr10c14_a)=0
.ic v(xdut.xarr.xr10c15_q)={1*vdd} v(xdut.xarr.xr10c15_qb)={0*vdd} v(xdut.xarr.xr10c15_a)=0
.ic v(xdut.xarr.xr11c0_q)={0*vdd} v(xdut.xarr.xr11c0_qb)={1*vdd} v(xdut.xarr.xr11c0_a)=0
.ic v(xdut.xarr.xr11c1_q)={1*vdd} v(xdut.xarr.xr11c1_qb)={0*vdd} v(xdut.xarr.xr11c1_a)=0
.ic v(xdut.xarr.xr11c2_q)={1*vdd} v(xdut.xarr.xr11c2_qb)={0*vdd} v(xdut.xarr.xr11c2_a)=0
.ic v(xdut.xarr.xr11c3_q)={1*vdd} v(xdut.xarr.xr11c3_qb)={0*vdd} v(xdut.xarr.xr11c3_a)=0
.ic v(xdut.xarr.xr11c4_q)={1*vdd} v(xdut.xarr.xr11c4_qb)={0*vdd} v(xdut.xarr.xr11c4_a)=0
.ic v(xdut.xarr.xr11c5_q)={0*vdd} v(xdut.xarr.xr11c5_qb)={1*vdd} v(xdut.xarr.xr11c5_a)=0
.ic v(xdut.xarr.xr11c6_q)={0*vdd} v(xdut.xarr.xr11c6_qb)={1*vdd} v(xdut.xarr.xr11c6_a)=0
.ic v(xdut.xarr.xr11c7_q)={1*vdd} v(xdut.xarr.xr11c7_qb)={0*vdd} v(xdut.xarr.xr11c7_a)=0
.ic v(xdut.xarr.xr11c8_q)={1*vdd} v(xdut.xarr.xr11c8_qb)={0*vdd} v(xdut.xarr.xr11c8_a)=0
.ic v(xdut.xarr.xr11c9_q)={0*vdd} v(xdut.xarr.xr11c9_qb)={1*vdd} v(xdut.xarr.xr11c9_a)=0
.ic v(xdut.xarr.xr11c10_q)={0*vdd} v(xdut.xarr.xr11c10_qb)={1*vdd} v(xdut.xarr.xr11c10_a)=0
.ic v(xdut.xarr.xr11c11_q)={1*vdd} v(xdut.xarr.xr11c11_qb)={0*vdd} v(xdut.xarr.xr11c11_a)=0
.ic v(xdut.xarr.xr11c12_q)={0*vdd} v(xdut.xarr.xr11c12_qb)={1*vdd} v(xdut.xarr.xr11c12_a)=0
.ic v(xdut.xarr.xr11c13_q)={1*vdd} v(xdut.xarr.xr11c13_qb)={0*vdd} v(xdut.xarr.xr11c13_a)=0
.ic v(xdut.xarr.xr11c14_q)={1*vdd} v(xdut.xarr.xr11c14_qb)={0*vdd} v(xdut.xarr.xr11c14_a)=0
.ic v(xdut.xarr.xr11c15_q)={0*vdd} v(xdut.xarr.xr11c15_qb)={1*vdd} v(xdut.xarr.xr11c15_a)=0
.ic v(xdut.xarr.xr12c0_q)={1*vdd} v(xdut.xarr.xr12c0_qb)={0*vdd} v(xdut.xarr.xr12c0_a)=0
.ic v(xdut.xarr.xr12c1_q)={1*vdd} v(xdut.xarr.xr12c1_qb)={0*vdd} v(xdut.xarr.xr12c1_a)=0
.ic v(xdut.xarr.xr12c2_q)={1*vdd} v(xdut.xarr.xr12c2_qb)={0*vdd} v(xdut.xarr.xr12c2_a)=0
.ic v(xdut.xarr.xr12c3_q)={0*vdd} v(xdut.xarr.xr12c3_qb)={1*vdd} v(xdut.xarr.xr12c3_a)=0
.ic v(xdut.xarr.xr12c4_q)={1*vdd} v(xdut.xarr.xr12c4_qb)={0*vdd} v(xdut.xarr.xr12c4_a)=0
.ic v(xdut.xarr.xr12c5_q)={0*vdd} v(xdut.xarr.xr12c5_qb)={1*vdd} v(xdut.xarr.xr12c5_a)=0
.ic v(xdut.xarr.xr12c6_q)={1*vdd} v(xdut.xarr.xr12c6_qb)={0*vdd} v(xdut.xarr.xr12c6_a)=0
.ic v(xdut.xarr.xr12c7_q)={0*vdd} v(xdut.xarr.xr12c7_qb)={1*vdd} v(xdut.xarr.xr12c7_a)=0
.ic v(xdut.xarr.xr12c8_q)={1*vdd} v(xdut.xarr.xr12c8_qb)={0*vdd} v(xdut.xarr.xr12c8_a)=0
.ic v(xdut.xarr.xr12c9_q)={1*vdd} v(xdut.xarr.xr12c9_qb)={0*vdd} v(xdut.xarr.xr12c9_a)=0
.ic v(xdut.xarr.xr12c10_q)={1*vdd} v(xdut.xarr.xr12c10_qb)={0*vdd} v(xdut.xarr.xr12c10_a)=0
.ic v(xdut.xarr.xr12c11_q)={1*vdd} v(xdut.xarr.xr12c11_qb)={0*vdd} v(xdut.xarr.xr12c11_a)=0
.ic v(xdut.xarr.xr12c12_q)={0*vdd} v(xdut.xarr.xr12c12_qb)={1*vdd} v(xdut.xarr.xr12c12_a)=0
.ic v(xdut.xarr.xr12c13_q)={0*vdd} v(xdut.xarr.xr12c13_qb)={1*vdd} v(xdut.xarr.xr12c13_a)=0
.ic v(xdut.xarr.xr12c14_q)={1*vdd} v(xdut.xarr.xr12c14_qb)={0*vdd} v(xdut.xarr.xr12c14_a)=0
.ic v(xdut.xarr.xr12c15_q)={1*vdd} v(xdut.xarr.xr12c15_qb)={0*vdd} v(xdut.xarr.xr12c15_a)=0
.ic v(xdut.xarr.xr13c0_q)={0*vdd} v(xdut.xarr.xr13c0_qb)={1*vdd} v(xdut.xarr.xr13c0_a)=0
.ic v(xdut.xarr.xr13c1_q)={0*vdd} v(xdut.xarr.xr13c1_qb)={1*vdd} v(xdut.xarr.xr13c1_a)=0
.ic v(xdut.xarr.xr13c2_q)={0*vdd} v(xdut.xarr.xr13c2_qb)={1*vdd} v(xdut.xarr.xr13c2_a)=0
.ic v(xdut.xarr.xr13c3_q)={1*vdd} v(xdut.xarr.xr13c3_qb)={0*vdd} v(xdut.xarr.xr13c3_a)=0
.ic v(xdut.xarr.xr13c4_q)={0*vdd} v(xdut.xarr.xr13c4_qb)={1*vdd} v(xdut.xarr.xr13c4_a)=0
.ic v(xdut.xarr.xr13c5_q)={0*vdd} v(xdut.xarr.xr13c5_qb)={1*vdd} v(xdut.xarr.xr13c5_a)=0
.ic v(xdut.xarr.xr13c6_q)={0*vdd} v(xdut.xarr.xr13c6_qb)={1*vdd} v(xdut.xarr.xr13c6_a)=0
.ic v(xdut.xarr.xr13c7_q)={0*vdd} v(xdut.xarr.xr13c7_qb)={1*vdd} v(xdut.xarr.xr13c7_a)=0
.ic v(xdut.xarr.xr13c8_q)={1*vdd} v(xdut.xarr.xr13c8_qb)={0*vdd} v(xdut.xarr.xr13c8_a)=0
.ic v(xdut.xarr.xr13c9_q)={0*vdd} v(xdut.xarr.xr13c9_qb)={1*vdd} v(xdut.xarr.xr13c9_a)=0
.ic v(xdut.xarr.xr13c10_q)={1*vdd} v(xdut.xarr.xr13c10_qb)={0*vdd} v(xdut.xarr.xr13c10_a)=0
.ic v(xdut.xarr.xr13c11_q)={1*vdd} v(xdut.xarr.xr13c11_qb)={0*vdd} v(xdut.xarr.xr13c11_a)=0
.ic v(xdut.xarr.xr13c12_q)={0*vdd} v(xdut.xarr.xr13c12_qb)={1*vdd} v(xdut.xarr.xr13c12_a)=0
.ic v(xdut.xarr.xr13c13_q)={1*vdd} v(xdut.xarr.xr13c13_qb)={0*vdd} v(xdut.xarr.xr13c13_a)=0
.ic v(xdut.xarr.xr13c14_q)={0*vdd} v(xdut.xarr.xr13c14_qb)={1*vdd} v(xdut.xarr.xr13c14_a)=0
.ic v(xdut.xarr.xr13c15_q)={1*vdd} v(xdut.xarr.xr13c15_qb)={0*vdd} v(xdut.xarr.xr13c15_a)=0
.ic v(xdut.xarr.xr14c0_q)={1*vdd} v(xdut.xarr.xr14c0_qb)={0*vdd} v(xdut.xarr.xr14c0_a)=0
.ic v(xdut.xarr.xr14c1_q)={0*vdd} v(xdut.xarr.xr14c1_qb)={1*vdd} v(xdut.xarr.xr14c1_a)=0
.ic v(xdut.xarr.xr14c2_q)={0*vdd} v(xdut.xarr.xr14c2_qb)={1*vdd} v(xdut.xarr.xr14c2_a)=0
.ic v(xdut.xarr.xr14c3_q)={0*vdd} v(xdut.xarr.xr14c3_qb)={1*vdd} v(xdut.xarr.xr14c3_a)=0
.ic v(xdut.xarr.xr14c4_q)={0*vdd} v(xdut.xarr.xr14c4_qb)={1*vdd} v(xdut.xarr.xr14c4_a)=0
.ic v(xdut.xarr.xr14c5_q)={0*vdd} v(xdut.xarr.xr14c5_qb)={1*vdd} v(xdut.xarr.xr14c5_a)=0
.ic v(xdut.xarr.xr14c6_q)={1*vdd} v(xdut.xarr.xr14c6_qb)={0*vdd} v(xdut.xarr.xr14c6_a)=0
.ic v(xdut.xarr.xr14c7_q)={1*vdd} v(xdut.xarr.xr14c7_qb)={0*vdd} v(xdut.xarr.xr14c7_a)=0
.ic v(xdut.xarr.xr14c8_q)={0*vdd} v(xdut.xarr.xr14c8_qb)={1*vdd} v(xdut.xarr.xr14c8_a)=0
.ic v(xdut.xarr.xr14c9_q)={1*vdd} v(xdut.xarr.xr14c9_qb)={0*vdd} v(xdut.xarr.xr14c9_a)=0
.ic v(xdut.xarr.xr14c10_q)={0*vdd} v(xdut.xarr.xr14c10_qb)={1*vdd} v(xdut.xarr.xr14c10_a)=0
.ic v(xdut.xarr.xr14c11_q)={0*vdd} v(xdut.xarr.xr14c11_qb)={1*vdd} v(xdut.xarr.xr14c11_a)=0
.ic v(xdut.xarr.xr14c12_q)={0*vdd} v(xdut.xarr.xr14c12_qb)={1*vdd} v(xdut.xarr.xr14c12_a)=0
.ic v(xdut.xarr.xr14c13_q)={0*vdd} v(xdut.xarr.xr14c13_qb)={1*vdd} v(xdut.xarr.xr14c13_a)=0
.ic v(xdut.xarr.xr14c14_q)={0*vdd} v(xdut.xarr.xr14c14_qb)={1*vdd} v(xdut.xarr.xr14c14_a)=0
.ic v(xdut.xarr.xr14c15_q)={0*vdd} v(xdut.xarr.xr14c15_qb)={1*vdd} v(xdut.xarr.xr14c15_a)=0
.ic v(xdut.xarr.xr15c0_q)={0*vdd} v(xdut.xarr.xr15c0_qb)={1*vdd} v(xdut.xarr.xr15c0_a)=0
.ic v(xdut.xarr.xr15c1_q)={1*vdd} v(xdut.xarr.xr15c1_qb)={0*vdd} v(xdut.xarr.xr15c1_a)=0
.ic v(xdut.xarr.xr15c2_q)={0*vdd} v(xdut.xarr.xr15c2_qb)={1*vdd} v(xdut.xarr.xr15c2_a)=0
.ic v(xdut.xarr.xr15c3_q)={1*vdd} v(xdut.xarr.xr15c3_qb)={0*vdd} v(xdut.xarr.xr15c3_a)=0
.ic v(xdut.xarr.xr15c4_q)={1*vdd} v(xdut.xarr.xr15c4_qb)={0*vdd} v(xdut.xarr.xr15c4_a)=0
.ic v(xdut.xarr.xr15c5_q)={1*vdd} v(xdut.xarr.xr15c5_qb)={0*vdd} v(xdut.xarr.xr15c5_a)=0
.ic v(xdut.xarr.xr15c6_q)={1*vdd} v(xdut.xarr.xr15c6_qb)={0*vdd} v(xdut.xarr.xr15c6_a)=0
.ic v(xdut.xarr.xr15c7_q)={1*vdd} v(xdut.xarr.xr15c7_qb)={0*vdd} v(xdut.xarr.xr15c7_a)=0
.ic v(xdut.xarr.xr15c8_q)={0*vdd} v(xdut.xarr.xr15c8_qb)={1*vdd} v(xdut.xarr.xr15c8_a)=0
.ic v(xdut.xarr.xr15c9_q)={0*vdd} v(xdut.xarr.xr15c9_qb)={1*vdd} v(xdut.xarr.xr15c9_a)=0
.ic v(xdut.xarr.xr15c10_q)={0*vdd} v(xdut.xarr.xr15c10_qb)={1*vdd} v(xdut.xarr.xr15c10_a)=0
.ic v(xdut.xarr.xr15c11_q)={0*vdd} v(xdut.xarr.xr15c11_qb)={1*vdd} v(xdut.xarr.xr15c11_a)=0
.ic v(xdut.xarr.xr15c12_q)={0*vdd} v(xdut.xarr.xr15c12_qb)={1*vdd} v(xdut.xarr.xr15c12_a)=0
.ic v(xdut.xarr.xr15c13_q)={1*vdd} v(xdut.xarr.xr15c13_qb)={0*vdd} v(xdut.xarr.xr15c13_a)=0
.ic v(xdut.xarr.xr15c14_q)={1*vdd} v(xdut.xarr.xr15c14_qb)={0*vdd} v(xdut.xarr.xr15c14_a)=0
.ic v(xdut.xarr.xr15c15_q)={1*vdd} v(xdut.xarr.xr15c15_qb)={0*vdd} v(xdut.xarr.xr15c15_a)=0

.control
option num_threads=1 klu
save i(vsup_macro)
tran 200p 482.0n uic
* the last 100 ns of each stop, after the circuit has settled
meas tran idd_low avg i(vsup_macro) from=182.0n to=281.0n
meas tran idd_high avg i(vsup_macro) from=382.0n to=482.0n
* each figure starts failed, so a measure that ngspice could not make leaves it so
let idd_ua = 1e3
let idd_ua = -idd_low*1e6
print idd_ua
let idd_ua = 1e3
let idd_ua = -idd_high*1e6
print idd_ua
.endc

.end
