energy: energy per read of an all-zero word, every read bitline discharging, and per write
* of a word whose every bit flips
* written by scripts/gen_energy.py, do not edit

.include $ROOT/benches/energy/split_macro.spice

vsup vdd 0 {vdd}
vsup_regs_ones vdd_regs_ones 0 {vdd}
vsup_control_ones vdd_control_ones 0 {vdd}
vsup_decoder_ones vdd_decoder_ones 0 {vdd}
vsup_array_ones vdd_array_ones 0 {vdd}
vsup_columns_ones vdd_columns_ones 0 {vdd}
vsup_regs_zeros vdd_regs_zeros 0 {vdd}
vsup_control_zeros vdd_control_zeros 0 {vdd}
vsup_decoder_zeros vdd_decoder_zeros 0 {vdd}
vsup_array_zeros vdd_array_zeros 0 {vdd}
vsup_columns_zeros vdd_columns_zeros 0 {vdd}

* clock and inputs through kit buffers
vclk clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10.0n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vce ce_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 97.000n {1*vdd} 97.050n {0*vdd})
xbce ce_src 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
vwe we_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 97.000n {1*vdd} 97.050n {0*vdd})
xbwe we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
vaddr0 addr0_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 97.000n {1*vdd} 97.050n {0*vdd})
xbaddr0 addr0_src 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
vaddr1 addr1_src 0 pwl(0 {0*vdd})
xbaddr1 addr1_src 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
vaddr2 addr2_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 97.000n {1*vdd} 97.050n {0*vdd})
xbaddr2 addr2_src 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
vaddr3 addr3_src 0 pwl(0 {0*vdd})
xbaddr3 addr3_src 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2
vdin0 din0_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin0 din0_src 0 0 vdd vdd din0 sky130_fd_sc_hd__buf_2
vdin1 din1_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin1 din1_src 0 0 vdd vdd din1 sky130_fd_sc_hd__buf_2
vdin2 din2_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin2 din2_src 0 0 vdd vdd din2 sky130_fd_sc_hd__buf_2
vdin3 din3_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin3 din3_src 0 0 vdd vdd din3 sky130_fd_sc_hd__buf_2
vdin4 din4_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin4 din4_src 0 0 vdd vdd din4 sky130_fd_sc_hd__buf_2
vdin5 din5_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin5 din5_src 0 0 vdd vdd din5 sky130_fd_sc_hd__buf_2
vdin6 din6_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin6 din6_src 0 0 vdd vdd din6 sky130_fd_sc_hd__buf_2
vdin7 din7_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin7 din7_src 0 0 vdd vdd din7 sky130_fd_sc_hd__buf_2
vdin8 din8_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin8 din8_src 0 0 vdd vdd din8 sky130_fd_sc_hd__buf_2
vdin9 din9_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin9 din9_src 0 0 vdd vdd din9 sky130_fd_sc_hd__buf_2
vdin10 din10_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin10 din10_src 0 0 vdd vdd din10 sky130_fd_sc_hd__buf_2
vdin11 din11_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin11 din11_src 0 0 vdd vdd din11 sky130_fd_sc_hd__buf_2
vdin12 din12_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin12 din12_src 0 0 vdd vdd din12 sky130_fd_sc_hd__buf_2
vdin13 din13_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin13 din13_src 0 0 vdd vdd din13 sky130_fd_sc_hd__buf_2
vdin14 din14_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin14 din14_src 0 0 vdd vdd din14 sky130_fd_sc_hd__buf_2
vdin15 din15_src 0 pwl(0 {0*vdd} 77.000n {0*vdd} 77.050n {1*vdd} 87.000n {1*vdd} 87.050n {0*vdd})
xbdin15 din15_src 0 0 vdd vdd din15 sky130_fd_sc_hd__buf_2

* the rest of the array at 1, and at 0
xones clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0_ones dout1_ones dout2_ones dout3_ones dout4_ones dout5_ones dout6_ones dout7_ones dout8_ones dout9_ones dout10_ones dout11_ones dout12_ones dout13_ones dout14_ones dout15_ones vdd_regs_ones vdd_control_ones vdd_decoder_ones vdd_array_ones vdd_columns_ones 0 sram16x16_split
xload0_ones dout0_ones 0 0 vdd vdd load0_ones sky130_fd_sc_hd__buf_2
cload0_ones dout0_ones 0 5f
xload1_ones dout1_ones 0 0 vdd vdd load1_ones sky130_fd_sc_hd__buf_2
cload1_ones dout1_ones 0 5f
xload2_ones dout2_ones 0 0 vdd vdd load2_ones sky130_fd_sc_hd__buf_2
cload2_ones dout2_ones 0 5f
xload3_ones dout3_ones 0 0 vdd vdd load3_ones sky130_fd_sc_hd__buf_2
cload3_ones dout3_ones 0 5f
xload4_ones dout4_ones 0 0 vdd vdd load4_ones sky130_fd_sc_hd__buf_2
cload4_ones dout4_ones 0 5f
xload5_ones dout5_ones 0 0 vdd vdd load5_ones sky130_fd_sc_hd__buf_2
cload5_ones dout5_ones 0 5f
xload6_ones dout6_ones 0 0 vdd vdd load6_ones sky130_fd_sc_hd__buf_2
cload6_ones dout6_ones 0 5f
xload7_ones dout7_ones 0 0 vdd vdd load7_ones sky130_fd_sc_hd__buf_2
cload7_ones dout7_ones 0 5f
xload8_ones dout8_ones 0 0 vdd vdd load8_ones sky130_fd_sc_hd__buf_2
cload8_ones dout8_ones 0 5f
xload9_ones dout9_ones 0 0 vdd vdd load9_ones sky130_fd_sc_hd__buf_2
cload9_ones dout9_ones 0 5f
xload10_ones dout10_ones 0 0 vdd vdd load10_ones sky130_fd_sc_hd__buf_2
cload10_ones dout10_ones 0 5f
xload11_ones dout11_ones 0 0 vdd vdd load11_ones sky130_fd_sc_hd__buf_2
cload11_ones dout11_ones 0 5f
xload12_ones dout12_ones 0 0 vdd vdd load12_ones sky130_fd_sc_hd__buf_2
cload12_ones dout12_ones 0 5f
xload13_ones dout13_ones 0 0 vdd vdd load13_ones sky130_fd_sc_hd__buf_2
cload13_ones dout13_ones 0 5f
xload14_ones dout14_ones 0 0 vdd vdd load14_ones sky130_fd_sc_hd__buf_2
cload14_ones dout14_ones 0 5f
xload15_ones dout15_ones 0 0 vdd vdd load15_ones sky130_fd_sc_hd__buf_2
cload15_ones dout15_ones 0 5f
xzeros clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0_zeros dout1_zeros dout2_zeros dout3_zeros dout4_zeros dout5_zeros dout6_zeros dout7_zeros dout8_zeros dout9_zeros dout10_zeros dout11_zeros dout12_zeros dout13_zeros dout14_zeros dout15_zeros vdd_regs_zeros vdd_control_zeros vdd_decoder_zeros vdd_array_zeros vdd_columns_zeros 0 sram16x16_split
xload0_zeros dout0_zeros 0 0 vdd vdd load0_zeros sky130_fd_sc_hd__buf_2
cload0_zeros dout0_zeros 0 5f
xload1_zeros dout1_zeros 0 0 vdd vdd load1_zeros sky130_fd_sc_hd__buf_2
cload1_zeros dout1_zeros 0 5f
xload2_zeros dout2_zeros 0 0 vdd vdd load2_zeros sky130_fd_sc_hd__buf_2
cload2_zeros dout2_zeros 0 5f
xload3_zeros dout3_zeros 0 0 vdd vdd load3_zeros sky130_fd_sc_hd__buf_2
cload3_zeros dout3_zeros 0 5f
xload4_zeros dout4_zeros 0 0 vdd vdd load4_zeros sky130_fd_sc_hd__buf_2
cload4_zeros dout4_zeros 0 5f
xload5_zeros dout5_zeros 0 0 vdd vdd load5_zeros sky130_fd_sc_hd__buf_2
cload5_zeros dout5_zeros 0 5f
xload6_zeros dout6_zeros 0 0 vdd vdd load6_zeros sky130_fd_sc_hd__buf_2
cload6_zeros dout6_zeros 0 5f
xload7_zeros dout7_zeros 0 0 vdd vdd load7_zeros sky130_fd_sc_hd__buf_2
cload7_zeros dout7_zeros 0 5f
xload8_zeros dout8_zeros 0 0 vdd vdd load8_zeros sky130_fd_sc_hd__buf_2
cload8_zeros dout8_zeros 0 5f
xload9_zeros dout9_zeros 0 0 vdd vdd load9_zeros sky130_fd_sc_hd__buf_2
cload9_zeros dout9_zeros 0 5f
xload10_zeros dout10_zeros 0 0 vdd vdd load10_zeros sky130_fd_sc_hd__buf_2
cload10_zeros dout10_zeros 0 5f
xload11_zeros dout11_zeros 0 0 vdd vdd load11_zeros sky130_fd_sc_hd__buf_2
cload11_zeros dout11_zeros 0 5f
xload12_zeros dout12_zeros 0 0 vdd vdd load12_zeros sky130_fd_sc_hd__buf_2
cload12_zeros dout12_zeros 0 5f
xload13_zeros dout13_zeros 0 0 vdd vdd load13_zeros sky130_fd_sc_hd__buf_2
cload13_zeros dout13_zeros 0 5f
xload14_zeros dout14_zeros 0 0 vdd vdd load14_zeros sky130_fd_sc_hd__buf_2
cload14_zeros dout14_zeros 0 5f
xload15_zeros dout15_zeros 0 0 vdd vdd load15_zeros sky130_fd_sc_hd__buf_2
cload15_zeros dout15_zeros 0 5f

.include $ROOT/benches/energy/stored_words.spice

.csparam vdd_v={vdd}

.control
option num_threads=1 klu
save v(clk) i(vsup_regs_ones) i(vsup_control_ones) i(vsup_decoder_ones) i(vsup_array_ones) i(vsup_columns_ones) v(dout0_ones) v(xones.sen) v(xones.rwl5) v(xones.rbl0) v(xones.rbl1) v(xones.rbl2) v(xones.rbl3) v(xones.rbl4) v(xones.rbl5) v(xones.rbl6) v(xones.rbl7) v(xones.rbl8) v(xones.rbl9) v(xones.rbl10) v(xones.rbl11) v(xones.rbl12) v(xones.rbl13) v(xones.rbl14) v(xones.rbl15) i(vsup_regs_zeros) i(vsup_control_zeros) i(vsup_decoder_zeros) i(vsup_array_zeros) i(vsup_columns_zeros) v(dout0_zeros) v(xzeros.sen) v(xzeros.rwl5) v(xzeros.rbl0) v(xzeros.rbl1) v(xzeros.rbl2) v(xzeros.rbl3) v(xzeros.rbl4) v(xzeros.rbl5) v(xzeros.rbl6) v(xzeros.rbl7) v(xzeros.rbl8) v(xzeros.rbl9) v(xzeros.rbl10) v(xzeros.rbl11) v(xzeros.rbl12) v(xzeros.rbl13) v(xzeros.rbl14) v(xzeros.rbl15)
tran 100p 112.0n uic
let half = vdd_v/2
set half = "$&half"
let win = (time gt 51.000e-9) * (time lt 71.000e-9)
meas tran t_clk when v(clk)=$half rise=1 from=51.000n

* rest of the array at 1
* own names in each half, because a failed measure keeps an old value
meas tran charge_regs_ones integ i(vsup_regs_ones) from=51.000n to=71.000n
meas tran charge_control_ones integ i(vsup_control_ones) from=51.000n to=71.000n
meas tran charge_decoder_ones integ i(vsup_decoder_ones) from=51.000n to=71.000n
meas tran charge_array_ones integ i(vsup_array_ones) from=51.000n to=71.000n
meas tran charge_columns_ones integ i(vsup_columns_ones) from=51.000n to=71.000n
meas tran dout_ones find v(dout0_ones) at=71.000n
meas tran t_sen_ones when v(xones.sen)=$half fall=1 from=51.000n
meas tran t_wl_ones when v(xones.rwl5)=$half fall=1 from=51.000n
* each figure starts failed, so a measure that ngspice could not make leaves it so
let read_pj = 1e3
let read_pj_regs = 1e3
let read_pj_control = 1e3
let read_pj_decoder = 1e3
let read_pj_array = 1e3
let read_pj_columns = 1e3
let rbl_min_v = 1e3
let sen_fall_ns = 1e3
let wl_fall_ns = 1e3
let read_pj_regs = -charge_regs_ones*vdd_v/2*1e12
let read_pj_control = -charge_control_ones*vdd_v/2*1e12
let read_pj_decoder = -charge_decoder_ones*vdd_v/2*1e12
let read_pj_array = -charge_array_ones*vdd_v/2*1e12
let read_pj_columns = -charge_columns_ones*vdd_v/2*1e12
* a read that did not return 0 is not a read of an all-zero word
let read_pj = read_pj_regs + read_pj_control + read_pj_decoder + read_pj_array + read_pj_columns + 1e3*(dout_ones gt vdd_v/2)
let lowest = vdd_v
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rbl = vecmin(v(xones.rbl$b) + 10*(1 - win))
  let lowest = lowest + (rbl - lowest)*(rbl lt lowest)
end
let rbl_min_v = lowest
let sen_fall_ns = (t_sen_ones - t_clk)*1e9
let wl_fall_ns = (t_wl_ones - t_clk)*1e9
print read_pj read_pj_regs read_pj_control read_pj_decoder read_pj_array read_pj_columns rbl_min_v sen_fall_ns wl_fall_ns
* the two writes, each flipping every bit of the word; no limit, printed for the datasheet
meas tran wcharge_regs_ones integ i(vsup_regs_ones) from=81.000n to=101.000n
meas tran wcharge_control_ones integ i(vsup_control_ones) from=81.000n to=101.000n
meas tran wcharge_decoder_ones integ i(vsup_decoder_ones) from=81.000n to=101.000n
meas tran wcharge_array_ones integ i(vsup_array_ones) from=81.000n to=101.000n
meas tran wcharge_columns_ones integ i(vsup_columns_ones) from=81.000n to=101.000n
let write_pj = 1e3
let write_pj_regs = 1e3
let write_pj_control = 1e3
let write_pj_decoder = 1e3
let write_pj_array = 1e3
let write_pj_columns = 1e3
let write_pj_regs = -wcharge_regs_ones*vdd_v/2*1e12
let write_pj_control = -wcharge_control_ones*vdd_v/2*1e12
let write_pj_decoder = -wcharge_decoder_ones*vdd_v/2*1e12
let write_pj_array = -wcharge_array_ones*vdd_v/2*1e12
let write_pj_columns = -wcharge_columns_ones*vdd_v/2*1e12
let write_pj = write_pj_regs + write_pj_control + write_pj_decoder + write_pj_array + write_pj_columns
print write_pj write_pj_regs write_pj_control write_pj_decoder write_pj_array write_pj_columns

* rest of the array at 0
* own names in each half, because a failed measure keeps an old value
meas tran charge_regs_zeros integ i(vsup_regs_zeros) from=51.000n to=71.000n
meas tran charge_control_zeros integ i(vsup_control_zeros) from=51.000n to=71.000n
meas tran charge_decoder_zeros integ i(vsup_decoder_zeros) from=51.000n to=71.000n
meas tran charge_array_zeros integ i(vsup_array_zeros) from=51.000n to=71.000n
meas tran charge_columns_zeros integ i(vsup_columns_zeros) from=51.000n to=71.000n
meas tran dout_zeros find v(dout0_zeros) at=71.000n
meas tran t_sen_zeros when v(xzeros.sen)=$half fall=1 from=51.000n
meas tran t_wl_zeros when v(xzeros.rwl5)=$half fall=1 from=51.000n
* each figure starts failed, so a measure that ngspice could not make leaves it so
let read_pj = 1e3
let read_pj_regs = 1e3
let read_pj_control = 1e3
let read_pj_decoder = 1e3
let read_pj_array = 1e3
let read_pj_columns = 1e3
let rbl_min_v = 1e3
let sen_fall_ns = 1e3
let wl_fall_ns = 1e3
let read_pj_regs = -charge_regs_zeros*vdd_v/2*1e12
let read_pj_control = -charge_control_zeros*vdd_v/2*1e12
let read_pj_decoder = -charge_decoder_zeros*vdd_v/2*1e12
let read_pj_array = -charge_array_zeros*vdd_v/2*1e12
let read_pj_columns = -charge_columns_zeros*vdd_v/2*1e12
* a read that did not return 0 is not a read of an all-zero word
let read_pj = read_pj_regs + read_pj_control + read_pj_decoder + read_pj_array + read_pj_columns + 1e3*(dout_zeros gt vdd_v/2)
let lowest = vdd_v
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rbl = vecmin(v(xzeros.rbl$b) + 10*(1 - win))
  let lowest = lowest + (rbl - lowest)*(rbl lt lowest)
end
let rbl_min_v = lowest
let sen_fall_ns = (t_sen_zeros - t_clk)*1e9
let wl_fall_ns = (t_wl_zeros - t_clk)*1e9
print read_pj read_pj_regs read_pj_control read_pj_decoder read_pj_array read_pj_columns rbl_min_v sen_fall_ns wl_fall_ns
* the two writes, each flipping every bit of the word; no limit, printed for the datasheet
meas tran wcharge_regs_zeros integ i(vsup_regs_zeros) from=81.000n to=101.000n
meas tran wcharge_control_zeros integ i(vsup_control_zeros) from=81.000n to=101.000n
meas tran wcharge_decoder_zeros integ i(vsup_decoder_zeros) from=81.000n to=101.000n
meas tran wcharge_array_zeros integ i(vsup_array_zeros) from=81.000n to=101.000n
meas tran wcharge_columns_zeros integ i(vsup_columns_zeros) from=81.000n to=101.000n
let write_pj = 1e3
let write_pj_regs = 1e3
let write_pj_control = 1e3
let write_pj_decoder = 1e3
let write_pj_array = 1e3
let write_pj_columns = 1e3
let write_pj_regs = -wcharge_regs_zeros*vdd_v/2*1e12
let write_pj_control = -wcharge_control_zeros*vdd_v/2*1e12
let write_pj_decoder = -wcharge_decoder_zeros*vdd_v/2*1e12
let write_pj_array = -wcharge_array_zeros*vdd_v/2*1e12
let write_pj_columns = -wcharge_columns_zeros*vdd_v/2*1e12
let write_pj = write_pj_regs + write_pj_control + write_pj_decoder + write_pj_array + write_pj_columns
print write_pj write_pj_regs write_pj_control write_pj_decoder write_pj_array write_pj_columns
.endc

.end
