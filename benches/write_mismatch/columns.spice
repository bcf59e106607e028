* columns with cells and the replica read column of the write_mismatch bench
* written by scripts/gen_write_mismatch.py, do not edit
xr0c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr1c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr2c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr3c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr4c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr5c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr6c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr7c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr8c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr9c0 rwl wwl wz0 wo0 rbl0 vdd 0 sram_cell
xr10c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr11c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr12c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr13c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr14c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr15c0 0 0 wz0 wo0 rbl0 vdd 0 sram_cell
xr0c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr1c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr2c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr3c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr4c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr5c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr6c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr7c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr8c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr9c1 rwl wwl wz1 wo1 rbl1 vdd 0 sram_cell
xr10c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr11c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr12c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr13c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr14c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr15c1 0 0 wz1 wo1 rbl1 vdd 0 sram_cell
xr0c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr1c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr2c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr3c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr4c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr5c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr6c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr7c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr8c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr9c2 rwl wwl wz2 wo2 rbl2 vdd 0 sram_cell
xr10c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr11c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr12c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr13c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr14c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr15c2 0 0 wz2 wo2 rbl2 vdd 0 sram_cell
xr0c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
xr1c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
xr2c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
xr3c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
xr4c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
xr5c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
xr6c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
xr7c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
xr8c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
xr9c3 rwl wwl wz3 wo3 rbl3 vdd 0 sram_cell
xr10c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
xr11c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
xr12c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
xr13c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
xr14c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
xr15c3 0 0 wz3 wo3 rbl3 vdd 0 sram_cell
* replica read column
xr0p0 0 rrbl vdd 0 sram_replica
xr0p1 0 rrbl vdd 0 sram_replica
xr1p0 0 rrbl vdd 0 sram_replica
xr1p1 0 rrbl vdd 0 sram_replica
xr2p0 0 rrbl vdd 0 sram_replica
xr2p1 0 rrbl vdd 0 sram_replica
xr3p0 0 rrbl vdd 0 sram_replica
xr3p1 0 rrbl vdd 0 sram_replica
xr4p0 0 rrbl vdd 0 sram_replica
xr4p1 0 rrbl vdd 0 sram_replica
xr5p0 0 rrbl vdd 0 sram_replica
xr5p1 0 rrbl vdd 0 sram_replica
xr6p0 0 rrbl vdd 0 sram_replica
xr6p1 0 rrbl vdd 0 sram_replica
xr7p0 0 rrbl vdd 0 sram_replica
xr7p1 0 rrbl vdd 0 sram_replica
xr8p0 0 rrbl vdd 0 sram_replica
xr8p1 0 rrbl vdd 0 sram_replica
xr9p0 rwl rrbl vdd 0 sram_replica
xr9p1 rwl rrbl vdd 0 sram_replica
xr10p0 0 rrbl vdd 0 sram_replica
xr10p1 0 rrbl vdd 0 sram_replica
xr11p0 0 rrbl vdd 0 sram_replica
xr11p1 0 rrbl vdd 0 sram_replica
xr12p0 0 rrbl vdd 0 sram_replica
xr12p1 0 rrbl vdd 0 sram_replica
xr13p0 0 rrbl vdd 0 sram_replica
xr13p1 0 rrbl vdd 0 sram_replica
xr14p0 0 rrbl vdd 0 sram_replica
xr14p1 0 rrbl vdd 0 sram_replica
xr15p0 0 rrbl vdd 0 sram_replica
xr15p1 0 rrbl vdd 0 sram_replica
