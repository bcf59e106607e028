Bit cell
========

The macro's cell is the single-ended loadless 6T cell of the paper "A Single-ended 28 nm CMOS
6T SRAM Design with Read-assist Path and PDP Reduction Circuitry" (section 2.1), with its read
moved to a separate two-device read port and each storage node given an access node of its own.
The storage pair has no pull-down, so a stored 0 is held only by the balance of subthreshold
currents, and the PMOS foot keeps that balance. Reads and writes have their own wordlines, and
a word is written in one step on column write lines. The netlist is ``spice/sram_cell.spice``.

Devices
-------

==========  ==================  =============  ======  ===================  ==========================================
Device      Type                W/L (um)       Gate    Drain, source        Role
==========  ==================  =============  ======  ===================  ==========================================
mp0         pfet_01v8           0.42 / 0.5     qb      q, vdd               storage pull-up
mp1         pfet_01v8           0.42 / 0.5     q       qb, vdd              storage pull-up
ma0         nfet_01v8_lvt       1.0 / 0.5      wz      q, a0                write access, pulls q low to write 0
ma1         nfet_01v8_lvt       0.42 / 0.5     wo      qb, a1               write access, pulls qb low to write 1
mr0         nfet_01v8_lvt       1.0 / 0.5      wwl     a0, vss              row select of q's write path
mr1         nfet_01v8_lvt       1.0 / 0.5      wwl     a1, vss              row select of qb's write path
mf          pfet_01v8_lvt       0.42 / 0.35    q       vss, a0 (body a0)    foot, in its own n-well tied to a0
mrd         nfet_01v8           0.84 / 0.15    qb      x, vss               read driver
mra         nfet_01v8           0.84 / 0.15    rwl     rbl, x               read select of the addressed row
==========  ==================  =============  ======  ===================  ==========================================

Ports are ``rwl wwl wz wo rbl vdd vss``. rwl and wwl run along the rows, and wz, wo and the
precharged read bitline rbl along the columns.

The read port has the standard threshold because mrd's gate is the floating low of a stored 1
(see below). Against low-threshold devices the stack gives 14% less read current with qb at
vdd, and 3.3 times less with qb at 0.8 V (fs, 0 C, 1.98 V, both devices 0.84/0.15 um).

The foot's n-well carries a junction to the substrate on a0, which a device netlist does not
show and which Magic does not extract as a device. The cell's netlist holds it as the kit's
diode from p-substrate to n-well (xdwell) with the drawn well's area and perimeter, so every
bench that simulates the schematic cell has it. LVS compares the drawing with the same netlist
less that diode (see the array layout record). The wiring comes from the extracted layout.

Operation
---------

Read. rbl is precharged to vdd and rwl rises, while wwl, wz and wo stay low. If q is 0, qb is
high and the mrd and mra stack discharges rbl. If q is 1 the stack is off and rbl stays high,
apart from the droop that a floating low on qb allows. The read current never passes through a
storage node, and the cells of the other rows hold their mra off. The read is timed by the
replica read column at the far end of the rows, whose ports (``spice/sram_replica.spice``) copy
the read port with mrd's gate on vdd, two to a row on the row's own rwl.

Write. The addressed row's wwl rises, and each column raises wz to write 0 or wo to write 1,
from its registered data bit and a write pulse of the control. The chosen node falls through
its access device and mr0 or mr1 in series, and the other node rises through its storage
pfet. The pulse ends once a write replica cell in the control, a device copy of the cell with
copies of a row driver, a column driver and their loads, holds a 1 written over a fresh 0. The
replica is then written 0 again through its own ma0 and mr0, so that it starts every write
from the same level below vss as the slowest real cell, and wwl falls after the column lines.

Half-select. In every write, every cell of the other rows sees its column's wz or wo pulse
with its wwl low. Its access node is then isolated from vss, so the pulse couples through the
access device's gate into the low storage node for the length of the pulse and decays after.
Because q and qb have access nodes of their own, no charge passes from the high node to the
low one through a shared access node. The high node does share its charge with its own access
node: at a wz pulse a stored 1's q feeds a0, which had leaked back to vss, until the two meet.
With the foot well's junction on a0 they meet near 1.05 V at fs, 0 C, 1.98 V, while qb of the
stored 1 floats at up to 0.88 V (``half_select`` at that point, 20 samples). From the settled
hold state every cell holds and reads with at least 782 mV of margin there, but with each low
started 0.2 V above its settled level, as finding 18 of the design review asks, stored 1s flip
in every sample. That case is open; the failure notes give the levers tried.

Hold. Every row and column line is low. a0 is held by mr0 and, when q is 0, by the foot, and
a1 by mr1. With q at 0 the foot conducts and sinks the leakage of ma0 into a0.

Floating lows
-------------

The node at 0 has no pull-down. It settles where the subthreshold current of its access
device into its access node balances the drain leakage (GIDL) and off current of the storage
pfet whose gate is at vdd. GIDL grows steeply with supply and hardly falls with temperature,
while the access device's current collapses at 0 C, so the floating lows are highest at 0 C
and 1.98 V. The table gives one cell storing 1 and one storing 0 at their operating point, with
the high node held at vdd, gmin at 1e-18 S, every row and column line at vss and rbl at vdd
(``benches/unit/floating_low.sp`` through ``make floating-lows``, schematic nine-device cell
with its well junction, nominal devices).

=======  ===============  ===============  ===============  ===============
Process  1.62 V, 0 C      1.62 V, 70 C     1.98 V, 0 C      1.98 V, 70 C
=======  ===============  ===============  ===============  ===============
tt       0.20 / 0.07      0.00 / 0.00      0.55 / 0.49      0.04 / 0.01
ss       0.32 / 0.24      0.01 / 0.00      0.67 / 0.60      0.16 / 0.02
ff       0.07 / 0.02      0.00 / 0.00      0.41 / 0.35      0.01 / 0.00
sf       0.05 / 0.03      0.00 / 0.00      0.38 / 0.35      0.01 / 0.00
fs       0.35 / 0.20      0.02 / 0.00      0.70 / 0.62      0.22 / 0.03
=======  ===============  ===============  ===============  ===============

Each entry is qb of a stored 1 and q of a stored 0, in volts. Every entry is at or below the
second revision's cell, whose shared access node left the worst case at 0.76 V. The worst case
of the hold is fs at 1.98 V and 0 C, where qb of a stored 1 sits at 0.70 V. The on pfet then
still has 1.28 V of gate drive and holds the high node at vdd, so the stored value is safe.
What suffers is the read port, whose gate is the floating low of a stored 1. In mismatch
samples the level spreads widely, because the balancing currents are exponential in the
thresholds. On the second revision's cell it spread over 0.70 to 0.85 V in the 40 margin
samples at fs, 0 C, 1.98 V, and 0.21 to 0.64 V at fs, 70 C, 1.98 V; that spread was not
measured again on this cell, whose margin and half-select benches judge it by the read.

The access node a0 settles near vss in hold, at every point of the table: at 0 to 20 mV under
a stored 0 and 24 to 29 mV under a stored 1.

Two sizings were run against the second revision's table and not kept. ma1 at 0.42/0.15 um
raised qb of a stored 1 at fs to 0.81 V (0 C) and 0.46 V (70 C), and storage pfets at L = 1 um
raised it to 0.82 V and 0.39 V, both at 1.98 V.

Foot ratio
----------

Equation 1 of the paper's section 2.1 balances the currents at the access node of a cell
storing 0: the foot sinks what the off access devices bring in. Gate and junction leakage are
small against subthreshold current, so the balance reduces to the foot against the access
device on the high node (equation 2). Both currents follow the subthreshold law of equation 3,
so the largest access width that a foot of given width balances at an access-node voltage
V\ :sub:`wal` is the ratio of their currents per um at that voltage (equation 4).

With the split node the paths change. a0 of a stored 0 takes ma0's current from q, which is
mp0's drain leakage passed on, and sinks it through the foot (its gate on the low q) and
through mr0, which is off with wwl low but 1 um wide. The well junction adds a reverse current
to a0 of a few fA. a0 of a stored 1 takes ma0's off current from the high q and sinks it
through mr0 alone, because the foot's gate is high. a1 has no foot: it takes ma1's current
from qb and sinks it through mr1.

The currents are taken from the kit's models rather than from equation 4's parameters, with
the foot at zero body bias (body on a0), at the sf process, 1.98 V and 70 C, where the nfet is
fast and the pfet slow. The run is ``benches/unit/foot_ratio.sp`` (plain ngspice, a DC sweep
of a0 with a stored 0's q at 0.1 V, the retention limit, the cell's sizes and the drawn well's
junction):

=========================================  ============  ============
sf, 1.98 V, 70 C                           a0 = 20 mV    a0 = 40 mV
=========================================  ============  ============
mp0 off, into q                            1.28 pA       1.28 pA
ma0, q at 0.1 V, into a0                   7.11 pA       3.67 pA
foot, out of a0                            17.1 pA       48.2 pA
mr0 off, out of a0                         6.80 pA       10.5 pA
well junction                              4.5 fA        6.9 fA
ma0 off, q at vdd (stored 1), into a0      11.8 pA       6.41 pA
largest ma0 width per um of foot           5.7           31
=========================================  ============  ============

The cell's ma0 is 1 um against a 0.42 um foot, 2.4 um per um of foot, within the allowance of
5.7 at 20 mV, and mr0 alone sinks more than mp0 leaks into q, so no foot width is needed for
the leakage of the storage pfet. The operating point of the same deck puts a stored 0's a0 at
1.2 mV and a stored 1's at 29 mV. Into a stored 0's settled a0, ma0 with q at 0.1 V passes ten
times mp0's leakage, so q settles well below the retention limit at this corner. The corner where the
lows rise is the cold one, where GIDL outgrows every subthreshold sink (see the table above).

First gate
----------

The first gate reads a stored 0 from the leakage-settled hold state in one column of 16 cells
at 1.62 V, at ss_cold and sf_cold, with the real column periphery and the other 15 cells
holding 1. It passes if the bitline falls 150 mV below the sense trip within 1.5 ns of wl
rising. The bench is ``benches/first_gate.sp`` and the row ``first_gate_read`` holds it in CI.

Three sizing attempts of the 6T cell failed it. Their netlists and bench are kept in
``tests/cases/cell_6t/``. Each attempt had the foot in its own well tied to a.

=========  ==========================================================  ==========  ==========  ==========
Attempt    Sizes (W/L, um)                                             tt          ss_cold     sf_cold
=========  ==========================================================  ==========  ==========  ==========
1          mp0 .42/.5, mp1 .42/1.4, ma0 and ma1 .42/.15, mr .84/1,     q holds at  bl stops    bl stops
           foot .42/.35                                                155 mV      at 1.42 V   at 1.34 V
2          as 1 with ma0 4/.5 and ma1 .42/.5                           1.50 ns     bl stops    bl stops
                                                                                   at 1.22 V   at 0.97 V
3          as 2 with mr 2/1, foot 1/.35, mp1 .42/3, and the trip       0.77 ns     2.12 ns     1.67 ns
           taken at 0.72 vdd less 0.15 V
=========  ==========================================================  ==========  ==========  ==========

The cause is the same in all three. The drain leakage (GIDL) of the storage pfet, about
5e-14 A at ss_cold and 2e-13 A at tt for 0.42 um, is larger than what the low-threshold access
devices and the foot can sink at cold, so the settled stored 0 floats at 0.2 to 0.44 V. The
foot then starts the read with little overdrive, and the two source followers in series (mr and
the foot) leave no headroom at 1.62 V. Attempt 3 brings the floating 0 down to 68 mV at ss_cold
(peak 138 mV during the read) and 21 mV at sf_cold (peak 98 mV) and still misses 1.5 ns.

The read-port cell passes with the same storage pair and foot. First gate runs of the
nine-device cell (``signoff sim signoff/sram16x16.toml first_gate --corner C``, schematic cells
with the extracted wiring of the drawn array as loads: 40 fF on rwl for the other read selects
and its wire, 16.7 fF on wz, 17.6 fF on wo and 12.8 fF on rbl):

=========  ============  ============  ==================  ==========  ============
Corner     read time     sense trip    rbl at that time    q at hold   q peak
=========  ============  ============  ==================  ==========  ============
ss_cold    0.268 ns      0.674 V       0.524 V             263 mV      269 mV
sf_cold    0.220 ns      0.558 V       0.408 V             31 mV       35 mV
=========  ============  ============  ==================  ==========  ============

Note that at ss_cold the settled stored 0 still floats near 0.26 V. It reads correctly because
the read port's gate is on qb, which stays at vdd, but it is outside the 10% band of a rail, and
retention is specified only at 70 C.

Changes from the original cell
------------------------------

- Read port. The read moves from mr and the foot in series to a separate stack, mrd gated by qb
  and mra gated by rwl, on its own bitline rbl. The 6T read path failed the first gate (see
  above). A 7T port with a row read-ground line was not used, because with a column of 0s every
  unselected cell's mrd pulls rbl up from its high read-ground line and the bitline stalls near
  0.8 to 0.9 V at 1.62 V. With mrd's source on vss and the row select in series, unselected
  cells are off.
- Column write lines and a one-step write. The second revision wrote a word in two steps on
  row lines wz and wo through a shared access node and a write bitline, with a swap of the
  bitlines between the steps. A 1 written over a fresh 0 takes 0.90 ns and a 0 over a fresh 1
  0.68 ns from wl at 50% to the last storage node in its band at ss_cold, with ideal drives, so
  two flips in sequence cannot meet 1.5 ns (2.95 ns was measured on the extracted array). With
  wz and wo on the columns, driven from the data, one step writes every bit at once.
- Split access node. With column lines and one shared access node, every write pumps the
  unselected cells of its column: the node charges from the high storage node through one
  access device and dumps into the low one through the other. A stored 0's q reached 0.91 V
  after 10 writes and 1.10 V after 100 at ss, 0 C, 1.98 V, and a stored 1's qb jumped to 0.9 V
  at the first wo pulse. With a0 for q and a1 for qb, each with its own row device to vss, the
  lows stayed at 0.07 to 0.31 V after 100 writes, with peaks of 0.6 to 0.96 V during each pulse
  from the access gate's own coupling, and the write took 1.06 ns at ss_cold. These figures are
  from probe decks of the landed devices with ideal enables, made before this revision.
- Read and write wordlines. wwl carries only the 32 write selects of a row and rwl only the 16
  read selects, so a read no longer charges the write-only gates (0.18 pJ of every read).
- No parked bitline. mr0 and mr1 reach vss directly, so nothing is parked between accesses.
- Foot well. The foot has its own n-well tied to a0, so its threshold does not rise with body
  bias in hold. The well is drawn at the least perimeter the rules allow, because its junction
  on a0 shares q's charge when a stored 1 sees a wz pulse after a long idle.
- Storage pair length. mp0 and mp1 are 0.5 um long, which cuts their off current at sf,
  1.98 V and 70 C from 12.5 pA to 1.28 pA against 0.15 um (``benches/unit/foot_ratio.sp``), and
  minimum width, because their GIDL scales with width. At L = 0.35 um they save 0.12 ns of write
  but lift the floating lows by 0.1 to 0.3 V, and at 0.15 um the cell loses data within 1 us.
- No wordline boost. The paper's boost and its voltage detector are left out, as the
  specification requires.
