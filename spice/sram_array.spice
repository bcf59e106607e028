* sram_array: 16 by 16 sram_cell and the replica read column, written by scripts/gen_array.py,
* do not edit

.subckt sram_array rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wz0 wz1 wz2 wz3 wz4 wz5 wz6 wz7 wz8 wz9 wz10 wz11 wz12 wz13 wz14 wz15 wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rrbl vdd vss

* row 0
xr0c0 rwl0 wwl0 wz0 wo0 rbl0 vdd vss sram_cell
xr0c1 rwl0 wwl0 wz1 wo1 rbl1 vdd vss sram_cell
xr0c2 rwl0 wwl0 wz2 wo2 rbl2 vdd vss sram_cell
xr0c3 rwl0 wwl0 wz3 wo3 rbl3 vdd vss sram_cell
xr0c4 rwl0 wwl0 wz4 wo4 rbl4 vdd vss sram_cell
xr0c5 rwl0 wwl0 wz5 wo5 rbl5 vdd vss sram_cell
xr0c6 rwl0 wwl0 wz6 wo6 rbl6 vdd vss sram_cell
xr0c7 rwl0 wwl0 wz7 wo7 rbl7 vdd vss sram_cell
xr0c8 rwl0 wwl0 wz8 wo8 rbl8 vdd vss sram_cell
xr0c9 rwl0 wwl0 wz9 wo9 rbl9 vdd vss sram_cell
xr0c10 rwl0 wwl0 wz10 wo10 rbl10 vdd vss sram_cell
xr0c11 rwl0 wwl0 wz11 wo11 rbl11 vdd vss sram_cell
xr0c12 rwl0 wwl0 wz12 wo12 rbl12 vdd vss sram_cell
xr0c13 rwl0 wwl0 wz13 wo13 rbl13 vdd vss sram_cell
xr0c14 rwl0 wwl0 wz14 wo14 rbl14 vdd vss sram_cell
xr0c15 rwl0 wwl0 wz15 wo15 rbl15 vdd vss sram_cell
xr0p0 rwl0 rrbl vdd vss sram_replica
xr0p1 rwl0 rrbl vdd vss sram_replica

* row 1
xr1c0 rwl1 wwl1 wz0 wo0 rbl0 vdd vss sram_cell
xr1c1 rwl1 wwl1 wz1 wo1 rbl1 vdd vss sram_cell
xr1c2 rwl1 wwl1 wz2 wo2 rbl2 vdd vss sram_cell
xr1c3 rwl1 wwl1 wz3 wo3 rbl3 vdd vss sram_cell
xr1c4 rwl1 wwl1 wz4 wo4 rbl4 vdd vss sram_cell
xr1c5 rwl1 wwl1 wz5 wo5 rbl5 vdd vss sram_cell
xr1c6 rwl1 wwl1 wz6 wo6 rbl6 vdd vss sram_cell
xr1c7 rwl1 wwl1 wz7 wo7 rbl7 vdd vss sram_cell
xr1c8 rwl1 wwl1 wz8 wo8 rbl8 vdd vss sram_cell
xr1c9 rwl1 wwl1 wz9 wo9 rbl9 vdd vss sram_cell
xr1c10 rwl1 wwl1 wz10 wo10 rbl10 vdd vss sram_cell
xr1c11 rwl1 wwl1 wz11 wo11 rbl11 vdd vss sram_cell
xr1c12 rwl1 wwl1 wz12 wo12 rbl12 vdd vss sram_cell
xr1c13 rwl1 wwl1 wz13 wo13 rbl13 vdd vss sram_cell
xr1c14 rwl1 wwl1 wz14 wo14 rbl14 vdd vss sram_cell
xr1c15 rwl1 wwl1 wz15 wo15 rbl15 vdd vss sram_cell
xr1p0 rwl1 rrbl vdd vss sram_replica
xr1p1 rwl1 rrbl vdd vss sram_replica

* row 2
xr2c0 rwl2 wwl2 wz0 wo0 rbl0 vdd vss sram_cell
xr2c1 rwl2 wwl2 wz1 wo1 rbl1 vdd vss sram_cell
xr2c2 rwl2 wwl2 wz2 wo2 rbl2 vdd vss sram_cell
xr2c3 rwl2 wwl2 wz3 wo3 rbl3 vdd vss sram_cell
xr2c4 rwl2 wwl2 wz4 wo4 rbl4 vdd vss sram_cell
xr2c5 rwl2 wwl2 wz5 wo5 rbl5 vdd vss sram_cell
xr2c6 rwl2 wwl2 wz6 wo6 rbl6 vdd vss sram_cell
xr2c7 rwl2 wwl2 wz7 wo7 rbl7 vdd vss sram_cell
xr2c8 rwl2 wwl2 wz8 wo8 rbl8 vdd vss sram_cell
xr2c9 rwl2 wwl2 wz9 wo9 rbl9 vdd vss sram_cell
xr2c10 rwl2 wwl2 wz10 wo10 rbl10 vdd vss sram_cell
xr2c11 rwl2 wwl2 wz11 wo11 rbl11 vdd vss sram_cell
xr2c12 rwl2 wwl2 wz12 wo12 rbl12 vdd vss sram_cell
xr2c13 rwl2 wwl2 wz13 wo13 rbl13 vdd vss sram_cell
xr2c14 rwl2 wwl2 wz14 wo14 rbl14 vdd vss sram_cell
xr2c15 rwl2 wwl2 wz15 wo15 rbl15 vdd vss sram_cell
xr2p0 rwl2 rrbl vdd vss sram_replica
xr2p1 rwl2 rrbl vdd vss sram_replica

* row 3
xr3c0 rwl3 wwl3 wz0 wo0 rbl0 vdd vss sram_cell
xr3c1 rwl3 wwl3 wz1 wo1 rbl1 vdd vss sram_cell
xr3c2 rwl3 wwl3 wz2 wo2 rbl2 vdd vss sram_cell
xr3c3 rwl3 wwl3 wz3 wo3 rbl3 vdd vss sram_cell
xr3c4 rwl3 wwl3 wz4 wo4 rbl4 vdd vss sram_cell
xr3c5 rwl3 wwl3 wz5 wo5 rbl5 vdd vss sram_cell
xr3c6 rwl3 wwl3 wz6 wo6 rbl6 vdd vss sram_cell
xr3c7 rwl3 wwl3 wz7 wo7 rbl7 vdd vss sram_cell
xr3c8 rwl3 wwl3 wz8 wo8 rbl8 vdd vss sram_cell
xr3c9 rwl3 wwl3 wz9 wo9 rbl9 vdd vss sram_cell
xr3c10 rwl3 wwl3 wz10 wo10 rbl10 vdd vss sram_cell
xr3c11 rwl3 wwl3 wz11 wo11 rbl11 vdd vss sram_cell
xr3c12 rwl3 wwl3 wz12 wo12 rbl12 vdd vss sram_cell
xr3c13 rwl3 wwl3 wz13 wo13 rbl13 vdd vss sram_cell
xr3c14 rwl3 wwl3 wz14 wo14 rbl14 vdd vss sram_cell
xr3c15 rwl3 wwl3 wz15 wo15 rbl15 vdd vss sram_cell
xr3p0 rwl3 rrbl vdd vss sram_replica
xr3p1 rwl3 rrbl vdd vss sram_replica

* row 4
xr4c0 rwl4 wwl4 wz0 wo0 rbl0 vdd vss sram_cell
xr4c1 rwl4 wwl4 wz1 wo1 rbl1 vdd vss sram_cell
xr4c2 rwl4 wwl4 wz2 wo2 rbl2 vdd vss sram_cell
xr4c3 rwl4 wwl4 wz3 wo3 rbl3 vdd vss sram_cell
xr4c4 rwl4 wwl4 wz4 wo4 rbl4 vdd vss sram_cell
xr4c5 rwl4 wwl4 wz5 wo5 rbl5 vdd vss sram_cell
xr4c6 rwl4 wwl4 wz6 wo6 rbl6 vdd vss sram_cell
xr4c7 rwl4 wwl4 wz7 wo7 rbl7 vdd vss sram_cell
xr4c8 rwl4 wwl4 wz8 wo8 rbl8 vdd vss sram_cell
xr4c9 rwl4 wwl4 wz9 wo9 rbl9 vdd vss sram_cell
xr4c10 rwl4 wwl4 wz10 wo10 rbl10 vdd vss sram_cell
xr4c11 rwl4 wwl4 wz11 wo11 rbl11 vdd vss sram_cell
xr4c12 rwl4 wwl4 wz12 wo12 rbl12 vdd vss sram_cell
xr4c13 rwl4 wwl4 wz13 wo13 rbl13 vdd vss sram_cell
xr4c14 rwl4 wwl4 wz14 wo14 rbl14 vdd vss sram_cell
xr4c15 rwl4 wwl4 wz15 wo15 rbl15 vdd vss sram_cell
xr4p0 rwl4 rrbl vdd vss sram_replica
xr4p1 rwl4 rrbl vdd vss sram_replica

* row 5
xr5c0 rwl5 wwl5 wz0 wo0 rbl0 vdd vss sram_cell
xr5c1 rwl5 wwl5 wz1 wo1 rbl1 vdd vss sram_cell
xr5c2 rwl5 wwl5 wz2 wo2 rbl2 vdd vss sram_cell
xr5c3 rwl5 wwl5 wz3 wo3 rbl3 vdd vss sram_cell
xr5c4 rwl5 wwl5 wz4 wo4 rbl4 vdd vss sram_cell
xr5c5 rwl5 wwl5 wz5 wo5 rbl5 vdd vss sram_cell
xr5c6 rwl5 wwl5 wz6 wo6 rbl6 vdd vss sram_cell
xr5c7 rwl5 wwl5 wz7 wo7 rbl7 vdd vss sram_cell
xr5c8 rwl5 wwl5 wz8 wo8 rbl8 vdd vss sram_cell
xr5c9 rwl5 wwl5 wz9 wo9 rbl9 vdd vss sram_cell
xr5c10 rwl5 wwl5 wz10 wo10 rbl10 vdd vss sram_cell
xr5c11 rwl5 wwl5 wz11 wo11 rbl11 vdd vss sram_cell
xr5c12 rwl5 wwl5 wz12 wo12 rbl12 vdd vss sram_cell
xr5c13 rwl5 wwl5 wz13 wo13 rbl13 vdd vss sram_cell
xr5c14 rwl5 wwl5 wz14 wo14 rbl14 vdd vss sram_cell
xr5c15 rwl5 wwl5 wz15 wo15 rbl15 vdd vss sram_cell
xr5p0 rwl5 rrbl vdd vss sram_replica
xr5p1 rwl5 rrbl vdd vss sram_replica

* row 6
xr6c0 rwl6 wwl6 wz0 wo0 rbl0 vdd vss sram_cell
xr6c1 rwl6 wwl6 wz1 wo1 rbl1 vdd vss sram_cell
xr6c2 rwl6 wwl6 wz2 wo2 rbl2 vdd vss sram_cell
xr6c3 rwl6 wwl6 wz3 wo3 rbl3 vdd vss sram_cell
xr6c4 rwl6 wwl6 wz4 wo4 rbl4 vdd vss sram_cell
xr6c5 rwl6 wwl6 wz5 wo5 rbl5 vdd vss sram_cell
xr6c6 rwl6 wwl6 wz6 wo6 rbl6 vdd vss sram_cell
xr6c7 rwl6 wwl6 wz7 wo7 rbl7 vdd vss sram_cell
xr6c8 rwl6 wwl6 wz8 wo8 rbl8 vdd vss sram_cell
xr6c9 rwl6 wwl6 wz9 wo9 rbl9 vdd vss sram_cell
xr6c10 rwl6 wwl6 wz10 wo10 rbl10 vdd vss sram_cell
xr6c11 rwl6 wwl6 wz11 wo11 rbl11 vdd vss sram_cell
xr6c12 rwl6 wwl6 wz12 wo12 rbl12 vdd vss sram_cell
xr6c13 rwl6 wwl6 wz13 wo13 rbl13 vdd vss sram_cell
xr6c14 rwl6 wwl6 wz14 wo14 rbl14 vdd vss sram_cell
xr6c15 rwl6 wwl6 wz15 wo15 rbl15 vdd vss sram_cell
xr6p0 rwl6 rrbl vdd vss sram_replica
xr6p1 rwl6 rrbl vdd vss sram_replica

* row 7
xr7c0 rwl7 wwl7 wz0 wo0 rbl0 vdd vss sram_cell
xr7c1 rwl7 wwl7 wz1 wo1 rbl1 vdd vss sram_cell
xr7c2 rwl7 wwl7 wz2 wo2 rbl2 vdd vss sram_cell
xr7c3 rwl7 wwl7 wz3 wo3 rbl3 vdd vss sram_cell
xr7c4 rwl7 wwl7 wz4 wo4 rbl4 vdd vss sram_cell
xr7c5 rwl7 wwl7 wz5 wo5 rbl5 vdd vss sram_cell
xr7c6 rwl7 wwl7 wz6 wo6 rbl6 vdd vss sram_cell
xr7c7 rwl7 wwl7 wz7 wo7 rbl7 vdd vss sram_cell
xr7c8 rwl7 wwl7 wz8 wo8 rbl8 vdd vss sram_cell
xr7c9 rwl7 wwl7 wz9 wo9 rbl9 vdd vss sram_cell
xr7c10 rwl7 wwl7 wz10 wo10 rbl10 vdd vss sram_cell
xr7c11 rwl7 wwl7 wz11 wo11 rbl11 vdd vss sram_cell
xr7c12 rwl7 wwl7 wz12 wo12 rbl12 vdd vss sram_cell
xr7c13 rwl7 wwl7 wz13 wo13 rbl13 vdd vss sram_cell
xr7c14 rwl7 wwl7 wz14 wo14 rbl14 vdd vss sram_cell
xr7c15 rwl7 wwl7 wz15 wo15 rbl15 vdd vss sram_cell
xr7p0 rwl7 rrbl vdd vss sram_replica
xr7p1 rwl7 rrbl vdd vss sram_replica

* row 8
xr8c0 rwl8 wwl8 wz0 wo0 rbl0 vdd vss sram_cell
xr8c1 rwl8 wwl8 wz1 wo1 rbl1 vdd vss sram_cell
xr8c2 rwl8 wwl8 wz2 wo2 rbl2 vdd vss sram_cell
xr8c3 rwl8 wwl8 wz3 wo3 rbl3 vdd vss sram_cell
xr8c4 rwl8 wwl8 wz4 wo4 rbl4 vdd vss sram_cell
xr8c5 rwl8 wwl8 wz5 wo5 rbl5 vdd vss sram_cell
xr8c6 rwl8 wwl8 wz6 wo6 rbl6 vdd vss sram_cell
xr8c7 rwl8 wwl8 wz7 wo7 rbl7 vdd vss sram_cell
xr8c8 rwl8 wwl8 wz8 wo8 rbl8 vdd vss sram_cell
xr8c9 rwl8 wwl8 wz9 wo9 rbl9 vdd vss sram_cell
xr8c10 rwl8 wwl8 wz10 wo10 rbl10 vdd vss sram_cell
xr8c11 rwl8 wwl8 wz11 wo11 rbl11 vdd vss sram_cell
xr8c12 rwl8 wwl8 wz12 wo12 rbl12 vdd vss sram_cell
xr8c13 rwl8 wwl8 wz13 wo13 rbl13 vdd vss sram_cell
xr8c14 rwl8 wwl8 wz14 wo14 rbl14 vdd vss sram_cell
xr8c15 rwl8 wwl8 wz15 wo15 rbl15 vdd vss sram_cell
xr8p0 rwl8 rrbl vdd vss sram_replica
xr8p1 rwl8 rrbl vdd vss sram_replica

* row 9
xr9c0 rwl9 wwl9 wz0 wo0 rbl0 vdd vss sram_cell
xr9c1 rwl9 wwl9 wz1 wo1 rbl1 vdd vss sram_cell
xr9c2 rwl9 wwl9 wz2 wo2 rbl2 vdd vss sram_cell
xr9c3 rwl9 wwl9 wz3 wo3 rbl3 vdd vss sram_cell
xr9c4 rwl9 wwl9 wz4 wo4 rbl4 vdd vss sram_cell
xr9c5 rwl9 wwl9 wz5 wo5 rbl5 vdd vss sram_cell
xr9c6 rwl9 wwl9 wz6 wo6 rbl6 vdd vss sram_cell
xr9c7 rwl9 wwl9 wz7 wo7 rbl7 vdd vss sram_cell
xr9c8 rwl9 wwl9 wz8 wo8 rbl8 vdd vss sram_cell
xr9c9 rwl9 wwl9 wz9 wo9 rbl9 vdd vss sram_cell
xr9c10 rwl9 wwl9 wz10 wo10 rbl10 vdd vss sram_cell
xr9c11 rwl9 wwl9 wz11 wo11 rbl11 vdd vss sram_cell
xr9c12 rwl9 wwl9 wz12 wo12 rbl12 vdd vss sram_cell
xr9c13 rwl9 wwl9 wz13 wo13 rbl13 vdd vss sram_cell
xr9c14 rwl9 wwl9 wz14 wo14 rbl14 vdd vss sram_cell
xr9c15 rwl9 wwl9 wz15 wo15 rbl15 vdd vss sram_cell
xr9p0 rwl9 rrbl vdd vss sram_replica
xr9p1 rwl9 rrbl vdd vss sram_replica

* row 10
xr10c0 rwl10 wwl10 wz0 wo0 rbl0 vdd vss sram_cell
xr10c1 rwl10 wwl10 wz1 wo1 rbl1 vdd vss sram_cell
xr10c2 rwl10 wwl10 wz2 wo2 rbl2 vdd vss sram_cell
xr10c3 rwl10 wwl10 wz3 wo3 rbl3 vdd vss sram_cell
xr10c4 rwl10 wwl10 wz4 wo4 rbl4 vdd vss sram_cell
xr10c5 rwl10 wwl10 wz5 wo5 rbl5 vdd vss sram_cell
xr10c6 rwl10 wwl10 wz6 wo6 rbl6 vdd vss sram_cell
xr10c7 rwl10 wwl10 wz7 wo7 rbl7 vdd vss sram_cell
xr10c8 rwl10 wwl10 wz8 wo8 rbl8 vdd vss sram_cell
xr10c9 rwl10 wwl10 wz9 wo9 rbl9 vdd vss sram_cell
xr10c10 rwl10 wwl10 wz10 wo10 rbl10 vdd vss sram_cell
xr10c11 rwl10 wwl10 wz11 wo11 rbl11 vdd vss sram_cell
xr10c12 rwl10 wwl10 wz12 wo12 rbl12 vdd vss sram_cell
xr10c13 rwl10 wwl10 wz13 wo13 rbl13 vdd vss sram_cell
xr10c14 rwl10 wwl10 wz14 wo14 rbl14 vdd vss sram_cell
xr10c15 rwl10 wwl10 wz15 wo15 rbl15 vdd vss sram_cell
xr10p0 rwl10 rrbl vdd vss sram_replica
xr10p1 rwl10 rrbl vdd vss sram_replica

* row 11
xr11c0 rwl11 wwl11 wz0 wo0 rbl0 vdd vss sram_cell
xr11c1 rwl11 wwl11 wz1 wo1 rbl1 vdd vss sram_cell
xr11c2 rwl11 wwl11 wz2 wo2 rbl2 vdd vss sram_cell
xr11c3 rwl11 wwl11 wz3 wo3 rbl3 vdd vss sram_cell
xr11c4 rwl11 wwl11 wz4 wo4 rbl4 vdd vss sram_cell
xr11c5 rwl11 wwl11 wz5 wo5 rbl5 vdd vss sram_cell
xr11c6 rwl11 wwl11 wz6 wo6 rbl6 vdd vss sram_cell
xr11c7 rwl11 wwl11 wz7 wo7 rbl7 vdd vss sram_cell
xr11c8 rwl11 wwl11 wz8 wo8 rbl8 vdd vss sram_cell
xr11c9 rwl11 wwl11 wz9 wo9 rbl9 vdd vss sram_cell
xr11c10 rwl11 wwl11 wz10 wo10 rbl10 vdd vss sram_cell
xr11c11 rwl11 wwl11 wz11 wo11 rbl11 vdd vss sram_cell
xr11c12 rwl11 wwl11 wz12 wo12 rbl12 vdd vss sram_cell
xr11c13 rwl11 wwl11 wz13 wo13 rbl13 vdd vss sram_cell
xr11c14 rwl11 wwl11 wz14 wo14 rbl14 vdd vss sram_cell
xr11c15 rwl11 wwl11 wz15 wo15 rbl15 vdd vss sram_cell
xr11p0 rwl11 rrbl vdd vss sram_replica
xr11p1 rwl11 rrbl vdd vss sram_replica

* row 12
xr12c0 rwl12 wwl12 wz0 wo0 rbl0 vdd vss sram_cell
xr12c1 rwl12 wwl12 wz1 wo1 rbl1 vdd vss sram_cell
xr12c2 rwl12 wwl12 wz2 wo2 rbl2 vdd vss sram_cell
xr12c3 rwl12 wwl12 wz3 wo3 rbl3 vdd vss sram_cell
xr12c4 rwl12 wwl12 wz4 wo4 rbl4 vdd vss sram_cell
xr12c5 rwl12 wwl12 wz5 wo5 rbl5 vdd vss sram_cell
xr12c6 rwl12 wwl12 wz6 wo6 rbl6 vdd vss sram_cell
xr12c7 rwl12 wwl12 wz7 wo7 rbl7 vdd vss sram_cell
xr12c8 rwl12 wwl12 wz8 wo8 rbl8 vdd vss sram_cell
xr12c9 rwl12 wwl12 wz9 wo9 rbl9 vdd vss sram_cell
xr12c10 rwl12 wwl12 wz10 wo10 rbl10 vdd vss sram_cell
xr12c11 rwl12 wwl12 wz11 wo11 rbl11 vdd vss sram_cell
xr12c12 rwl12 wwl12 wz12 wo12 rbl12 vdd vss sram_cell
xr12c13 rwl12 wwl12 wz13 wo13 rbl13 vdd vss sram_cell
xr12c14 rwl12 wwl12 wz14 wo14 rbl14 vdd vss sram_cell
xr12c15 rwl12 wwl12 wz15 wo15 rbl15 vdd vss sram_cell
xr12p0 rwl12 rrbl vdd vss sram_replica
xr12p1 rwl12 rrbl vdd vss sram_replica

* row 13
xr13c0 rwl13 wwl13 wz0 wo0 rbl0 vdd vss sram_cell
xr13c1 rwl13 wwl13 wz1 wo1 rbl1 vdd vss sram_cell
xr13c2 rwl13 wwl13 wz2 wo2 rbl2 vdd vss sram_cell
xr13c3 rwl13 wwl13 wz3 wo3 rbl3 vdd vss sram_cell
xr13c4 rwl13 wwl13 wz4 wo4 rbl4 vdd vss sram_cell
xr13c5 rwl13 wwl13 wz5 wo5 rbl5 vdd vss sram_cell
xr13c6 rwl13 wwl13 wz6 wo6 rbl6 vdd vss sram_cell
xr13c7 rwl13 wwl13 wz7 wo7 rbl7 vdd vss sram_cell
xr13c8 rwl13 wwl13 wz8 wo8 rbl8 vdd vss sram_cell
xr13c9 rwl13 wwl13 wz9 wo9 rbl9 vdd vss sram_cell
xr13c10 rwl13 wwl13 wz10 wo10 rbl10 vdd vss sram_cell
xr13c11 rwl13 wwl13 wz11 wo11 rbl11 vdd vss sram_cell
xr13c12 rwl13 wwl13 wz12 wo12 rbl12 vdd vss sram_cell
xr13c13 rwl13 wwl13 wz13 wo13 rbl13 vdd vss sram_cell
xr13c14 rwl13 wwl13 wz14 wo14 rbl14 vdd vss sram_cell
xr13c15 rwl13 wwl13 wz15 wo15 rbl15 vdd vss sram_cell
xr13p0 rwl13 rrbl vdd vss sram_replica
xr13p1 rwl13 rrbl vdd vss sram_replica

* row 14
xr14c0 rwl14 wwl14 wz0 wo0 rbl0 vdd vss sram_cell
xr14c1 rwl14 wwl14 wz1 wo1 rbl1 vdd vss sram_cell
xr14c2 rwl14 wwl14 wz2 wo2 rbl2 vdd vss sram_cell
xr14c3 rwl14 wwl14 wz3 wo3 rbl3 vdd vss sram_cell
xr14c4 rwl14 wwl14 wz4 wo4 rbl4 vdd vss sram_cell
xr14c5 rwl14 wwl14 wz5 wo5 rbl5 vdd vss sram_cell
xr14c6 rwl14 wwl14 wz6 wo6 rbl6 vdd vss sram_cell
xr14c7 rwl14 wwl14 wz7 wo7 rbl7 vdd vss sram_cell
xr14c8 rwl14 wwl14 wz8 wo8 rbl8 vdd vss sram_cell
xr14c9 rwl14 wwl14 wz9 wo9 rbl9 vdd vss sram_cell
xr14c10 rwl14 wwl14 wz10 wo10 rbl10 vdd vss sram_cell
xr14c11 rwl14 wwl14 wz11 wo11 rbl11 vdd vss sram_cell
xr14c12 rwl14 wwl14 wz12 wo12 rbl12 vdd vss sram_cell
xr14c13 rwl14 wwl14 wz13 wo13 rbl13 vdd vss sram_cell
xr14c14 rwl14 wwl14 wz14 wo14 rbl14 vdd vss sram_cell
xr14c15 rwl14 wwl14 wz15 wo15 rbl15 vdd vss sram_cell
xr14p0 rwl14 rrbl vdd vss sram_replica
xr14p1 rwl14 rrbl vdd vss sram_replica

* row 15
xr15c0 rwl15 wwl15 wz0 wo0 rbl0 vdd vss sram_cell
xr15c1 rwl15 wwl15 wz1 wo1 rbl1 vdd vss sram_cell
xr15c2 rwl15 wwl15 wz2 wo2 rbl2 vdd vss sram_cell
xr15c3 rwl15 wwl15 wz3 wo3 rbl3 vdd vss sram_cell
xr15c4 rwl15 wwl15 wz4 wo4 rbl4 vdd vss sram_cell
xr15c5 rwl15 wwl15 wz5 wo5 rbl5 vdd vss sram_cell
xr15c6 rwl15 wwl15 wz6 wo6 rbl6 vdd vss sram_cell
xr15c7 rwl15 wwl15 wz7 wo7 rbl7 vdd vss sram_cell
xr15c8 rwl15 wwl15 wz8 wo8 rbl8 vdd vss sram_cell
xr15c9 rwl15 wwl15 wz9 wo9 rbl9 vdd vss sram_cell
xr15c10 rwl15 wwl15 wz10 wo10 rbl10 vdd vss sram_cell
xr15c11 rwl15 wwl15 wz11 wo11 rbl11 vdd vss sram_cell
xr15c12 rwl15 wwl15 wz12 wo12 rbl12 vdd vss sram_cell
xr15c13 rwl15 wwl15 wz13 wo13 rbl13 vdd vss sram_cell
xr15c14 rwl15 wwl15 wz14 wo14 rbl14 vdd vss sram_cell
xr15c15 rwl15 wwl15 wz15 wo15 rbl15 vdd vss sram_cell
xr15p0 rwl15 rrbl vdd vss sram_replica
xr15p1 rwl15 rrbl vdd vss sram_replica

.ends sram_array
