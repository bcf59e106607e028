registers: input register clock to output, setup and hold
.include header.spice
.include cells.spice
.include kit_cells.spice

.param t_flip=7n t_back=30n
.csparam vdd_v={vdd}

vsup vdd 0 {vdd}

* clock and inputs through kit buffers, ce and we held high so that the din clock runs
* the data under test flips at t_rise (first edge at 2 ns, tested edge at 12 ns) and flips
* back at t_back, half the bits rising and half falling
vclk clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vce ce 0 {vdd}
vpulse pulse_b 0 {vdd}
vwe we 0 {vdd}
vrise rise_src 0 pwl(0 0 {t_flip} 0 {t_flip+50p} {vdd} {t_back} {vdd} {t_back+50p} 0)
vfall fall_src 0 pwl(0 {vdd} {t_flip} {vdd} {t_flip+50p} 0 {t_back} 0 {t_back+50p} {vdd})
xbrise rise_src 0 0 vdd vdd rise sky130_fd_sc_hd__buf_2
xbfall fall_src 0 0 vdd vdd fall sky130_fd_sc_hd__buf_2

* registers, loaded by the control's input gates and the predecoders
xregs clk ce we rise fall rise fall rise fall rise fall rise fall rise fall rise fall rise fall rise fall rise fall
+ ce_q we_q a0_q a1_q a2_q a3_q d0_q d1_q d2_q d3_q d4_q d5_q d6_q d7_q d8_q d9_q d10_q d11_q d12_q d13_q d14_q d15_q vdd 0 input_regs
xplo a0_q a1_q plo0 plo1 plo2 plo3 vdd 0 rdec_pre
xphi a2_q a3_q phi0 phi1 phi2 phi3 vdd 0 rdec_pre
xceb ce_q ce_b vdd 0 ctl_inv
xweb we_q we_b vdd 0 ctl_inv
xsetr pulse_b ce_b we_q set_read vdd 0 ctl_nor3
cd0 d0_q 0 8f
cd1 d1_q 0 8f
cd14 d14_q 0 8f
cd15 d15_q 0 8f

.control
option num_threads=1 klu itl1=200 gminsteps=20 srcsteps=20
save v(clk) v(rise) v(fall) v(a0_q) v(a1_q) v(d0_q) v(d1_q) v(d14_q) v(d15_q) v(a2_q) v(a3_q)
let half = vdd_v/2
set half = "$&half"

* clock to output of the address, which leads the read, data long before the edge
alterparam t_flip = 7n
alterparam t_back = 30n
reset
tran 20p 16n
meas tran t_clk when v(clk)=$half rise=2
meas tran t_a0 when v(a0_q)=$half rise=1 from=10n
meas tran t_a1 when v(a1_q)=$half fall=1 from=10n
let slowest = t_a0
if t_a1 gt slowest
  let slowest = t_a1
end
* the searches start from this capture, so it must be right
let n = length(time) - 1
let wrong = (v(a0_q)[n] lt $half) + (v(a1_q)[n] gt $half) + (v(d0_q)[n] lt $half) + (v(d1_q)[n] gt $half)
let wrong = wrong + (v(d14_q)[n] lt $half) + (v(d15_q)[n] gt $half) + (v(a2_q)[n] lt $half) + (v(a3_q)[n] gt $half)
if wrong eq 0
  let clock_to_q_ns = (slowest - t_clk)*1e9
  print clock_to_q_ns
end

* setup: the latest flip before the edge that is still captured, by bisection
* each tran starts a new plot, so the search is kept in shell variables
set early = 1.5e-9
set late = -0.5e-9
repeat 6
  let lead = ($early + $late)/2
  let t = 12e-9 - lead
  alterparam t_flip = $&t
  alterparam t_back = 30n
  set lead = "$&lead"
  reset
  tran 20p 16n
  let n = length(time) - 1
  let wrong = (v(a0_q)[n] lt $half) + (v(a1_q)[n] gt $half) + (v(d0_q)[n] lt $half) + (v(d1_q)[n] gt $half)
  let wrong = wrong + (v(d14_q)[n] lt $half) + (v(d15_q)[n] gt $half) + (v(a2_q)[n] lt $half) + (v(a3_q)[n] gt $half)
  if wrong gt 0
    set late = "$lead"
  else
    set early = "$lead"
  end
end
let setup_ns = $early*1e9
print setup_ns

* hold: the earliest flip back after the edge that leaves the captured value, by bisection
set early = -0.5e-9
set late = 1.5e-9
repeat 6
  let lag = ($early + $late)/2
  let t = 12e-9 + lag
  alterparam t_flip = 7n
  alterparam t_back = $&t
  set lag = "$&lag"
  reset
  tran 20p 16n
  let n = length(time) - 1
  let wrong = (v(a0_q)[n] lt $half) + (v(a1_q)[n] gt $half) + (v(d0_q)[n] lt $half) + (v(d1_q)[n] gt $half)
  let wrong = wrong + (v(d14_q)[n] lt $half) + (v(d15_q)[n] gt $half) + (v(a2_q)[n] lt $half) + (v(a3_q)[n] gt $half)
  if wrong gt 0
    set early = "$lag"
  else
    set late = "$lag"
  end
end
let hold_ns = $late*1e9
print hold_ns
.endc

.end
