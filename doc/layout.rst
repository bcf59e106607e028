Array layout
============

The bit-cell array is drawn by ``layout/sram_array.py`` with klayout.db under the kit's ordinary
logic rules, and written to ``build/sram_array.gds`` (``make layout``). The script draws
``sram_cell`` and ``sram_replica`` once each and places them 16 rows by 16 columns, with
``REPLICA_PORTS`` replica cells (taken from ``scripts/gen_array.py``) at the right end of every
row. The row drivers sit at the left edge and the column periphery below the array, so the
replica column is at the far end of the rows from the drivers.

.. image:: sram_cell.png

.. image:: sram_array.png

Floorplan
---------

=================  =====================  ==============================================
Item               Size (um)              Notes
=================  =====================  ==============================================
sram_cell pitch    6.4 by 4.32            27.6 um\ :sup:`2`
sram_replica       2.9 by 4.32            one read port
sram_array         110.2 by 70.72         straps and the rrbl join included
=================  =====================  ==============================================

signoff's area figures take each cell's bounding box, in which the shared well and implants reach
past the pitch: 37.3 um\ :sup:`2` for ``sram_cell``, 14.0 um\ :sup:`2` for ``sram_replica`` and
7793 um\ :sup:`2` for ``sram_array``.

Odd rows are mirrored about the horizontal axis, so rows pair on two kinds of edge. On the vss
edge the neighbours share the vss rail, the substrate taps and the diffusion contacts of bl and
rbl. On the vdd edge they share the vdd rail, the n-well of the storage pfets and their source
contacts. Columns repeat without mirroring.

Every foot (mf) has an n-well of its own, tied to a by an n-tap, which keeps 1.27 um from the vdd
well and from the feet of the neighbouring rows. The storage pair and the read port (mrd and
mra) have the standard threshold. The write access devices, mr and the foot lie under the
low-threshold implant, which stops 1.48 um short of the storage pair's gates and 0.32 um short
of the read port's diffusion. The replica cell has no low-threshold implant.

The read port of the replica (mrd and mra) is drawn by the same code as the cell's, so its
diffusion, gates and contacts are identical. Only its gate connections differ: the driver's
gate goes to vdd and the select gate to its own wl contact.

Layers
------

========  ===============================================================
Layer     Use
========  ===============================================================
li        cell wiring (q, qb, a, the contact jogs)
met1      vss rail, vdd rail, the jumper from q to mp1's gate, contact pads
met2      row lines wl, wz and wo, one track each, horizontal
met3      bitlines bl and rbl, and rrbl in the replica column, vertical
========  ===============================================================

The bitline contacts lie on the vss edge under the vss rail, so each is jogged up in li to its
via stack beside the rail. The vss rails are joined by a met3 strap left of column 0 and the
vdd rails by one right of the replica column. The replica bitlines are joined in met3 below the
array. Every port of ``sram_array`` is labelled on its metal in the top cell (row lines at the
left end, bitlines at the bottom end).

Extracted loads
---------------

Magic's extraction (capacitance only, ``signoff extract signoff/sram_array.toml``) gives the
following wiring capacitance per line, to every other net, device capacitance excluded. The cell
netlist carries no wire estimate and no well diode, so benches that build columns from
``sram_cell`` must add these loads themselves.

==========  =============  ========================================================
Net         Wiring (fF)    Largest shares (fF)
==========  =============  ========================================================
wl          30.1           vss 8.8, wz 5.7, the wl of the mirrored row 5.4
wz          22.1           wo 6.1, wl 5.7, vss 3.8
wo          24.7           vss 6.4, wz 6.1, qb of the row's cells 3.5
bl          13.7           3.5 to the rails
rbl         13.5           3.8 to the rails
rrbl        20.8           13.2 to the rails, with two replica ports a row
q           1.57           0.88 to the rails
qb          1.27           0.53 to the rails
a           1.02           0.46 to the rails
==========  =============  ========================================================

Sign-off
--------

``signoff/sram_array.toml`` judges the drawn array alone. It lists ``sram_cell``,
``sram_replica`` and ``sram_array``, each with the same GDS, so every level is checked by both
rule decks and matched on its own. Its one row, ``array_read``, reads a stored 0 from the cell of
row 15 and column 15, the cell farthest from both the row driver and the sense, with the other
15 cells of the column storing 1. The bench (``benches/array_read.sp``) drives wl through a kit
inverter, precharges every read bitline with a copy of the column's precharge device and senses
rbl15 with ``cio_sense``. The figure is the time from wl at 50% until rbl is 150 mV below the
sense inverter's trip.

Results of ``signoff run signoff/sram_array.toml`` (extracted, capacitance only), which both rule
decks pass with no error and LVS matches at every level:

=========  ============  ============  ==================
Corner     read time     sense trip    stored 0 at hold
=========  ============  ============  ==================
tt         0.131 ns      0.906 V       35 mV
ss_cold    0.204 ns      0.814 V       283 mV
ff_hot     0.097 ns      1.008 V       3 mV
sf_cold    0.160 ns      0.698 V       59 mV
fs_hot     0.118 ns      1.124 V       28 mV
=========  ============  ============  ==================

In ``signoff/sram16x16.toml`` the array has its layout key, so the macro's benches simulate the
extracted array.
