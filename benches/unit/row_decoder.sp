row_decoder unit bench: two decodes with wl, wo and wz pulses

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
vswl_en swl_en 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd} 7n {vdd} 7.05n 0 9n 0 9.05n {vdd})
vswo_en swo_en 0 pwl(0 {vdd} 2.2n {vdd} 2.25n 0 2.6n 0 2.65n {vdd} 7.2n {vdd} 7.25n 0 7.6n 0 7.65n {vdd})
vswz_en swz_en 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 3.4n 0 3.45n {vdd} 8n {vdd} 8.05n 0 8.4n 0 8.45n {vdd})

* drivers
xia0 sa0 0 0 vdd vdd a0 sky130_fd_sc_hd__inv_2
xia1 sa1 0 0 vdd vdd a1 sky130_fd_sc_hd__inv_2
xia2 sa2 0 0 vdd vdd a2 sky130_fd_sc_hd__inv_2
xia3 sa3 0 0 vdd vdd a3 sky130_fd_sc_hd__inv_2
xiwl_en swl_en 0 0 vdd vdd wl_en sky130_fd_sc_hd__inv_8
xiwz_en swz_en 0 0 vdd vdd wz_en sky130_fd_sc_hd__inv_8
xiwo_en swo_en 0 0 vdd vdd wo_en sky130_fd_sc_hd__inv_8

xdut a0 a1 a2 a3 wl_en wz_en wo_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wz0 wz1 wz2 wz3 wz4 wz5 wz6 wz7 wz8 wz9 wz10 wz11 wz12 wz13 wz14 wz15 wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15 vdd 0 row_decoder

* row line loads
cwl0 wl0 0 100f
cwz0 wz0 0 70f
cwo0 wo0 0 70f
cwl1 wl1 0 100f
cwz1 wz1 0 70f
cwo1 wo1 0 70f
cwl2 wl2 0 100f
cwz2 wz2 0 70f
cwo2 wo2 0 70f
cwl3 wl3 0 100f
cwz3 wz3 0 70f
cwo3 wo3 0 70f
cwl4 wl4 0 100f
cwz4 wz4 0 70f
cwo4 wo4 0 70f
cwl5 wl5 0 100f
cwz5 wz5 0 70f
cwo5 wo5 0 70f
cwl6 wl6 0 100f
cwz6 wz6 0 70f
cwo6 wo6 0 70f
cwl7 wl7 0 100f
cwz7 wz7 0 70f
cwo7 wo7 0 70f
cwl8 wl8 0 100f
cwz8 wz8 0 70f
cwo8 wo8 0 70f
cwl9 wl9 0 100f
cwz9 wz9 0 70f
cwo9 wo9 0 70f
cwl10 wl10 0 100f
cwz10 wz10 0 70f
cwo10 wo10 0 70f
cwl11 wl11 0 100f
cwz11 wz11 0 70f
cwo11 wo11 0 70f
cwl12 wl12 0 100f
cwz12 wz12 0 70f
cwo12 wo12 0 70f
cwl13 wl13 0 100f
cwz13 wz13 0 70f
cwo13 wo13 0 70f
cwl14 wl14 0 100f
cwz14 wz14 0 70f
cwo14 wo14 0 70f
cwl15 wl15 0 100f
cwz15 wz15 0 70f
cwo15 wo15 0 70f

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
meas tran t_en when v(wl_en)=$half rise=1 from=6.5n
meas tran t_wl when v(wl10)=$half rise=1 from=6.5n
meas tran t_enf when v(wl_en)=$half fall=1 from=6.5n
meas tran t_wlf when v(wl10)=$half fall=1 from=6.5n
let en_wl_ns = (t_wl - t_en)*1e9
let en_wl_fall_ns = (t_wlf - t_enf)*1e9
meas tran t_r10 when v(wl10)=$low rise=1 from=6.5n
meas tran t_r90 when v(wl10)=$high rise=1 from=6.5n
meas tran t_f90 when v(wl10)=$high fall=1 from=6.5n
meas tran t_f10 when v(wl10)=$low fall=1 from=6.5n
let wl_rise_ps = (t_r90 - t_r10)*1e12
let wl_fall_ps = (t_f10 - t_f90)*1e12
meas tran t_woen when v(wo_en)=$half rise=1 from=6.5n
meas tran t_wo when v(wo10)=$half rise=1 from=6.5n
meas tran t_wzen when v(wz_en)=$half rise=1 from=6.5n
meas tran t_wz when v(wz10)=$half rise=1 from=6.5n
let en_wo_ns = (t_wo - t_woen)*1e9
let en_wz_ns = (t_wz - t_wzen)*1e9

* unselected lines, whole of each cycle
let glitch = 0
foreach line wl wz wo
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

print dec_ns en_wl_ns en_wl_fall_ns wl_rise_ps wl_fall_ps en_wo_ns en_wz_ns glitch_mv
.endc
.end
