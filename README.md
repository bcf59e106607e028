# sram16x16

sram16x16 is a 16-word by 16-bit synchronous SRAM macro on SKY130 for the scratchpad of a small
accelerator. It runs from one supply of 1.62 to 1.98 V with a 100 MHz clock over 0 to 70 C. Every
access is a whole word, started by the rising clock edge and self-timed from it. The bit cell is
the single-ended loadless cell with a PMOS foot, with its read moved to a separate two-device read
port, its storage nodes on access nodes of their own, and separate read and write wordlines (see
[the cell record](doc/cell.rst)). A word is written in one step on column write lines. All circuits are hand-written SPICE subcircuits at
transistor level, one block a file under `spice/`.

```
               addr[3:0]     +--------------+  rwl[15:0]  +---------------------------+
 clk ---+---->[input regs]-->| row_decoder  |------------>|         sram_array        |
        |   ce we din[15:0]  | rwl and wwl  |  wwl[15:0]  | 16 x 16 sram_cell, and a  |
        |          |         | driver a row |------------>| replica read column       |
        |          v         +--------------+             +------+-------------+------+
        +---->[ control ]--- rwl_en wwl_en -------^         rbl[15:0]  wz[15:0] wo[15:0]
                   |  replica read detector (reads only)  +------+-------------+------+
                   |  write replica cell                  | column_io x 16            |
                   +--- pc_b sen wpulse ----------------->| precharge, sense inverter,|--> dout[15:0]
                                din[15:0] --------------->| latch, output, wz and wo  |
                                                          | column drivers            |
                                                          +---------------------------+
```

## Results

The array is drawn (`layout/sram_array.py`, see [the array layout](doc/layout.rst)) and passes
its own sign-off, `signoff run signoff/sram_array.toml`, with no DRC error in either deck and an
LVS match. The macro's `macro`, `energy`, `standby` and `power_up` benches simulate the extracted
array with the periphery as schematic. The margin, retention, first-gate and write_mismatch
benches build their columns from the schematic cell and carry the extracted line wiring. Each
figure below comes from the whole `signoff run signoff/sram16x16.toml` or
`signoff run signoff/sram_array.toml` of `.ci/run` on a clean clone of this revision, and names
the bench that made it.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Pattern, whole macro, bit errors | 0 | 0 at all five corners (`macro`, extracted) | every corner | met |
| Read access, clock to dout | 5 ns (stretch 3 ns) | 2.67 ns at ss_cold, 2.30 ns at sf_cold, 1.73 ns at tt, 1.47 ns at fs_hot, 1.27 ns at ff_hot (`macro`, extracted) | ss_cold | met, stretch met |
| Write, wl rise to the last storage node in its band | 1.5 ns | 2.95 ns at ss_cold, 2.73 ns at sf_cold, 1.98 ns at tt, 1.75 ns at fs_hot, 1.53 ns at ff_hot (`macro`, extracted) | ss_cold | missed |
| Write of one word twice running, 20 samples, errors | 0 | 0 in all 60 runs (`write_mismatch`, schematic) | ss_cold, ff_hot, fs_hot | met |
| Write of one word twice running, 20 samples, time | 1.5 ns | 2.97 ns at ss_cold, 1.75 ns at fs_hot, 1.54 ns at ff_hot (`write_mismatch`, schematic) | ss_cold | missed |
| Read margin, stored 0 | 150 mV | 445 mV worst of 800 values (`margin`, schematic, extracted line wiring) | sf_cold, 0 C, 1.62 V | met |
| Read margin, stored 1 | 150 mV | 603 mV worst of 800 values (`margin`, schematic, extracted line wiring) | ss_cold and fs_hot, 0 C, 1.98 V | met |
| Read energy, every bitline discharging | 2 pJ | 3.88 pJ (`energy`, extracted) | tt | missed |
| First gate, stored-0 read bitline 150 mV below trip | 1.5 ns | 0.412 ns and 0.329 ns (`first_gate`, schematic with extracted line wiring) | ss_cold, sf_cold | met |
| Drawn array, stored-0 read of the farthest cell, bitline 150 mV below trip | 1.5 ns | 0.281 ns (`array_read`, extracted) | ss_cold | met |
| Power-up, bit errors in the first read after the first write | 0 | 0 (`power_up`, extracted) | all five corners | met |
| Power-up, control idle before the first edge | 1 | 1 (`power_up`, extracted) | all five corners | met |
| Power-up, no row line above 10% of vdd during the ramp | 1 | 1 at all five corners, peak 0.135 V at ss_cold against 0.162 V (`power_up`, extracted) | ss_cold | met |
| Standby current, clock stopped low and high | 1 uA | 0.132 and 0.126 uA (`standby`, extracted) | tt | met |
| Model read access against the transistors | 10% | 3.73% at tt (model 1.692 ns, transistors 1.758 ns), 3.2% at ss_cold (2.572 and 2.657 ns) (`model`, model and extracted) | tt | met |
| Model read access, clock to dout | 5 ns (own row) | 2.572 ns at ss_cold, 1.692 ns at tt (`model`, model) | ss_cold | met |
| Self-test controller bench, failures | 0 | 0 in 7 cases (`bist`, model in Icarus) | | met |
| Self-test controller, worst setup and hold slack, slow and fast with 5% derate | 0 ns | 2.97 ns and 0.24 ns (`flow`, routed) | | met |
| Self-test controller, routing violations | 0 | 0 (`flow`, routed) | | met |

The margins come from the 400 runs of each row (every process corner at 1.62 and 1.98 V and 0
and 70 C, 20 mismatch samples each, two columns a value for each stored value). Retention of a
stored 0 held in all 40 samples at ff_hot and sf_cold moved to 1.98 V and 70 C, with q peaking
at 31.9 mV (`retention`). The causes of the missed rows, and the attempts at each, are in
[the failure notes](doc/failures.rst).

The same run took 55 minutes in all on 8 cores, running the benches side by side: 39 minutes
for the macro's rows, 8 for its planted faults and 8 for the drawn array. A second clean-clone
run, of the revision that added the datasheet, gave the same figures in 59 minutes.
The time of each run below is its wall time there, from its deck being written to its log's
last line, with the other runs sharing the cores.

| Bench | Runs | Median run | Slowest run |
|---|---|---|---|
| `macro` | 5 | 14 min | 16 min (sf_cold) |
| `model` | 2 | | 7 min (tt) |
| `flow` | 1 | | 75 s |
| `bist` | 1 | | under 1 s |
| `margin` | 400 | 10 s | 209 s, an operating point that needed true gmin stepping (sf_cold, 0 C, 1.98 V) |
| `write_mismatch` | 60 | 11 s | 16 s |
| `retention` | 40 | 26 s | 33 s |
| `power_up` | 5 | 102 s | 107 s |
| `first_gate` | 2 | | 89 s |
| `energy` | 1 | | 251 s |
| `standby` | 1 | | 240 s |
| `array_read` (array alone) | 5 | 414 s | 427 s (tt and fs_hot) |

Four planted faults, each a patch in `tests/faults/` that signoff applies to a copy, were caught
in the same runs: `storage_pfet_min_length` (mp0 at the minimum length) by `retention_0`,
`mp1_gate_contact_open` (a missing contact in the drawn cell) by the array's LVS,
`bist_march_order` (the fourth March element run upward) by the self-test bench, and
`row_driver_pullup_long` (the row driver's pull-up at 1.5 um) by the model's own read-access
row, at 5.43 ns at ss_cold.

Open rows are listed in `signoff/pending`. The [datasheet](doc/datasheet.rst) gathers these
figures with the timing of every corner and its plots.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | Clock. Inputs are captured on the rising edge, and the access is timed from it, so the clock may stop high or low. |
| ce | input | 1 | Chip enable, active high. With ce low the cycle is idle. |
| we | input | 1 | Write enable, active high. |
| addr | input | 4 | Word address. |
| din | input | 16 | Write data. |
| dout | output | 16 | Read data. It changes only in a read cycle and holds until the next read. |
| vdd, vss | supply | | 1.62 to 1.98 V. |

## Blocks

| Block | File | Contents |
|---|---|---|
| sram_cell | `spice/sram_cell.spice` | Loadless storage pair, write access devices on two access nodes, their row selects, PMOS foot in its own n-well with the well's junction, read port. |
| sram_replica | `spice/sram_replica.spice` | Replica read port, a copy of the cell's read port with mrd's gate on vdd. |
| sram_array | `spice/sram_array.spice`, `layout/sram_array.py` | 16 by 16 cells and the replica read column of two ports a row, written by `scripts/gen_array.py`, and drawn. |
| row_decoder | `spice/row_decoder.spice` | Two 2-to-4 predecoders, a NAND per row and the rwl and wwl drivers. |
| column_io | `spice/column_io.spice` | Read bitline precharge, sense inverter, output latch and driver, and the wz and wo column drivers. |
| control | `spice/control.spice` | Self-timed read and write sequencer with the replica read detector and the write replica cell. |
| input_regs | `spice/input_regs.spice` | Clock buffer, 22 rising-edge flip-flops and a clock gate that clocks the 16 din flops only in cycles with we high. |
| sram16x16 | `spice/sram16x16.spice` | The macro, included by the benches. |
| timed model | `model/sram16x16.sv` | SystemVerilog model of the macro, its delays in `model/timing/CORNER/`. |
| sram_bist | `rtl/sram_bist.sv` | March C- self-test controller, solid and checkerboard backgrounds, hardened by `flow/run.sh`. |

A read raises the addressed rwl with rbl precharged. The replica read column at the far end of
the rows discharges its own bitline through two ports a row, and its detector, enabled only in
reads, ends rwl_en at once and starts a short sen pulse, during which alone the output latches
are open. Precharge starts again after rwl has fallen. A write raises the addressed wwl and,
together with it, the write pulse, so that each column raises wz to write 0 or wo to write 1.
A write replica cell in the control, written 1 over a fresh 0 with the word, ends the pulse
once it holds its 1, is then written 0 again through its own access device, and wwl falls
after the column lines.

## Use

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, the
SKY130 kit under `$PDK_ROOT`, KLayout with its Python module to draw the array, Icarus Verilog
for the model and the self-test bench, and Yosys, OpenROAD and OpenROAD-flow-scripts under
`$FLOW_HOME` for the controller's flow. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

    make          # the whole macro writes and reads its pattern at the typical corner
    make check    # the tests that CI runs

`make layout` draws the array into `build/sram_array.gds`, which `make signoff` and `make macro`
need, and `signoff run signoff/sram_array.toml` signs the drawn array off alone. `make signoff`
runs the whole sign-off. `make floating-lows` prints the hold levels of the cell's floating nodes
at every process, supply and temperature (the table in the cell record), and `make crossings`
runs each block's unit bench at the crossings of the ranges, outside CI.

`make generate` rewrites the array netlist and the benches that follow the macro's pattern
(`benches/macro.sp`, `margin.sp`, `retention.sp`, `standby.sp`, `energy.sp`, `power_up.sp`,
`write_mismatch.sp` and `half_select.sp`) from `scripts/gen_array.py`, `scripts/gen_benches.py`,
`scripts/gen_energy.py`, `scripts/gen_write_mismatch.py` and `scripts/gen_half_select.py`. Their repeated instance and
initial-condition lines are placed in generated include files in a folder beside each deck.
The macro bench follows `benches/macro/pattern.vec`, one clock cycle a line, from the start state
in `benches/macro/start.vec`. Its deck writes the nets that its check reads to
`pattern_waves.txt`, and `scripts/check_pattern.py`, run by signoff after the deck, prints its
figures. The write_mismatch deck does the same through `scripts/check_write_mismatch.py`. These
files are generated and committed beside their scripts. `benches/first_gate.sp`,
`benches/array_read.sp`, the model bench in `benches/model/` and the block benches in
`benches/unit/` are hand-written.

`make model-timing` runs the model bench at every corner and copies the delays it writes into
`model/timing/CORNER/sram16x16_timing.svh`, which are committed. A chip simulation includes
`model/sram16x16.sv` with `+incdir+model/timing/CORNER`. `bash benches/bist/run.sh` runs the
self-test controller's testbench around the model in Icarus, and `bash flow/run.sh` hardens the
controller on sky130hd with the kit's stock OpenROAD flow (`$FLOW_HOME`). `make plots` draws the
datasheet's plots from the last whole sign-off run into `doc/`, with matplotlib installed in
`.venv`. CI runs `.ci/run`.

## Documents

- [Datasheet](doc/datasheet.rst): ports, timing, electrical figures, layout, views, the timed
  model and the self-test controller.
- [Bit cell](doc/cell.rst): devices, operation, foot ratio, first gate and the changes from the
  original cell.
- [Array layout](doc/layout.rst): floorplan, layers and the extracted loads.
- [Design review](doc/design_review.rst): the faults found in the plan and the runs that cover
  them.
- [Design failures](doc/failures.rst): each failure met, with its cause and fix.
