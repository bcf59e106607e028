foot ratio: leakage balance of the foot against the access device at sf, 1.98 V, 70 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice sf
.temp 70
.param vdd=1.98

vsup vdd 0 {vdd}
va a 0 0

* access device off: gate at vss, drain at the high storage node, source on the access node
xacc15 vdd 0 a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_acc50 a a50 0
xacc50 vdd 0 a50 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* foot at zero body bias: source and body on the access node, gate on the stored 0, drain at vss
vm_foot a af 0
xfoot 0 0 af af sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* storage pfet off, gate at vdd, drain on a stored 0, at two lengths
vm_p15 vdd p15 0
xp15 0 vdd p15 p15 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
vm_p50 vdd p50 0
xp50 0 vdd p50 p50 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

.control
option num_threads=1 gmin=1e-18
dc va 0 0.06 0.002
let acc15 = i(va) + i(vm_acc50) + i(vm_foot)
let acc50 = -i(vm_acc50)
let foot = i(vm_foot)
meas dc acc15_20 find acc15 at=0.02
meas dc acc15_40 find acc15 at=0.04
meas dc acc50_20 find acc50 at=0.02
meas dc acc50_40 find acc50 at=0.04
meas dc foot_20 find foot at=0.02
meas dc foot_40 find foot at=0.04
let acc15_20_pa = acc15_20*1e12
let acc15_40_pa = acc15_40*1e12
let acc50_20_pa = acc50_20*1e12
let acc50_40_pa = acc50_40*1e12
let foot_20_pa = foot_20*1e12
let foot_40_pa = foot_40*1e12
print acc15_20_pa acc15_40_pa acc50_20_pa acc50_40_pa foot_20_pa foot_40_pa
* widest access device whose leakage one um of foot sinks with the access node at 20 and 40 mV
let ratio15_20 = foot_20/acc15_20
let ratio15_40 = foot_40/acc15_40
let ratio50_20 = foot_20/acc50_20
let ratio50_40 = foot_40/acc50_40
print ratio15_20 ratio15_40 ratio50_20 ratio50_40
meas dc p15 find i(vm_p15) at=0
meas dc p50 find i(vm_p50) at=0
let storage_pfet_015_pa = p15*1e12
let storage_pfet_050_pa = p50*1e12
let storage_pfet_ratio = p15/p50
print storage_pfet_015_pa storage_pfet_050_pa storage_pfet_ratio
.endc

.end
