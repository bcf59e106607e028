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

The write misses 1.5 ns at every corner (3.61 ns at ss_cold). The cell itself flips within
about 0.1 ns of its access device turning on, and the time goes into the sequence: the wo
pulse, the delay from the wo replica to the swap, the write driver's bitline swing, and the
delay from the bit replicas to wz. The row write_time is listed as pending with its figure.

Row driver edge at ss_cold
--------------------------

The row line rises from 10% to 90% in 565 ps at ss_cold (``benches/unit/row_decoder.sp`` at
the ss process, 1.62 V, 0 C), against a block target of 150 ps, with the last driver stage at
p3/n1.5 um. The read access still meets the 3 ns stretch target
at ss_cold (2.77 ns).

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

The whole sign-off run put the stored-1 margin below zero at ss and fs, 0 C and 1.98 V. The
drain leakage (GIDL) of the storage pfet rises steeply with its drain-to-gate voltage and
hardly falls with temperature, while the subthreshold leakage of the low-threshold access
devices that sinks it collapses at 0 C. A two-cell hold run (operating point, gmin 1e-18 S,
row lines and bl at vss) puts the floating low at 0.73 V at ss and 0.76 V at fs, 0 C,
1.98 V. qb of a stored 1 then turns the read driver partly on, and rbl droops to about 1.1 V
at sense time. Shortening ma0, ma1 or mr to 0.15 um raised a instead and left qb at 0.7 to
0.85 V. At fs, 70 C and 1.98 V the same node reached 1.06 V in one mismatch sample (sample 17
of the whole run), where the stronger pfet leakage meets the weaker nfet sink, and the stored 1
read as 0. Not fixed yet. The row read_margin_1 is listed as pending.

Symmetric operating point in the margin bench
---------------------------------------------

At ff, 0 C and 1.62 V the margin bench's operating point needs gmin stepping and ends with
every cell's q and qb near 1.3 V, although a two-cell hold run at the same corner finds the
written states. The bench now checks each read cell's hold state before the first clock edge
and voids the margin of a cell that has lost it, so both margin rows fail there instead of
reading a lost cell as a pass. Whether the symmetric state is stable in the cell itself has
not been run yet.
