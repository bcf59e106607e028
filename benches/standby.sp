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
.ic v(xdut.xarr.xr0c0.q)={1*vdd} v(xdut.xarr.xr0c0.qb)={0*vdd} v(xdut.xarr.xr0c0.a)=0
.ic v(xdut.xarr.xr0c1.q)={1*vdd} v(xdut.xarr.xr0c1.qb)={0*vdd} v(xdut.xarr.xr0c1.a)=0
.ic v(xdut.xarr.xr0c2.q)={0*vdd} v(xdut.xarr.xr0c2.qb)={1*vdd} v(xdut.xarr.xr0c2.a)=0
.ic v(xdut.xarr.xr0c3.q)={0*vdd} v(xdut.xarr.xr0c3.qb)={1*vdd} v(xdut.xarr.xr0c3.a)=0
.ic v(xdut.xarr.xr0c4.q)={0*vdd} v(xdut.xarr.xr0c4.qb)={1*vdd} v(xdut.xarr.xr0c4.a)=0
.ic v(xdut.xarr.xr0c5.q)={0*vdd} v(xdut.xarr.xr0c5.qb)={1*vdd} v(xdut.xarr.xr0c5.a)=0
.ic v(xdut.xarr.xr0c6.q)={1*vdd} v(xdut.xarr.xr0c6.qb)={0*vdd} v(xdut.xarr.xr0c6.a)=0
.ic v(xdut.xarr.xr0c7.q)={1*vdd} v(xdut.xarr.xr0c7.qb)={0*vdd} v(xdut.xarr.xr0c7.a)=0
.ic v(xdut.xarr.xr0c8.q)={1*vdd} v(xdut.xarr.xr0c8.qb)={0*vdd} v(xdut.xarr.xr0c8.a)=0
.ic v(xdut.xarr.xr0c9.q)={0*vdd} v(xdut.xarr.xr0c9.qb)={1*vdd} v(xdut.xarr.xr0c9.a)=0
.ic v(xdut.xarr.xr0c10.q)={1*vdd} v(xdut.xarr.xr0c10.qb)={0*vdd} v(xdut.xarr.xr0c10.a)=0
.ic v(xdut.xarr.xr0c11.q)={0*vdd} v(xdut.xarr.xr0c11.qb)={1*vdd} v(xdut.xarr.xr0c11.a)=0
.ic v(xdut.xarr.xr0c12.q)={0*vdd} v(xdut.xarr.xr0c12.qb)={1*vdd} v(xdut.xarr.xr0c12.a)=0
.ic v(xdut.xarr.xr0c13.q)={1*vdd} v(xdut.xarr.xr0c13.qb)={0*vdd} v(xdut.xarr.xr0c13.a)=0
.ic v(xdut.xarr.xr0c14.q)={0*vdd} v(xdut.xarr.xr0c14.qb)={1*vdd} v(xdut.xarr.xr0c14.a)=0
.ic v(xdut.xarr.xr0c15.q)={1*vdd} v(xdut.xarr.xr0c15.qb)={0*vdd} v(xdut.xarr.xr0c15.a)=0
.ic v(xdut.xarr.xr1c0.q)={0*vdd} v(xdut.xarr.xr1c0.qb)={1*vdd} v(xdut.xarr.xr1c0.a)=0
.ic v(xdut.xarr.xr1c1.q)={0*vdd} v(xdut.xarr.xr1c1.qb)={1*vdd} v(xdut.xarr.xr1c1.a)=0
.ic v(xdut.xarr.xr1c2.q)={1*vdd} v(xdut.xarr.xr1c2.qb)={0*vdd} v(xdut.xarr.xr1c2.a)=0
.ic v(xdut.xarr.xr1c3.q)={0*vdd} v(xdut.xarr.xr1c3.qb)={1*vdd} v(xdut.xarr.xr1c3.a)=0
.ic v(xdut.xarr.xr1c4.q)={1*vdd} v(xdut.xarr.xr1c4.qb)={0*vdd} v(xdut.xarr.xr1c4.a)=0
.ic v(xdut.xarr.xr1c5.q)={1*vdd} v(xdut.xarr.xr1c5.qb)={0*vdd} v(xdut.xarr.xr1c5.a)=0
.ic v(xdut.xarr.xr1c6.q)={1*vdd} v(xdut.xarr.xr1c6.qb)={0*vdd} v(xdut.xarr.xr1c6.a)=0
.ic v(xdut.xarr.xr1c7.q)={1*vdd} v(xdut.xarr.xr1c7.qb)={0*vdd} v(xdut.xarr.xr1c7.a)=0
.ic v(xdut.xarr.xr1c8.q)={1*vdd} v(xdut.xarr.xr1c8.qb)={0*vdd} v(xdut.xarr.xr1c8.a)=0
.ic v(xdut.xarr.xr1c9.q)={1*vdd} v(xdut.xarr.xr1c9.qb)={0*vdd} v(xdut.xarr.xr1c9.a)=0
.ic v(xdut.xarr.xr1c10.q)={0*vdd} v(xdut.xarr.xr1c10.qb)={1*vdd} v(xdut.xarr.xr1c10.a)=0
.ic v(xdut.xarr.xr1c11.q)={1*vdd} v(xdut.xarr.xr1c11.qb)={0*vdd} v(xdut.xarr.xr1c11.a)=0
.ic v(xdut.xarr.xr1c12.q)={1*vdd} v(xdut.xarr.xr1c12.qb)={0*vdd} v(xdut.xarr.xr1c12.a)=0
.ic v(xdut.xarr.xr1c13.q)={1*vdd} v(xdut.xarr.xr1c13.qb)={0*vdd} v(xdut.xarr.xr1c13.a)=0
.ic v(xdut.xarr.xr1c14.q)={0*vdd} v(xdut.xarr.xr1c14.qb)={1*vdd} v(xdut.xarr.xr1c14.a)=0
.ic v(xdut.xarr.xr1c15.q)={0*vdd} v(xdut.xarr.xr1c15.qb)={1*vdd} v(xdut.xarr.xr1c15.a)=0
.ic v(xdut.xarr.xr2c0.q)={1*vdd} v(xdut.xarr.xr2c0.qb)={0*vdd} v(xdut.xarr.xr2c0.a)=0
.ic v(xdut.xarr.xr2c1.q)={0*vdd} v(xdut.xarr.xr2c1.qb)={1*vdd} v(xdut.xarr.xr2c1.a)=0
.ic v(xdut.xarr.xr2c2.q)={1*vdd} v(xdut.xarr.xr2c2.qb)={0*vdd} v(xdut.xarr.xr2c2.a)=0
.ic v(xdut.xarr.xr2c3.q)={1*vdd} v(xdut.xarr.xr2c3.qb)={0*vdd} v(xdut.xarr.xr2c3.a)=0
.ic v(xdut.xarr.xr2c4.q)={0*vdd} v(xdut.xarr.xr2c4.qb)={1*vdd} v(xdut.xarr.xr2c4.a)=0
.ic v(xdut.xarr.xr2c5.q)={1*vdd} v(xdut.xarr.xr2c5.qb)={0*vdd} v(xdut.xarr.xr2c5.a)=0
.ic v(xdut.xarr.xr2c6.q)={0*vdd} v(xdut.xarr.xr2c6.qb)={1*vdd} v(xdut.xarr.xr2c6.a)=0
.ic v(xdut.xarr.xr2c7.q)={1*vdd} v(xdut.xarr.xr2c7.qb)={0*vdd} v(xdut.xarr.xr2c7.a)=0
.ic v(xdut.xarr.xr2c8.q)={1*vdd} v(xdut.xarr.xr2c8.qb)={0*vdd} v(xdut.xarr.xr2c8.a)=0
.ic v(xdut.xarr.xr2c9.q)={0*vdd} v(xdut.xarr.xr2c9.qb)={1*vdd} v(xdut.xarr.xr2c9.a)=0
.ic v(xdut.xarr.xr2c10.q)={0*vdd} v(xdut.xarr.xr2c10.qb)={1*vdd} v(xdut.xarr.xr2c10.a)=0
.ic v(xdut.xarr.xr2c11.q)={1*vdd} v(xdut.xarr.xr2c11.qb)={0*vdd} v(xdut.xarr.xr2c11.a)=0
.ic v(xdut.xarr.xr2c12.q)={1*vdd} v(xdut.xarr.xr2c12.qb)={0*vdd} v(xdut.xarr.xr2c12.a)=0
.ic v(xdut.xarr.xr2c13.q)={0*vdd} v(xdut.xarr.xr2c13.qb)={1*vdd} v(xdut.xarr.xr2c13.a)=0
.ic v(xdut.xarr.xr2c14.q)={0*vdd} v(xdut.xarr.xr2c14.qb)={1*vdd} v(xdut.xarr.xr2c14.a)=0
.ic v(xdut.xarr.xr2c15.q)={1*vdd} v(xdut.xarr.xr2c15.qb)={0*vdd} v(xdut.xarr.xr2c15.a)=0
.ic v(xdut.xarr.xr3c0.q)={0*vdd} v(xdut.xarr.xr3c0.qb)={1*vdd} v(xdut.xarr.xr3c0.a)=0
.ic v(xdut.xarr.xr3c1.q)={1*vdd} v(xdut.xarr.xr3c1.qb)={0*vdd} v(xdut.xarr.xr3c1.a)=0
.ic v(xdut.xarr.xr3c2.q)={1*vdd} v(xdut.xarr.xr3c2.qb)={0*vdd} v(xdut.xarr.xr3c2.a)=0
.ic v(xdut.xarr.xr3c3.q)={0*vdd} v(xdut.xarr.xr3c3.qb)={1*vdd} v(xdut.xarr.xr3c3.a)=0
.ic v(xdut.xarr.xr3c4.q)={0*vdd} v(xdut.xarr.xr3c4.qb)={1*vdd} v(xdut.xarr.xr3c4.a)=0
.ic v(xdut.xarr.xr3c5.q)={1*vdd} v(xdut.xarr.xr3c5.qb)={0*vdd} v(xdut.xarr.xr3c5.a)=0
.ic v(xdut.xarr.xr3c6.q)={1*vdd} v(xdut.xarr.xr3c6.qb)={0*vdd} v(xdut.xarr.xr3c6.a)=0
.ic v(xdut.xarr.xr3c7.q)={0*vdd} v(xdut.xarr.xr3c7.qb)={1*vdd} v(xdut.xarr.xr3c7.a)=0
.ic v(xdut.xarr.xr3c8.q)={1*vdd} v(xdut.xarr.xr3c8.qb)={0*vdd} v(xdut.xarr.xr3c8.a)=0
.ic v(xdut.xarr.xr3c9.q)={1*vdd} v(xdut.xarr.xr3c9.qb)={0*vdd} v(xdut.xarr.xr3c9.a)=0
.ic v(xdut.xarr.xr3c10.q)={1*vdd} v(xdut.xarr.xr3c10.qb)={0*vdd} v(xdut.xarr.xr3c10.a)=0
.ic v(xdut.xarr.xr3c11.q)={1*vdd} v(xdut.xarr.xr3c11.qb)={0*vdd} v(xdut.xarr.xr3c11.a)=0
.ic v(xdut.xarr.xr3c12.q)={1*vdd} v(xdut.xarr.xr3c12.qb)={0*vdd} v(xdut.xarr.xr3c12.a)=0
.ic v(xdut.xarr.xr3c13.q)={1*vdd} v(xdut.xarr.xr3c13.qb)={0*vdd} v(xdut.xarr.xr3c13.a)=0
.ic v(xdut.xarr.xr3c14.q)={1*vdd} v(xdut.xarr.xr3c14.qb)={0*vdd} v(xdut.xarr.xr3c14.a)=0
.ic v(xdut.xarr.xr3c15.q)={0*vdd} v(xdut.xarr.xr3c15.qb)={1*vdd} v(xdut.xarr.xr3c15.a)=0
.ic v(xdut.xarr.xr4c0.q)={1*vdd} v(xdut.xarr.xr4c0.qb)={0*vdd} v(xdut.xarr.xr4c0.a)=0
.ic v(xdut.xarr.xr4c1.q)={1*vdd} v(xdut.xarr.xr4c1.qb)={0*vdd} v(xdut.xarr.xr4c1.a)=0
.ic v(xdut.xarr.xr4c2.q)={1*vdd} v(xdut.xarr.xr4c2.qb)={0*vdd} v(xdut.xarr.xr4c2.a)=0
.ic v(xdut.xarr.xr4c3.q)={1*vdd} v(xdut.xarr.xr4c3.qb)={0*vdd} v(xdut.xarr.xr4c3.a)=0
.ic v(xdut.xarr.xr4c4.q)={1*vdd} v(xdut.xarr.xr4c4.qb)={0*vdd} v(xdut.xarr.xr4c4.a)=0
.ic v(xdut.xarr.xr4c5.q)={0*vdd} v(xdut.xarr.xr4c5.qb)={1*vdd} v(xdut.xarr.xr4c5.a)=0
.ic v(xdut.xarr.xr4c6.q)={0*vdd} v(xdut.xarr.xr4c6.qb)={1*vdd} v(xdut.xarr.xr4c6.a)=0
.ic v(xdut.xarr.xr4c7.q)={0*vdd} v(xdut.xarr.xr4c7.qb)={1*vdd} v(xdut.xarr.xr4c7.a)=0
.ic v(xdut.xarr.xr4c8.q)={1*vdd} v(xdut.xarr.xr4c8.qb)={0*vdd} v(xdut.xarr.xr4c8.a)=0
.ic v(xdut.xarr.xr4c9.q)={0*vdd} v(xdut.xarr.xr4c9.qb)={1*vdd} v(xdut.xarr.xr4c9.a)=0
.ic v(xdut.xarr.xr4c10.q)={1*vdd} v(xdut.xarr.xr4c10.qb)={0*vdd} v(xdut.xarr.xr4c10.a)=0
.ic v(xdut.xarr.xr4c11.q)={1*vdd} v(xdut.xarr.xr4c11.qb)={0*vdd} v(xdut.xarr.xr4c11.a)=0
.ic v(xdut.xarr.xr4c12.q)={1*vdd} v(xdut.xarr.xr4c12.qb)={0*vdd} v(xdut.xarr.xr4c12.a)=0
.ic v(xdut.xarr.xr4c13.q)={0*vdd} v(xdut.xarr.xr4c13.qb)={1*vdd} v(xdut.xarr.xr4c13.a)=0
.ic v(xdut.xarr.xr4c14.q)={1*vdd} v(xdut.xarr.xr4c14.qb)={0*vdd} v(xdut.xarr.xr4c14.a)=0
.ic v(xdut.xarr.xr4c15.q)={1*vdd} v(xdut.xarr.xr4c15.qb)={0*vdd} v(xdut.xarr.xr4c15.a)=0
.ic v(xdut.xarr.xr5c0.q)={0*vdd} v(xdut.xarr.xr5c0.qb)={1*vdd} v(xdut.xarr.xr5c0.a)=0
.ic v(xdut.xarr.xr5c1.q)={0*vdd} v(xdut.xarr.xr5c1.qb)={1*vdd} v(xdut.xarr.xr5c1.a)=0
.ic v(xdut.xarr.xr5c2.q)={0*vdd} v(xdut.xarr.xr5c2.qb)={1*vdd} v(xdut.xarr.xr5c2.a)=0
.ic v(xdut.xarr.xr5c3.q)={0*vdd} v(xdut.xarr.xr5c3.qb)={1*vdd} v(xdut.xarr.xr5c3.a)=0
.ic v(xdut.xarr.xr5c4.q)={1*vdd} v(xdut.xarr.xr5c4.qb)={0*vdd} v(xdut.xarr.xr5c4.a)=0
.ic v(xdut.xarr.xr5c5.q)={0*vdd} v(xdut.xarr.xr5c5.qb)={1*vdd} v(xdut.xarr.xr5c5.a)=0
.ic v(xdut.xarr.xr5c6.q)={1*vdd} v(xdut.xarr.xr5c6.qb)={0*vdd} v(xdut.xarr.xr5c6.a)=0
.ic v(xdut.xarr.xr5c7.q)={1*vdd} v(xdut.xarr.xr5c7.qb)={0*vdd} v(xdut.xarr.xr5c7.a)=0
.ic v(xdut.xarr.xr5c8.q)={0*vdd} v(xdut.xarr.xr5c8.qb)={1*vdd} v(xdut.xarr.xr5c8.a)=0
.ic v(xdut.xarr.xr5c9.q)={1*vdd} v(xdut.xarr.xr5c9.qb)={0*vdd} v(xdut.xarr.xr5c9.a)=0
.ic v(xdut.xarr.xr5c10.q)={0*vdd} v(xdut.xarr.xr5c10.qb)={1*vdd} v(xdut.xarr.xr5c10.a)=0
.ic v(xdut.xarr.xr5c11.q)={0*vdd} v(xdut.xarr.xr5c11.qb)={1*vdd} v(xdut.xarr.xr5c11.a)=0
.ic v(xdut.xarr.xr5c12.q)={1*vdd} v(xdut.xarr.xr5c12.qb)={0*vdd} v(xdut.xarr.xr5c12.a)=0
.ic v(xdut.xarr.xr5c13.q)={1*vdd} v(xdut.xarr.xr5c13.qb)={0*vdd} v(xdut.xarr.xr5c13.a)=0
.ic v(xdut.xarr.xr5c14.q)={0*vdd} v(xdut.xarr.xr5c14.qb)={1*vdd} v(xdut.xarr.xr5c14.a)=0
.ic v(xdut.xarr.xr5c15.q)={1*vdd} v(xdut.xarr.xr5c15.qb)={0*vdd} v(xdut.xarr.xr5c15.a)=0
.ic v(xdut.xarr.xr6c0.q)={1*vdd} v(xdut.xarr.xr6c0.qb)={0*vdd} v(xdut.xarr.xr6c0.a)=0
.ic v(xdut.xarr.xr6c1.q)={0*vdd} v(xdut.xarr.xr6c1.qb)={1*vdd} v(xdut.xarr.xr6c1.a)=0
.ic v(xdut.xarr.xr6c2.q)={0*vdd} v(xdut.xarr.xr6c2.qb)={1*vdd} v(xdut.xarr.xr6c2.a)=0
.ic v(xdut.xarr.xr6c3.q)={1*vdd} v(xdut.xarr.xr6c3.qb)={0*vdd} v(xdut.xarr.xr6c3.a)=0
.ic v(xdut.xarr.xr6c4.q)={0*vdd} v(xdut.xarr.xr6c4.qb)={1*vdd} v(xdut.xarr.xr6c4.a)=0
.ic v(xdut.xarr.xr6c5.q)={0*vdd} v(xdut.xarr.xr6c5.qb)={1*vdd} v(xdut.xarr.xr6c5.a)=0
.ic v(xdut.xarr.xr6c6.q)={0*vdd} v(xdut.xarr.xr6c6.qb)={1*vdd} v(xdut.xarr.xr6c6.a)=0
.ic v(xdut.xarr.xr6c7.q)={1*vdd} v(xdut.xarr.xr6c7.qb)={0*vdd} v(xdut.xarr.xr6c7.a)=0
.ic v(xdut.xarr.xr6c8.q)={0*vdd} v(xdut.xarr.xr6c8.qb)={1*vdd} v(xdut.xarr.xr6c8.a)=0
.ic v(xdut.xarr.xr6c9.q)={0*vdd} v(xdut.xarr.xr6c9.qb)={1*vdd} v(xdut.xarr.xr6c9.a)=0
.ic v(xdut.xarr.xr6c10.q)={0*vdd} v(xdut.xarr.xr6c10.qb)={1*vdd} v(xdut.xarr.xr6c10.a)=0
.ic v(xdut.xarr.xr6c11.q)={0*vdd} v(xdut.xarr.xr6c11.qb)={1*vdd} v(xdut.xarr.xr6c11.a)=0
.ic v(xdut.xarr.xr6c12.q)={1*vdd} v(xdut.xarr.xr6c12.qb)={0*vdd} v(xdut.xarr.xr6c12.a)=0
.ic v(xdut.xarr.xr6c13.q)={0*vdd} v(xdut.xarr.xr6c13.qb)={1*vdd} v(xdut.xarr.xr6c13.a)=0
.ic v(xdut.xarr.xr6c14.q)={0*vdd} v(xdut.xarr.xr6c14.qb)={1*vdd} v(xdut.xarr.xr6c14.a)=0
.ic v(xdut.xarr.xr6c15.q)={0*vdd} v(xdut.xarr.xr6c15.qb)={1*vdd} v(xdut.xarr.xr6c15.a)=0
.ic v(xdut.xarr.xr7c0.q)={0*vdd} v(xdut.xarr.xr7c0.qb)={1*vdd} v(xdut.xarr.xr7c0.a)=0
.ic v(xdut.xarr.xr7c1.q)={1*vdd} v(xdut.xarr.xr7c1.qb)={0*vdd} v(xdut.xarr.xr7c1.a)=0
.ic v(xdut.xarr.xr7c2.q)={0*vdd} v(xdut.xarr.xr7c2.qb)={1*vdd} v(xdut.xarr.xr7c2.a)=0
.ic v(xdut.xarr.xr7c3.q)={0*vdd} v(xdut.xarr.xr7c3.qb)={1*vdd} v(xdut.xarr.xr7c3.a)=0
.ic v(xdut.xarr.xr7c4.q)={0*vdd} v(xdut.xarr.xr7c4.qb)={1*vdd} v(xdut.xarr.xr7c4.a)=0
.ic v(xdut.xarr.xr7c5.q)={0*vdd} v(xdut.xarr.xr7c5.qb)={1*vdd} v(xdut.xarr.xr7c5.a)=0
.ic v(xdut.xarr.xr7c6.q)={1*vdd} v(xdut.xarr.xr7c6.qb)={0*vdd} v(xdut.xarr.xr7c6.a)=0
.ic v(xdut.xarr.xr7c7.q)={0*vdd} v(xdut.xarr.xr7c7.qb)={1*vdd} v(xdut.xarr.xr7c7.a)=0
.ic v(xdut.xarr.xr7c8.q)={0*vdd} v(xdut.xarr.xr7c8.qb)={1*vdd} v(xdut.xarr.xr7c8.a)=0
.ic v(xdut.xarr.xr7c9.q)={1*vdd} v(xdut.xarr.xr7c9.qb)={0*vdd} v(xdut.xarr.xr7c9.a)=0
.ic v(xdut.xarr.xr7c10.q)={1*vdd} v(xdut.xarr.xr7c10.qb)={0*vdd} v(xdut.xarr.xr7c10.a)=0
.ic v(xdut.xarr.xr7c11.q)={0*vdd} v(xdut.xarr.xr7c11.qb)={1*vdd} v(xdut.xarr.xr7c11.a)=0
.ic v(xdut.xarr.xr7c12.q)={1*vdd} v(xdut.xarr.xr7c12.qb)={0*vdd} v(xdut.xarr.xr7c12.a)=0
.ic v(xdut.xarr.xr7c13.q)={1*vdd} v(xdut.xarr.xr7c13.qb)={0*vdd} v(xdut.xarr.xr7c13.a)=0
.ic v(xdut.xarr.xr7c14.q)={1*vdd} v(xdut.xarr.xr7c14.qb)={0*vdd} v(xdut.xarr.xr7c14.a)=0
.ic v(xdut.xarr.xr7c15.q)={1*vdd} v(xdut.xarr.xr7c15.qb)={0*vdd} v(xdut.xarr.xr7c15.a)=0
.ic v(xdut.xarr.xr8c0.q)={1*vdd} v(xdut.xarr.xr8c0.qb)={0*vdd} v(xdut.xarr.xr8c0.a)=0
.ic v(xdut.xarr.xr8c1.q)={1*vdd} v(xdut.xarr.xr8c1.qb)={0*vdd} v(xdut.xarr.xr8c1.a)=0
.ic v(xdut.xarr.xr8c2.q)={0*vdd} v(xdut.xarr.xr8c2.qb)={1*vdd} v(xdut.xarr.xr8c2.a)=0
.ic v(xdut.xarr.xr8c3.q)={1*vdd} v(xdut.xarr.xr8c3.qb)={0*vdd} v(xdut.xarr.xr8c3.a)=0
.ic v(xdut.xarr.xr8c4.q)={1*vdd} v(xdut.xarr.xr8c4.qb)={0*vdd} v(xdut.xarr.xr8c4.a)=0
.ic v(xdut.xarr.xr8c5.q)={1*vdd} v(xdut.xarr.xr8c5.qb)={0*vdd} v(xdut.xarr.xr8c5.a)=0
.ic v(xdut.xarr.xr8c6.q)={1*vdd} v(xdut.xarr.xr8c6.qb)={0*vdd} v(xdut.xarr.xr8c6.a)=0
.ic v(xdut.xarr.xr8c7.q)={0*vdd} v(xdut.xarr.xr8c7.qb)={1*vdd} v(xdut.xarr.xr8c7.a)=0
.ic v(xdut.xarr.xr8c8.q)={0*vdd} v(xdut.xarr.xr8c8.qb)={1*vdd} v(xdut.xarr.xr8c8.a)=0
.ic v(xdut.xarr.xr8c9.q)={0*vdd} v(xdut.xarr.xr8c9.qb)={1*vdd} v(xdut.xarr.xr8c9.a)=0
.ic v(xdut.xarr.xr8c10.q)={1*vdd} v(xdut.xarr.xr8c10.qb)={0*vdd} v(xdut.xarr.xr8c10.a)=0
.ic v(xdut.xarr.xr8c11.q)={0*vdd} v(xdut.xarr.xr8c11.qb)={1*vdd} v(xdut.xarr.xr8c11.a)=0
.ic v(xdut.xarr.xr8c12.q)={1*vdd} v(xdut.xarr.xr8c12.qb)={0*vdd} v(xdut.xarr.xr8c12.a)=0
.ic v(xdut.xarr.xr8c13.q)={0*vdd} v(xdut.xarr.xr8c13.qb)={1*vdd} v(xdut.xarr.xr8c13.a)=0
.ic v(xdut.xarr.xr8c14.q)={1*vdd} v(xdut.xarr.xr8c14.qb)={0*vdd} v(xdut.xarr.xr8c14.a)=0
.ic v(xdut.xarr.xr8c15.q)={0*vdd} v(xdut.xarr.xr8c15.qb)={1*vdd} v(xdut.xarr.xr8c15.a)=0
.ic v(xdut.xarr.xr9c0.q)={0*vdd} v(xdut.xarr.xr9c0.qb)={1*vdd} v(xdut.xarr.xr9c0.a)=0
.ic v(xdut.xarr.xr9c1.q)={0*vdd} v(xdut.xarr.xr9c1.qb)={1*vdd} v(xdut.xarr.xr9c1.a)=0
.ic v(xdut.xarr.xr9c2.q)={1*vdd} v(xdut.xarr.xr9c2.qb)={0*vdd} v(xdut.xarr.xr9c2.a)=0
.ic v(xdut.xarr.xr9c3.q)={1*vdd} v(xdut.xarr.xr9c3.qb)={0*vdd} v(xdut.xarr.xr9c3.a)=0
.ic v(xdut.xarr.xr9c4.q)={0*vdd} v(xdut.xarr.xr9c4.qb)={1*vdd} v(xdut.xarr.xr9c4.a)=0
.ic v(xdut.xarr.xr9c5.q)={1*vdd} v(xdut.xarr.xr9c5.qb)={0*vdd} v(xdut.xarr.xr9c5.a)=0
.ic v(xdut.xarr.xr9c6.q)={0*vdd} v(xdut.xarr.xr9c6.qb)={1*vdd} v(xdut.xarr.xr9c6.a)=0
.ic v(xdut.xarr.xr9c7.q)={0*vdd} v(xdut.xarr.xr9c7.qb)={1*vdd} v(xdut.xarr.xr9c7.a)=0
.ic v(xdut.xarr.xr9c8.q)={0*vdd} v(xdut.xarr.xr9c8.qb)={1*vdd} v(xdut.xarr.xr9c8.a)=0
.ic v(xdut.xarr.xr9c9.q)={1*vdd} v(xdut.xarr.xr9c9.qb)={0*vdd} v(xdut.xarr.xr9c9.a)=0
.ic v(xdut.xarr.xr9c10.q)={0*vdd} v(xdut.xarr.xr9c10.qb)={1*vdd} v(xdut.xarr.xr9c10.a)=0
.ic v(xdut.xarr.xr9c11.q)={1*vdd} v(xdut.xarr.xr9c11.qb)={0*vdd} v(xdut.xarr.xr9c11.a)=0
.ic v(xdut.xarr.xr9c12.q)={0*vdd} v(xdut.xarr.xr9c12.qb)={1*vdd} v(xdut.xarr.xr9c12.a)=0
.ic v(xdut.xarr.xr9c13.q)={1*vdd} v(xdut.xarr.xr9c13.qb)={0*vdd} v(xdut.xarr.xr9c13.a)=0
.ic v(xdut.xarr.xr9c14.q)={0*vdd} v(xdut.xarr.xr9c14.qb)={1*vdd} v(xdut.xarr.xr9c14.a)=0
.ic v(xdut.xarr.xr9c15.q)={0*vdd} v(xdut.xarr.xr9c15.qb)={1*vdd} v(xdut.xarr.xr9c15.a)=0
.ic v(xdut.xarr.xr10c0.q)={1*vdd} v(xdut.xarr.xr10c0.qb)={0*vdd} v(xdut.xarr.xr10c0.a)=0
.ic v(xdut.xarr.xr10c1.q)={0*vdd} v(xdut.xarr.xr10c1.qb)={1*vdd} v(xdut.xarr.xr10c1.a)=0
.ic v(xdut.xarr.xr10c2.q)={1*vdd} v(xdut.xarr.xr10c2.qb)={0*vdd} v(xdut.xarr.xr10c2.a)=0
.ic v(xdut.xarr.xr10c3.q)={0*vdd} v(xdut.xarr.xr10c3.qb)={1*vdd} v(xdut.xarr.xr10c3.a)=0
.ic v(xdut.xarr.xr10c4.q)={0*vdd} v(xdut.xarr.xr10c4.qb)={1*vdd} v(xdut.xarr.xr10c4.a)=0
.ic v(xdut.xarr.xr10c5.q)={1*vdd} v(xdut.xarr.xr10c5.qb)={0*vdd} v(xdut.xarr.xr10c5.a)=0
.ic v(xdut.xarr.xr10c6.q)={1*vdd} v(xdut.xarr.xr10c6.qb)={0*vdd} v(xdut.xarr.xr10c6.a)=0
.ic v(xdut.xarr.xr10c7.q)={1*vdd} v(xdut.xarr.xr10c7.qb)={0*vdd} v(xdut.xarr.xr10c7.a)=0
.ic v(xdut.xarr.xr10c8.q)={1*vdd} v(xdut.xarr.xr10c8.qb)={0*vdd} v(xdut.xarr.xr10c8.a)=0
.ic v(xdut.xarr.xr10c9.q)={1*vdd} v(xdut.xarr.xr10c9.qb)={0*vdd} v(xdut.xarr.xr10c9.a)=0
.ic v(xdut.xarr.xr10c10.q)={0*vdd} v(xdut.xarr.xr10c10.qb)={1*vdd} v(xdut.xarr.xr10c10.a)=0
.ic v(xdut.xarr.xr10c11.q)={1*vdd} v(xdut.xarr.xr10c11.qb)={0*vdd} v(xdut.xarr.xr10c11.a)=0
.ic v(xdut.xarr.xr10c12.q)={0*vdd} v(xdut.xarr.xr10c12.qb)={1*vdd} v(xdut.xarr.xr10c12.a)=0
.ic v(xdut.xarr.xr10c13.q)={0*vdd} v(xdut.xarr.xr10c13.qb)={1*vdd} v(xdut.xarr.xr10c13.a)=0
.ic v(xdut.xarr.xr10c14.q)={0*vdd} v(xdut.xarr.xr10c14.qb)={1*vdd} v(xdut.xarr.xr10c14.a)=0
.ic v(xdut.xarr.xr10c15.q)={1*vdd} v(xdut.xarr.xr10c15.qb)={0*vdd} v(xdut.xarr.xr10c15.a)=0
.ic v(xdut.xarr.xr11c0.q)={0*vdd} v(xdut.xarr.xr11c0.qb)={1*vdd} v(xdut.xarr.xr11c0.a)=0
.ic v(xdut.xarr.xr11c1.q)={1*vdd} v(xdut.xarr.xr11c1.qb)={0*vdd} v(xdut.xarr.xr11c1.a)=0
.ic v(xdut.xarr.xr11c2.q)={1*vdd} v(xdut.xarr.xr11c2.qb)={0*vdd} v(xdut.xarr.xr11c2.a)=0
.ic v(xdut.xarr.xr11c3.q)={1*vdd} v(xdut.xarr.xr11c3.qb)={0*vdd} v(xdut.xarr.xr11c3.a)=0
.ic v(xdut.xarr.xr11c4.q)={1*vdd} v(xdut.xarr.xr11c4.qb)={0*vdd} v(xdut.xarr.xr11c4.a)=0
.ic v(xdut.xarr.xr11c5.q)={0*vdd} v(xdut.xarr.xr11c5.qb)={1*vdd} v(xdut.xarr.xr11c5.a)=0
.ic v(xdut.xarr.xr11c6.q)={0*vdd} v(xdut.xarr.xr11c6.qb)={1*vdd} v(xdut.xarr.xr11c6.a)=0
.ic v(xdut.xarr.xr11c7.q)={1*vdd} v(xdut.xarr.xr11c7.qb)={0*vdd} v(xdut.xarr.xr11c7.a)=0
.ic v(xdut.xarr.xr11c8.q)={1*vdd} v(xdut.xarr.xr11c8.qb)={0*vdd} v(xdut.xarr.xr11c8.a)=0
.ic v(xdut.xarr.xr11c9.q)={0*vdd} v(xdut.xarr.xr11c9.qb)={1*vdd} v(xdut.xarr.xr11c9.a)=0
.ic v(xdut.xarr.xr11c10.q)={0*vdd} v(xdut.xarr.xr11c10.qb)={1*vdd} v(xdut.xarr.xr11c10.a)=0
.ic v(xdut.xarr.xr11c11.q)={1*vdd} v(xdut.xarr.xr11c11.qb)={0*vdd} v(xdut.xarr.xr11c11.a)=0
.ic v(xdut.xarr.xr11c12.q)={0*vdd} v(xdut.xarr.xr11c12.qb)={1*vdd} v(xdut.xarr.xr11c12.a)=0
.ic v(xdut.xarr.xr11c13.q)={1*vdd} v(xdut.xarr.xr11c13.qb)={0*vdd} v(xdut.xarr.xr11c13.a)=0
.ic v(xdut.xarr.xr11c14.q)={1*vdd} v(xdut.xarr.xr11c14.qb)={0*vdd} v(xdut.xarr.xr11c14.a)=0
.ic v(xdut.xarr.xr11c15.q)={0*vdd} v(xdut.xarr.xr11c15.qb)={1*vdd} v(xdut.xarr.xr11c15.a)=0
.ic v(xdut.xarr.xr12c0.q)={1*vdd} v(xdut.xarr.xr12c0.qb)={0*vdd} v(xdut.xarr.xr12c0.a)=0
.ic v(xdut.xarr.xr12c1.q)={1*vdd} v(xdut.xarr.xr12c1.qb)={0*vdd} v(xdut.xarr.xr12c1.a)=0
.ic v(xdut.xarr.xr12c2.q)={1*vdd} v(xdut.xarr.xr12c2.qb)={0*vdd} v(xdut.xarr.xr12c2.a)=0
.ic v(xdut.xarr.xr12c3.q)={0*vdd} v(xdut.xarr.xr12c3.qb)={1*vdd} v(xdut.xarr.xr12c3.a)=0
.ic v(xdut.xarr.xr12c4.q)={1*vdd} v(xdut.xarr.xr12c4.qb)={0*vdd} v(xdut.xarr.xr12c4.a)=0
.ic v(xdut.xarr.xr12c5.q)={0*vdd} v(xdut.xarr.xr12c5.qb)={1*vdd} v(xdut.xarr.xr12c5.a)=0
.ic v(xdut.xarr.xr12c6.q)={1*vdd} v(xdut.xarr.xr12c6.qb)={0*vdd} v(xdut.xarr.xr12c6.a)=0
.ic v(xdut.xarr.xr12c7.q)={0*vdd} v(xdut.xarr.xr12c7.qb)={1*vdd} v(xdut.xarr.xr12c7.a)=0
.ic v(xdut.xarr.xr12c8.q)={1*vdd} v(xdut.xarr.xr12c8.qb)={0*vdd} v(xdut.xarr.xr12c8.a)=0
.ic v(xdut.xarr.xr12c9.q)={1*vdd} v(xdut.xarr.xr12c9.qb)={0*vdd} v(xdut.xarr.xr12c9.a)=0
.ic v(xdut.xarr.xr12c10.q)={1*vdd} v(xdut.xarr.xr12c10.qb)={0*vdd} v(xdut.xarr.xr12c10.a)=0
.ic v(xdut.xarr.xr12c11.q)={1*vdd} v(xdut.xarr.xr12c11.qb)={0*vdd} v(xdut.xarr.xr12c11.a)=0
.ic v(xdut.xarr.xr12c12.q)={0*vdd} v(xdut.xarr.xr12c12.qb)={1*vdd} v(xdut.xarr.xr12c12.a)=0
.ic v(xdut.xarr.xr12c13.q)={0*vdd} v(xdut.xarr.xr12c13.qb)={1*vdd} v(xdut.xarr.xr12c13.a)=0
.ic v(xdut.xarr.xr12c14.q)={1*vdd} v(xdut.xarr.xr12c14.qb)={0*vdd} v(xdut.xarr.xr12c14.a)=0
.ic v(xdut.xarr.xr12c15.q)={1*vdd} v(xdut.xarr.xr12c15.qb)={0*vdd} v(xdut.xarr.xr12c15.a)=0
.ic v(xdut.xarr.xr13c0.q)={0*vdd} v(xdut.xarr.xr13c0.qb)={1*vdd} v(xdut.xarr.xr13c0.a)=0
.ic v(xdut.xarr.xr13c1.q)={0*vdd} v(xdut.xarr.xr13c1.qb)={1*vdd} v(xdut.xarr.xr13c1.a)=0
.ic v(xdut.xarr.xr13c2.q)={0*vdd} v(xdut.xarr.xr13c2.qb)={1*vdd} v(xdut.xarr.xr13c2.a)=0
.ic v(xdut.xarr.xr13c3.q)={1*vdd} v(xdut.xarr.xr13c3.qb)={0*vdd} v(xdut.xarr.xr13c3.a)=0
.ic v(xdut.xarr.xr13c4.q)={0*vdd} v(xdut.xarr.xr13c4.qb)={1*vdd} v(xdut.xarr.xr13c4.a)=0
.ic v(xdut.xarr.xr13c5.q)={0*vdd} v(xdut.xarr.xr13c5.qb)={1*vdd} v(xdut.xarr.xr13c5.a)=0
.ic v(xdut.xarr.xr13c6.q)={0*vdd} v(xdut.xarr.xr13c6.qb)={1*vdd} v(xdut.xarr.xr13c6.a)=0
.ic v(xdut.xarr.xr13c7.q)={0*vdd} v(xdut.xarr.xr13c7.qb)={1*vdd} v(xdut.xarr.xr13c7.a)=0
.ic v(xdut.xarr.xr13c8.q)={1*vdd} v(xdut.xarr.xr13c8.qb)={0*vdd} v(xdut.xarr.xr13c8.a)=0
.ic v(xdut.xarr.xr13c9.q)={0*vdd} v(xdut.xarr.xr13c9.qb)={1*vdd} v(xdut.xarr.xr13c9.a)=0
.ic v(xdut.xarr.xr13c10.q)={1*vdd} v(xdut.xarr.xr13c10.qb)={0*vdd} v(xdut.xarr.xr13c10.a)=0
.ic v(xdut.xarr.xr13c11.q)={1*vdd} v(xdut.xarr.xr13c11.qb)={0*vdd} v(xdut.xarr.xr13c11.a)=0
.ic v(xdut.xarr.xr13c12.q)={0*vdd} v(xdut.xarr.xr13c12.qb)={1*vdd} v(xdut.xarr.xr13c12.a)=0
.ic v(xdut.xarr.xr13c13.q)={1*vdd} v(xdut.xarr.xr13c13.qb)={0*vdd} v(xdut.xarr.xr13c13.a)=0
.ic v(xdut.xarr.xr13c14.q)={0*vdd} v(xdut.xarr.xr13c14.qb)={1*vdd} v(xdut.xarr.xr13c14.a)=0
.ic v(xdut.xarr.xr13c15.q)={1*vdd} v(xdut.xarr.xr13c15.qb)={0*vdd} v(xdut.xarr.xr13c15.a)=0
.ic v(xdut.xarr.xr14c0.q)={1*vdd} v(xdut.xarr.xr14c0.qb)={0*vdd} v(xdut.xarr.xr14c0.a)=0
.ic v(xdut.xarr.xr14c1.q)={0*vdd} v(xdut.xarr.xr14c1.qb)={1*vdd} v(xdut.xarr.xr14c1.a)=0
.ic v(xdut.xarr.xr14c2.q)={0*vdd} v(xdut.xarr.xr14c2.qb)={1*vdd} v(xdut.xarr.xr14c2.a)=0
.ic v(xdut.xarr.xr14c3.q)={0*vdd} v(xdut.xarr.xr14c3.qb)={1*vdd} v(xdut.xarr.xr14c3.a)=0
.ic v(xdut.xarr.xr14c4.q)={0*vdd} v(xdut.xarr.xr14c4.qb)={1*vdd} v(xdut.xarr.xr14c4.a)=0
.ic v(xdut.xarr.xr14c5.q)={0*vdd} v(xdut.xarr.xr14c5.qb)={1*vdd} v(xdut.xarr.xr14c5.a)=0
.ic v(xdut.xarr.xr14c6.q)={1*vdd} v(xdut.xarr.xr14c6.qb)={0*vdd} v(xdut.xarr.xr14c6.a)=0
.ic v(xdut.xarr.xr14c7.q)={1*vdd} v(xdut.xarr.xr14c7.qb)={0*vdd} v(xdut.xarr.xr14c7.a)=0
.ic v(xdut.xarr.xr14c8.q)={0*vdd} v(xdut.xarr.xr14c8.qb)={1*vdd} v(xdut.xarr.xr14c8.a)=0
.ic v(xdut.xarr.xr14c9.q)={1*vdd} v(xdut.xarr.xr14c9.qb)={0*vdd} v(xdut.xarr.xr14c9.a)=0
.ic v(xdut.xarr.xr14c10.q)={0*vdd} v(xdut.xarr.xr14c10.qb)={1*vdd} v(xdut.xarr.xr14c10.a)=0
.ic v(xdut.xarr.xr14c11.q)={0*vdd} v(xdut.xarr.xr14c11.qb)={1*vdd} v(xdut.xarr.xr14c11.a)=0
.ic v(xdut.xarr.xr14c12.q)={0*vdd} v(xdut.xarr.xr14c12.qb)={1*vdd} v(xdut.xarr.xr14c12.a)=0
.ic v(xdut.xarr.xr14c13.q)={0*vdd} v(xdut.xarr.xr14c13.qb)={1*vdd} v(xdut.xarr.xr14c13.a)=0
.ic v(xdut.xarr.xr14c14.q)={0*vdd} v(xdut.xarr.xr14c14.qb)={1*vdd} v(xdut.xarr.xr14c14.a)=0
.ic v(xdut.xarr.xr14c15.q)={0*vdd} v(xdut.xarr.xr14c15.qb)={1*vdd} v(xdut.xarr.xr14c15.a)=0
.ic v(xdut.xarr.xr15c0.q)={0*vdd} v(xdut.xarr.xr15c0.qb)={1*vdd} v(xdut.xarr.xr15c0.a)=0
.ic v(xdut.xarr.xr15c1.q)={1*vdd} v(xdut.xarr.xr15c1.qb)={0*vdd} v(xdut.xarr.xr15c1.a)=0
.ic v(xdut.xarr.xr15c2.q)={0*vdd} v(xdut.xarr.xr15c2.qb)={1*vdd} v(xdut.xarr.xr15c2.a)=0
.ic v(xdut.xarr.xr15c3.q)={1*vdd} v(xdut.xarr.xr15c3.qb)={0*vdd} v(xdut.xarr.xr15c3.a)=0
.ic v(xdut.xarr.xr15c4.q)={1*vdd} v(xdut.xarr.xr15c4.qb)={0*vdd} v(xdut.xarr.xr15c4.a)=0
.ic v(xdut.xarr.xr15c5.q)={1*vdd} v(xdut.xarr.xr15c5.qb)={0*vdd} v(xdut.xarr.xr15c5.a)=0
.ic v(xdut.xarr.xr15c6.q)={1*vdd} v(xdut.xarr.xr15c6.qb)={0*vdd} v(xdut.xarr.xr15c6.a)=0
.ic v(xdut.xarr.xr15c7.q)={1*vdd} v(xdut.xarr.xr15c7.qb)={0*vdd} v(xdut.xarr.xr15c7.a)=0
.ic v(xdut.xarr.xr15c8.q)={0*vdd} v(xdut.xarr.xr15c8.qb)={1*vdd} v(xdut.xarr.xr15c8.a)=0
.ic v(xdut.xarr.xr15c9.q)={0*vdd} v(xdut.xarr.xr15c9.qb)={1*vdd} v(xdut.xarr.xr15c9.a)=0
.ic v(xdut.xarr.xr15c10.q)={0*vdd} v(xdut.xarr.xr15c10.qb)={1*vdd} v(xdut.xarr.xr15c10.a)=0
.ic v(xdut.xarr.xr15c11.q)={0*vdd} v(xdut.xarr.xr15c11.qb)={1*vdd} v(xdut.xarr.xr15c11.a)=0
.ic v(xdut.xarr.xr15c12.q)={0*vdd} v(xdut.xarr.xr15c12.qb)={1*vdd} v(xdut.xarr.xr15c12.a)=0
.ic v(xdut.xarr.xr15c13.q)={1*vdd} v(xdut.xarr.xr15c13.qb)={0*vdd} v(xdut.xarr.xr15c13.a)=0
.ic v(xdut.xarr.xr15c14.q)={1*vdd} v(xdut.xarr.xr15c14.qb)={0*vdd} v(xdut.xarr.xr15c14.a)=0
.ic v(xdut.xarr.xr15c15.q)={1*vdd} v(xdut.xarr.xr15c15.qb)={0*vdd} v(xdut.xarr.xr15c15.a)=0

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
