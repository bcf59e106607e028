Design failures
===============

Each failure met while the macro was built, with its cause and the fix.

6T read path at 1.62 V and 0 C
------------------------------

The 6T cell missed the first gate in all three sizing attempts (see the cell record). The
storage pfet's drain leakage (GIDL) is larger than the low-threshold access devices and the
foot sink at cold, so the settled stored 0 floats at 0.2 to 0.44 V and the foot starts the
read with little overdrive, while mr and the foot in series are two source followers. The read
moved to a separate read port, mrd gated by qb with mra selected by wl, and the first gate now
passes in 0.22 ns at ss_cold.

Floating lows lifted by gmin
----------------------------

With ngspice's default gmin of 1e-12 S on every junction, the operating point of a cell at
0 C put a stored 0 tens of millivolts higher than it settles, because at cold the cell's own
leakage is of the same order as gmin times the node voltage. Benches that start from the
leakage-settled hold state set gmin to 1e-18 S (one column) or 1e-15 S (the margin slice).

Nodesets under KLU
------------------

With ``option klu`` the operating point with nodesets on the storage nodes settled cells with
both q and qb high. The sparse solver finds the written state. The margin, retention and first
gate benches therefore use the sparse solver with nodesets, and the whole-macro benches, whose
operating point does not converge in reasonable time, use KLU with ``.ic`` and ``uic``.

Comparisons in control blocks
-----------------------------

In ngspice's control language ``>`` and ``<`` inside ``let`` are taken as redirections, so
comparisons written with them do not compare. The checks use ``gt``, ``lt`` and ``eq``.
A later cut used ``$half`` before the variable was set, so no read was timed and access_ns
read 1000. Every figure now carries a count of what it timed, and a bench that timed fewer
reads or writes than it ran reports 1000 ns.

Two rows read at once in the retention bench
--------------------------------------------

The first retention bench drove rows 1 to 15 with periodic pulses, and the final read of row
0 at 1001 ns coincided with a read of row 11. The transient then stopped with a time step too
small two nanoseconds later. The bench script now types out each row's reads, so row 0 is read
alone.

Whole-macro run time
--------------------

The first whole-macro bench took 7 minutes for 42 ns with the sparse solver and a 10 ps step,
which put a 54-cycle pattern far past the 10 minutes a corner allows. Matrix load dominates,
about 12 ms an iteration for some 22 000 equations. KLU with a 100 ps maximum step and a
39-cycle pattern run in 8 minutes at tt.

Margin bench run time
---------------------

The margin bench with the whole decoder and all 22 input flops took about 30 s a run, and
its two rows need 400 runs. It now holds only the decoder path of the read word and the flops
of ce, we and the address, with the rest as gate loads, and takes about 15 s.

Write time
----------

The first cut wrote in 3.61 ns at ss_cold against 1.5 ns. The cell flips within about 0.1 ns
of its access device turning on, and the time went into the sequence: the wo pulse, the delay
from the wo replica to the swap, the write driver's bitline swing and the delay from the bit
replicas to wz. The second cut widens the write driver's output stage to p6/n3 and the row
driver's pull-up to p8, gives wo and wz replicas of their own loads, makes each bit replica a
full copy of the write driver, and drives the swap and wz through fewer gates. It wrote in
1.92 ns at ss_cold (``macro``, after the replica read column was added).

The third cut starts wz from a detector that trips at about a quarter of vdd on the rising bit
replica instead of 0.6 vdd, because the wz path behind it is longer than the rest of the
bitline's swing. The write now takes 1.87 ns at ss_cold, 1.65 ns at sf_cold, 1.29 ns at tt,
1.19 ns at fs_hot and 1.04 ns at ff_hot (``signoff sim signoff/sram16x16.toml macro --corner C``,
schematic), so ss_cold and sf_cold still miss. In the ``write_mismatch`` bench at ss_cold the
write splits into step 1 (wl rise to wo at 10%) 0.72 ns, the swap (wo at 10% to wz at 10%)
0.80 ns and step 2 (wz at 10% to the last storage node in its band) 0.49 ns.

Step 1 is set by a 1 written over a fresh 0. When wz falls it leaves a written 0 between
0.26 and 0.36 V below vss, so the next 1 over that 0 fights a fully-on mp1, and
its q passes half supply only 0.8 ns after wo rises at ss_cold. Of the swap, 0.36 ns at ss_cold
is the guard between wo at 10% and the first rising bitline, which the wo replica and the
write driver's gates set, and 0.26 ns is the guard between the bitlines' swing and wz. Both
guards shrink to 0.19 ns and 0.14 ns at fs_hot, the corner where the wo line falls through slow
nfets while the bitline rises through fast pfets. The attempts below were run with
``signoff sim signoff/sram16x16.toml write_mismatch --corner C --samples 0`` on the schematic,
against 2.06 ns at ss_cold for the second cut.

=====  ================================================  ==================  ==========================================
No.    Change                                            ss_cold write_ns    Outcome
=====  ================================================  ==================  ==========================================
1      wz started at a quarter of vdd on the rising bit  2.00 ns             kept, 1.26 ns at fs_hot
       replica
2      write_wl_on sharpened, so wo ends on its          2.50 ns             step 1 1.15 ns, because the detector's
       replica, with a high-trip detector on the                             long pull-down charged 13 um of gate
       replica line
3      as 2 with a 4 um wo pull-down and the fast        1.94 ns             write error at fs_hot, step 1 of 0.43 ns
       detector                                                              left a 1 over a fresh 0 with qb at 0.49 V
4      step 1 ended by a replica cell reset to 0 before  2.29 ns             no error and 1.40 ns at fs_hot, but the
       each write                                                            cell's own 0.8 ns flip plus 0.55 ns of
                                                                             detector and wo path made step 1 1.29 ns
5      swap from the step 1 flag through two, then four  1.63, 1.73 ns       at fs_hot the first bitline rose 37 ps
       gates, without the wo replica                                         before and 11 ps after wo reached 10%,
                                                                             and qb of the new 1 stayed near 0.27 V,
                                                                             outside its band
6      wz pull-down 0.42/0.5 um, a 2 ns fall             (not timed)         undershoot only from -0.26 V to -0.17 V,
                                                                             and at fs_hot wz was above 10% when the
                                                                             bitlines were parked
7      as 1 with a 16 um wr_step pull-down, a p8 write   1.95 ns             ``macro`` 1.87 ns at ss_cold and 1.61 ns
       driver and a p16 wz_en driver                                         at sf_cold, no gain at ss_cold
=====  ================================================  ==================  ==========================================

Attempt 1 is kept. The write_time and write_mismatch_time rows are listed as pending with
their figures. What remains is the undershoot of a fresh 0, which sets step 1 and the guard
that step 1 leaves at fs_hot. A slower wz fall does not remove it, and a replica cell tracks it
but adds its detection delay.

Fresh 1 outside its band at fs_hot
----------------------------------

With mismatch, 7 of the 20 ``write_mismatch`` samples at fs_hot leave qb of a 1 written over a
fresh 0 between 0.2 and 0.39 V after step 1, outside its 10% band, so write_ns has no end there
(``signoff sim signoff/sram16x16.toml write_mismatch --corner fs_hot --samples 20``, schematic,
values from 1.25 ns, after the standard-threshold read port; 6 of 20 before it). The stored value is right and reads back. At fs the access devices are
weak against mp1, whose gate is the fresh 0 below vss, so wo falls while q is still low and
qb is left where ma1 and mr held it. A longer step 1 at fs, which a replica cell would give,
costs ss_cold the time shown in attempt 4. Not fixed yet.

Park coupling at sf_cold in the write_mismatch bench
----------------------------------------------------

At sf_cold the ``write_mismatch`` bench gives 3.14 ns, against 1.65 ns in ``macro``. When the
bitline of a column that wrote 1 is parked while wl is still high, its access node falls from
about 1.1 V to vss and couples q of the new 1 down to 1.45 V, just below its 90% band (1.458 V),
before mp0 restores it, and the last entry into the band is taken there. The macro's columns
carry the same coupling and stay inside the band. Not fixed yet.

Write sequence slips on the way
-------------------------------

- A 4 um pull-down in the row driver drove the access nodes of the row 0.25 V below vss when wl
  fell, and ngspice stopped with a time step too small. The pull-down stays at 1.5 um.
- Ending wo straight from its replica's detector left three cells writing 1 over 0 at q near
  0.6 V. A delay in that path overcorrected. wo now ends through the replica and its latch.
- Feeding the rising bit replica straight into the wz gate raised wz 7 ps before the bitlines
  had swung at tt. A small detector with a high trip now sits in front of it.
- With the wider wl_en gates, precharge fell only 149 ps after wl_en at ff_hot, against the
  150 ps that the control bench asks. The pull-ups of the wide nand2 were widened, giving 163 ps.

Row driver edge at ss_cold
--------------------------

The row line rose from 10% to 90% in 565 ps at ss_cold (``benches/unit/row_decoder.sp`` at
the ss process, 1.62 V, 0 C), against a block target of 150 ps, with the last driver stage at
p3/n1.5 um. With the pull-up at 8 um it rises in 211 ps, still above the target, and the read
access meets the 3 ns stretch target at ss_cold (2.77 ns).

Read energy
-----------

A read of an all-zero word takes 3.09 pJ at tt (``energy``), against 2 pJ. The energy bench
was also run with each block on its own supply (a scratch variant of ``benches/energy.sp``,
not committed): control 1.11 pJ, column periphery 1.17 pJ, input registers 0.46 pJ, decoder
0.30 pJ and the array below 0.01 pJ. The column's share is mostly the 16 read bitlines, which
discharge fully because wl stays high for about 1.2 ns after the read port has crossed the
trip, and are then recharged from vss. The control's share is mostly the four lines across
the columns (pc_b, sen, park and wl_en, about 200 fF together) and its delay chains. Not fixed
yet. The row read_energy is listed as pending with its figure.

Floating lows at 0 C and 1.98 V
-------------------------------

The first cut timed its read with a fixed chain of gate delays, and the whole sign-off run put
the stored-1 margin below zero at ss and fs, 0 C and 1.98 V. The drain leakage (GIDL) of the
storage pfet lifts the floating low qb of a stored 1 to 0.73 V at ss and 0.76 V at fs there
(see the cell record), which turns the read driver partly on, and the read lasted about 1.2 ns
after a stored 0 had crossed the trip. The read is now timed by a replica read column. The
attempts, each run with ``signoff sim signoff/sram16x16.toml margin`` on the schematic:

1. Replica column of two ports a row, its bitline into a copy of the sense inverter, a nand
   with read_run and an inverter as the detector, a sen pulse of one short delay unit, and
   precharge after a longer one. At tt, 0 C and 1.98 V the detection came 0.23 ns after wl,
   sen fell 0.70 ns after wl, and the stored 1 kept 729 mV of margin. At fs, 0 C and 1.98 V
   with 20 mismatch samples, 16 of 80 stored-1 margins stayed below 150 mV (worst -248 mV),
   with qb between 0.71 and 0.87 V.
2. A pulse of three inverters after the detection, driven by the same p4/n2 stage, was a runt
   at tt (sen peaked at 1.37 V of 1.98 V), so the output latches kept their power-up state.
   The sen driver is now p8/n4.
3. The detector became one gate from the replica bitline (a nor with read_run_b whose pull-up
   trips near 0.6 vdd), the read driver mrd took the standard threshold, and the sense
   inverter went from p1.26/n0.42 to equal widths, which lowers its trip by about 75 mV. At
   fs, 0 C and 1.98 V the worst of 80 stored-1 margins is then 463 mV, and the worst stored 0
   905 mV. At fs, 70 C and 1.98 V one cell of sample 1 started with qb at 1.12 V and read as 0,
   so that margin was void. That operating point had the sequencer's latches near mid-supply
   (see the margin bench's operating point below), and with them held idle the same cell
   starts at 0.45 V and keeps 1027 mV of margin.
4. At ff, 0 C and 1.62 V two of 20 samples left an output latch at its power-up 0 under a
   stored 1, with rbl 0.9 V above the trip, because the pulse of three inverters was shorter
   than the latch's turnover through its 0.84 um series pfets. The latch input stage is now
   p2/n1 with a symmetric sen_b inverter, and the pulse is five inverters long. At fs, 0 C and
   1.98 V the worst of 40 stored-1 margins is then 491 mV and of 40 stored-0 margins 918 mV,
   and at ff, 0 C and 1.62 V 871 mV and 710 mV.

Symmetric operating point in the margin bench
---------------------------------------------

At ff, 0 C and 1.62 V the margin bench's operating point needed gmin stepping and ended with
every cell's q and qb near 1.3 V, although a two-cell hold run at the same corner finds the
written states. The bench now holds each cell's high node at vdd through the operating point
(where its on pfet keeps it) and lets only the floating low and the access node settle. Where
gmin and source stepping still failed, ngspice's transient fallback for the operating point
ran until the run's time-out. The fallback is now off (``optran 1 1 1 0 10u 0``) with
``itl1``, ``gminsteps`` and ``srcsteps`` bounded, so such a run fails within a few seconds
and prints its margins as failed. With that bound, sample 3 at ff, 0 C and 1.62 V still failed
its operating point, with the output latches and the flops' slave nodes near mid-supply, so
the bench now holds the sequencer's latches, the flops' slave nodes and the output latches
at their idle levels through the operating point with ``.ic``, because with nodesets alone
the solver settled a nor latch with both nodes near mid-supply (read_run at 0.76 V and
write_run at 0.81 V), which left wr_en high and park low, drove bl to vdd and lifted qb of a
stored 1 to 0.78 V in half the samples. The bench also checks each read cell's hold
state before the first clock edge and voids the margin of a cell that has lost it.

Margin bench run time with the replica column
---------------------------------------------

With the replica column the margin bench took 45 to 50 s a run, against 15 s. About 13 s went
into reading the kit's parasitic n-well diode model, once for each of the 64 cells, and most of
the rest into the transient of an idle cycle and two 5 ns trip ramps. The diode left the cell
(its junction is left to the extracted layout), the read starts at the first clock edge, and the
ramps take 2 ns each. A run now takes about 10 s on an idle core.

Macro operating point
---------------------

The macro bench started from ``.ic`` with ``uic``, which lifts a 0.73 V floating low to about
0.95 V within the first nanosecond, so its stored words did not start from their hold state.
It now holds the high node of every cell at vdd through an operating point, with gmin at
1e-15 S and nodesets on the sequencer's latches, and reads two words before any write. At tt
the operating point converged through dynamic gmin stepping, and the run took about 16 minutes
on a loaded machine against about 8 with ``uic``.
