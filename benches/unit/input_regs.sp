input_regs unit bench: clock to q, setup 0.3 ns and hold 0.2 ns, and din held while we is low

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/input_regs.spice
.temp 27
.param vdd=1.8

vsup vdd 0 {vdd}

* clock rises every 4 ns from 2 ns
vsclk sclk 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 1.9n 4n)

* data set up early for edges 1 to 3, then valid at the pins only for less than 0.3 ns before and 0.2 ns after edges 4 and 5
vseven seven 0 pwl(0 {vdd} 3.95n {vdd} 4.05n 0 7.95n 0 8.05n {vdd} 13.7n {vdd} 13.8n 0 14.15n 0 14.25n {vdd} 15.95n {vdd} 16.05n 0 17.73n 0 17.83n {vdd} 18.15n {vdd} 18.25n 0)
vsodd sodd 0 pwl(0 0 3.95n 0 4.05n {vdd} 7.95n {vdd} 8.05n 0 13.7n 0 13.8n {vdd} 14.15n {vdd} 14.25n 0 15.95n 0 16.05n {vdd} 17.73n {vdd} 17.83n 0 18.15n 0 18.25n {vdd})

* we high for edges 1 to 3, low for edge 4 and high for edge 5, with the same short windows
vswe swe 0 pwl(0 {vdd} 13.7n {vdd} 13.8n 0 14.15n 0 14.25n {vdd} 15.95n {vdd} 16.05n 0 17.73n 0 17.83n {vdd} 18.15n {vdd} 18.25n 0)

* drivers
xbclk sclk 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbce seven 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xbwe swe 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xba0 seven 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 sodd 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xba2 seven 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xba3 sodd 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbd0 seven 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1 sodd 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2 seven 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3 sodd 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd4 seven 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd5 sodd 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbd6 seven 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbd7 sodd 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xbd8 seven 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
xbd9 sodd 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
xbd10 seven 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
xbd11 sodd 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
xbd12 seven 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
xbd13 sodd 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
xbd14 seven 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
xbd15 sodd 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_2

xdut clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ce_q we_q a0_q a1_q a2_q a3_q d0_q d1_q d2_q d3_q d4_q d5_q d6_q d7_q d8_q d9_q d10_q d11_q d12_q d13_q d14_q d15_q vdd 0 input_regs

* output loads
cce ce_q 0 10f
cwe we_q 0 10f
ca0 a0_q 0 10f
ca1 a1_q 0 10f
ca2 a2_q 0 10f
ca3 a3_q 0 10f
cd0 d0_q 0 5f
cd1 d1_q 0 5f
cd2 d2_q 0 5f
cd3 d3_q 0 5f
cd4 d4_q 0 5f
cd5 d5_q 0 5f
cd6 d6_q 0 5f
cd7 d7_q 0 5f
cd8 d8_q 0 5f
cd9 d9_q 0 5f
cd10 d10_q 0 5f
cd11 d11_q 0 5f
cd12 d12_q 0 5f
cd13 d13_q 0 5f
cd14 d14_q 0 5f
cd15 d15_q 0 5f

.csparam vdd_v={vdd}

.control
option num_threads=1
let half = vdd_v/2
set half = "$&half"
tran 1p 20n

* clock edges
meas tran t_clk1 when v(clk)=$half rise=1
meas tran t_clk2 when v(clk)=$half rise=2
meas tran t_clk3 when v(clk)=$half rise=3
meas tran t_clk4 when v(clk)=$half rise=4
meas tran t_clk5 when v(clk)=$half rise=5

* clock to q, slowest output on each edge; we stays high over edges 2 and 3
let clk_q = 0
foreach name ce a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
  meas tran t_q2 when v({$name}_q)=$half cross=1 from=t_clk2
  meas tran t_q3 when v({$name}_q)=$half cross=1 from=t_clk3
  let delay = t_q2 - t_clk2
  let clk_q = clk_q + (delay - clk_q)*(delay gt clk_q)
  let delay = t_q3 - t_clk3
  let clk_q = clk_q + (delay - clk_q)*(delay gt clk_q)
end
let clk_q_ns = clk_q*1e9

* captured values just before the next edge, edges 1 to 5
* din keeps its edge 3 value over edge 4, where we is low
compose even values 1 0 1 0 1
compose odd values 0 1 0 1 0
compose even_din values 1 0 1 1 1
compose odd_din values 0 1 0 0 0
compose we_want values 1 1 1 0 1
let errors = 0
let index = 0
foreach name ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
  let want = even
  if index - 2*floor(index/2) eq 1
    let want = odd
  end
  if index gt 5
    let want = even_din
    if index - 2*floor(index/2) eq 1
      let want = odd_din
    end
  end
  if index eq 1
    let want = we_want
  end
  meas tran v1 find v({$name}_q) at=5.9n
  meas tran v2 find v({$name}_q) at=9.9n
  meas tran v3 find v({$name}_q) at=13.9n
  meas tran v4 find v({$name}_q) at=17.9n
  meas tran v5 find v({$name}_q) at=19.9n
  let errors = errors + ((v1 gt vdd_v/2) ne want[0]) + ((v2 gt vdd_v/2) ne want[1]) + ((v3 gt vdd_v/2) ne want[2])
  let errors = errors + ((v4 gt vdd_v/2) ne want[3]) + ((v5 gt vdd_v/2) ne want[4])
  let index = index + 1
end

* setup and hold seen at the pins
meas tran t_d4 when v(ce)=$half fall=2
meas tran t_h4 when v(ce)=$half rise=2
meas tran t_d5 when v(ce)=$half rise=3
meas tran t_h5 when v(ce)=$half fall=4
let setup_fall_ns = (t_clk4 - t_d4)*1e9
let hold_fall_ns = (t_h4 - t_clk4)*1e9
let setup_rise_ns = (t_clk5 - t_d5)*1e9
let hold_rise_ns = (t_h5 - t_clk5)*1e9

print clk_q_ns setup_rise_ns hold_rise_ns setup_fall_ns hold_fall_ns errors
.endc
.end
