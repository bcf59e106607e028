* the macro of spice/sram16x16.spice with one supply pin a block
* written by scripts/gen_energy.py, do not edit
.subckt sram16x16_split clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_regs vdd_control vdd_decoder vdd_array vdd_columns vss

* input registers
xregs clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 ce_q we_q a0_q a1_q a2_q a3_q d0_q d1_q d2_q d3_q d4_q d5_q d6_q d7_q d8_q d9_q d10_q d11_q d12_q d13_q d14_q d15_q vdd_regs vss input_regs

* self-timed control
xctl clk ce_q we_q rrbl pc_b rwl_en wwl_en wpulse sen vdd_control vss control

* row decoder and drivers
xdec a0_q a1_q a2_q a3_q rwl_en wwl_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd_decoder vss row_decoder

* array
xarr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wz0 wz1 wz2 wz3 wz4 wz5 wz6 wz7 wz8 wz9 wz10 wz11 wz12 wz13 wz14 wz15 wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rrbl vdd_array vss sram_array

* column periphery
xcol0 rbl0 pc_b wpulse d0_q sen dout0 wz0 wo0 vdd_columns vss column_io
xcol1 rbl1 pc_b wpulse d1_q sen dout1 wz1 wo1 vdd_columns vss column_io
xcol2 rbl2 pc_b wpulse d2_q sen dout2 wz2 wo2 vdd_columns vss column_io
xcol3 rbl3 pc_b wpulse d3_q sen dout3 wz3 wo3 vdd_columns vss column_io
xcol4 rbl4 pc_b wpulse d4_q sen dout4 wz4 wo4 vdd_columns vss column_io
xcol5 rbl5 pc_b wpulse d5_q sen dout5 wz5 wo5 vdd_columns vss column_io
xcol6 rbl6 pc_b wpulse d6_q sen dout6 wz6 wo6 vdd_columns vss column_io
xcol7 rbl7 pc_b wpulse d7_q sen dout7 wz7 wo7 vdd_columns vss column_io
xcol8 rbl8 pc_b wpulse d8_q sen dout8 wz8 wo8 vdd_columns vss column_io
xcol9 rbl9 pc_b wpulse d9_q sen dout9 wz9 wo9 vdd_columns vss column_io
xcol10 rbl10 pc_b wpulse d10_q sen dout10 wz10 wo10 vdd_columns vss column_io
xcol11 rbl11 pc_b wpulse d11_q sen dout11 wz11 wo11 vdd_columns vss column_io
xcol12 rbl12 pc_b wpulse d12_q sen dout12 wz12 wo12 vdd_columns vss column_io
xcol13 rbl13 pc_b wpulse d13_q sen dout13 wz13 wo13 vdd_columns vss column_io
xcol14 rbl14 pc_b wpulse d14_q sen dout14 wz14 wo14 vdd_columns vss column_io
xcol15 rbl15 pc_b wpulse d15_q sen dout15 wz15 wo15 vdd_columns vss column_io

* estimated wire loads of the lines that run across the columns, about 80 um each
cw_pc_b pc_b vss 10f
cw_wpulse wpulse vss 10f
cw_sen sen vss 10f
cw_rwl_en rwl_en vss 8f
cw_wwl_en wwl_en vss 8f

.ends sram16x16_split
