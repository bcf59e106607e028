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

.include $ROOT/benches/standby/stored_words.spice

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
