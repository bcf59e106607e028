row_decoder unit bench: two decodes with rwl and wwl pulses

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/row_decoder.spice
.temp 27
.param vdd=1.8

vsup vdd 0 {vdd}

* address 0 to 5 at 1 ns, then 5 to 10 at 6 ns, sources inverted by the drivers
vsa0 sa0 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 6n 0 6.05n {vdd})
vsa1 sa1 0 pwl(0 {vdd} 1n {vdd} 1.05n {vdd} 6n {vdd} 6.05n 0)
vsa2 sa2 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 6n 0 6.05n {vdd})
vsa3 sa3 0 pwl(0 {vdd} 1n {vdd} 1.05n {vdd} 6n {vdd} 6.05n 0)

* enables, high pulses after the drivers
vsrwl_en srwl_en 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 2.6n 0 2.65n {vdd} 7n {vdd} 7.05n 0 7.6n 0 7.65n {vdd})
vswwl_en swwl_en 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 9n 0 9.05n {vdd})

* drivers
xia0 sa0 0 0 vdd vdd a0 sky130_fd_sc_hd__inv_2
xia1 sa1 0 0 vdd vdd a1 sky130_fd_sc_hd__inv_2
xia2 sa2 0 0 vdd vdd a2 sky130_fd_sc_hd__inv_2
xia3 sa3 0 0 vdd vdd a3 sky130_fd_sc_hd__inv_2
xirwl_en srwl_en 0 0 vdd vdd rwl_en sky130_fd_sc_hd__inv_8
xiwwl_en swwl_en 0 0 vdd vdd wwl_en sky130_fd_sc_hd__inv_8

xdut a0 a1 a2 a3 rwl_en wwl_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 row_decoder

* row line loads
crwl0 rwl0 0 50f
cwwl0 wwl0 0 185f
crwl1 rwl1 0 50f
cwwl1 wwl1 0 185f
crwl2 rwl2 0 50f
cwwl2 wwl2 0 185f
crwl3 rwl3 0 50f
cwwl3 wwl3 0 185f
crwl4 rwl4 0 50f
cwwl4 wwl4 0 185f
crwl5 rwl5 0 50f
cwwl5 wwl5 0 185f
crwl6 rwl6 0 50f
cwwl6 wwl6 0 185f
crwl7 rwl7 0 50f
cwwl7 wwl7 0 185f
crwl8 rwl8 0 50f
cwwl8 wwl8 0 185f
crwl9 rwl9 0 50f
cwwl9 wwl9 0 185f
crwl10 rwl10 0 50f
cwwl10 wwl10 0 185f
crwl11 rwl11 0 50f
cwwl11 wwl11 0 185f
crwl12 rwl12 0 50f
cwwl12 wwl12 0 185f
crwl13 rwl13 0 50f
cwwl13 wwl13 0 185f
crwl14 rwl14 0 50f
cwwl14 wwl14 0 185f
crwl15 rwl15 0 50f
cwwl15 wwl15 0 185f

.csparam vdd_v={vdd}

.control
option num_threads=1
let half = vdd_v/2
let low = 0.1*vdd_v
let high = 0.9*vdd_v
set half = "$&half"
set low = "$&low"
set high = "$&high"
tran 1p 10n

* decode, last address bit to row select
meas tran t_a0 when v(a0)=$half fall=1 from=5.5n
meas tran t_a1 when v(a1)=$half rise=1 from=5.5n
meas tran t_a2 when v(a2)=$half fall=1 from=5.5n
meas tran t_a3 when v(a3)=$half rise=1 from=5.5n
let t_addr = t_a0 + (t_a1 - t_a0)*(t_a1 gt t_a0)
let t_addr = t_addr + (t_a2 - t_addr)*(t_a2 gt t_addr)
let t_addr = t_addr + (t_a3 - t_addr)*(t_a3 gt t_addr)
meas tran t_on when v(xdut.xrow10.sel)=$half rise=1 from=5.5n
meas tran t_off when v(xdut.xrow5.sel)=$half fall=1 from=5.5n
let t_sel = t_on + (t_off - t_on)*(t_off gt t_on)
let dec_ns = (t_sel - t_addr)*1e9

* enable to row line
meas tran t_en when v(rwl_en)=$half rise=1 from=6.5n
meas tran t_wl when v(rwl10)=$half rise=1 from=6.5n
meas tran t_enf when v(rwl_en)=$half fall=1 from=6.5n
meas tran t_wlf when v(rwl10)=$half fall=1 from=6.5n
let en_rwl_ns = (t_wl - t_en)*1e9
let en_rwl_fall_ns = (t_wlf - t_enf)*1e9
meas tran t_wen when v(wwl_en)=$half rise=1 from=6.5n
meas tran t_wwl when v(wwl10)=$half rise=1 from=6.5n
meas tran t_wenf when v(wwl_en)=$half fall=1 from=6.5n
meas tran t_wwlf when v(wwl10)=$half fall=1 from=6.5n
let en_wwl_ns = (t_wwl - t_wen)*1e9
let en_wwl_fall_ns = (t_wwlf - t_wenf)*1e9
meas tran t_r10 when v(wwl10)=$low rise=1 from=6.5n
meas tran t_r90 when v(wwl10)=$high rise=1 from=6.5n
meas tran t_f90 when v(wwl10)=$high fall=1 from=6.5n
meas tran t_f10 when v(wwl10)=$low fall=1 from=6.5n
let wwl_rise_ps = (t_r90 - t_r10)*1e12
let wwl_fall_ps = (t_f10 - t_f90)*1e12

* unselected lines, whole of each cycle
let glitch = 0
foreach line rwl wwl
  foreach row 0 1 2 3 4 6 7 8 9 11 12 13 14 15
    meas tran peak max v($line$row) from=0.5n to=10n
    let glitch = glitch + (peak - glitch)*(peak gt glitch)
  end
  meas tran peak max v({$line}5) from=5.5n to=10n
  let glitch = glitch + (peak - glitch)*(peak gt glitch)
  meas tran peak max v({$line}10) from=0.5n to=5.5n
  let glitch = glitch + (peak - glitch)*(peak gt glitch)
end
let glitch_mv = glitch*1000

print dec_ns en_rwl_ns en_rwl_fall_ns en_wwl_ns en_wwl_fall_ns wwl_rise_ps wwl_fall_ps glitch_mv
.endc
.end
