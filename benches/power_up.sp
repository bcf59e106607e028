power_up: supply ramp from 0 V with the clock stopped low, then the first write and read
* written by scripts/gen_energy.py, do not edit

.include $ROOT/spice/sram16x16.spice

* the bench's drivers and loads ramp with the macro
vsup vdd 0 pwl(0 0 1000n {vdd})

* clock and inputs through kit buffers
vclk clk_src 0 pwl(0 0 1011.950n 0 1012.050n {vdd} 1016.950n {vdd} 1017.050n 0 1021.950n 0 1022.050n {vdd} 1026.950n {vdd} 1027.050n 0)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vce ce_src 0 pwl(0 {0*vdd} 1007.000n {0*vdd} 1007.050n {1*vdd})
xbce ce_src 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
vwe we_src 0 pwl(0 {0*vdd} 1007.000n {0*vdd} 1007.050n {1*vdd} 1017.000n {1*vdd} 1017.050n {0*vdd})
xbwe we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
vaddr0 addr0_src 0 pwl(0 {0*vdd} 1007.000n {0*vdd} 1007.050n {1*vdd})
xbaddr0 addr0_src 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
vaddr1 addr1_src 0 pwl(0 {0*vdd})
xbaddr1 addr1_src 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
vaddr2 addr2_src 0 pwl(0 {0*vdd})
xbaddr2 addr2_src 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
vaddr3 addr3_src 0 pwl(0 {0*vdd} 1007.000n {0*vdd} 1007.050n {1*vdd})
xbaddr3 addr3_src 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2
vdin0 din0_src 0 pwl(0 {0*vdd} 1007.000n {0*vdd} 1007.050n {1*vdd} 1017.000n {1*vdd} 1017.050n {0*vdd})
xbdin0 din0_src 0 0 vdd vdd din0 sky130_fd_sc_hd__buf_2
vdin1 din1_src 0 pwl(0 {0*vdd})
xbdin1 din1_src 0 0 vdd vdd din1 sky130_fd_sc_hd__buf_2
vdin2 din2_src 0 pwl(0 {0*vdd} 1007.000n {0*vdd} 1007.050n {1*vdd} 1017.000n {1*vdd} 1017.050n {0*vdd})
xbdin2 din2_src 0 0 vdd vdd din2 sky130_fd_sc_hd__buf_2
vdin3 din3_src 0 pwl(0 {0*vdd})
xbdin3 din3_src 0 0 vdd vdd din3 sky130_fd_sc_hd__buf_2
vdin4 din4_src 0 pwl(0 {0*vdd})
xbdin4 din4_src 0 0 vdd vdd din4 sky130_fd_sc_hd__buf_2
vdin5 din5_src 0 pwl(0 {0*vdd} 1007.000n {0*vdd} 1007.050n {1*vdd} 1017.000n {1*vdd} 1017.050n {0*vdd})
xbdin5 din5_src 0 0 vdd vdd din5 sky130_fd_sc_hd__buf_2
vdin6 din6_src 0 pwl(0 {0*vdd})
xbdin6 din6_src 0 0 vdd vdd din6 sky130_fd_sc_hd__buf_2
vdin7 din7_src 0 pwl(0 {0*vdd} 1007.000n {0*vdd} 1007.050n {1*vdd} 1017.000n {1*vdd} 1017.050n {0*vdd})
xbdin7 din7_src 0 0 vdd vdd din7 sky130_fd_sc_hd__buf_2
vdin8 din8_src 0 pwl(0 {0*vdd})
xbdin8 din8_src 0 0 vdd vdd din8 sky130_fd_sc_hd__buf_2
vdin9 din9_src 0 pwl(0 {0*vdd})
xbdin9 din9_src 0 0 vdd vdd din9 sky130_fd_sc_hd__buf_2
vdin10 din10_src 0 pwl(0 {0*vdd} 1007.000n {0*vdd} 1007.050n {1*vdd} 1017.000n {1*vdd} 1017.050n {0*vdd})
xbdin10 din10_src 0 0 vdd vdd din10 sky130_fd_sc_hd__buf_2
vdin11 din11_src 0 pwl(0 {0*vdd} 1007.000n {0*vdd} 1007.050n {1*vdd} 1017.000n {1*vdd} 1017.050n {0*vdd})
xbdin11 din11_src 0 0 vdd vdd din11 sky130_fd_sc_hd__buf_2
vdin12 din12_src 0 pwl(0 {0*vdd} 1007.000n {0*vdd} 1007.050n {1*vdd} 1017.000n {1*vdd} 1017.050n {0*vdd})
xbdin12 din12_src 0 0 vdd vdd din12 sky130_fd_sc_hd__buf_2
vdin13 din13_src 0 pwl(0 {0*vdd} 1007.000n {0*vdd} 1007.050n {1*vdd} 1017.000n {1*vdd} 1017.050n {0*vdd})
xbdin13 din13_src 0 0 vdd vdd din13 sky130_fd_sc_hd__buf_2
vdin14 din14_src 0 pwl(0 {0*vdd})
xbdin14 din14_src 0 0 vdd vdd din14 sky130_fd_sc_hd__buf_2
vdin15 din15_src 0 pwl(0 {0*vdd})
xbdin15 din15_src 0 0 vdd vdd din15 sky130_fd_sc_hd__buf_2

xdut clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 sram16x16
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

.csparam vdd_v={vdd}

.control
option num_threads=1 klu
save v(clk) v(xdut.rwl0) v(xdut.wwl0) v(xdut.wz0) v(xdut.wo0) v(xdut.rwl1) v(xdut.wwl1) v(xdut.wz1) v(xdut.wo1) v(xdut.rwl2) v(xdut.wwl2) v(xdut.wz2) v(xdut.wo2) v(xdut.rwl3) v(xdut.wwl3) v(xdut.wz3) v(xdut.wo3) v(xdut.rwl4) v(xdut.wwl4) v(xdut.wz4) v(xdut.wo4) v(xdut.rwl5) v(xdut.wwl5) v(xdut.wz5) v(xdut.wo5) v(xdut.rwl6) v(xdut.wwl6) v(xdut.wz6) v(xdut.wo6) v(xdut.rwl7) v(xdut.wwl7) v(xdut.wz7) v(xdut.wo7) v(xdut.rwl8) v(xdut.wwl8) v(xdut.wz8) v(xdut.wo8) v(xdut.rwl9) v(xdut.wwl9) v(xdut.wz9) v(xdut.wo9) v(xdut.rwl10) v(xdut.wwl10) v(xdut.wz10) v(xdut.wo10) v(xdut.rwl11) v(xdut.wwl11) v(xdut.wz11) v(xdut.wo11) v(xdut.rwl12) v(xdut.wwl12) v(xdut.wz12) v(xdut.wo12) v(xdut.rwl13) v(xdut.wwl13) v(xdut.wz13) v(xdut.wo13) v(xdut.rwl14) v(xdut.wwl14) v(xdut.wz14) v(xdut.wo14) v(xdut.rwl15) v(xdut.wwl15) v(xdut.wz15) v(xdut.wo15) v(xdut.rwl_en) v(xdut.wwl_en) v(xdut.wpulse) v(xdut.sen) v(xdut.pc_b) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
* every node starts at 0 V, as at power-up, so there is no operating point
tran 1n 1032.0n uic
let low_band = 0.1*vdd_v
let high_band = 0.9*vdd_v

* every check line takes one off its count's start value, so a line that ngspice could
* not evaluate is left standing as a failure

* row and column lines through the ramp up to the first edge
let before = time lt 1011.900e-9
let risen = 64
let row_line_peak_v = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach line rwl wwl wz wo
    let peak = vecmax(v(xdut.{$line}{$k}) * before)
    let risen = risen - 1 + (peak gt low_band)
    let row_line_peak_v = row_line_peak_v + (peak - row_line_peak_v)*(peak gt row_line_peak_v)
  end
end
let no_row_line_rise = 0
let no_row_line_rise = risen eq 0

* control idle once the supply is up: precharge on, every enable and the write pulse low
let settled = (time gt 1000.000e-9) * before
let busy = 6
let busy = busy - 1 + (vecmax(settled) lt 1)
let busy = busy - 1 + (vecmax(v(xdut.rwl_en) * settled) gt low_band)
let busy = busy - 1 + (vecmax(v(xdut.wwl_en) * settled) gt low_band)
let busy = busy - 1 + (vecmax(v(xdut.wpulse) * settled) gt low_band)
let busy = busy - 1 + (vecmax(v(xdut.sen) * settled) gt low_band)
let busy = busy - 1 + (vecmax(v(xdut.pc_b) * settled) gt low_band)
let idle_at_start = 0
let idle_at_start = busy eq 0

* dout of the read within 10% of its rail at the end of the cycle, word 9 data 3ca5
meas tran dout0_end find v(dout0) at=1031.000n
meas tran dout1_end find v(dout1) at=1031.000n
meas tran dout2_end find v(dout2) at=1031.000n
meas tran dout3_end find v(dout3) at=1031.000n
meas tran dout4_end find v(dout4) at=1031.000n
meas tran dout5_end find v(dout5) at=1031.000n
meas tran dout6_end find v(dout6) at=1031.000n
meas tran dout7_end find v(dout7) at=1031.000n
meas tran dout8_end find v(dout8) at=1031.000n
meas tran dout9_end find v(dout9) at=1031.000n
meas tran dout10_end find v(dout10) at=1031.000n
meas tran dout11_end find v(dout11) at=1031.000n
meas tran dout12_end find v(dout12) at=1031.000n
meas tran dout13_end find v(dout13) at=1031.000n
meas tran dout14_end find v(dout14) at=1031.000n
meas tran dout15_end find v(dout15) at=1031.000n
let power_up_errors = 16
let power_up_errors = power_up_errors - 1 + (dout0_end lt high_band)
let power_up_errors = power_up_errors - 1 + (dout1_end gt low_band)
let power_up_errors = power_up_errors - 1 + (dout2_end lt high_band)
let power_up_errors = power_up_errors - 1 + (dout3_end gt low_band)
let power_up_errors = power_up_errors - 1 + (dout4_end gt low_band)
let power_up_errors = power_up_errors - 1 + (dout5_end lt high_band)
let power_up_errors = power_up_errors - 1 + (dout6_end gt low_band)
let power_up_errors = power_up_errors - 1 + (dout7_end lt high_band)
let power_up_errors = power_up_errors - 1 + (dout8_end gt low_band)
let power_up_errors = power_up_errors - 1 + (dout9_end gt low_band)
let power_up_errors = power_up_errors - 1 + (dout10_end lt high_band)
let power_up_errors = power_up_errors - 1 + (dout11_end lt high_band)
let power_up_errors = power_up_errors - 1 + (dout12_end lt high_band)
let power_up_errors = power_up_errors - 1 + (dout13_end lt high_band)
let power_up_errors = power_up_errors - 1 + (dout14_end gt low_band)
let power_up_errors = power_up_errors - 1 + (dout15_end gt low_band)
print no_row_line_rise idle_at_start power_up_errors row_line_peak_v
.endc

.end
