registers: input registers' clock to output, and setup and hold at the macro's pins
.include header.spice
.include cells.spice
.include kit_cells.spice

* four sources: ar (addr0, addr2), af (addr1, addr3), dr (even din), df (odd din); each starts at
* <source>_start (0 or 1 of vdd), flips at t_<source>_flip and flips back at t_<source>_back
.param ar_start=0 af_start=1 dr_start=0 df_start=1
.param t_ar_flip=4.5n t_af_flip=4.5n t_dr_flip=4.5n t_df_flip=4.5n
.param t_ar_back=30n t_af_back=30n t_dr_back=30n t_df_back=30n
.csparam vdd_v={vdd}

vsup vdd 0 {vdd}

* clk: the first edge (2 ns) captures the old data, the tested edge is at 7 ns at the source;
* a clkbuf_4 drives the pin, loaded by the registers' clock buffer and gate and the control's
* clock input as in the macro
vclk clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 2.4n 5n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xctlclk clk clk_late vdd 0 ctl_delay
xctlclk2 clk_late clk_later vdd 0 ctl_delay

* every input pin has its own buf_2, fed by a 100 ps ramp; ce and we stay high, so that the
* din clock runs in both cycles
vce ce_src 0 {vdd}
vwe we_src 0 {vdd}
xbce ce_src 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xbwe we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
var ar_src 0 pwl(0 {vdd*ar_start} {t_ar_flip} {vdd*ar_start} {t_ar_flip+100p} {vdd*(1-ar_start)}
+ {t_ar_back} {vdd*(1-ar_start)} {t_ar_back+100p} {vdd*ar_start})
vaf af_src 0 pwl(0 {vdd*af_start} {t_af_flip} {vdd*af_start} {t_af_flip+100p} {vdd*(1-af_start)}
+ {t_af_back} {vdd*(1-af_start)} {t_af_back+100p} {vdd*af_start})
vdr dr_src 0 pwl(0 {vdd*dr_start} {t_dr_flip} {vdd*dr_start} {t_dr_flip+100p} {vdd*(1-dr_start)}
+ {t_dr_back} {vdd*(1-dr_start)} {t_dr_back+100p} {vdd*dr_start})
vdf df_src 0 pwl(0 {vdd*df_start} {t_df_flip} {vdd*df_start} {t_df_flip+100p} {vdd*(1-df_start)}
+ {t_df_back} {vdd*(1-df_start)} {t_df_back+100p} {vdd*df_start})
xba0 ar_src 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
xba1 af_src 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
xba2 ar_src 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
xba3 af_src 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2
xbd0 dr_src 0 0 vdd vdd din0 sky130_fd_sc_hd__buf_2
xbd1 df_src 0 0 vdd vdd din1 sky130_fd_sc_hd__buf_2
xbd2 dr_src 0 0 vdd vdd din2 sky130_fd_sc_hd__buf_2
xbd3 df_src 0 0 vdd vdd din3 sky130_fd_sc_hd__buf_2
xbd4 dr_src 0 0 vdd vdd din4 sky130_fd_sc_hd__buf_2
xbd5 df_src 0 0 vdd vdd din5 sky130_fd_sc_hd__buf_2
xbd6 dr_src 0 0 vdd vdd din6 sky130_fd_sc_hd__buf_2
xbd7 df_src 0 0 vdd vdd din7 sky130_fd_sc_hd__buf_2
xbd8 dr_src 0 0 vdd vdd din8 sky130_fd_sc_hd__buf_2
xbd9 df_src 0 0 vdd vdd din9 sky130_fd_sc_hd__buf_2
xbd10 dr_src 0 0 vdd vdd din10 sky130_fd_sc_hd__buf_2
xbd11 df_src 0 0 vdd vdd din11 sky130_fd_sc_hd__buf_2
xbd12 dr_src 0 0 vdd vdd din12 sky130_fd_sc_hd__buf_2
xbd13 df_src 0 0 vdd vdd din13 sky130_fd_sc_hd__buf_2
xbd14 dr_src 0 0 vdd vdd din14 sky130_fd_sc_hd__buf_2
xbd15 df_src 0 0 vdd vdd din15 sky130_fd_sc_hd__buf_2

* registers, loaded by the control's input gates, the predecoders and the columns' din inputs
xregs clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ ce_q we_q a0_q a1_q a2_q a3_q d0_q d1_q d2_q d3_q d4_q d5_q d6_q d7_q d8_q d9_q d10_q d11_q d12_q d13_q d14_q d15_q vdd 0 input_regs
xplo a0_q a1_q plo0 plo1 plo2 plo3 vdd 0 rdec_pre
xphi a2_q a3_q phi0 phi1 phi2 phi3 vdd 0 rdec_pre
vpulse pulse_b 0 {vdd}
xceb ce_q ce_b vdd 0 ctl_inv
xweb we_q we_b vdd 0 ctl_inv
xsetr pulse_b ce_b we_q set_read vdd 0 ctl_nor3
* a column's din inverter and write drivers, estimated
cd0 d0_q 0 8f
cd1 d1_q 0 8f
cd2 d2_q 0 8f
cd3 d3_q 0 8f
cd4 d4_q 0 8f
cd5 d5_q 0 8f
cd6 d6_q 0 8f
cd7 d7_q 0 8f
cd8 d8_q 0 8f
cd9 d9_q 0 8f
cd10 d10_q 0 8f
cd11 d11_q 0 8f
cd12 d12_q 0 8f
cd13 d13_q 0 8f
cd14 d14_q 0 8f
cd15 d15_q 0 8f

.options itl1=200 gminsteps=20 srcsteps=20

.control
option num_threads=1
save v(clk) v(addr0) v(addr1) v(din0) v(din1) v(a0_q) v(a1_q) v(a2_q) v(a3_q)
+ v(d0_q) v(d1_q) v(d2_q) v(d3_q) v(d4_q) v(d5_q) v(d6_q) v(d7_q)
+ v(d8_q) v(d9_q) v(d10_q) v(d11_q) v(d12_q) v(d13_q) v(d14_q) v(d15_q)
let half = vdd_v/2
set half = "$&half"
set broken = 0

* clock to output of the address, which leads the read, every source flipping 2.5 ns before the edge
tran 10p 9.5n
meas tran t_clk when v(clk)=$half rise=2
meas tran t_a0 when v(a0_q)=$half rise=1 from=6n
meas tran t_a1 when v(a1_q)=$half fall=1 from=6n
let slowest = t_a0
if t_a1 gt slowest
  let slowest = t_a1
end
let n = length(time) - 1
let right = (v(a0_q)[n] gt $half) + (v(a2_q)[n] gt $half) + (v(a1_q)[n] lt $half) + (v(a3_q)[n] lt $half)
let right = right + (v(d0_q)[n] gt $half) + (v(d2_q)[n] gt $half) + (v(d4_q)[n] gt $half) + (v(d6_q)[n] gt $half)
let right = right + (v(d8_q)[n] gt $half) + (v(d10_q)[n] gt $half) + (v(d12_q)[n] gt $half) + (v(d14_q)[n] gt $half)
let right = right + (v(d1_q)[n] lt $half) + (v(d3_q)[n] lt $half) + (v(d5_q)[n] lt $half) + (v(d7_q)[n] lt $half)
let right = right + (v(d9_q)[n] lt $half) + (v(d11_q)[n] lt $half) + (v(d13_q)[n] lt $half) + (v(d15_q)[n] lt $half)
if right eq 20
  let clock_to_q_ns = (slowest - t_clk)*1e9
  print clock_to_q_ns
end

* Every search below counts a run as captured only on positive evidence, so that a transient that
* fails reads as a miss, and it marks the bench broken unless the run reached its end. Each tran
* starts a new plot, so the search is kept in shell variables, and the plots are dropped before
* each run so that a failed one cannot leave the last run's waves in place. Leads and lags are
* bisected on the sources, 7 times over 0.6 ns, and each capture's figure is taken between the
* 50% crossings of clk and of the pin.

* Setup, with every address pin moving one way and every din pin the other way at the same time,
* the inputs' worst coupling onto the registers' clocks: the lead before the edge of the last
* capture of the new data. Pass 1 has the address rising and din falling, pass 2 the reverse.
foreach rising 1 0
  let level = 1 - $rising
  alterparam ar_start = $&level
  alterparam af_start = $&level
  alterparam dr_start = $rising
  alterparam df_start = $rising
  alterparam t_ar_back = 30n
  alterparam t_af_back = 30n
  alterparam t_dr_back = 30n
  alterparam t_df_back = 30n
  set a_early = 0.4e-9
  set a_late = -0.2e-9
  set d_early = 0.4e-9
  set d_late = -0.2e-9
  set a_setup = none
  set d_setup = none
  repeat 7
    let a_lead = ($a_early + $a_late)/2
    let d_lead = ($d_early + $d_late)/2
    let t = 7e-9 - a_lead - 50e-12
    alterparam t_ar_flip = $&t
    alterparam t_af_flip = $&t
    let t = 7e-9 - d_lead - 50e-12
    alterparam t_dr_flip = $&t
    alterparam t_df_flip = $&t
    set a_lead = "$&a_lead"
    set d_lead = "$&d_lead"
    destroy all
    reset
    tran 10p 9.5n
    let n = length(time) - 1
    set ended = 0
    if time[n] gt 9.4e-9
      set ended = 1
    end
    if $ended eq 0
      set broken = 1
    end
    meas tran t_clk when v(clk)=$half rise=2
    meas tran t_a when v(addr0)=$half cross=last
    meas tran t_d when v(din0)=$half cross=last
    if $rising eq 1
      let right = (v(a0_q)[n] gt $half) + (v(a1_q)[n] gt $half) + (v(a2_q)[n] gt $half) + (v(a3_q)[n] gt $half)
    else
      let right = (v(a0_q)[n] lt $half) + (v(a1_q)[n] lt $half) + (v(a2_q)[n] lt $half) + (v(a3_q)[n] lt $half)
    end
    if right eq 4
      set a_early = "$a_lead"
      let pin = (t_clk - t_a)*1e12
      set a_setup = "$&pin"
    else
      set a_late = "$a_lead"
    end
    if $rising eq 1
      let right = (v(d0_q)[n] lt $half) + (v(d1_q)[n] lt $half) + (v(d2_q)[n] lt $half) + (v(d3_q)[n] lt $half)
      let right = right + (v(d4_q)[n] lt $half) + (v(d5_q)[n] lt $half) + (v(d6_q)[n] lt $half) + (v(d7_q)[n] lt $half)
      let right = right + (v(d8_q)[n] lt $half) + (v(d9_q)[n] lt $half) + (v(d10_q)[n] lt $half) + (v(d11_q)[n] lt $half)
      let right = right + (v(d12_q)[n] lt $half) + (v(d13_q)[n] lt $half) + (v(d14_q)[n] lt $half) + (v(d15_q)[n] lt $half)
    else
      let right = (v(d0_q)[n] gt $half) + (v(d1_q)[n] gt $half) + (v(d2_q)[n] gt $half) + (v(d3_q)[n] gt $half)
      let right = right + (v(d4_q)[n] gt $half) + (v(d5_q)[n] gt $half) + (v(d6_q)[n] gt $half) + (v(d7_q)[n] gt $half)
      let right = right + (v(d8_q)[n] gt $half) + (v(d9_q)[n] gt $half) + (v(d10_q)[n] gt $half) + (v(d11_q)[n] gt $half)
      let right = right + (v(d12_q)[n] gt $half) + (v(d13_q)[n] gt $half) + (v(d14_q)[n] gt $half) + (v(d15_q)[n] gt $half)
    end
    if right eq 16
      set d_early = "$d_lead"
      let pin = (t_clk - t_d)*1e12
      set d_setup = "$&pin"
    else
      set d_late = "$d_lead"
    end
  end
  if $rising eq 1
    set address_rise_setup = "$a_setup"
    set din_fall_setup = "$d_setup"
  else
    set address_fall_setup = "$a_setup"
    set din_rise_setup = "$d_setup"
  end
end

* Hold, with each source a group of its own (address and din, rising and falling) so that a
* group's flip back meets the others' pins at rest, which needs the longest hold; for data that
* changed during the cycle (flip at 4.5 ns) and for data already there at its start (flip at
* 0.5 ns, before the first edge). The lag after the edge of the earliest flip back that leaves
* the captured value.
alterparam ar_start = 0
alterparam af_start = 1
alterparam dr_start = 0
alterparam df_start = 1
foreach flip 4.5e-9 0.5e-9
  if $flip lt 1e-9
    set state = steady
  else
    set state = changed
  end
  alterparam t_ar_flip = $flip
  alterparam t_af_flip = $flip
  alterparam t_dr_flip = $flip
  alterparam t_df_flip = $flip
  set ar_early = -0.2e-9
  set af_early = -0.2e-9
  set dr_early = -0.2e-9
  set df_early = -0.2e-9
  set ar_late = 0.4e-9
  set af_late = 0.4e-9
  set dr_late = 0.4e-9
  set df_late = 0.4e-9
  set ar_hold = none
  set af_hold = none
  set dr_hold = none
  set df_hold = none
  repeat 7
    let ar_lag = ($ar_early + $ar_late)/2
    let af_lag = ($af_early + $af_late)/2
    let dr_lag = ($dr_early + $dr_late)/2
    let df_lag = ($df_early + $df_late)/2
    let t = 7e-9 + ar_lag - 50e-12
    alterparam t_ar_back = $&t
    let t = 7e-9 + af_lag - 50e-12
    alterparam t_af_back = $&t
    let t = 7e-9 + dr_lag - 50e-12
    alterparam t_dr_back = $&t
    let t = 7e-9 + df_lag - 50e-12
    alterparam t_df_back = $&t
    set ar_lag = "$&ar_lag"
    set af_lag = "$&af_lag"
    set dr_lag = "$&dr_lag"
    set df_lag = "$&df_lag"
    destroy all
    reset
    tran 10p 9.5n
    let n = length(time) - 1
    set ended = 0
    if time[n] gt 9.4e-9
      set ended = 1
    end
    if $ended eq 0
      set broken = 1
    end
    meas tran t_clk when v(clk)=$half rise=2
    meas tran t_ar when v(addr0)=$half cross=last
    meas tran t_af when v(addr1)=$half cross=last
    meas tran t_dr when v(din0)=$half cross=last
    meas tran t_df when v(din1)=$half cross=last
    let right = (v(a0_q)[n] gt $half) + (v(a2_q)[n] gt $half)
    if right eq 2
      set ar_late = "$ar_lag"
      let pin = (t_ar - t_clk)*1e12
      set ar_hold = "$&pin"
    else
      set ar_early = "$ar_lag"
    end
    let right = (v(a1_q)[n] lt $half) + (v(a3_q)[n] lt $half)
    if right eq 2
      set af_late = "$af_lag"
      let pin = (t_af - t_clk)*1e12
      set af_hold = "$&pin"
    else
      set af_early = "$af_lag"
    end
    let right = (v(d0_q)[n] gt $half) + (v(d2_q)[n] gt $half) + (v(d4_q)[n] gt $half) + (v(d6_q)[n] gt $half)
    let right = right + (v(d8_q)[n] gt $half) + (v(d10_q)[n] gt $half) + (v(d12_q)[n] gt $half) + (v(d14_q)[n] gt $half)
    if right eq 8
      set dr_late = "$dr_lag"
      let pin = (t_dr - t_clk)*1e12
      set dr_hold = "$&pin"
    else
      set dr_early = "$dr_lag"
    end
    let right = (v(d1_q)[n] lt $half) + (v(d3_q)[n] lt $half) + (v(d5_q)[n] lt $half) + (v(d7_q)[n] lt $half)
    let right = right + (v(d9_q)[n] lt $half) + (v(d11_q)[n] lt $half) + (v(d13_q)[n] lt $half) + (v(d15_q)[n] lt $half)
    if right eq 8
      set df_late = "$df_lag"
      let pin = (t_df - t_clk)*1e12
      set df_hold = "$&pin"
    else
      set df_early = "$df_lag"
    end
  end
  set address_rise_{$state}_hold = "$ar_hold"
  set address_fall_{$state}_hold = "$af_hold"
  set din_rise_{$state}_hold = "$dr_hold"
  set din_fall_{$state}_hold = "$df_hold"
end

* a search that never captured leaves 'none', which is no figure, and the bench stops on it
if $broken eq 0
  echo "address_rise_setup_ps = $address_rise_setup"
  echo "address_fall_setup_ps = $address_fall_setup"
  echo "din_rise_setup_ps = $din_rise_setup"
  echo "din_fall_setup_ps = $din_fall_setup"
  echo "address_rise_changed_hold_ps = $address_rise_changed_hold"
  echo "address_fall_changed_hold_ps = $address_fall_changed_hold"
  echo "din_rise_changed_hold_ps = $din_rise_changed_hold"
  echo "din_fall_changed_hold_ps = $din_fall_changed_hold"
  echo "address_rise_steady_hold_ps = $address_rise_steady_hold"
  echo "address_fall_steady_hold_ps = $address_fall_steady_hold"
  echo "din_rise_steady_hold_ps = $din_rise_steady_hold"
  echo "din_fall_steady_hold_ps = $din_fall_steady_hold"
else
  echo "registers: a transient did not reach its end"
end
.endc

.end
