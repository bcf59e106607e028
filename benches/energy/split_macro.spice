* the macro of spice/sram16x16.spice with one supply pin a block
* written by scripts/gen_energy.py, do not edit
.subckt sram16x16_split clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_regs vdd_control vdd_decoder vdd_array vdd_columns vss

* input registers
xregs clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 ce_q we_q a0_q a1_q a2_q a3_q d0_q d1_q d2_q d3_q d4_q d5_q d6_q d7_q d8_q d9_q d10_q d11_q d12_q d13_q d14_q d15_q vdd_regs vss input_regs

* self-timed control
xctl clk ce_q we_q rrbl pc_b park wl_en wz_en wo_en wr_step wr_en sen vdd_control vss control

* row decoder and drivers
xdec a0_q a1_q a2_q a3_q wl_en wz_en wo_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wz0 wz1 wz2 wz3 wz4 wz5 wz6 wz7 wz8 wz9 wz10 wz11 wz12 wz13 wz14 wz15 wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15 vdd_decoder vss row_decoder

* array
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wz0 wz1 wz2 wz3 wz4 wz5 wz6 wz7 wz8 wz9 wz10 wz11 wz12 wz13 wz14 wz15 wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rrbl vdd_array vss sram_array

* column periphery
xcol0 bl0 rbl0 pc_b park wr_step wr_en d0_q sen dout0 vdd_columns vss column_io
xcol1 bl1 rbl1 pc_b park wr_step wr_en d1_q sen dout1 vdd_columns vss column_io
xcol2 bl2 rbl2 pc_b park wr_step wr_en d2_q sen dout2 vdd_columns vss column_io
xcol3 bl3 rbl3 pc_b park wr_step wr_en d3_q sen dout3 vdd_columns vss column_io
xcol4 bl4 rbl4 pc_b park wr_step wr_en d4_q sen dout4 vdd_columns vss column_io
xcol5 bl5 rbl5 pc_b park wr_step wr_en d5_q sen dout5 vdd_columns vss column_io
xcol6 bl6 rbl6 pc_b park wr_step wr_en d6_q sen dout6 vdd_columns vss column_io
xcol7 bl7 rbl7 pc_b park wr_step wr_en d7_q sen dout7 vdd_columns vss column_io
xcol8 bl8 rbl8 pc_b park wr_step wr_en d8_q sen dout8 vdd_columns vss column_io
xcol9 bl9 rbl9 pc_b park wr_step wr_en d9_q sen dout9 vdd_columns vss column_io
xcol10 bl10 rbl10 pc_b park wr_step wr_en d10_q sen dout10 vdd_columns vss column_io
xcol11 bl11 rbl11 pc_b park wr_step wr_en d11_q sen dout11 vdd_columns vss column_io
xcol12 bl12 rbl12 pc_b park wr_step wr_en d12_q sen dout12 vdd_columns vss column_io
xcol13 bl13 rbl13 pc_b park wr_step wr_en d13_q sen dout13 vdd_columns vss column_io
xcol14 bl14 rbl14 pc_b park wr_step wr_en d14_q sen dout14 vdd_columns vss column_io
xcol15 bl15 rbl15 pc_b park wr_step wr_en d15_q sen dout15 vdd_columns vss column_io

* estimated wire loads of the lines that run across the columns, about 80 um each
cw_pc_b pc_b vss 10f
cw_park park vss 10f
cw_wr_step wr_step vss 10f
cw_wr_en wr_en vss 10f
cw_sen sen vss 10f
cw_wl_en wl_en vss 8f
cw_wz_en wz_en vss 8f
cw_wo_en wo_en vss 8f

.ends sram16x16_split
