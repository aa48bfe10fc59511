Synapse-neuron tiles
====================

1. Description
==============

A tile_NxM holds N columns of M synapses side by side with one shared bias (architecture sections 3.4 and
5.1). Column k has its own PSYN cell, M synapses whose outputs join on VMEM_k, and an integrate-and-fire
neuron on VMEM_k that fires on SPIKE_k. The bias drives only NREF, which the sink of every column's PSYN
cell takes, so each column settles on its own PSYN line (design review, finding 5). The cells are those of
the 1x4 column (doc/column.rst). A tile of more than four columns or four synapses repeats the NREF branch
of its bias and the slew assist of its PSYN cells, so that its start-up keeps the 4x4's pace (section 7).
tile_2x2 and tile_4x4 are signed off in CI, and tile_8x8 by ``make tile-8x8`` (section 8).

The tile is compiled by the tiler (altaxon/tiler.py) from its circuit description (altaxon/cells/tile.py).
All instances stand in one row: the bias, then for each column its PSYN cell, its synapses and its neuron.
Only nets with pins in several instances take a met1 track in the routing channels below and above the
row (VDD, VSS, EN, NREF, PSYN_k and VMEM_k). Each code bit and each SPIKE_k joins one pin to one port, so it
leaves the tile by a straight met2 stub to the bottom or top edge and is pinned there. PSYN_k and VMEM_k
have pins that point into both channels, and the met2 spine that joins their two tracks stands in a gap
widened for it right after the net's last instance. The tracks of one column therefore end before the next
column begins, and every column sees the same wiring (section 4).

The tiles are place-and-route macros drawn as the column is (doc/column.rst, section 1). EN and each VMEM_k
leave their track by a met2 stub to the top or bottom edge, VDD and VSS are met4 straps over the tile's
height at its left and right edge, and the tracks of each channel are stacked so that a VMEM_k track lies
between supply tracks wherever other tracks run beside it.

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
     - met4 strap, left and right edge
     - 1.8 V and ground
   * - EN
     - in
     - met2, top edge
     - enable of the bias and every neuron, high while the node is awake and low while VDD comes up
   * - VMEM_k
     - inout
     - met2, bottom edge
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

The sizes of the tiles are given in the table below, with the areas that T7 and T10 print.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14

   * - Tile
     - Width, µm
     - Height, µm
     - Area, µm²
   * - tile_2x2
     - 317.33
     - 49.36
     - 15 663
   * - tile_4x4
     - 721.89
     - 53.36
     - 38 520
   * - tile_8x8
     - 2056.21
     - 61.36
     - 126 169

The height grows with the tracks of the upper channel, four shared nets and two per column. The supply
straps with their gaps add 12 µm to the width and the edge margins 2 µm to the height, so the 8x8 grew by
4790 µm² (3.9 %) when it became a macro, from 121 379 µm² (T5). It misses the stretch row area_8x8
(80 000 µm²) by 58 %, which the row own:area_8x8 of signoff/pending records. Its one row is 2056 µm long,
and the columns stand at a pitch of 245.2 µm. A denser floorplan would stack the synapses of a column.
With the column's cells the 8x8 measured 117 734 µm² before it became a macro, and the repeated NREF
branch and assists add 2.4 % (section 7).

4. Corner tables
================

``make characterise`` extracts each tile with ``signoff extract`` and runs the decks benches/tile_trip.sp,
tile_ramp.sp, tile_ilsb.sp and tile_pulse.sp on it at each corner. Each deck is written for one column and
expanded by altaxon/measure/tile_deck.py for every column of the tile, so one run measures all columns at
once, each through its own bench sources. The figures are defined as for the column (doc/column.rst,
section 3), with 8 LSB per column as codes 4 and 4 on the 2x2, code 2 on every synapse of the 4x4 and code 1
on every synapse of the 8x8. The tables datasheet/tile_2x2_corners.csv and datasheet/tile_4x4_corners.csv
hold one row per corner and column. The [[rebuilt]] entries of signoff/tile.toml hold them equal to the
tables rebuilt from the current layout, and the tile benches read V_trip, C_int and t_reset of each column
from them. ``make tile-8x8`` writes the 8x8's table into build/datasheet/tile_8x8_corners.csv, which is
not committed, and its run of the tile benches reads it from there (section 8).

The table of tile_2x2 is given below (T17).

=======  ======  =========  =========  ==========  ===========
Corner   Column  I_LSB, nA  C_int, fF  V_trip, mV  t_reset, ns
=======  ======  =========  =========  ==========  ===========
tt       0       10.23      591        754         76.03
tt       1       10.23      587.4      754         76.03
ss_cold  0       6.28       659.4      730.3       81.44
ss_cold  1       6.281      655.8      730.2       81.43
ff_hot   0       14.94      527.4      781.4       68.25
ff_hot   1       14.94      523.8      781.4       68.24
=======  ======  =========  =========  ==========  ===========

The table of tile_4x4 is given below (T17).

=======  ======  =========  =========  ==========  ===========
Corner   Column  I_LSB, nA  C_int, fF  V_trip, mV  t_reset, ns
=======  ======  =========  =========  ==========  ===========
tt       0       10.23      606.4      754.1       76.09
tt       1       10.24      600.4      754         76.09
tt       2       10.24      599.4      753.9       76.1
tt       3       10.25      600.2      753.9       76.11
ss_cold  0       6.284      675        730.3       81.49
ss_cold  1       6.286      668.9      730.3       81.49
ss_cold  2       6.289      667.9      730.2       81.5
ss_cold  3       6.293      668.7      730.1       81.51
ff_hot   0       14.94      542.8      781.5       68.28
ff_hot   1       14.95      536.8      781.4       68.26
ff_hot   2       14.96      535.8      781.3       68.26
ff_hot   3       14.98      536.6      781.2       68.25
=======  ======  =========  =========  ==========  ===========

I_LSB of every column lies within 0.2 % of the 1x4 column's 10.23 nA at tt, and
test_unit_current_against_the_column in tests/test_tile_characterise.py holds it within 5 %. C_int of each
column of tile_2x2 is held within 5 % of the AC capacitance of its VMEM at V_trip/2 on the extracted tile at
tt (test_ramp_against_small_signal), which gave 585.97 and 588.10 fF against the table's 586.1 and 588.0 fF
on the tiles before their pins moved to the outline (T4). The column's C_int at tt is 609.9 fF (doc/column.rst,
R21). The columns of tile_4x4, with four synapses each like the column, lie 3.5 to 10.5 fF below it, and
those of tile_2x2, with two synapses, 19 to 22.5 fF below it. The ramp bench starts from the enabled
operating point, as the column's does (doc/column.rst, section 3). With the first bench, which released
VMEM as EN rose, two extractions of tile_2x2 gave 586.0 and 586.3 fF for column 0 at tt, and the tables
of T8 came out 0.6 to 4.9 fF from these.

The tables of T12 gave column 1 of tile_4x4 a reset pulse of 66.33 ns at ff_hot against 68.3 to 68.4 ns
for the other columns. On one CI extraction of commit 29eb24e the same deck gave 66.338 ns against the
committed 66.333 ns, which rounds to another fourth digit, so the [[rebuilt]] check failed there, as it did
in two CI runs of commit 7b6c6ca (66.34 against 66.33). The pulse bench then opened every column's hold at 1 ns, so the columns fired
together. On T12's extraction at ff_hot the four first pulses began within 16 ns of one another, at
1479.9 to 1496.3 ns: column 1 began 3.4 and 2.6 ns after columns 2 and 3, and column 0 rose 13 ns into column 1's
pulse (T14). The short pulse is not the 1 ns step's: on a 0.1 ns step the same deck gave 66.38 ns. With
the holds of columns 0, 2 and 3 left closed, column 1 gave 68.25 ns, and with the holds opened 300 ns
apart, 68.26 ns, while every column then lay at 68.25 to 68.28 ns. benches/tile_pulse.sp now opens the
hold of column k at 1 ns + k·300 ns and runs 300 ns longer for each column after the first.

The trip bench had the same fault in another form. Every column's source ramped at once and stayed on its
VMEM after the column tripped, so it fed that column's reset device MNR: 162 µA on tile_4x4 at ff_hot.
With the ramps 300 ns apart and the sources left on, the VSS at the source of column 1's MNR rose by
21.7 mV once column 0 alone had tripped, and columns 1 to 3 tripped at 791.5, 792.7 and 785.1 mV against
781.6 mV for column 0 (T14). benches/tile_trip.sp now ramps the columns 300 ns apart and cuts each source
off its VMEM once that column's SPIKE has passed 1.3 V, through a bench switch held open by a bench
capacitor that the SPIKE empties. The neuron then resets VMEM as it resets C_int, and SPIKE falls. On T12's
extraction of tile_4x4 at ff_hot this bench gives 781.5 to 781.2 mV from column 0 to 3, against 781.4 to
780.9 mV with the former bench, and on T10's extraction of the 8x8 780.4 to 782.0 mV, where the former
bench gave column 0 874.1 mV (section 8).

altaxon.measure.characterise reads the edges of every column's first SPIKE pulse in both benches. It
writes no table if a pulse begins less than 100 ns after another column's pulse ends, or if a column may
fire a second time, one hand period after its first rise, within 100 ns of the end of the last first
pulse. The tables of T15 came from the new benches. Their t_reset lay at 76.03 to 76.11 ns at tt, 81.42
to 81.50 ns at ss_cold and 68.24 to 68.28 ns at ff_hot over the six columns of both tiles, where the tables
of T12 gave 75.91 to 76.48, 81.45 to 81.86 and 66.33 to 68.43 ns. V_trip moved by at most 0.3 mV.

The first of two CI runs of commit 6763452 then failed [[rebuilt]] of datasheet/tile_2x2_corners.csv on
another figure: its extraction gave V_trip of column 1 at tt as 753.9491 mV against 753.9514 mV in T15, on
either side of the fourth digit's step. Compared figure by figure, the extractions of T15 and of the two CI
runs differed by up to 6.5 µV in V_trip, 2 aF in C_int and 2 ps in t_reset. The width of a pulse was the
difference of two 'when' measures, which ngspice gives to seven digits, so t_reset came out in whole
picoseconds. On tile_2x2 at tt, one trig/targ measure gave t_reset of 76.02826 and 76.02445 ns for columns
0 and 1 from both extractions of the CI runs, and reltol = 1e-6 gave the same V_trip from both, where 1e-5
gave them 2.3 µV apart. The trip deck took 67 to 75 s there against 52 to 55 s at 1e-5, and 91 to 100 s at
1e-7, with twelve decks run side by side (T18). ``make characterise`` now runs
at reltol = 1e-6, and the ramp and pulse benches take their time by one trig/targ measure. On two
extractions each, the column's figures and those of tile_2x2 then agree in the seven digits that ngspice
prints, but for 0.01 ps of one t_reset, and those of tile_4x4 within 0.4 µV, 0.4 aF and 0.09 ps, and each
pair of tables is equal (T17). Four figures lie within three times the largest of those differences of a
step of their fourth digit, where [[rebuilt]] may still fail: C_int of tile_2x2 column 0 at tt (590.9503 fF)
and column 1 at ss_cold (655.8491 fF), C_int of tile_4x4 column 2 at ff_hot (535.7509 fF), and I_LSB of
the column at ss_cold (6.284493 nA, though no run has moved an I_LSB).

The tables given above are those of T17. Their t_reset lies at 76.03 to 76.11 ns at tt, 81.43 to 81.51 ns
at ss_cold and 68.24 to 68.28 ns at ff_hot. The 1x4 column gives 76.09, 81.48 and 68.33 ns.

Every column of a tile sees the same wiring, so the columns of one tile differ by at most 7.1 fF in C_int
at any corner. Column 0 of tile_4x4 is the highest at every corner: the extraction gives its VMEM 6 fF more
to VSS than the other columns' (73.2 against 67.1 fF of wiring at tt for VMEM_0 and VMEM_1). Before the pins
moved, the columns differed by at most 3.2 fF (T2). A first form of the tiler joined the two tracks of PSYN_k and VMEM_k by a spine at the right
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

The slowest column's settle time at each corner is given in the table below (T19; T16, T13 and T7 gave the same).
The row tile_bias_settle allows 20 µs.

=======  =================  ============  =================  ============
Corner   tile_2x2 settle,   Slowest       tile_4x4 settle,   Slowest
         µs                 column        µs                 column
=======  =================  ============  =================  ============
tt       3.899              1             7.112              3
ss_cold  7.119              1             12.626             3
ff_hot   2.577              1             4.825              3
=======  =================  ============  =================  ============

The columns of one tile settle within 0.03 µs of each other, and every final current lies within 0.01 % of
its operating point. Before the pins moved the figures were within 0.12 µs of these, with column 0 the
slowest (T1). The settle time grows with the columns on NREF, as finding 16 of the design review
expects. tile_4x4 at ss_cold, the row's worst case, takes 12.63 µs against 11.04 µs of the column schematic
with four columns on NREF, while the extracted 1x4 column settles in 9.46 µs there (doc/datasheet.rst,
section 2). tile_2x2 settles faster than the column, which fits each of its PSYN lines carrying two
synapses, not four. On their schematics the 2x2 and the 4x4 settle in 6.355 and 10.912 µs at ss_cold (S1),
so their wiring adds 0.76 and 1.71 µs. The 8x8 repeats the NREF branch and the assists (section 7) and
settles in 13.96 µs at ss_cold (section 8).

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

The worst error at each corner is given in the table below (T19). The row tile_spike_rate allows ±30 %.

=======  =================  ============  =================  ============
Corner   tile_2x2 worst     Worst         tile_4x4 worst     Worst
         error, %           neuron        error, %           neuron
=======  =================  ============  =================  ============
tt       −2.56              1             −2.48              2
ss_cold  −0.86              1             −0.73              2
ff_hot   −3.89              1             −3.77              2
=======  =================  ============  =================  ============

The errors of the neurons of one tile lie within 0.1 percentage points of each other at every corner. The
rates are 174.7 to 180.1 kHz at tt, 101.3 to 104.0 kHz at ss_cold and 271.3 to 280.7 kHz at ff_hot, over
four or five whole periods, and every i_k lies within 11 % of its corner's fixed current (50.2 nA against
56 nA at ss_cold). With the tables of T15, T16 gave −2.56 and −2.48 % at tt, −0.87 and −0.75 % at
ss_cold and −3.93 and −3.77 % at ff_hot, and with those of T12, T13 gave −2.56 and −2.47 % at tt, −0.86
and −0.71 % at ss_cold and −3.93 and −3.78 % at ff_hot for the 2x2 and the 4x4. T7, with the C_int of the
first ramp bench, gave −3.39, −0.53 and −4.04 % at worst. On the tiles before the pins moved the worst errors were −2.69
to +0.37 % (T1). The reset pulse, which the hand formula leaves out, is 1.9 % of the period at ff_hot.

The rate benches took 160 to 193 s per corner for both tiles together, and the start-up benches about 90 s,
each on one core with its extraction (``signoff sim signoff/tile.toml`` at each corner, on the tree that
became commit c9b8f0b). The tile benches' share of CI on two cores is given in README section 5.

7. Start-up drive of larger tiles
=================================

NREF carries the gates of every column's sink, detector load and assist, 29 µm² per column, and is charged
by the bias's copy MC into its diode MR with about 100 nA at tt. PSYN_k carries the gates of its ten diode
units and of the seven units of each synapse. Both lines therefore settle more slowly as a tile grows, and
with the column's cells the 8x8's schematic settled in 19.78 µs at ss_cold, 0.22 µs inside the row before
any wiring (S1). A tile therefore repeats both drives by counts that its size gives (``drive`` in
altaxon/cells/tile.py). Each PSYN cell takes one assist unit (MAS with its switch MAW) for every four
synapses on its line. The bias takes one NREF unit (MC with MR) for every 116 µm² of gate on NREF, which
is the load of four columns of the column's PSYN cell. An assist unit puts 8 µm² of its own on NREF, so a
column of eight synapses puts 37 µm² there, and the 8x8 takes two assist units per column and three NREF
units. No line of the 8x8 then carries more gate per unit of drive than in the 4x4, while the 1x4, the 2x2
and the 4x4 keep the column's cells and views. tests/test_tile.py holds the counts around each step, and
the 8x8's worked by hand.

A unit is repeated and never widened. The NREF branch of the 8x8 holds three devices of the column's 1/8 for
MC and three of 4/4 for MR, and each added assist unit one more MAS of 4/2 and MAW of 1/0.5, placed beside
the column's own. A wider device falls into another bin of the kit's models and no longer matches its
partner. With MR drawn as one 8/4 device in place of two of 4/4, every PSYN current of the 8x8 schematic
fell from 62.85 to 54.79 nA at ss_cold (−12.8 %), and with MC drawn as one 2/8 device in place of two of
1/8 it fell to 58.14 nA (S2). The repeated cells are named bias_nref3, bias_control_nref3 and
psyn_assist2 in the 8x8's GDS and netlist. The PSYN cell takes at most three assist units (12 synapses),
because a fourth moves the detector load's drop off the row's X bus, which the drawer refuses.

The start-up of the 8x8's schematic at ss_cold for several counts is given in the table below (S1).

========  ==========  ============  ===============
Tile      NREF units  Assist units  settle_us
========  ==========  ============  ===============
tile_2x2  1           1             6.355
tile_4x4  1           1             10.912
tile_8x8  1           1             19.776
tile_8x8  1           2             19.059
tile_8x8  2           1             15.947
tile_8x8  2           2             14.253
tile_8x8  3           2             12.607 (chosen)
tile_8x8  3           3             12.036
tile_8x8  4           2             11.730
========  ==========  ============  ===============

The NREF branch gives most of the gain, and a second assist unit takes 0.7 µs off with one NREF unit and
1.7 µs with two. One NREF unit for every four columns, whatever their synapses, would have given two units
and 14.25 µs, about 4 µs of margin once the wiring is added. The chosen counts settle in 12.61 µs, near the
12 µs that finding 16 of the design review estimated by hand. At tt and ff_hot the 8x8's schematic settles
in 11.34 and 7.71 µs with the column's cells and in 7.00 and 4.81 µs with the chosen counts (S1).

An NREF unit draws its current whenever EN is high, while the assist draws nothing once PSYN has settled.
The two added units of the 8x8 raise the supply current of its schematic, with EN high and every code 0,
from 1361.0 to 1558.8 nA at tt, from 841.4 to 965.1 nA at ss_cold and from 1996.9 to 2283.4 nA at ff_hot
(S3). Over a 5 ms frame enabled for 250 µs this adds 9.9, 6.2 and 14.3 nA to the 8x8's mean supply current.
At 8 LSB on every column it adds 0.26, 0.28 and 0.24 pJ to the energy per spike, taken as the added power
over the sum of the eight neurons' rates in T5 (1357, 787 and 2108 kHz). The 1x4 column and its row
energy_per_spike are unchanged.

8. The 8x8 tile
===============

``make tile-8x8`` builds and judges the 8x8 after ``make build``. It prints the 8x8's compile time, draws it,
extracts it with ``signoff extract``, writes its corner table into build/datasheet/tile_8x8_corners.csv and
its LEF and symbol into build/lef/ and build/xschem/, and runs tile_startup at ss_cold on its schematic. It
then runs signoff/tile.toml as the variant tile-8x8, whose entries of [vars] the Makefile sets in TILE_8X8,
with its folder in build/signoff/tile-8x8. The variant runs drc, lvs, pex and the lef check on the 8x8, both
tile rows at the three corners on its extraction, the [[rebuilt]] entries of the CI tiles and the fault
nref_open, rebuilt with ``make tiles TILES='tile_8x8'``. The target ends with the summary of
altaxon/handover/tile_report.py: the drawn checks, the area with the status that signoff gave area_8x8, and
per corner the slowest settle time beside the schematic's and the worst rate error.

In T10, on the macro, the variant ended in SIGNOFF PASS. The 8x8 has 1594 devices and 211 ports, its
extraction holds 7492 fF and 66 346 resistors of wiring, and nref_open was caught by lvs, which found NREF
cut in two. Its compile time is 0.18 s (T9, section 10). The figures of each corner are given in the table
below (T10).

=======  ===========  ===========  ========  ==============  ========
Corner   Settle, µs   Schematic,   Slowest   Worst rate      Worst
         extracted    µs           column    error, %        neuron
=======  ===========  ===========  ========  ==============  ========
tt       8.339                     0         −2.85           0
ss_cold  13.901       12.607       0         +1.55           1
ff_hot   5.574                     0         +8.23           0
=======  ===========  ===========  ========  ==============  ========

The wiring adds 1.29 µs at ss_cold, against 1.71 µs on the 4x4, and leaves 6.1 µs of the 20 µs row. The
columns settle within 0.11 µs of each other, column 0 last, and every final current lies within 0.02 % of
its operating point. The rates are 167.9 to 174.1 kHz at tt, 97.4 to 100.4 kHz at ss_cold and 260.5 to
272.4 kHz at ff_hot, over five or six whole periods, and every i_k lies within 11 % of its corner's fixed
current (50.3 nA against 56 nA at ss_cold). C_int of the 8x8's columns is 612.4 to 628.4 fF at tt, against
601.5 to 608.4 fF on the 4x4 with the same bench (T8), because each VMEM_k carries the switch drains of
eight synapses. T10's corner table was made with the first ramp bench, which released VMEM as EN rose
(section 4), and the 8x8 has not been characterised again since. Column 0
lies 10 to 16 fF above the others at every corner. Before the pins moved, T5 gave 8.285, 13.961 and
5.676 µs and worst errors of +1.02, +4.23 and −3.09 %.

The error of +8.23 % at ff_hot is that of neuron 0 alone. Its neurons 1 to 7 lie within −2.90 to −3.16 %.
The corner table gives column 0 a V_trip of 874.1 mV at ff_hot against 779.2 to 780.7 mV for the other
columns, and the hand rate that uses it is too low. The trip deck, rerun once outside the run on the same
extraction with its waveforms written out (T11), shows how: as the bench source ramps VMEM_0 at 0.1 V/µs, SPIKE_0
rises to about 0.15 V at 780 mV, as every column's SPIKE does, but then stays near 0.18 V for 0.93 µs
while the others complete their edge within a few nanoseconds, and rises only at 874 mV. T11 read this as a slow, nearly balanced state of the neuron's regenerative stage. In the rate bench, where
the synapses charge C_int, neuron 0 fires at 260.5 kHz, which fits a trip near 780 mV and its larger
C_int, so the state did not hold there. The trip bench of T10 left every source on its VMEM after its
column tripped, and those sources fed the reset devices of the seven columns that had tripped first
(section 4). With the trip bench of section 4, which cuts each source off once its column has tripped and
ramps the columns 300 ns apart, the same extraction at ff_hot gives 782.0 mV for column 0 and 780.4 to
781.7 mV for the others (T14). The slow edge of T11 therefore fits the raised VSS of the bench and not a
state of the neuron, though column 0's VSS was not probed in that deck. The 8x8's table and its tile
benches have not been run again with the new trip and pulse benches, so the figures of this section are
still T10's.

In T10, on three cores shared with the column's and the tiles' sign-off, ``make tile-8x8`` took 41 min
19 s. Of that, the extraction took 1.6 min, the corner table 23 min, the schematic start-up 1.3 min and
the variant's run 15.2 min, in which drc took 32 s, lvs 22 s, pex 104 s and the spec check 897 s. In T5,
on six cores, ``make build`` took about 6.5 min and ``make tile-8x8`` 35 min 44 s, with the corner table
at 21 min and the variant's run at 11.6 min. tile_startup took 2 min 48 s to 2 min 57 s per corner there,
and tile_rate 7 min 44 s at ff_hot, 9 min 44 s at tt and 9 min 52 s at ss_cold. The 4x4's tile_rate had
taken 70 s at ff_hot (T6), and the 8x8's decks of the corner table ran about six times as long as the
4x4's, so both tile benches have minutes = 40 in signoff/tile.toml, four times the longest run of the 8x8.
The 2x2 and the 4x4 run under the same time-out in CI.

9. Hand-over views
==================

``make views`` writes lef/tile_2x2.lef and lef/tile_4x4.lef from the drawn tiles and xschem/tile_2x2.sym and
xschem/tile_4x4.sym from their circuit descriptions, as for the column (README, section 4). The LEF is
written for a digital router: every signal pin on met2 at the bottom or top edge with its antenna areas,
VDD and VSS on their met4 straps, li1 to met4 obstructed over the whole outline but for a window around
each pin, and met5 over the bias, the PSYN cells and the neurons. The route test of tests/test_route.py
places and routes tile_2x2 from its committed LEF in CI. The symbol has the subcircuit's pins in order, VDD on top, VSS below, EN
and the codes on the left and VMEM_k and SPIKE_k on the right. tests/cases/tile_2x2_tb.sch brings every pin
of tile_2x2 out to a port, and tests/test_symbol.py holds the order of xschem's netlist of it to the
subcircuit's. ``make tile-8x8`` writes build/lef/tile_8x8.lef and build/xschem/tile_8x8.sym in the same way.
They are not committed, and the variant's lef check judges the LEF against the drawn 8x8.

10. Compile times
=================

``make tile-times`` describes, draws, places, routes and netlists a tile of each size and prints the time of
each step. The times of one run are given in the table below (T9).

========  =========  =======  =======  =======  =========  =======  =========
Tile      Instances  Cells,   Place,   Route,   Netlist,   Total,   Area, µm²
                     s        s        s        s          s
========  =========  =======  =======  =======  =========  =======  =========
tile_1x4  7          0.099    0.027    0.005    < 0.001    0.130    10 940
tile_2x2  9          0.102    0.026    0.005    < 0.001    0.134    15 663
tile_4x4  25         0.111    0.027    0.014    < 0.001    0.152    38 520
tile_8x8  81         0.104    0.030    0.048    < 0.001    0.183    126 169
========  =========  =======  =======  =======  =========  =======  =========

Cells is the drawing of the four distinct cells, each once, and does not grow with the counts, although the
8x8's bias and PSYN cell hold more devices. The 1x4 comes first and also pays for loading the kit. Routing
grows with the instances, about 0.6 ms each with the edge stubs and straps, and writing the netlist takes
about a millisecond at most. The table gives the last of four runs. The machine's speed varied between
them, and the 8x8's total ranged from 0.181 to 0.251 s. Before the pins moved to the outline the 8x8 routed
in 0.035 s (T3).

11. Runs
========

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
     - ``make tile-times`` on the clean clone of T5 after its runs, pinned to one core (``taskset -c 0``),
       four times
     - the compile times and the areas
   * - T4
     - the deck of test_ramp_against_small_signal in tests/test_tile_characterise.py at commit c9b8f0b, run
       once by a scratch script that prints its figures
     - the AC capacitance of VMEM_0 and VMEM_1 of the extracted tile_2x2 at tt
   * - T5
     - ``make build`` and ``make tile-8x8`` on a clean clone of commit d5fa568 with an empty HOME, pinned to
       six of eight cores (``taskset -c 2-7``)
     - the 8x8's area, drawn checks, corner table, schematic and extracted start-up, rate errors and run times
   * - T6
     - ``signoff sim signoff/tile.toml tile_rate --corner ff_hot -j 1`` with tiles, first and last set to
       tile_4x4, on the tree that became commit d5fa568, while five other runs shared the eight cores
     - the 4x4's tile_rate time at ff_hot, 70 s from its deck to its waveform and 87 s with the extraction
   * - T7
     - ``signoff run signoff/tile.toml`` on the tree of commit ac417ea, after ``make build``
     - drc, lvs, pex and lef of both macros, tile_bias_settle and tile_spike_rate at the three corners, the
       rebuilt tables, LEFs and symbols, the fault nref_open
   * - T8
     - ``make characterise`` on the tree that became commit ac417ea
     - the corner tables of the macros with the first ramp bench, rebuilt equal in T7
   * - T9
     - ``make tile-times`` on the tree of commit ac417ea, pinned to one core (``taskset -c 0``), four times,
       while other runs shared the other cores
     - the compile times and the areas of the macros
   * - T10
     - ``make tile-8x8`` on the tree of commit ac417ea after ``make build``, pinned to three of eight cores
       (``taskset -c 5-7``) while the column's and the tiles' sign-off shared the others
     - the 8x8 macro's area, drawn checks, corner table, schematic and extracted start-up, rate errors and
       run times
   * - T11
     - the deck build/characterise/tile_8x8/ff_hot/tile_trip.sp of T10 with a ``wrdata`` line of VMEM_0,
       SPIKE_0 and SPIKE_1 added, run once with ngspice on T10's extraction
     - the slow edge of SPIKE_0 at ff_hot
   * - T12
     - ``make characterise`` on the tree that became commit 22354c3, with the settled ramp bench
     - the committed corner tables, rebuilt equal in T13
   * - T13
     - ``signoff run signoff/tile.toml`` at commit 22354c3, after ``make build``
     - drc, lvs, pex and lef of both macros, tile_bias_settle and tile_spike_rate at the three corners, the
       rebuilt tables, LEFs and symbols, the fault nref_open
   * - T14
     - hand-edited copies (not committed) of the decks tile_4x4/ff_hot/tile_pulse.sp and tile_trip.sp that
       ``make build`` wrote under build/characterise at commit 7b6c6ca, whose tiles are drawn as in T12, and
       of T10's tile_8x8/ff_hot/tile_trip.sp, each run once with ngspice on its own extraction: the holds
       opened together, 300 ns apart or one alone, a 0.1 ns step, the ramps 300 ns apart with the sources
       left on or cut off, and a ``wrdata`` line of the source current and the VSS nodes at the sources of
       MNR
     - the pulse widths, trip points, MNR current and VSS rise of section 4, and the 8x8's trip points of
       section 8
   * - T15
     - ``make build`` on the tree that became commit 39988c9, with the trip and pulse benches of section 4
     - the committed corner tables, rebuilt equal in T16
   * - T16
     - ``signoff run signoff/tile.toml`` on the tree that became commit 39988c9, after T15
     - drc, lvs, pex and lef of both macros, tile_bias_settle and tile_spike_rate at the three corners, the
       rebuilt tables, LEFs and symbols, the fault nref_open
   * - T17
     - ``python3 -m altaxon.measure.characterise`` with ``--tile 2x2`` and ``--tile 4x4`` on the tree that
       became commit 4cd45c5, on the extractions of T15 and on those of the first CI run of commit 6763452
     - the committed corner tables, equal from both extractions, and the figures' differences, rebuilt equal
       in T19
   * - T18
     - copies (not committed) of T15's decks tile_2x2/tt/tile_trip.sp and tile_pulse.sp with the reltol
       of the header set to 1e-5, 1e-6 or 1e-7 and the width taken by one trig/targ measure, each run once
       on the extractions of the two CI runs of commit 6763452
     - the differences between two extractions and the run times of section 4
   * - T19
     - ``signoff run signoff/tile.toml`` at commit 4cd45c5, after T17
     - drc, lvs, pex and lef of both macros, tile_bias_settle and tile_spike_rate at the three corners, the
       rebuilt tables, LEFs and symbols, the fault nref_open
   * - S1
     - ``signoff sim signoff/tile.toml tile_startup --schematic`` at ss_cold, tt and ff_hot with the 8x8's
       variables and spice set to a folder of 8x8 schematics, each written with the counts of the table by a
       scratch script (not committed) that replaced ``tile.drive``, and V_trip from a scratch table that
       repeats the 4x4's four rows for columns 4 to 7. tile_2x2 and tile_4x4 on their own schematics and
       tables at ss_cold. All on the tree that became commit d5fa568
     - the schematic start-up of section 7
   * - S2
     - as S1 at ss_cold, on the 8x8 schematic with two NREF units and one assist unit, in which a scratch
       script replaced the two MR by one 8/4 device or the two MC by one 2/8 device
     - the PSYN currents of a widened branch
   * - S3
     - a scratch ngspice deck (not committed) with the header and cells.spice of S1 at each corner, the 8x8
       with the column's cells and with the chosen counts, EN high, every code 0 and every VMEM held at
       0.37 V, one operating point each
     - the static supply current of the added NREF units
