macro_read: the whole macro writes two words and reads each back, the access from the clock edge
.include header.spice
.include cells.spice
.include kit_cells.spice
.include top.spice
.include storage_macro.spice
.csparam vdd_v={vdd}

vsup vdd 0 {vdd}

* edges at 2, 12, 22, 32 and 42 ns: idle, write 5a5a to word 10, read it, write a5a5 to
* word 5, read it; inputs switch half a period before each edge
vclk clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vce ce_src 0 pwl(0 0 7n 0 7.05n {vdd})
vwe we_src 0 pwl(0 0 7n 0 7.05n {vdd} 17n {vdd} 17.05n 0 27n 0 27.05n {vdd} 37n {vdd} 37.05n 0)
vfirst first_src 0 pwl(0 0 7n 0 7.05n {vdd} 27n {vdd} 27.05n 0)
vsecond second_src 0 pwl(0 0 27n 0 27.05n {vdd})
xbce ce_src 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xbwe we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xbfirst first_src 0 0 vdd vdd first sky130_fd_sc_hd__buf_8
xbsecond second_src 0 0 vdd vdd second sky130_fd_sc_hd__buf_8

* word 10 on first, word 5 on second; 5a5a on first, a5a5 on second
xdut clk ce we second first second first
+ second first second first first second first second second first second first first second first second
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 sram16x16
* the sequencer idle and the write replica holding its 0 through the operating point, by
* the hold switches of the storage include
shold_xdut_xctl_read_run xdut.xctl.read_run 0 hold_on 0 hold_sw
shold_xdut_xctl_read_run_b xdut.xctl.read_run_b vdd hold_on 0 hold_sw
shold_xdut_xctl_write_run xdut.xctl.write_run 0 hold_on 0 hold_sw
shold_xdut_xctl_write_run_b xdut.xctl.write_run_b vdd hold_on 0 hold_sw
shold_xdut_xctl_done xdut.xctl.done 0 hold_on 0 hold_sw
shold_xdut_xctl_done_b xdut.xctl.done_b vdd hold_on 0 hold_sw
shold_xdut_xctl_back xdut.xctl.back 0 hold_on 0 hold_sw
shold_xdut_xctl_back_b xdut.xctl.back_b vdd hold_on 0 hold_sw
shold_xdut_xctl_xrep_qb xdut.xctl.xrep.qb vdd hold_on 0 hold_sw
.include loads.spice

.control
option num_threads=1 klu gmin=1e-15 itl1=200 gminsteps=20 srcsteps=20
optran 1 1 1 0 10u 0
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xdut.xctl.write_run) v(xdut.xctl.read_run) v(xdut.pc_b)
foreach word 10 5
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xdut.xarr.xr{$word}c{$bit}_q) v(xdut.xarr.xr{$word}c{$bit}_qb)
  end
end
tran 100p 50n
let half = vdd_v/2
set half = "$&half"

* every dout at its level at the end of each read, and the slowest of the bits that the read
* must move; a failed measure keeps the value set before it, which counts as a failure
let high_band = 0.9*vdd_v
let low_band = 0.1*vdd_v
let access = 0
let failed = 0
let previous = 0
let edge = 3
foreach data 23130 42405
  let t_clk = 0
  meas tran t_clk when v(clk)=$half rise=$&edge
  let window = t_clk + 7.5e-9
  let bit = 0
  repeat 16
    set node = "dout$&bit"
    let word = $data
    let part = floor(word / 2^bit)
    let expected = part - 2*floor(part/2)
    let part = floor(previous / 2^bit)
    let before = part - 2*floor(part/2)
    let level = vdd_v/2
    meas tran level find v($node) at=$&window
    let failed = failed + ((expected*(level lt high_band) + (1 - expected)*(level gt low_band)) gt 0)
    if expected ne before
      let t_bit = 0
      meas tran t_bit when v($node)=$half cross=1 from=$&t_clk to=$&window
      let failed = failed + (t_bit eq 0)
      if t_bit - t_clk gt access
        let access = t_bit - t_clk
      end
    end
    let bit = bit + 1
  end
  let previous = $data
  let edge = edge + 2
end

* each write: from its edge to the last storage node of the word into the band of its new
* level, and to the end of the write sequence; each read: from its edge to the precharge back
* on. A node that ends outside its band, or a net that is missing, fails the run.
let write = 0
let cycle = 0
let edge = 2
foreach word 10 5
  let data = 23130*($word eq 10) + 42405*($word eq 5)
  let t_clk = 0
  meas tran t_clk when v(clk)=$half rise=$&edge
  let window = t_clk + 9e-9
  let t_idle = window
  meas tran t_idle when v(xdut.xctl.write_run)=$half fall=1 from=$&t_clk to=$&window
  let cycle = cycle + (t_idle - t_clk - cycle)*(t_idle - t_clk gt cycle)
  let bit = 0
  repeat 16
    let part = floor(data / 2^bit)
    let value = part - 2*floor(part/2)
    set cell = "xdut.xarr.xr{$word}c$&bit"
    foreach side 0 1
      set node = q
      if $side eq 1
        set node = qb
      end
      let high = value + (1 - 2*value)*$side
      let level = vdd_v/2
      meas tran level find v({$cell}_$node) at=$&window
      let failed = failed + (high*(level lt high_band) + (1 - high)*(level gt low_band) gt 0)
      let band = low_band + (high_band - low_band)*high
      let t_in = t_clk
      meas tran t_in when v({$cell}_$node)=$&band cross=last from=$&t_clk to=$&window
      let write = write + (t_in - t_clk - write)*(t_in - t_clk gt write)
    end
    let bit = bit + 1
  end
  let t_clk = 0
  let edge = edge + 1
  meas tran t_clk when v(clk)=$half rise=$&edge
  let window = t_clk + 9e-9
  let t_idle = window
  meas tran t_idle when v(xdut.pc_b)=$half fall=1 from=$&t_clk to=$&window
  let cycle = cycle + (t_idle - t_clk - cycle)*(t_idle - t_clk gt cycle)
  let edge = edge + 1
end
let write_ns = write*1e9
let cycle_ns = cycle*1e9

* 5a5a into word 10, then a5a5 into word 5, so the second read moves every bit
let transistor_access_ns = access*1e9 + 1e3*(failed gt 0)
print transistor_access_ns failed write_ns cycle_ns
.endc

.end
