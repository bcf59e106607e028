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
array, with one well junction a cell added, and the periphery as schematic. The margin, retention,
first-gate, write_mismatch and half_select benches build their columns from the schematic cell
and carry the extracted line wiring.

No clean-clone `.ci/run` of this revision has run to its end (see CI time below), so each figure
names the run that made it: `signoff sim signoff/sram16x16.toml BENCH --corner C` of this
revision unless it says otherwise, or the clean-clone run of this revision stopped after 30
minutes, whose finished runs are kept.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Pattern, whole macro, bit errors | 0 | 0 at ss_cold and ff_hot (`macro`, extracted, stopped clean-clone run), 0 at tt, sf_cold and fs_hot (`macro`, extracted) | every corner | met |
| Read access, clock to dout | 5 ns (stretch 3 ns) | 2.57 ns at ss_cold, 1.22 ns at ff_hot (`macro`, extracted, stopped clean-clone run), 2.24 ns at sf_cold, 1.66 ns at tt, 1.44 ns at fs_hot (`macro`, extracted) | ss_cold | met, stretch met |
| Write, wwl rise to the last storage node in its band | 1.5 ns | 1.07 ns at ss_cold, 0.51 ns at ff_hot (`macro`, extracted, stopped clean-clone run), 0.977 ns at sf_cold, 0.641 ns at tt, 0.613 ns at fs_hot (`macro`, extracted) | ss_cold | met |
| Write of one word twice running, 20 samples, errors | 0 | 0 at ss_cold, ff_hot and fs_hot (`write_mismatch`, schematic, before the write replica's load cells took the drawn well) | ss_cold, ff_hot, fs_hot | met |
| Write of one word twice running, 20 samples, time | 1.5 ns | 0.974 ns at ss_cold, 0.588 ns at fs_hot, 0.464 ns at ff_hot (same runs); 0.924 ns at ss_cold, nominal devices, on this revision | ss_cold | met |
| Half-select, errors, settled and lifted lows (own row) | 0 | 0 at ff_hot and fs_hot in 20 samples, both cases (also at ff, 0 C, 1.98 V); at fs, 0 C, 1.98 V 0 from the settled state but 4 to 12 in every sample with the lows lifted 0.2 V (`half_select`, schematic) | fs, 0 C, 1.98 V | missed |
| Half-select, read margin after the trains (own row) | 150 mV | at least 632 mV at ff_hot and 768 mV at fs_hot; at fs, 0 C, 1.98 V 782 mV settled, -830 mV lifted (same runs) | fs, 0 C, 1.98 V | missed |
| Read margin, stored 0 | 150 mV | 572 mV worst of 19 samples at tt, 0 C, 1.62 V (`margin`, stopped clean-clone run); 702 mV at ss_cold, 0 C, 1.98 V, 690 mV at ff_hot and 607 mV at tt, 70 C, 1.62 V with nominal devices | all 20 points | not run in full |
| Read margin, stored 1 | 150 mV | 1022 mV worst of the same 19 samples; 1244, 1319 and 1032 mV in the same nominal runs | all 20 points | not run in full |
| Read energy, every bitline discharging | 2 pJ | 3.82 pJ (`energy`, extracted) | tt | missed |
| Write energy, every bit of a word flipping (no limit) | | 10.4 to 10.8 pJ a write (`energy`, extracted): columns 4.4 to 4.6, control 3.1, registers 1.2, decoder 0.8, array 0.7 to 1.3 | tt | |
| First gate, stored-0 read bitline 150 mV below trip | 1.5 ns | 0.268 ns and 0.220 ns (`first_gate`, schematic with extracted line wiring) | ss_cold, sf_cold | met |
| Drawn array, stored-0 read of the farthest cell, bitline 150 mV below trip | 1.5 ns | 0.265 ns (`signoff run signoff/sram_array.toml` on a fresh clone of this revision: SIGNOFF PASS in 10 minutes, extracted) | ss_cold | met |
| Model read access against the transistors | 10% | 2.1% at tt (model 1.638 ns, transistors 1.674 ns), 4.3% at ss_cold (2.479 and 2.591 ns) (`make model-timing`, model and extracted) | ss_cold | met |
| Model read access, clock to dout | 5 ns (own row) | 2.479 ns at ss_cold, 1.638 ns at tt (same runs) | ss_cold | met |
| Standby current, clock stopped low and high | 1 uA | 0.104 and 0.100 uA (`standby`, extracted) | tt | met |
| Power-up, first write and read, control idle, no line above 10% of vdd in the ramp | 0 errors, 1, 1 | 0, 1, 1; the highest row or column line 0.091 V (`power_up`, extracted) | tt | met at tt |

The self-test controller's bench gives no failure in its 7 cases (`bist`, model in Icarus), and
its hardening gives 2.98 ns of setup slack, 0.24 ns of hold slack and no routing violation
(`flow`), on this revision's model delays. A stored 0 was held for 1 us in all 20 samples at
fs_hot, the corner added by this revision, with q peaking at 50 mV (`retention`, schematic);
ff_hot and sf_cold were not run on this revision, nor power-up at the other four corners. The
causes of the missed rows, and the attempts at each, are in [the failure notes](doc/failures.rst).

### CI time

The clean-clone run of this revision (8 cores, empty HOME, CI=true) was stopped after 30
minutes, because its rate showed that it could not end within CI's 120 minutes. By then two of
the five `macro` corners had finished, in 28 minutes each (ss_cold and ff_hot), and 19 of the
400 `margin` runs, in 227 to 334 s each (tt, 0 C, 1.62 V), with the other runs sharing the cores.
The same margin run takes 105 s alone at 0 C, where its operating point fell back to gmin
stepping, and about 35 s at 70 C. The 80 `half_select` runs take 205 to 220 s each
with the cores shared. At those rates the margin rows alone need about two hours of the 8 cores.
Nodesets on the floating nodes of the write replica's load cells now remove the gmin stepping
(84 s alone for the same run, the same margins); the rest is open (`signoff/pending`).

Wall times of the `signoff sim` runs of this revision's work, each with a few other runs on the
machine:

| Bench | Runs | Time a run |
|---|---|---|
| `macro` | 1 a corner | 25 to 28 min (tt, sf_cold, fs_hot, ff_hot) |
| `model` | 1 a corner | 25 to 40 min (40 min is its time-out, reached at ff_hot and fs_hot with 13 runs on 8 cores) |
| `half_select` | 20 a corner | 205 to 220 s |
| `margin` | 1 | 35 to 57 s at 70 C and at ss_cold, 0 C, 1.98 V with the nodesets |
| `retention` | 20 | 9.3 min for the 20 |
| `energy` | 1 | 11 min |
| `standby` | 1 | 6.3 min |
| `power_up` | 1 | 2.9 min (tt) |
| `first_gate` | 1 a corner | 5.3 to 5.5 min |
| `write_mismatch` | 1 | 59 s (ss_cold, nominal) |
| `signoff run signoff/sram_array.toml` | 1 | 10 min, every check |

Open rows are listed in `signoff/pending`. The [datasheet](doc/datasheet.rst) gathers these
figures with the timing of every corner.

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
