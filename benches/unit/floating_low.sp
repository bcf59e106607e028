floating lows: hold levels of one cell storing 1 and one storing 0, every supply and temperature

.include process.spice
.include ../../spice/sram_cell.spice
.param vdd=1.8

vsup vdd 0 {vdd}

* hold: row and column lines at vss, rbl precharged
xone 0 0 0 0 vdd vdd 0 sram_cell
xzero 0 0 0 0 vdd vdd 0 sram_cell

* the high nodes are held at vdd through the operating point, where their on pfet keeps them,
* because nodesets alone let the solver put both cells in the same state
.ic v(xone.q)={vdd} v(xzero.qb)={vdd}
.nodeset v(xone.qb)=0 v(xone.a0)=0 v(xone.a1)=0 v(xzero.q)=0 v(xzero.a0)=0 v(xzero.a1)=0

.control
option num_threads=1
foreach supply 1.62 1.98
  foreach celsius 0 70
    alterparam vdd = $supply
    reset
    * reset restores the default gmin, which lifts the floating nodes
    option gmin=1e-18 temp = $celsius
    tran 10p 20p
    let qb_of_one_v = v(xone.qb)[0]
    let q_of_zero_v = v(xzero.q)[0]
    let a_of_one_mv = v(xone.a0)[0]*1000
    let a_of_zero_mv = v(xzero.a0)[0]*1000
    let a1_of_one_mv = v(xone.a1)[0]*1000
    echo "point $supply V $celsius C"
    print qb_of_one_v q_of_zero_v a_of_one_mv a_of_zero_mv a1_of_one_mv
  end
end
.endc

.end
