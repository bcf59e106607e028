foot ratio: leakage balance at the access nodes of the cell, at the cell's own sizes

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice sf
.temp 70
.param vdd=1.98

vsup vdd 0 {vdd}
* the access node, swept from just below vss so that a level near vss has a crossing to find
va a 0 0
* a stored 0's q at the retention limit, for ma0's drain
vq q 0 0.1

* stored 0: mp0 off lifts q, ma0 passes it into a0, the foot and mr0 sink it
vm_mp0 vdd p_mp0 0
xmp0 0 vdd p_mp0 p_mp0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
vm_ma0 q d_ma0 0
xma0 d_ma0 0 a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.27 as=0.14 pd=2.54 ps=1.28
vm_foot a s_foot 0
xmf 0 0 s_foot s_foot sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
vm_mr0 a d_mr0 0
xmr0 d_mr0 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.14 as=0.145 pd=1.28 ps=1.29
vm_well a n_well 0
xdwell 0 n_well sky130_fd_pr__model__parasitic__diode_pd2nw area=1.3272 perim=4.84

* stored 1: ma0 off from the high q into a0, mr0 alone sinks it (the foot's gate is high)
vm_ma0_off vdd d_off 0
xma0_off d_off 0 a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.27 as=0.14 pd=2.54 ps=1.28

.control
option num_threads=1 gmin=1e-18
dc va -1e-5 0.06 2e-6

* currents in pA, each positive in its own direction
let mp0 = i(vm_mp0)
let ma0 = i(vm_ma0)
let foot = i(vm_foot)
let mr0 = i(vm_mr0)
let well = i(vm_well)
let ma0_off = i(vm_ma0_off)
foreach level 20 40
  let at = $level/1000
  meas dc mp0_$level find mp0 at=at
  meas dc ma0_$level find ma0 at=at
  meas dc foot_$level find foot at=at
  meas dc mr0_$level find mr0 at=at
  meas dc well_$level find well at=at
  meas dc off_$level find ma0_off at=at
  let mp0_pa = mp0_$level*1e12
  let ma0_q100_pa = ma0_$level*1e12
  let foot_pa = foot_$level*1e12
  let mr0_pa = mr0_$level*1e12
  let well_fa = well_$level*1e15
  let ma0_off_pa = off_$level*1e12
  echo "access node at $level mV"
  print mp0_pa ma0_q100_pa foot_pa mr0_pa well_fa ma0_off_pa
  * the paper's ratio on the new path: the widest ma0, per um of foot, whose current into a0
  * with q at 0.1 V the foot alone sinks at this level; the cell has 1/0.42 = 2.38
  let access_per_foot_um = (foot_$level/0.42)/ma0_$level
  * the narrowest foot that, with mr0, sinks mp0's leakage at this level, zero where mr0 alone
  * does
  let short = 0.42*(mp0_$level - mr0_$level)/foot_$level
  let foot_min_um = (short + abs(short))/2
  print access_per_foot_um foot_min_um
end

* levels where the access node settles: a stored 0's a0 where the foot and mr0 sink mp0's
* leakage, and a stored 1's where mr0 sinks ma0's leakage from the high q
let stored0 = foot + mr0 + well - mp0
let stored1 = mr0 + well - ma0_off
meas dc a_of_zero when stored0=0
meas dc a_of_one when stored1=0
let a_of_zero_mv = a_of_zero*1000
let a_of_one_mv = a_of_one*1000
* ma0 with its source at the settled a0, against mp0's leakage, q at 0.1 V
meas dc ma0_settled find ma0 at=a_of_zero
let ma0_to_mp0_settled = ma0_settled/mp0_20
print a_of_zero_mv a_of_one_mv ma0_to_mp0_settled
.endc

.end
