# sram16x16

sram16x16 is a 16-word by 16-bit synchronous SRAM macro on SKY130 for the scratchpad of a small
accelerator. It runs from one supply of 1.62 to 1.98 V with a 100 MHz clock over 0 to 70 C. Every
access is a whole word, started by the rising clock edge and self-timed from it. The bit cell is
the single-ended loadless cell with a PMOS foot, with its read moved to a separate two-device read
port (see [the cell record](doc/cell.rst)). All circuits are hand-written SPICE subcircuits at
transistor level, one block a file under `spice/`.

```
               addr[3:0]     +-------------+  wl[15:0]   +---------------------+
 clk ---+---->[input regs]-->| row_decoder |--wz[15:0]-->|     sram_array      |
        |   ce we din[15:0]  |  3 drivers  |--wo[15:0]-->|  16 x 16 sram_cell  |
        |          |         |   per row   |             |                     |
        |          v         +-------------+             +----------+----------+
        +---->[ control ]--- wl_en wz_en wo_en --^                  | bl[15:0] rbl[15:0]
                   |  self-timed from the rising edge    +----------+----------+
                   +--- pc_b park wr_step wr_en sen ---->| column_io x 16       |
                                                         | precharge, park,     |
                                din[15:0] -------------->| write driver, sense  |--> dout[15:0]
                                                         | inverter, out latch  |
                                                         +----------------------+
```

## Results

All figures are from the schematic. The write figures come from `macro` runs of the third write
cut (`signoff sim signoff/sram16x16.toml macro --corner C`) and from `signoff sim
signoff/sram16x16.toml write_mismatch --corner C --samples 20`, the access figures from `macro`
runs of the second write cut, and the rest from one whole `signoff run` before them (commit
f7e0bb5), with the margins as noted below.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Pattern, whole macro, bit errors | 0 | 0 | all five corners | met |
| Read access, clock to dout | 5 ns (stretch 3 ns) | 2.77 ns (1.27 ns at ff_hot, 1.76 ns at tt) | ss_cold | met, stretch met |
| Write, wl rise to the last storage node in its band | 1.5 ns | 1.87 ns (1.65 ns at sf_cold, 1.29 ns at tt, 1.19 ns at fs_hot, 1.04 ns at ff_hot) | ss_cold | missed |
| Write of one word twice running, 20 samples, errors | 0 | 0 | ss_cold, ff_hot, fs_hot | met |
| Write of one word twice running, 20 samples, time | 1.5 ns | 2.05 ns at ss_cold, no end in 7 samples at fs_hot, 1.13 ns at ff_hot | ss_cold, fs_hot | missed |
| Read margin, stored 0 | 150 mV | 621 mV in 380 of 400 runs | sf_cold, 0 C, 1.62 V | open, see below |
| Read margin, stored 1 | 150 mV | below 150 mV in 79 of 800 values | ss and fs at 0 C and 1.98 V, one sample at fs_hot | missed |
| Retention of a stored 0, 1 us, 20 samples | held | held in every sample, q peak 31.8 mV | sf and ff at 1.98 V, 70 C | met |
| Read energy, every bitline discharging | 2 pJ | 3.67 pJ (`energy`, din clock gate, standard-threshold read port) | tt | missed |
| Standby current, clock stopped low and high | 1 uA | 0.103 and 0.107 uA | tt | met |
| First gate, stored-0 read bitline 150 mV below trip | 1.5 ns | 0.218 ns and 0.150 ns | ss_cold, sf_cold | met |
| Drawn array, stored-0 read of the farthest cell, bitline 150 mV below trip (extracted) | 1.5 ns | 0.204 ns | ss_cold | met |
| Power-up, bit errors in the first read after the first write | 0 | 0 | ss_cold, ff_hot (`power_up`) | met where run |
| Power-up, control idle before the first edge | 1 | 1 | ss_cold, ff_hot | met where run |
| Power-up, no row line above 10% of vdd during the ramp | 1 | 0 (0.183 V on wo), 1 at ff_hot | ss_cold | missed |

The 20 stored-0 margin runs at ff_hot moved to 0 C and 1.62 V start from an operating point in
which the cells have lost their state, and the bench now voids them. The margin bench has since
been changed to hold each high storage node at vdd through its operating point, and nominal runs
of that version give -158 mV for a stored 1 at ss, 0 C and 1.98 V. The causes of the missed rows
are in [the failure notes](doc/failures.rst).

These figures were taken with estimated wire loads on the array, before it was drawn. The array
is now drawn (`layout/sram_array.py`, see [the array layout](doc/layout.rst)), and the macro's
benches simulate its extraction. Open rows and parts not built yet are listed in
`signoff/pending`.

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
| sram_cell | `spice/sram_cell.spice` | Loadless storage pair, two write access devices, row access, PMOS foot in its own n-well, read port. |
| sram_array | `spice/sram_array.spice`, `layout/sram_array.py` | 16 by 16 cells and the replica read column, written by `scripts/gen_array.py`, and drawn. |
| row_decoder | `spice/row_decoder.spice` | Two 2-to-4 predecoders, a NAND per row and the wl, wz and wo drivers. |
| column_io | `spice/column_io.spice` | Read bitline precharge, write bitline park, write driver, sense inverter, output latch and driver. |
| control | `spice/control.spice` | Self-timed read and write sequencer with row and bitline replicas. |
| input_regs | `spice/input_regs.spice` | Clock buffer, 22 rising-edge flip-flops and a clock gate that clocks the 16 din flops only in cycles with we high. |
| sram16x16 | `spice/sram16x16.spice` | The macro, included by the benches. |

A read precharges rbl, raises the addressed wl, opens the output latch with sen, and then parks
and ends. A write raises wl with wo while the bitlines carry the complement data, swaps them to the
true data once the wo replica has fallen, pulses wz once both bitline replicas have swung, parks the
bitlines while wl is still high and then lowers wl. The cell record gives the reason for the order.

## Use

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, the
SKY130 kit under `$PDK_ROOT`, and KLayout with its Python module to draw the array. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

    make          # the whole macro writes and reads its pattern at the typical corner
    make check    # the tests that CI runs

`make signoff` runs the whole sign-off. `make generate` rewrites the array netlist and the benches
that follow the macro's pattern (`benches/macro.sp`, `margin.sp`, `retention.sp`, `energy.sp`,
`standby.sp` and `write_mismatch.sp`) from `scripts/gen_array.py`, `scripts/gen_benches.py` and
`scripts/gen_write_mismatch.py`. These files are generated and committed beside their scripts.
`benches/first_gate.sp` and the block benches in `benches/unit/` are hand-written. CI runs
`.ci/run`.

## Documents

- [Bit cell](doc/cell.rst): devices, operation, foot ratio, first gate and the changes from the
  original cell.
- [Array layout](doc/layout.rst): floorplan, layers and the extracted loads.
- [Design review](doc/design_review.rst): the faults found in the plan and the runs that cover
  them.
- [Design failures](doc/failures.rst): each failure met, with its cause and fix.
