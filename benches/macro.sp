macro: whole sram16x16 writes and reads a pattern at 100 MHz
* written by scripts/gen_benches.py from benches/macro/pattern.vec, do not edit
* scripts/check_pattern.py takes the bench's figures from pattern_waves.txt

.include $ROOT/spice/sram16x16.spice

vsup vdd 0 {vdd}

* clock and inputs through kit buffers
vclk clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10.0n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vce ce_src 0 pwl(0 {0*vdd} 7.000n {0*vdd} 7.050n {1*vdd} 387.000n {1*vdd} 387.050n {0*vdd} 397.000n {0*vdd} 397.050n {1*vdd})
xbce ce_src 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
vwe we_src 0 pwl(0 {0*vdd} 27.000n {0*vdd} 27.050n {1*vdd} 37.000n {1*vdd} 37.050n {0*vdd} 47.000n {0*vdd} 47.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd} 67.000n {0*vdd} 67.050n {1*vdd} 77.000n {1*vdd} 77.050n {0*vdd} 87.000n {0*vdd} 87.050n {1*vdd} 97.000n {1*vdd} 97.050n {0*vdd} 107.000n {0*vdd} 107.050n {1*vdd} 117.000n {1*vdd} 117.050n {0*vdd} 127.000n {0*vdd} 127.050n {1*vdd} 137.000n {1*vdd} 137.050n {0*vdd} 147.000n {0*vdd} 147.050n {1*vdd} 157.000n {1*vdd} 157.050n {0*vdd} 167.000n {0*vdd} 167.050n {1*vdd} 177.000n {1*vdd} 177.050n {0*vdd} 187.000n {0*vdd} 187.050n {1*vdd} 197.000n {1*vdd} 197.050n {0*vdd} 207.000n {0*vdd} 207.050n {1*vdd} 217.000n {1*vdd} 217.050n {0*vdd} 227.000n {0*vdd} 227.050n {1*vdd} 237.000n {1*vdd} 237.050n {0*vdd} 247.000n {0*vdd} 247.050n {1*vdd} 257.000n {1*vdd} 257.050n {0*vdd} 267.000n {0*vdd} 267.050n {1*vdd} 277.000n {1*vdd} 277.050n {0*vdd} 287.000n {0*vdd} 287.050n {1*vdd} 297.000n {1*vdd} 297.050n {0*vdd} 307.000n {0*vdd} 307.050n {1*vdd} 317.000n {1*vdd} 317.050n {0*vdd} 327.000n {0*vdd} 327.050n {1*vdd} 337.000n {1*vdd} 337.050n {0*vdd} 347.000n {0*vdd} 347.050n {1*vdd} 357.000n {1*vdd} 357.050n {0*vdd} 367.000n {0*vdd} 367.050n {1*vdd} 377.000n {1*vdd} 377.050n {0*vdd})
xbwe we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
vaddr0 addr0_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 27.000n {1*vdd} 27.050n {0*vdd} 47.000n {0*vdd} 47.050n {1*vdd} 67.000n {1*vdd} 67.050n {0*vdd} 87.000n {0*vdd} 87.050n {1*vdd} 107.000n {1*vdd} 107.050n {0*vdd} 127.000n {0*vdd} 127.050n {1*vdd} 147.000n {1*vdd} 147.050n {0*vdd} 167.000n {0*vdd} 167.050n {1*vdd} 187.000n {1*vdd} 187.050n {0*vdd} 207.000n {0*vdd} 207.050n {1*vdd} 227.000n {1*vdd} 227.050n {0*vdd} 247.000n {0*vdd} 247.050n {1*vdd} 267.000n {1*vdd} 267.050n {0*vdd} 287.000n {0*vdd} 287.050n {1*vdd} 307.000n {1*vdd} 307.050n {0*vdd} 327.000n {0*vdd} 327.050n {1*vdd} 387.000n {1*vdd} 387.050n {0*vdd} 407.000n {0*vdd} 407.050n {1*vdd} 417.000n {1*vdd} 417.050n {0*vdd} 427.000n {0*vdd} 427.050n {1*vdd})
xbaddr0 addr0_src 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
vaddr1 addr1_src 0 pwl(0 {0*vdd} 17.000n {0*vdd} 17.050n {1*vdd} 27.000n {1*vdd} 27.050n {0*vdd} 67.000n {0*vdd} 67.050n {1*vdd} 107.000n {1*vdd} 107.050n {0*vdd} 147.000n {0*vdd} 147.050n {1*vdd} 187.000n {1*vdd} 187.050n {0*vdd} 227.000n {0*vdd} 227.050n {1*vdd} 267.000n {1*vdd} 267.050n {0*vdd} 307.000n {0*vdd} 307.050n {1*vdd} 367.000n {1*vdd} 367.050n {0*vdd} 417.000n {0*vdd} 417.050n {1*vdd})
xbaddr1 addr1_src 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
vaddr2 addr2_src 0 pwl(0 {0*vdd} 7.000n {0*vdd} 7.050n {1*vdd} 27.000n {1*vdd} 27.050n {0*vdd} 107.000n {0*vdd} 107.050n {1*vdd} 187.000n {1*vdd} 187.050n {0*vdd} 267.000n {0*vdd} 267.050n {1*vdd} 347.000n {1*vdd} 347.050n {0*vdd} 407.000n {0*vdd} 407.050n {1*vdd} 417.000n {1*vdd} 417.050n {0*vdd} 427.000n {0*vdd} 427.050n {1*vdd})
xbaddr2 addr2_src 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
vaddr3 addr3_src 0 pwl(0 {0*vdd} 7.000n {0*vdd} 7.050n {1*vdd} 17.000n {1*vdd} 17.050n {0*vdd} 187.000n {0*vdd} 187.050n {1*vdd} 347.000n {1*vdd} 347.050n {0*vdd} 367.000n {0*vdd} 367.050n {1*vdd} 387.000n {1*vdd} 387.050n {0*vdd} 417.000n {0*vdd} 417.050n {1*vdd})
xbaddr3 addr3_src 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2
vdin0 din0_src 0 pwl(0 {0*vdd} 47.000n {0*vdd} 47.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd} 87.000n {0*vdd} 87.050n {1*vdd} 97.000n {1*vdd} 97.050n {0*vdd} 127.000n {0*vdd} 127.050n {1*vdd} 137.000n {1*vdd} 137.050n {0*vdd} 167.000n {0*vdd} 167.050n {1*vdd} 177.000n {1*vdd} 177.050n {0*vdd} 207.000n {0*vdd} 207.050n {1*vdd} 217.000n {1*vdd} 217.050n {0*vdd} 247.000n {0*vdd} 247.050n {1*vdd} 257.000n {1*vdd} 257.050n {0*vdd} 287.000n {0*vdd} 287.050n {1*vdd} 297.000n {1*vdd} 297.050n {0*vdd} 327.000n {0*vdd} 327.050n {1*vdd} 337.000n {1*vdd} 337.050n {0*vdd})
xbdin0 din0_src 0 0 vdd vdd din0 sky130_fd_sc_hd__buf_2
vdin1 din1_src 0 pwl(0 {0*vdd} 47.000n {0*vdd} 47.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd} 67.000n {0*vdd} 67.050n {1*vdd} 77.000n {1*vdd} 77.050n {0*vdd} 127.000n {0*vdd} 127.050n {1*vdd} 137.000n {1*vdd} 137.050n {0*vdd} 147.000n {0*vdd} 147.050n {1*vdd} 157.000n {1*vdd} 157.050n {0*vdd} 207.000n {0*vdd} 207.050n {1*vdd} 217.000n {1*vdd} 217.050n {0*vdd} 227.000n {0*vdd} 227.050n {1*vdd} 237.000n {1*vdd} 237.050n {0*vdd} 287.000n {0*vdd} 287.050n {1*vdd} 297.000n {1*vdd} 297.050n {0*vdd} 307.000n {0*vdd} 307.050n {1*vdd} 317.000n {1*vdd} 317.050n {0*vdd} 347.000n {0*vdd} 347.050n {1*vdd} 357.000n {1*vdd} 357.050n {0*vdd})
xbdin1 din1_src 0 0 vdd vdd din1 sky130_fd_sc_hd__buf_2
vdin2 din2_src 0 pwl(0 {0*vdd} 27.000n {0*vdd} 27.050n {1*vdd} 37.000n {1*vdd} 37.050n {0*vdd} 127.000n {0*vdd} 127.050n {1*vdd} 137.000n {1*vdd} 137.050n {0*vdd} 147.000n {0*vdd} 147.050n {1*vdd} 157.000n {1*vdd} 157.050n {0*vdd} 167.000n {0*vdd} 167.050n {1*vdd} 177.000n {1*vdd} 177.050n {0*vdd} 187.000n {0*vdd} 187.050n {1*vdd} 197.000n {1*vdd} 197.050n {0*vdd} 287.000n {0*vdd} 287.050n {1*vdd} 297.000n {1*vdd} 297.050n {0*vdd} 307.000n {0*vdd} 307.050n {1*vdd} 317.000n {1*vdd} 317.050n {0*vdd} 327.000n {0*vdd} 327.050n {1*vdd} 337.000n {1*vdd} 337.050n {0*vdd} 347.000n {0*vdd} 347.050n {1*vdd} 357.000n {1*vdd} 357.050n {0*vdd})
xbdin2 din2_src 0 0 vdd vdd din2 sky130_fd_sc_hd__buf_2
vdin3 din3_src 0 pwl(0 {0*vdd} 27.000n {0*vdd} 27.050n {1*vdd} 37.000n {1*vdd} 37.050n {0*vdd} 47.000n {0*vdd} 47.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd} 87.000n {0*vdd} 87.050n {1*vdd} 97.000n {1*vdd} 97.050n {0*vdd} 127.000n {0*vdd} 127.050n {1*vdd} 137.000n {1*vdd} 137.050n {0*vdd} 167.000n {0*vdd} 167.050n {1*vdd} 177.000n {1*vdd} 177.050n {0*vdd} 227.000n {0*vdd} 227.050n {1*vdd} 237.000n {1*vdd} 237.050n {0*vdd} 267.000n {0*vdd} 267.050n {1*vdd} 277.000n {1*vdd} 277.050n {0*vdd} 307.000n {0*vdd} 307.050n {1*vdd} 317.000n {1*vdd} 317.050n {0*vdd})
xbdin3 din3_src 0 0 vdd vdd din3 sky130_fd_sc_hd__buf_2
vdin4 din4_src 0 pwl(0 {0*vdd} 27.000n {0*vdd} 27.050n {1*vdd} 37.000n {1*vdd} 37.050n {0*vdd} 67.000n {0*vdd} 67.050n {1*vdd} 77.000n {1*vdd} 77.050n {0*vdd} 87.000n {0*vdd} 87.050n {1*vdd} 97.000n {1*vdd} 97.050n {0*vdd} 147.000n {0*vdd} 147.050n {1*vdd} 157.000n {1*vdd} 157.050n {0*vdd} 167.000n {0*vdd} 167.050n {1*vdd} 177.000n {1*vdd} 177.050n {0*vdd} 207.000n {0*vdd} 207.050n {1*vdd} 217.000n {1*vdd} 217.050n {0*vdd} 227.000n {0*vdd} 227.050n {1*vdd} 237.000n {1*vdd} 237.050n {0*vdd} 287.000n {0*vdd} 287.050n {1*vdd} 297.000n {1*vdd} 297.050n {0*vdd} 307.000n {0*vdd} 307.050n {1*vdd} 317.000n {1*vdd} 317.050n {0*vdd} 347.000n {0*vdd} 347.050n {1*vdd} 357.000n {1*vdd} 357.050n {0*vdd})
xbdin4 din4_src 0 0 vdd vdd din4 sky130_fd_sc_hd__buf_2
vdin5 din5_src 0 pwl(0 {0*vdd} 27.000n {0*vdd} 27.050n {1*vdd} 37.000n {1*vdd} 37.050n {0*vdd} 107.000n {0*vdd} 107.050n {1*vdd} 117.000n {1*vdd} 117.050n {0*vdd} 127.000n {0*vdd} 127.050n {1*vdd} 137.000n {1*vdd} 137.050n {0*vdd} 147.000n {0*vdd} 147.050n {1*vdd} 157.000n {1*vdd} 157.050n {0*vdd} 167.000n {0*vdd} 167.050n {1*vdd} 177.000n {1*vdd} 177.050n {0*vdd} 247.000n {0*vdd} 247.050n {1*vdd} 257.000n {1*vdd} 257.050n {0*vdd} 267.000n {0*vdd} 267.050n {1*vdd} 277.000n {1*vdd} 277.050n {0*vdd} 287.000n {0*vdd} 287.050n {1*vdd} 297.000n {1*vdd} 297.050n {0*vdd} 307.000n {0*vdd} 307.050n {1*vdd} 317.000n {1*vdd} 317.050n {0*vdd})
xbdin5 din5_src 0 0 vdd vdd din5 sky130_fd_sc_hd__buf_2
vdin6 din6_src 0 pwl(0 {0*vdd} 67.000n {0*vdd} 67.050n {1*vdd} 77.000n {1*vdd} 77.050n {0*vdd} 107.000n {0*vdd} 107.050n {1*vdd} 117.000n {1*vdd} 117.050n {0*vdd} 147.000n {0*vdd} 147.050n {1*vdd} 157.000n {1*vdd} 157.050n {0*vdd} 207.000n {0*vdd} 207.050n {1*vdd} 217.000n {1*vdd} 217.050n {0*vdd} 247.000n {0*vdd} 247.050n {1*vdd} 257.000n {1*vdd} 257.050n {0*vdd} 287.000n {0*vdd} 287.050n {1*vdd} 297.000n {1*vdd} 297.050n {0*vdd})
xbdin6 din6_src 0 0 vdd vdd din6 sky130_fd_sc_hd__buf_2
vdin7 din7_src 0 pwl(0 {0*vdd} 87.000n {0*vdd} 87.050n {1*vdd} 97.000n {1*vdd} 97.050n {0*vdd} 107.000n {0*vdd} 107.050n {1*vdd} 117.000n {1*vdd} 117.050n {0*vdd} 167.000n {0*vdd} 167.050n {1*vdd} 177.000n {1*vdd} 177.050n {0*vdd} 187.000n {0*vdd} 187.050n {1*vdd} 197.000n {1*vdd} 197.050n {0*vdd} 207.000n {0*vdd} 207.050n {1*vdd} 217.000n {1*vdd} 217.050n {0*vdd} 267.000n {0*vdd} 267.050n {1*vdd} 277.000n {1*vdd} 277.050n {0*vdd} 287.000n {0*vdd} 287.050n {1*vdd} 297.000n {1*vdd} 297.050n {0*vdd} 347.000n {0*vdd} 347.050n {1*vdd} 357.000n {1*vdd} 357.050n {0*vdd})
xbdin7 din7_src 0 0 vdd vdd din7 sky130_fd_sc_hd__buf_2
vdin8 din8_src 0 pwl(0 {0*vdd} 127.000n {0*vdd} 127.050n {1*vdd} 137.000n {1*vdd} 137.050n {0*vdd} 147.000n {0*vdd} 147.050n {1*vdd} 157.000n {1*vdd} 157.050n {0*vdd} 167.000n {0*vdd} 167.050n {1*vdd} 177.000n {1*vdd} 177.050n {0*vdd} 187.000n {0*vdd} 187.050n {1*vdd} 197.000n {1*vdd} 197.050n {0*vdd} 207.000n {0*vdd} 207.050n {1*vdd} 217.000n {1*vdd} 217.050n {0*vdd} 307.000n {0*vdd} 307.050n {1*vdd} 317.000n {1*vdd} 317.050n {0*vdd} 327.000n {0*vdd} 327.050n {1*vdd} 337.000n {1*vdd} 337.050n {0*vdd} 347.000n {0*vdd} 347.050n {1*vdd} 357.000n {1*vdd} 357.050n {0*vdd})
xbdin8 din8_src 0 0 vdd vdd din8 sky130_fd_sc_hd__buf_2
vdin9 din9_src 0 pwl(0 {0*vdd} 27.000n {0*vdd} 27.050n {1*vdd} 37.000n {1*vdd} 37.050n {0*vdd} 67.000n {0*vdd} 67.050n {1*vdd} 77.000n {1*vdd} 77.050n {0*vdd} 107.000n {0*vdd} 107.050n {1*vdd} 117.000n {1*vdd} 117.050n {0*vdd} 147.000n {0*vdd} 147.050n {1*vdd} 157.000n {1*vdd} 157.050n {0*vdd} 187.000n {0*vdd} 187.050n {1*vdd} 197.000n {1*vdd} 197.050n {0*vdd} 247.000n {0*vdd} 247.050n {1*vdd} 257.000n {1*vdd} 257.050n {0*vdd} 287.000n {0*vdd} 287.050n {1*vdd} 297.000n {1*vdd} 297.050n {0*vdd} 327.000n {0*vdd} 327.050n {1*vdd} 337.000n {1*vdd} 337.050n {0*vdd} 347.000n {0*vdd} 347.050n {1*vdd} 357.000n {1*vdd} 357.050n {0*vdd})
xbdin9 din9_src 0 0 vdd vdd din9 sky130_fd_sc_hd__buf_2
vdin10 din10_src 0 pwl(0 {0*vdd} 47.000n {0*vdd} 47.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd} 67.000n {0*vdd} 67.050n {1*vdd} 77.000n {1*vdd} 77.050n {0*vdd} 127.000n {0*vdd} 127.050n {1*vdd} 137.000n {1*vdd} 137.050n {0*vdd} 147.000n {0*vdd} 147.050n {1*vdd} 157.000n {1*vdd} 157.050n {0*vdd} 207.000n {0*vdd} 207.050n {1*vdd} 217.000n {1*vdd} 217.050n {0*vdd} 227.000n {0*vdd} 227.050n {1*vdd} 237.000n {1*vdd} 237.050n {0*vdd} 247.000n {0*vdd} 247.050n {1*vdd} 257.000n {1*vdd} 257.050n {0*vdd} 307.000n {0*vdd} 307.050n {1*vdd} 317.000n {1*vdd} 317.050n {0*vdd} 327.000n {0*vdd} 327.050n {1*vdd} 337.000n {1*vdd} 337.050n {0*vdd} 347.000n {0*vdd} 347.050n {1*vdd} 357.000n {1*vdd} 357.050n {0*vdd})
xbdin10 din10_src 0 0 vdd vdd din10 sky130_fd_sc_hd__buf_2
vdin11 din11_src 0 pwl(0 {0*vdd} 27.000n {0*vdd} 27.050n {1*vdd} 37.000n {1*vdd} 37.050n {0*vdd} 127.000n {0*vdd} 127.050n {1*vdd} 137.000n {1*vdd} 137.050n {0*vdd} 147.000n {0*vdd} 147.050n {1*vdd} 157.000n {1*vdd} 157.050n {0*vdd} 167.000n {0*vdd} 167.050n {1*vdd} 177.000n {1*vdd} 177.050n {0*vdd} 187.000n {0*vdd} 187.050n {1*vdd} 197.000n {1*vdd} 197.050n {0*vdd} 307.000n {0*vdd} 307.050n {1*vdd} 317.000n {1*vdd} 317.050n {0*vdd} 327.000n {0*vdd} 327.050n {1*vdd} 337.000n {1*vdd} 337.050n {0*vdd} 347.000n {0*vdd} 347.050n {1*vdd} 357.000n {1*vdd} 357.050n {0*vdd})
xbdin11 din11_src 0 0 vdd vdd din11 sky130_fd_sc_hd__buf_2
vdin12 din12_src 0 pwl(0 {0*vdd} 27.000n {0*vdd} 27.050n {1*vdd} 37.000n {1*vdd} 37.050n {0*vdd} 207.000n {0*vdd} 207.050n {1*vdd} 217.000n {1*vdd} 217.050n {0*vdd} 227.000n {0*vdd} 227.050n {1*vdd} 237.000n {1*vdd} 237.050n {0*vdd} 247.000n {0*vdd} 247.050n {1*vdd} 257.000n {1*vdd} 257.050n {0*vdd} 267.000n {0*vdd} 267.050n {1*vdd} 277.000n {1*vdd} 277.050n {0*vdd} 287.000n {0*vdd} 287.050n {1*vdd} 297.000n {1*vdd} 297.050n {0*vdd} 307.000n {0*vdd} 307.050n {1*vdd} 317.000n {1*vdd} 317.050n {0*vdd} 327.000n {0*vdd} 327.050n {1*vdd} 337.000n {1*vdd} 337.050n {0*vdd})
xbdin12 din12_src 0 0 vdd vdd din12 sky130_fd_sc_hd__buf_2
vdin13 din13_src 0 pwl(0 {0*vdd} 67.000n {0*vdd} 67.050n {1*vdd} 77.000n {1*vdd} 77.050n {0*vdd} 107.000n {0*vdd} 107.050n {1*vdd} 117.000n {1*vdd} 117.050n {0*vdd} 147.000n {0*vdd} 147.050n {1*vdd} 157.000n {1*vdd} 157.050n {0*vdd} 187.000n {0*vdd} 187.050n {1*vdd} 197.000n {1*vdd} 197.050n {0*vdd} 227.000n {0*vdd} 227.050n {1*vdd} 237.000n {1*vdd} 237.050n {0*vdd} 267.000n {0*vdd} 267.050n {1*vdd} 277.000n {1*vdd} 277.050n {0*vdd} 307.000n {0*vdd} 307.050n {1*vdd} 317.000n {1*vdd} 317.050n {0*vdd})
xbdin13 din13_src 0 0 vdd vdd din13 sky130_fd_sc_hd__buf_2
vdin14 din14_src 0 pwl(0 {0*vdd} 27.000n {0*vdd} 27.050n {1*vdd} 37.000n {1*vdd} 37.050n {0*vdd} 47.000n {0*vdd} 47.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd} 67.000n {0*vdd} 67.050n {1*vdd} 77.000n {1*vdd} 77.050n {0*vdd} 127.000n {0*vdd} 127.050n {1*vdd} 137.000n {1*vdd} 137.050n {0*vdd} 147.000n {0*vdd} 147.050n {1*vdd} 157.000n {1*vdd} 157.050n {0*vdd} 207.000n {0*vdd} 207.050n {1*vdd} 217.000n {1*vdd} 217.050n {0*vdd} 227.000n {0*vdd} 227.050n {1*vdd} 237.000n {1*vdd} 237.050n {0*vdd} 287.000n {0*vdd} 287.050n {1*vdd} 297.000n {1*vdd} 297.050n {0*vdd} 307.000n {0*vdd} 307.050n {1*vdd} 317.000n {1*vdd} 317.050n {0*vdd})
xbdin14 din14_src 0 0 vdd vdd din14 sky130_fd_sc_hd__buf_2
vdin15 din15_src 0 pwl(0 {0*vdd} 47.000n {0*vdd} 47.050n {1*vdd} 57.000n {1*vdd} 57.050n {0*vdd} 87.000n {0*vdd} 87.050n {1*vdd} 97.000n {1*vdd} 97.050n {0*vdd} 147.000n {0*vdd} 147.050n {1*vdd} 157.000n {1*vdd} 157.050n {0*vdd} 187.000n {0*vdd} 187.050n {1*vdd} 197.000n {1*vdd} 197.050n {0*vdd} 207.000n {0*vdd} 207.050n {1*vdd} 217.000n {1*vdd} 217.050n {0*vdd} 247.000n {0*vdd} 247.050n {1*vdd} 257.000n {1*vdd} 257.050n {0*vdd} 307.000n {0*vdd} 307.050n {1*vdd} 317.000n {1*vdd} 317.050n {0*vdd} 347.000n {0*vdd} 347.050n {1*vdd} 357.000n {1*vdd} 357.050n {0*vdd})
xbdin15 din15_src 0 0 vdd vdd din15 sky130_fd_sc_hd__buf_2

* macro and the next stage on dout
xdut clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 sram16x16
xload0 dout0 0 0 vdd vdd load0 sky130_fd_sc_hd__buf_2
cload0 dout0 0 5f
xload1 dout1 0 0 vdd vdd load1 sky130_fd_sc_hd__buf_2
cload1 dout1 0 5f
xload2 dout2 0 0 vdd vdd load2 sky130_fd_sc_hd__buf_2
cload2 dout2 0 5f
xload3 dout3 0 0 vdd vdd load3 sky130_fd_sc_hd__buf_2
cload3 dout3 0 5f
xload4 dout4 0 0 vdd vdd load4 sky130_fd_sc_hd__buf_2
cload4 dout4 0 5f
xload5 dout5 0 0 vdd vdd load5 sky130_fd_sc_hd__buf_2
cload5 dout5 0 5f
xload6 dout6 0 0 vdd vdd load6 sky130_fd_sc_hd__buf_2
cload6 dout6 0 5f
xload7 dout7 0 0 vdd vdd load7 sky130_fd_sc_hd__buf_2
cload7 dout7 0 5f
xload8 dout8 0 0 vdd vdd load8 sky130_fd_sc_hd__buf_2
cload8 dout8 0 5f
xload9 dout9 0 0 vdd vdd load9 sky130_fd_sc_hd__buf_2
cload9 dout9 0 5f
xload10 dout10 0 0 vdd vdd load10 sky130_fd_sc_hd__buf_2
cload10 dout10 0 5f
xload11 dout11 0 0 vdd vdd load11 sky130_fd_sc_hd__buf_2
cload11 dout11 0 5f
xload12 dout12 0 0 vdd vdd load12 sky130_fd_sc_hd__buf_2
cload12 dout12 0 5f
xload13 dout13 0 0 vdd vdd load13 sky130_fd_sc_hd__buf_2
cload13 dout13 0 5f
xload14 dout14 0 0 vdd vdd load14 sky130_fd_sc_hd__buf_2
cload14 dout14 0 5f
xload15 dout15 0 0 vdd vdd load15 sky130_fd_sc_hd__buf_2
cload15 dout15 0 5f

.include $ROOT/benches/macro/hold_state.spice
shold_xdut_xctl_read_run xdut.xctl.read_run 0 hold_on 0 hold_sw
shold_xdut_xctl_read_run_b xdut.xctl.read_run_b vdd hold_on 0 hold_sw
shold_xdut_xctl_write_run xdut.xctl.write_run 0 hold_on 0 hold_sw
shold_xdut_xctl_write_run_b xdut.xctl.write_run_b vdd hold_on 0 hold_sw
shold_xdut_xctl_done xdut.xctl.done 0 hold_on 0 hold_sw
shold_xdut_xctl_done_b xdut.xctl.done_b vdd hold_on 0 hold_sw
shold_xdut_xctl_back xdut.xctl.back 0 hold_on 0 hold_sw
shold_xdut_xctl_back_b xdut.xctl.back_b vdd hold_on 0 hold_sw
shold_xdut_xctl_xrep_qb xdut.xctl.xrep.qb vdd hold_on 0 hold_sw
* the output latches start at 0, because the solver can leave one near mid-supply
shold_xdut_xcol0_latch xdut.xcol0.latch 0 hold_on 0 hold_sw
shold_xdut_xcol1_latch xdut.xcol1.latch 0 hold_on 0 hold_sw
shold_xdut_xcol2_latch xdut.xcol2.latch 0 hold_on 0 hold_sw
shold_xdut_xcol3_latch xdut.xcol3.latch 0 hold_on 0 hold_sw
shold_xdut_xcol4_latch xdut.xcol4.latch 0 hold_on 0 hold_sw
shold_xdut_xcol5_latch xdut.xcol5.latch 0 hold_on 0 hold_sw
shold_xdut_xcol6_latch xdut.xcol6.latch 0 hold_on 0 hold_sw
shold_xdut_xcol7_latch xdut.xcol7.latch 0 hold_on 0 hold_sw
shold_xdut_xcol8_latch xdut.xcol8.latch 0 hold_on 0 hold_sw
shold_xdut_xcol9_latch xdut.xcol9.latch 0 hold_on 0 hold_sw
shold_xdut_xcol10_latch xdut.xcol10.latch 0 hold_on 0 hold_sw
shold_xdut_xcol11_latch xdut.xcol11.latch 0 hold_on 0 hold_sw
shold_xdut_xcol12_latch xdut.xcol12.latch 0 hold_on 0 hold_sw
shold_xdut_xcol13_latch xdut.xcol13.latch 0 hold_on 0 hold_sw
shold_xdut_xcol14_latch xdut.xcol14.latch 0 hold_on 0 hold_sw
shold_xdut_xcol15_latch xdut.xcol15.latch 0 hold_on 0 hold_sw

.control
* the floating lows settle in the operating point, so gmin stays low and a point that
* fails ends the run rather than falling back to a transient
option num_threads=1 klu gmin=1e-15 itl1=200 gminsteps=20 srcsteps=20
optran 1 1 1 0 10u 0
save v(vdd) v(clk) v(xdut.rwl12) v(xdut.rrbl) v(xdut.sen) v(xdut.rbl3)
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(dout$b)
end
foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xdut.wwl$w)
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xdut.xarr.xr{$w}c{$b}_q) v(xdut.xarr.xr{$w}c{$b}_qb)
  end
end
tran 100p 442.0n

* one time column, named columns, and times to 15 digits
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata pattern_waves.txt all
.endc

.end
