* sram_array: 16 by 16 sram_cell and the replica read column, written by scripts/gen_array.py,
* do not edit

.subckt sram_array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wz0 wz1 wz2 wz3 wz4 wz5 wz6 wz7 wz8 wz9 wz10 wz11 wz12 wz13 wz14 wz15 wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rrbl vdd vss

* row 0
xr0c0 wl0 wz0 wo0 bl0 rbl0 vdd vss sram_cell
xr0c1 wl0 wz0 wo0 bl1 rbl1 vdd vss sram_cell
xr0c2 wl0 wz0 wo0 bl2 rbl2 vdd vss sram_cell
xr0c3 wl0 wz0 wo0 bl3 rbl3 vdd vss sram_cell
xr0c4 wl0 wz0 wo0 bl4 rbl4 vdd vss sram_cell
xr0c5 wl0 wz0 wo0 bl5 rbl5 vdd vss sram_cell
xr0c6 wl0 wz0 wo0 bl6 rbl6 vdd vss sram_cell
xr0c7 wl0 wz0 wo0 bl7 rbl7 vdd vss sram_cell
xr0c8 wl0 wz0 wo0 bl8 rbl8 vdd vss sram_cell
xr0c9 wl0 wz0 wo0 bl9 rbl9 vdd vss sram_cell
xr0c10 wl0 wz0 wo0 bl10 rbl10 vdd vss sram_cell
xr0c11 wl0 wz0 wo0 bl11 rbl11 vdd vss sram_cell
xr0c12 wl0 wz0 wo0 bl12 rbl12 vdd vss sram_cell
xr0c13 wl0 wz0 wo0 bl13 rbl13 vdd vss sram_cell
xr0c14 wl0 wz0 wo0 bl14 rbl14 vdd vss sram_cell
xr0c15 wl0 wz0 wo0 bl15 rbl15 vdd vss sram_cell
xr0p0 wl0 rrbl vdd vss sram_replica
xr0p1 wl0 rrbl vdd vss sram_replica

* row 1
xr1c0 wl1 wz1 wo1 bl0 rbl0 vdd vss sram_cell
xr1c1 wl1 wz1 wo1 bl1 rbl1 vdd vss sram_cell
xr1c2 wl1 wz1 wo1 bl2 rbl2 vdd vss sram_cell
xr1c3 wl1 wz1 wo1 bl3 rbl3 vdd vss sram_cell
xr1c4 wl1 wz1 wo1 bl4 rbl4 vdd vss sram_cell
xr1c5 wl1 wz1 wo1 bl5 rbl5 vdd vss sram_cell
xr1c6 wl1 wz1 wo1 bl6 rbl6 vdd vss sram_cell
xr1c7 wl1 wz1 wo1 bl7 rbl7 vdd vss sram_cell
xr1c8 wl1 wz1 wo1 bl8 rbl8 vdd vss sram_cell
xr1c9 wl1 wz1 wo1 bl9 rbl9 vdd vss sram_cell
xr1c10 wl1 wz1 wo1 bl10 rbl10 vdd vss sram_cell
xr1c11 wl1 wz1 wo1 bl11 rbl11 vdd vss sram_cell
xr1c12 wl1 wz1 wo1 bl12 rbl12 vdd vss sram_cell
xr1c13 wl1 wz1 wo1 bl13 rbl13 vdd vss sram_cell
xr1c14 wl1 wz1 wo1 bl14 rbl14 vdd vss sram_cell
xr1c15 wl1 wz1 wo1 bl15 rbl15 vdd vss sram_cell
xr1p0 wl1 rrbl vdd vss sram_replica
xr1p1 wl1 rrbl vdd vss sram_replica

* row 2
xr2c0 wl2 wz2 wo2 bl0 rbl0 vdd vss sram_cell
xr2c1 wl2 wz2 wo2 bl1 rbl1 vdd vss sram_cell
xr2c2 wl2 wz2 wo2 bl2 rbl2 vdd vss sram_cell
xr2c3 wl2 wz2 wo2 bl3 rbl3 vdd vss sram_cell
xr2c4 wl2 wz2 wo2 bl4 rbl4 vdd vss sram_cell
xr2c5 wl2 wz2 wo2 bl5 rbl5 vdd vss sram_cell
xr2c6 wl2 wz2 wo2 bl6 rbl6 vdd vss sram_cell
xr2c7 wl2 wz2 wo2 bl7 rbl7 vdd vss sram_cell
xr2c8 wl2 wz2 wo2 bl8 rbl8 vdd vss sram_cell
xr2c9 wl2 wz2 wo2 bl9 rbl9 vdd vss sram_cell
xr2c10 wl2 wz2 wo2 bl10 rbl10 vdd vss sram_cell
xr2c11 wl2 wz2 wo2 bl11 rbl11 vdd vss sram_cell
xr2c12 wl2 wz2 wo2 bl12 rbl12 vdd vss sram_cell
xr2c13 wl2 wz2 wo2 bl13 rbl13 vdd vss sram_cell
xr2c14 wl2 wz2 wo2 bl14 rbl14 vdd vss sram_cell
xr2c15 wl2 wz2 wo2 bl15 rbl15 vdd vss sram_cell
xr2p0 wl2 rrbl vdd vss sram_replica
xr2p1 wl2 rrbl vdd vss sram_replica

* row 3
xr3c0 wl3 wz3 wo3 bl0 rbl0 vdd vss sram_cell
xr3c1 wl3 wz3 wo3 bl1 rbl1 vdd vss sram_cell
xr3c2 wl3 wz3 wo3 bl2 rbl2 vdd vss sram_cell
xr3c3 wl3 wz3 wo3 bl3 rbl3 vdd vss sram_cell
xr3c4 wl3 wz3 wo3 bl4 rbl4 vdd vss sram_cell
xr3c5 wl3 wz3 wo3 bl5 rbl5 vdd vss sram_cell
xr3c6 wl3 wz3 wo3 bl6 rbl6 vdd vss sram_cell
xr3c7 wl3 wz3 wo3 bl7 rbl7 vdd vss sram_cell
xr3c8 wl3 wz3 wo3 bl8 rbl8 vdd vss sram_cell
xr3c9 wl3 wz3 wo3 bl9 rbl9 vdd vss sram_cell
xr3c10 wl3 wz3 wo3 bl10 rbl10 vdd vss sram_cell
xr3c11 wl3 wz3 wo3 bl11 rbl11 vdd vss sram_cell
xr3c12 wl3 wz3 wo3 bl12 rbl12 vdd vss sram_cell
xr3c13 wl3 wz3 wo3 bl13 rbl13 vdd vss sram_cell
xr3c14 wl3 wz3 wo3 bl14 rbl14 vdd vss sram_cell
xr3c15 wl3 wz3 wo3 bl15 rbl15 vdd vss sram_cell
xr3p0 wl3 rrbl vdd vss sram_replica
xr3p1 wl3 rrbl vdd vss sram_replica

* row 4
xr4c0 wl4 wz4 wo4 bl0 rbl0 vdd vss sram_cell
xr4c1 wl4 wz4 wo4 bl1 rbl1 vdd vss sram_cell
xr4c2 wl4 wz4 wo4 bl2 rbl2 vdd vss sram_cell
xr4c3 wl4 wz4 wo4 bl3 rbl3 vdd vss sram_cell
xr4c4 wl4 wz4 wo4 bl4 rbl4 vdd vss sram_cell
xr4c5 wl4 wz4 wo4 bl5 rbl5 vdd vss sram_cell
xr4c6 wl4 wz4 wo4 bl6 rbl6 vdd vss sram_cell
xr4c7 wl4 wz4 wo4 bl7 rbl7 vdd vss sram_cell
xr4c8 wl4 wz4 wo4 bl8 rbl8 vdd vss sram_cell
xr4c9 wl4 wz4 wo4 bl9 rbl9 vdd vss sram_cell
xr4c10 wl4 wz4 wo4 bl10 rbl10 vdd vss sram_cell
xr4c11 wl4 wz4 wo4 bl11 rbl11 vdd vss sram_cell
xr4c12 wl4 wz4 wo4 bl12 rbl12 vdd vss sram_cell
xr4c13 wl4 wz4 wo4 bl13 rbl13 vdd vss sram_cell
xr4c14 wl4 wz4 wo4 bl14 rbl14 vdd vss sram_cell
xr4c15 wl4 wz4 wo4 bl15 rbl15 vdd vss sram_cell
xr4p0 wl4 rrbl vdd vss sram_replica
xr4p1 wl4 rrbl vdd vss sram_replica

* row 5
xr5c0 wl5 wz5 wo5 bl0 rbl0 vdd vss sram_cell
xr5c1 wl5 wz5 wo5 bl1 rbl1 vdd vss sram_cell
xr5c2 wl5 wz5 wo5 bl2 rbl2 vdd vss sram_cell
xr5c3 wl5 wz5 wo5 bl3 rbl3 vdd vss sram_cell
xr5c4 wl5 wz5 wo5 bl4 rbl4 vdd vss sram_cell
xr5c5 wl5 wz5 wo5 bl5 rbl5 vdd vss sram_cell
xr5c6 wl5 wz5 wo5 bl6 rbl6 vdd vss sram_cell
xr5c7 wl5 wz5 wo5 bl7 rbl7 vdd vss sram_cell
xr5c8 wl5 wz5 wo5 bl8 rbl8 vdd vss sram_cell
xr5c9 wl5 wz5 wo5 bl9 rbl9 vdd vss sram_cell
xr5c10 wl5 wz5 wo5 bl10 rbl10 vdd vss sram_cell
xr5c11 wl5 wz5 wo5 bl11 rbl11 vdd vss sram_cell
xr5c12 wl5 wz5 wo5 bl12 rbl12 vdd vss sram_cell
xr5c13 wl5 wz5 wo5 bl13 rbl13 vdd vss sram_cell
xr5c14 wl5 wz5 wo5 bl14 rbl14 vdd vss sram_cell
xr5c15 wl5 wz5 wo5 bl15 rbl15 vdd vss sram_cell
xr5p0 wl5 rrbl vdd vss sram_replica
xr5p1 wl5 rrbl vdd vss sram_replica

* row 6
xr6c0 wl6 wz6 wo6 bl0 rbl0 vdd vss sram_cell
xr6c1 wl6 wz6 wo6 bl1 rbl1 vdd vss sram_cell
xr6c2 wl6 wz6 wo6 bl2 rbl2 vdd vss sram_cell
xr6c3 wl6 wz6 wo6 bl3 rbl3 vdd vss sram_cell
xr6c4 wl6 wz6 wo6 bl4 rbl4 vdd vss sram_cell
xr6c5 wl6 wz6 wo6 bl5 rbl5 vdd vss sram_cell
xr6c6 wl6 wz6 wo6 bl6 rbl6 vdd vss sram_cell
xr6c7 wl6 wz6 wo6 bl7 rbl7 vdd vss sram_cell
xr6c8 wl6 wz6 wo6 bl8 rbl8 vdd vss sram_cell
xr6c9 wl6 wz6 wo6 bl9 rbl9 vdd vss sram_cell
xr6c10 wl6 wz6 wo6 bl10 rbl10 vdd vss sram_cell
xr6c11 wl6 wz6 wo6 bl11 rbl11 vdd vss sram_cell
xr6c12 wl6 wz6 wo6 bl12 rbl12 vdd vss sram_cell
xr6c13 wl6 wz6 wo6 bl13 rbl13 vdd vss sram_cell
xr6c14 wl6 wz6 wo6 bl14 rbl14 vdd vss sram_cell
xr6c15 wl6 wz6 wo6 bl15 rbl15 vdd vss sram_cell
xr6p0 wl6 rrbl vdd vss sram_replica
xr6p1 wl6 rrbl vdd vss sram_replica

* row 7
xr7c0 wl7 wz7 wo7 bl0 rbl0 vdd vss sram_cell
xr7c1 wl7 wz7 wo7 bl1 rbl1 vdd vss sram_cell
xr7c2 wl7 wz7 wo7 bl2 rbl2 vdd vss sram_cell
xr7c3 wl7 wz7 wo7 bl3 rbl3 vdd vss sram_cell
xr7c4 wl7 wz7 wo7 bl4 rbl4 vdd vss sram_cell
xr7c5 wl7 wz7 wo7 bl5 rbl5 vdd vss sram_cell
xr7c6 wl7 wz7 wo7 bl6 rbl6 vdd vss sram_cell
xr7c7 wl7 wz7 wo7 bl7 rbl7 vdd vss sram_cell
xr7c8 wl7 wz7 wo7 bl8 rbl8 vdd vss sram_cell
xr7c9 wl7 wz7 wo7 bl9 rbl9 vdd vss sram_cell
xr7c10 wl7 wz7 wo7 bl10 rbl10 vdd vss sram_cell
xr7c11 wl7 wz7 wo7 bl11 rbl11 vdd vss sram_cell
xr7c12 wl7 wz7 wo7 bl12 rbl12 vdd vss sram_cell
xr7c13 wl7 wz7 wo7 bl13 rbl13 vdd vss sram_cell
xr7c14 wl7 wz7 wo7 bl14 rbl14 vdd vss sram_cell
xr7c15 wl7 wz7 wo7 bl15 rbl15 vdd vss sram_cell
xr7p0 wl7 rrbl vdd vss sram_replica
xr7p1 wl7 rrbl vdd vss sram_replica

* row 8
xr8c0 wl8 wz8 wo8 bl0 rbl0 vdd vss sram_cell
xr8c1 wl8 wz8 wo8 bl1 rbl1 vdd vss sram_cell
xr8c2 wl8 wz8 wo8 bl2 rbl2 vdd vss sram_cell
xr8c3 wl8 wz8 wo8 bl3 rbl3 vdd vss sram_cell
xr8c4 wl8 wz8 wo8 bl4 rbl4 vdd vss sram_cell
xr8c5 wl8 wz8 wo8 bl5 rbl5 vdd vss sram_cell
xr8c6 wl8 wz8 wo8 bl6 rbl6 vdd vss sram_cell
xr8c7 wl8 wz8 wo8 bl7 rbl7 vdd vss sram_cell
xr8c8 wl8 wz8 wo8 bl8 rbl8 vdd vss sram_cell
xr8c9 wl8 wz8 wo8 bl9 rbl9 vdd vss sram_cell
xr8c10 wl8 wz8 wo8 bl10 rbl10 vdd vss sram_cell
xr8c11 wl8 wz8 wo8 bl11 rbl11 vdd vss sram_cell
xr8c12 wl8 wz8 wo8 bl12 rbl12 vdd vss sram_cell
xr8c13 wl8 wz8 wo8 bl13 rbl13 vdd vss sram_cell
xr8c14 wl8 wz8 wo8 bl14 rbl14 vdd vss sram_cell
xr8c15 wl8 wz8 wo8 bl15 rbl15 vdd vss sram_cell
xr8p0 wl8 rrbl vdd vss sram_replica
xr8p1 wl8 rrbl vdd vss sram_replica

* row 9
xr9c0 wl9 wz9 wo9 bl0 rbl0 vdd vss sram_cell
xr9c1 wl9 wz9 wo9 bl1 rbl1 vdd vss sram_cell
xr9c2 wl9 wz9 wo9 bl2 rbl2 vdd vss sram_cell
xr9c3 wl9 wz9 wo9 bl3 rbl3 vdd vss sram_cell
xr9c4 wl9 wz9 wo9 bl4 rbl4 vdd vss sram_cell
xr9c5 wl9 wz9 wo9 bl5 rbl5 vdd vss sram_cell
xr9c6 wl9 wz9 wo9 bl6 rbl6 vdd vss sram_cell
xr9c7 wl9 wz9 wo9 bl7 rbl7 vdd vss sram_cell
xr9c8 wl9 wz9 wo9 bl8 rbl8 vdd vss sram_cell
xr9c9 wl9 wz9 wo9 bl9 rbl9 vdd vss sram_cell
xr9c10 wl9 wz9 wo9 bl10 rbl10 vdd vss sram_cell
xr9c11 wl9 wz9 wo9 bl11 rbl11 vdd vss sram_cell
xr9c12 wl9 wz9 wo9 bl12 rbl12 vdd vss sram_cell
xr9c13 wl9 wz9 wo9 bl13 rbl13 vdd vss sram_cell
xr9c14 wl9 wz9 wo9 bl14 rbl14 vdd vss sram_cell
xr9c15 wl9 wz9 wo9 bl15 rbl15 vdd vss sram_cell
xr9p0 wl9 rrbl vdd vss sram_replica
xr9p1 wl9 rrbl vdd vss sram_replica

* row 10
xr10c0 wl10 wz10 wo10 bl0 rbl0 vdd vss sram_cell
xr10c1 wl10 wz10 wo10 bl1 rbl1 vdd vss sram_cell
xr10c2 wl10 wz10 wo10 bl2 rbl2 vdd vss sram_cell
xr10c3 wl10 wz10 wo10 bl3 rbl3 vdd vss sram_cell
xr10c4 wl10 wz10 wo10 bl4 rbl4 vdd vss sram_cell
xr10c5 wl10 wz10 wo10 bl5 rbl5 vdd vss sram_cell
xr10c6 wl10 wz10 wo10 bl6 rbl6 vdd vss sram_cell
xr10c7 wl10 wz10 wo10 bl7 rbl7 vdd vss sram_cell
xr10c8 wl10 wz10 wo10 bl8 rbl8 vdd vss sram_cell
xr10c9 wl10 wz10 wo10 bl9 rbl9 vdd vss sram_cell
xr10c10 wl10 wz10 wo10 bl10 rbl10 vdd vss sram_cell
xr10c11 wl10 wz10 wo10 bl11 rbl11 vdd vss sram_cell
xr10c12 wl10 wz10 wo10 bl12 rbl12 vdd vss sram_cell
xr10c13 wl10 wz10 wo10 bl13 rbl13 vdd vss sram_cell
xr10c14 wl10 wz10 wo10 bl14 rbl14 vdd vss sram_cell
xr10c15 wl10 wz10 wo10 bl15 rbl15 vdd vss sram_cell
xr10p0 wl10 rrbl vdd vss sram_replica
xr10p1 wl10 rrbl vdd vss sram_replica

* row 11
xr11c0 wl11 wz11 wo11 bl0 rbl0 vdd vss sram_cell
xr11c1 wl11 wz11 wo11 bl1 rbl1 vdd vss sram_cell
xr11c2 wl11 wz11 wo11 bl2 rbl2 vdd vss sram_cell
xr11c3 wl11 wz11 wo11 bl3 rbl3 vdd vss sram_cell
xr11c4 wl11 wz11 wo11 bl4 rbl4 vdd vss sram_cell
xr11c5 wl11 wz11 wo11 bl5 rbl5 vdd vss sram_cell
xr11c6 wl11 wz11 wo11 bl6 rbl6 vdd vss sram_cell
xr11c7 wl11 wz11 wo11 bl7 rbl7 vdd vss sram_cell
xr11c8 wl11 wz11 wo11 bl8 rbl8 vdd vss sram_cell
xr11c9 wl11 wz11 wo11 bl9 rbl9 vdd vss sram_cell
xr11c10 wl11 wz11 wo11 bl10 rbl10 vdd vss sram_cell
xr11c11 wl11 wz11 wo11 bl11 rbl11 vdd vss sram_cell
xr11c12 wl11 wz11 wo11 bl12 rbl12 vdd vss sram_cell
xr11c13 wl11 wz11 wo11 bl13 rbl13 vdd vss sram_cell
xr11c14 wl11 wz11 wo11 bl14 rbl14 vdd vss sram_cell
xr11c15 wl11 wz11 wo11 bl15 rbl15 vdd vss sram_cell
xr11p0 wl11 rrbl vdd vss sram_replica
xr11p1 wl11 rrbl vdd vss sram_replica

* row 12
xr12c0 wl12 wz12 wo12 bl0 rbl0 vdd vss sram_cell
xr12c1 wl12 wz12 wo12 bl1 rbl1 vdd vss sram_cell
xr12c2 wl12 wz12 wo12 bl2 rbl2 vdd vss sram_cell
xr12c3 wl12 wz12 wo12 bl3 rbl3 vdd vss sram_cell
xr12c4 wl12 wz12 wo12 bl4 rbl4 vdd vss sram_cell
xr12c5 wl12 wz12 wo12 bl5 rbl5 vdd vss sram_cell
xr12c6 wl12 wz12 wo12 bl6 rbl6 vdd vss sram_cell
xr12c7 wl12 wz12 wo12 bl7 rbl7 vdd vss sram_cell
xr12c8 wl12 wz12 wo12 bl8 rbl8 vdd vss sram_cell
xr12c9 wl12 wz12 wo12 bl9 rbl9 vdd vss sram_cell
xr12c10 wl12 wz12 wo12 bl10 rbl10 vdd vss sram_cell
xr12c11 wl12 wz12 wo12 bl11 rbl11 vdd vss sram_cell
xr12c12 wl12 wz12 wo12 bl12 rbl12 vdd vss sram_cell
xr12c13 wl12 wz12 wo12 bl13 rbl13 vdd vss sram_cell
xr12c14 wl12 wz12 wo12 bl14 rbl14 vdd vss sram_cell
xr12c15 wl12 wz12 wo12 bl15 rbl15 vdd vss sram_cell
xr12p0 wl12 rrbl vdd vss sram_replica
xr12p1 wl12 rrbl vdd vss sram_replica

* row 13
xr13c0 wl13 wz13 wo13 bl0 rbl0 vdd vss sram_cell
xr13c1 wl13 wz13 wo13 bl1 rbl1 vdd vss sram_cell
xr13c2 wl13 wz13 wo13 bl2 rbl2 vdd vss sram_cell
xr13c3 wl13 wz13 wo13 bl3 rbl3 vdd vss sram_cell
xr13c4 wl13 wz13 wo13 bl4 rbl4 vdd vss sram_cell
xr13c5 wl13 wz13 wo13 bl5 rbl5 vdd vss sram_cell
xr13c6 wl13 wz13 wo13 bl6 rbl6 vdd vss sram_cell
xr13c7 wl13 wz13 wo13 bl7 rbl7 vdd vss sram_cell
xr13c8 wl13 wz13 wo13 bl8 rbl8 vdd vss sram_cell
xr13c9 wl13 wz13 wo13 bl9 rbl9 vdd vss sram_cell
xr13c10 wl13 wz13 wo13 bl10 rbl10 vdd vss sram_cell
xr13c11 wl13 wz13 wo13 bl11 rbl11 vdd vss sram_cell
xr13c12 wl13 wz13 wo13 bl12 rbl12 vdd vss sram_cell
xr13c13 wl13 wz13 wo13 bl13 rbl13 vdd vss sram_cell
xr13c14 wl13 wz13 wo13 bl14 rbl14 vdd vss sram_cell
xr13c15 wl13 wz13 wo13 bl15 rbl15 vdd vss sram_cell
xr13p0 wl13 rrbl vdd vss sram_replica
xr13p1 wl13 rrbl vdd vss sram_replica

* row 14
xr14c0 wl14 wz14 wo14 bl0 rbl0 vdd vss sram_cell
xr14c1 wl14 wz14 wo14 bl1 rbl1 vdd vss sram_cell
xr14c2 wl14 wz14 wo14 bl2 rbl2 vdd vss sram_cell
xr14c3 wl14 wz14 wo14 bl3 rbl3 vdd vss sram_cell
xr14c4 wl14 wz14 wo14 bl4 rbl4 vdd vss sram_cell
xr14c5 wl14 wz14 wo14 bl5 rbl5 vdd vss sram_cell
xr14c6 wl14 wz14 wo14 bl6 rbl6 vdd vss sram_cell
xr14c7 wl14 wz14 wo14 bl7 rbl7 vdd vss sram_cell
xr14c8 wl14 wz14 wo14 bl8 rbl8 vdd vss sram_cell
xr14c9 wl14 wz14 wo14 bl9 rbl9 vdd vss sram_cell
xr14c10 wl14 wz14 wo14 bl10 rbl10 vdd vss sram_cell
xr14c11 wl14 wz14 wo14 bl11 rbl11 vdd vss sram_cell
xr14c12 wl14 wz14 wo14 bl12 rbl12 vdd vss sram_cell
xr14c13 wl14 wz14 wo14 bl13 rbl13 vdd vss sram_cell
xr14c14 wl14 wz14 wo14 bl14 rbl14 vdd vss sram_cell
xr14c15 wl14 wz14 wo14 bl15 rbl15 vdd vss sram_cell
xr14p0 wl14 rrbl vdd vss sram_replica
xr14p1 wl14 rrbl vdd vss sram_replica

* row 15
xr15c0 wl15 wz15 wo15 bl0 rbl0 vdd vss sram_cell
xr15c1 wl15 wz15 wo15 bl1 rbl1 vdd vss sram_cell
xr15c2 wl15 wz15 wo15 bl2 rbl2 vdd vss sram_cell
xr15c3 wl15 wz15 wo15 bl3 rbl3 vdd vss sram_cell
xr15c4 wl15 wz15 wo15 bl4 rbl4 vdd vss sram_cell
xr15c5 wl15 wz15 wo15 bl5 rbl5 vdd vss sram_cell
xr15c6 wl15 wz15 wo15 bl6 rbl6 vdd vss sram_cell
xr15c7 wl15 wz15 wo15 bl7 rbl7 vdd vss sram_cell
xr15c8 wl15 wz15 wo15 bl8 rbl8 vdd vss sram_cell
xr15c9 wl15 wz15 wo15 bl9 rbl9 vdd vss sram_cell
xr15c10 wl15 wz15 wo15 bl10 rbl10 vdd vss sram_cell
xr15c11 wl15 wz15 wo15 bl11 rbl11 vdd vss sram_cell
xr15c12 wl15 wz15 wo15 bl12 rbl12 vdd vss sram_cell
xr15c13 wl15 wz15 wo15 bl13 rbl13 vdd vss sram_cell
xr15c14 wl15 wz15 wo15 bl14 rbl14 vdd vss sram_cell
xr15c15 wl15 wz15 wo15 bl15 rbl15 vdd vss sram_cell
xr15p0 wl15 rrbl vdd vss sram_replica
xr15p1 wl15 rrbl vdd vss sram_replica

.ends sram_array
