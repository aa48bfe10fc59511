Synapse-neuron tiles
====================

1. Description
==============

A tile_NxM holds N columns of M synapses side by side with one shared bias (architecture sections 3.4 and
5.1). Column k has its own PSYN cell, M synapses whose outputs join on VMEM_k, and an integrate-and-fire
neuron on VMEM_k that fires on SPIKE_k. The bias drives only NREF, which the sink of every column's PSYN
cell takes, so each column settles on its own PSYN line (design review, finding 5). The cells are those of
the 1x4 column (doc/column.rst), and tiles of any size differ only in their counts N and M.

The tile is compiled by the tiler (altaxon/tiler.py) from its circuit description (altaxon/cells/tile.py).
All instances stand in one row: the bias, then for each column its PSYN cell, its synapses and its neuron.
Only nets with pins in several instances take a met1 track in the routing channels below and above the
row (VDD, VSS, EN, NREF, PSYN_k and VMEM_k). Each code bit and each SPIKE_k joins one pin to one port, so it
leaves the tile by a straight met2 stub to the bottom or top edge and is pinned there. PSYN_k and VMEM_k
have pins that point into both channels, and the met2 spine that joins their two tracks stands in a gap
widened for it right after the net's last instance. The tracks of one column therefore end before the next
column begins, and every column sees the same wiring (section 4).

2. Ports
========

The ports are listed in the table below, in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 50

   * - Port
     - Direction
     - Pin
     - Function
   * - VDD, VSS
     - supply
     - met1 track
     - 1.8 V and ground
   * - EN
     - in
     - met1 track
     - enable of the bias and every neuron, high while the node is awake
   * - VMEM_k
     - inout
     - met1 track
     - integration node of column k, held at VSS while EN is low
   * - Sk_j_D1 … Sk_j_D3
     - in
     - met2, bottom edge
     - code of synapse j of column k, bit 1 the LSB
   * - SPIKE_k
     - out
     - met2, top edge
     - one pulse per firing of the neuron of column k

The ports of column k follow those of column k − 1, each column in the order VMEM_k, the codes of its
synapses and SPIKE_k. A 2x2 has 19 ports, a 4x4 59 and an 8x8 211.

3. Areas
========

The sizes of the tiles of ``make build`` are given in the table below, with the areas that T1 prints.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14

   * - Tile
     - Width, µm
     - Height, µm
     - Area, µm²
   * - tile_2x2
     - 305.92
     - 47.36
     - 14 488
   * - tile_4x4
     - 710.48
     - 51.36
     - 36 490

The height grows with the tracks of the upper channel, four shared nets and two per column. The 8x8 measures
117 734 µm² (T3), above the 80 000 µm² of the stretch row area_8x8, which is not built yet (issue 16).

4. Corner tables
================

``make characterise`` extracts each tile with ``signoff extract`` and runs the decks benches/tile_trip.sp,
tile_ramp.sp, tile_ilsb.sp and tile_pulse.sp on it at each corner. Each deck is written for one column and
expanded by altaxon/measure/tile_deck.py for every column of the tile, so one run measures all columns at
once, each through its own bench sources. The figures are defined as for the column (doc/column.rst,
section 3), with 8 LSB per column as codes 4 and 4 on the 2x2 and code 2 on every synapse of the 4x4. The
tables datasheet/tile_2x2_corners.csv and datasheet/tile_4x4_corners.csv hold one row per corner and column.
The [[rebuilt]] entries of signoff/tile.toml hold them equal to the tables rebuilt from the current layout,
and the tile benches read V_trip, C_int and t_reset of each column from them.

The table of tile_2x2 is given below (T2).

=======  ======  =========  =========  ==========  ===========
Corner   Column  I_LSB, nA  C_int, fF  V_trip, mV  t_reset, ns
=======  ======  =========  =========  ==========  ===========
tt       0       10.22      586.1      754.1       76.01
tt       1       10.22      588        754.1       76.04
ss_cold  0       6.277      661.6      730.3       80.68
ss_cold  1       6.277      663.3      730.3       81.45
ff_hot   0       14.93      522.2      781.7       68.26
ff_hot   1       14.93      524.4      781.6       68.27
=======  ======  =========  =========  ==========  ===========

The table of tile_4x4 is given below (T2).

=======  ======  =========  =========  ==========  ===========
Corner   Column  I_LSB, nA  C_int, fF  V_trip, mV  t_reset, ns
=======  ======  =========  =========  ==========  ===========
tt       0       10.23      615.7      754.2       76.19
tt       1       10.23      613.3      754.3       76.11
tt       2       10.23      612.5      754.2       76.11
tt       3       10.23      614.8      754.2       76.17
ss_cold  0       6.281      678.8      730.4       81.53
ss_cold  1       6.282      677.1      730.4       81.39
ss_cold  2       6.281      676.6      730.4       81.38
ss_cold  3       6.283      679.8      730.4       81.57
ff_hot   0       14.93      548.4      781.9       68.37
ff_hot   1       14.94      546.5      781.9       68.29
ff_hot   2       14.93      545.9      781.8       68.33
ff_hot   3       14.94      548.8      781.7       68.39
=======  ======  =========  =========  ==========  ===========

I_LSB of every column lies within 0.1 % of the 1x4 column's 10.23 nA at tt, and
test_unit_current_against_the_column in tests/test_tile_characterise.py holds it within 5 %. C_int of each
column of tile_2x2 is held within 5 % of the AC capacitance of its VMEM at V_trip/2 on the extracted tile at
tt (test_ramp_against_small_signal), which gave 585.97 and 588.10 fF against the table's 586.1 and 588.0 fF
(T4). The column's C_int at tt is 603.4 fF. The columns of tile_4x4, with four synapses each like the
column, lie 9 to 12 fF above it, and those of tile_2x2, with two synapses, 15 to 17 fF below it.

Every column of a tile sees the same wiring, so the columns of one tile differ by at most 3.2 fF in C_int
at any corner. A first form of the tiler joined the two tracks of PSYN_k and VMEM_k by a spine at the right
end of the row, so the tracks of column 0 ran on over every later column. With that layout, which was never
committed, ``python3 -m altaxon.measure.characterise --tile 4x4`` gave 1069, 955.8, 802 and 645.3 fF at tt
from column 0 to 3. On tile_2x2 the excess of column 0 over column 1 was 46 fF at tt and 116 fF at ss_cold,
where the bias starts slowest, which fits the PSYN lines that its VMEM tracks ran beside falling during the
ramp (doc/design_review.rst, section 4).

5. Start-up
===========

The bench benches/tile_startup.sp sets every code to 7, holds each VMEM_k at V_trip/2 of its column's row
by its own source and raises EN at 10 µs in a window of 100 µs. The 7 units of each of the M synapses carry
0.7·M times the PSYN current into VMEM_k, so the bias current of column k is its source's current divided by
0.7·M. An operating point with EN high comes first. altaxon/measure/tile_bench.py judges each column as the
column's start-up bench does (doc/column.rst, section 4): the settle time within 5 % of the operating
point, the whole window when the final current is more than 1 % off the operating point, and a failing
figure unless the final current lies within 25 % of the fixed 100, 70 and 145 nA at tt, ss_cold and
ff_hot. It prints settle_us, the slowest column's settle time over both tiles, and for each tile its
slowest time and column.

The slowest column's settle time at each corner is given in the table below (T1). The row
tile_bias_settle allows 20 µs.

=======  =================  ============  =================  ============
Corner   tile_2x2 settle,   Slowest       tile_4x4 settle,   Slowest
         µs                 column        µs                 column
=======  =================  ============  =================  ============
tt       3.874              0             7.228              0
ss_cold  7.061              0             12.623             0
ff_hot   2.552              0             4.776              0
=======  =================  ============  =================  ============

The columns of one tile settle within 0.06 µs of each other, and every final current lies within 0.01 % of
its operating point. The settle time grows with the columns on NREF, as finding 16 of the design review
expects. tile_4x4 at ss_cold, the row's worst case, takes 12.62 µs against 11.04 µs of the column schematic
with four columns on NREF, while the extracted 1x4 column settles in 9.46 µs there (doc/datasheet.rst,
section 2). tile_2x2 settles faster than the column, which fits each of its PSYN lines carrying two
synapses, not four.
The tiles still use the column's bias and PSYN cell. The 8x8, for which the review expects 20.49 µs on the
schematic, needs the scaled NREF drive of issue 16.

6. Spike rate
=============

The bench benches/tile_rate.sp gives every column 8 LSB and holds each VMEM_k at V_trip/2 through its own
bench switch at the operating point, where EN is high and i_k, the current into VMEM_k, is measured. The
switches open 1 ns into the transient, so every neuron starts from the enabled operating point and first
fires after about half a period (design review, finding 19). The window is six periods of the tile's
slowest column at the corner's fixed 8 LSB current (80, 56 and 116 nA at tt, ss_cold and ff_hot) into its
C_int to V_trip, plus t_reset, rounded up to 10 ns. It is taken from the fixed current and not from i_k,
so a wrong current can't stretch or shrink it. For each neuron the rate over the whole periods between its
first and last rising SPIKE edge is compared with i_k/(C_int,k·V_trip,k) of its column's row. The error
reads the failing 99 % when i_k is not within 25 % of the fixed current. tile_bench prints the error of
largest magnitude over both tiles with its sign as worst_error_pct, and for each tile its worst error and
neuron.

The worst error at each corner is given in the table below (T1). The row tile_spike_rate allows ±30 %.

=======  =================  ============  =================  ============
Corner   tile_2x2 worst     Worst         tile_4x4 worst     Worst
         error, %           neuron        error, %           neuron
=======  =================  ============  =================  ============
tt       −2.69              1             −0.75              3
ss_cold  +0.15              0             +0.37              0
ff_hot   −4.11              0             −2.37              2
=======  =================  ============  =================  ============

The errors of the neurons of one tile lie within 0.4 percentage points of each other at every corner. The
rates are 175.2 to 180.1 kHz at tt, 101.5 to 104.1 kHz at ss_cold and 272.1 to 280.5 kHz at ff_hot, over
four or five whole periods, and every i_k lies within 11 % of its corner's fixed current (50.2 nA against
56 nA at ss_cold). The reset pulse, which the hand formula leaves out, is 1.9 % of the period at ff_hot.

The rate benches took 160 to 193 s per corner for both tiles together, and the start-up benches about 90 s,
each on one core with its extraction (``signoff sim signoff/tile.toml`` at each corner, on the tree that
became commit c9b8f0b). The tile benches' share of CI on two cores is given in README section 5.

7. Hand-over views
==================

``make views`` writes lef/tile_2x2.lef and lef/tile_4x4.lef from the drawn tiles and xschem/tile_2x2.sym and
xschem/tile_4x4.sym from their circuit descriptions, as for the column (README, section 4). The LEF has
each port's labelled metal as a PIN, the code and SPIKE pins on met2 at the bottom and top edge and the
other ports on their met1 tracks. The symbol has the subcircuit's pins in order, VDD on top, VSS below, EN
and the codes on the left and VMEM_k and SPIKE_k on the right. tests/cases/tile_2x2_tb.sch brings every pin
of tile_2x2 out to a port, and tests/test_symbol.py holds the order of xschem's netlist of it to the
subcircuit's.

8. Compile times
================

``make tile-times`` describes, draws, places, routes and netlists a tile of each size and prints the time of
each step. The times of one run are given in the table below (T3).

========  =========  =======  =======  =======  =========  =======  =========
Tile      Instances  Cells,   Place,   Route,   Netlist,   Total,   Area, µm²
                     s        s        s        s          s
========  =========  =======  =======  =======  =========  =======  =========
tile_1x4  7          0.097    0.028    0.003    < 0.001    0.128    9 960
tile_2x2  9          0.092    0.028    0.003    < 0.001    0.123    14 488
tile_4x4  25         0.092    0.028    0.008    < 0.001    0.129    36 490
tile_8x8  81         0.094    0.030    0.032    < 0.001    0.157    117 734
========  =========  =======  =======  =======  =========  =======  =========

Cells is the drawing of the four distinct cells, each once, and does not grow with the counts. Routing
grows with the instances, about 0.4 ms each, and the 8x8's draw and netlist take 0.16 s. Writing the
netlist takes less than a millisecond at every size. A second run gave the same figures within
5 ms.

9. Runs
=======

The figures of this document come from the runs below.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Run
     - Command
     - Gives
   * - T1
     - ``signoff run signoff/tile.toml`` at commit c9b8f0b, after ``make build``
     - drc, lvs, pex and lef of both tiles, tile_bias_settle and tile_spike_rate at the three corners, the
       rebuilt tables, LEFs and symbols, the fault nref_open
   * - T2
     - ``make characterise`` on the tree that became commit c9b8f0b
     - the committed corner tables, rebuilt equal by ``make build`` at that commit and in T1
   * - T3
     - ``make tile-times`` at commit c9b8f0b, on one core
     - the compile times and the 8x8's area
   * - T4
     - the deck of test_ramp_against_small_signal in tests/test_tile_characterise.py at commit c9b8f0b, run
       once by a scratch script that prints its figures
     - the AC capacitance of VMEM_0 and VMEM_1 of the extracted tile_2x2 at tt
