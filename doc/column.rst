1x4 readout column
==================

1. Description
==============

The column holds the shared bias (doc/bias.rst), the column's PSYN cell, four synapses (doc/synapse.rst),
whose outputs join on VMEM, and the integrate-and-fire neuron (doc/neuron.rst) on VMEM (architecture
sections 3.3 and 3.4). The PSYN cell holds the column's PMOS diode of ten synapse units in one row with a
dummy at each end, its NMOS sink MSK on NREF (a copy of the bias's NMOS diode MR, 4/4), the pull-up MPU that
holds PSYN at VDD while EN is low, and the slew assist of doc/bias.rst, section 2.2. The sink draws 100 nA
from the diode at tt, so one unit carries 1 LSB of 10 nA. The synapse current charges C_int of the neuron,
which fires at V_trip, sends one SPIKE pulse and resets VMEM to VSS.

The column is compiled by the library's tiler (altaxon/tiler.py) from its circuit description
(altaxon/cells/column.py), which also writes the schematic as subcircuit instances of the library's cells.
The tiler places the instances in one row, bias, psyn, the four synapses and the neuron, and gives each pin of an
instance one straight vertical met2 stub, clear of the cell's own met2, to a met1 track of its net in the
routing channel above or below the row, with a via where they meet.

The column is drawn as a place-and-route macro, so every port is pinned on the outline. A code bit or SPIKE,
which has one pin in one cell, runs on its stub straight through the channel to the bottom or top edge. EN
and VMEM, which join several cells on a track, leave their track by a met2 stub to the nearest edge, found
clear of the channel's other met2. Each of these pins is the last 1 µm of its stub at the edge, 0.26 µm
wide. VDD and VSS are met4 straps, 2 µm wide, over the column's whole height at its left and right edges,
pinned over their length. Every VDD or VSS track runs on met1 into its strap and is stacked up to met4
there. A top-level grid reaches them from met5: a horizontal met5 stripe that crosses a strap lands on it
with via4, and a column 47.36 µm high meets at least one VDD and one VSS stripe of a met5 grid of 27.2 µm
pitch on each strap. A met4 stripe can instead end on a strap at the edge.

The tracks of a channel are stacked so that VMEM lies between supplies: PSYN, VSS, VMEM from the bottom edge
up in the channel below the row, and EN, NREF, PSYN, VSS, VMEM, VDD in the channel above. With PSYN beside
VMEM, as the first order put them, Magic's extraction gave 20.6 fF from VMEM to PSYN, against 6.3 fF in this
order and 13.9 fF in the column before the pins moved (R18). The outermost track lies 1.5 µm inside the edge, to
keep a top-level wire that runs along the outline off the column's nets. The hand-over views, LEF included,
are described in the README, section 4.

The ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 50

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V and ground
   * - EN
     - in
     - enable, high while the node is awake and low while VDD comes up
   * - VMEM
     - labelled net
     - summed synapse current and integration node, held at VSS while EN is low
   * - S0_D1 … S3_D3
     - in
     - code of synapse k on Sk_D1 to Sk_D3, bit 1 the LSB
   * - SPIKE
     - out
     - one pulse per firing of the neuron

The column measures 229.74 × 47.36 µm, whose area is the row area of the datasheet (doc/datasheet.rst,
section 2). Before its pins moved to the outline it measured 218.33 × 50.92 µm. The straps and the edge
margins made it wider, and the code tracks that left the lower channel made it lower. Its cells measure
2178.26 µm² (bias), 511.83 µm² (psyn), 258.48 µm² (bias_control, inside the bias), 307.66 µm² (each
synapse) and 926.81 µm² (neuron). Without the neuron the column measured 8083.8 µm² (R5).

2. Runs
=======

The figures of this section, of doc/bias.rst and of doc/neuron.rst come from the runs below. R5 to R7 are
runs of the column without its neuron (step 3), R8 to R13 of the column with it (step 4), and R14 to R16
of the column with its hand-over views (step 5). R17 to R22 are runs of the column as a place-and-route
macro, with its pins on the outline (step 7), and R23 to R26 of its settled dnl bench and split frame bench,
built before steps 9 and 10. R27 and R28 are runs of the corner table made at reltol = 1e-6, and R29 is the
sign-off run of a clean-clone CI. The figures of the rows at each corner, the corner table and the plots are
kept in the generated datasheet, doc/datasheet.rst, which names its run (R29).

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Run
     - Command
     - Gives
   * - R5
     - ``signoff run signoff/column.toml`` at commit e12b7af, in the CI run of that commit
     - drc, lvs and pex of synapse, bias_control, psyn, bias and column_1x4 without the neuron, the rows
       bias_settle, disabled_current, dnl, dnl_yield and area, the faults of step 3 caught
   * - R6
     - ``signoff sim signoff/column.toml startup --schematic`` at commit e12b7af
     - start-up of the column schematic at the three corners
   * - R7
     - ``make assist-study`` at commit e12b7af
     - start-up of the column schematic at ss_cold without the PSYN slew assist
   * - R8
     - ``signoff run signoff/column.toml`` at commit 6491bfa, the first form of the neuron
     - every row met and every fault caught, with SPIKE pulses of 176 to 178 ns at tt in the rate
       waveform, which led to the present delay (doc/design_review.rst, Issue 8, case 5)
   * - R9
     - ``signoff run signoff/column.toml`` at commit 5d20d14, the present neuron
     - dnl_yield not measured: 13 of 40 samples void (section 5)
   * - R10
     - ``signoff run signoff/column.toml`` at commit 81c3434
     - the figures of this section unless another run is named: drc, lvs and pex of every cell, every row,
       the rebuilt corner table, the six faults
   * - R11
     - ``make frame-full`` at commit 81c3434
     - the whole 5 ms frame at tt against the split frame bench
   * - R12
     - ``make characterise`` at commit 5d20d14
     - the committed corner table, datasheet/column_corners.csv, rebuilt equal in R10
   * - R13
     - the decks of tests/test_neuron.py at commit 5d20d14 and of tests/test_characterise.py at commit
       81c3434, which hold the same neuron and column, run once by a scratch script that prints the figures
       those tests hold to their limits
     - C_int from the ramp against the AC capacitance of VMEM, V_trip against the DC transfer of the first
       inverter, the reset pulse of the schematic and of the extracted neuron
   * - R14
     - ``signoff run signoff/column.toml`` at commit 9ed0eee
     - drc, lvs and pex of every cell, the bias alone included, the lef item of column_1x4, every row with
       model_rate, the rebuilt corner table, cards and LEF, the seven faults
   * - R15
     - ``make characterise`` at commit 9ed0eee
     - the committed corner table with t_reset_ns, rebuilt equal in R14
   * - R16
     - ``make handover`` at commit f6042fb: ``signoff run signoff/column.toml`` and ``make datasheet``
     - the generated datasheet doc/datasheet.rst with its plots, the corner table rebuilt equal, the xschem
       symbol rebuilt equal
   * - R17
     - ``signoff run signoff/column.toml`` at commit f9abc7d (ac417ea and its documents), with its commit
       file as ``make signoff`` writes it, then ``make datasheet``
     - the generated datasheet of the macro, every row and fault, the rebuilt corner table, cards, LEF and
       symbol
   * - R18
     - ``signoff extract signoff/column.toml column_1x4`` at commit b084ff5, at commit ac417ea and on a draft
       of ac417ea with the tracks in the tiler's own order, the capacitors from VMEM then summed per net by a
       scratch script
     - the coupling of VMEM to PSYN in section 1
   * - R19
     - ``make characterise`` on the tree that became commit ac417ea
     - the corner table of the macro with the first ramp bench, rebuilt equal in R17
   * - R20
     - ``python3 -m altaxon.measure.characterise`` with the settled ramp bench on the extractions of
       tile_2x2 and column_1x4 that the two CI runs of commit 8719a1b made, on the tree that became commit
       22354c3
     - one table from both extractions of tile_2x2, and the column's new C_int
   * - R21
     - ``make characterise`` on the tree that became commit 22354c3
     - the committed corner table, rebuilt equal in R22
   * - R22
     - ``signoff run signoff/column.toml`` at commit 22354c3, with its commit file as ``make signoff`` writes
       it, then ``make datasheet``
     - the generated datasheet, every row and fault, the rebuilt corner table, cards, LEF and symbol
   * - R23
     - ``signoff sim signoff/column.toml frame`` at commit 976a10b and on the tree that became commit
       ea35618, one after the other on eight cores with at most two other ngspice runs beside them
     - the former and the present frame bench's means and run times in section 8
   * - R24
     - ``make frame-full`` on the tree that became commit ea35618
     - the whole 5 ms frame at tt against the split frame bench on one netlist
   * - R25
     - ``signoff sim signoff/column.toml dnl --corner tt --samples 200`` on the tree that became commit
       ea35618, then the dnl.sp of commit 976a10b on each of its 200 sample folders by a scratch script
       that is not in the repository
     - the dnl bench's settled start against the former start, and the spread of 200 samples, in section 6
   * - R26
     - ``signoff run signoff/column.toml`` at commit ea35618, with its commit file as ``make signoff``
       writes it, then ``make datasheet``
     - the generated datasheet, every row and fault, with the settled dnl bench and the split frame bench
   * - R27
     - ``python3 -m altaxon.measure.characterise`` on the tree that became commit 4cd45c5, on the extracted
       column of ``make build`` at commit 39988c9 and on that of the first clean CI run of commit 6763452
     - the committed corner table, equal from both extractions, in section 3
   * - R28
     - ``signoff run signoff/column.toml`` at commit 4cd45c5, with its commit file as ``make signoff``
       writes it, then ``make datasheet``
     - the generated datasheet, every row and fault, on the corner table of R27
   * - R29
     - ``signoff run signoff/column.toml`` at commit 8f19956, made by ``bash .ci/run`` on a clean clone with
       an empty HOME, with its commit file then written as ``make signoff`` writes it, then ``make datasheet``
     - the generated datasheet, every row and fault, with the start-up sequence of EN in its section 4

The corners are those of the specification: tt at 27 °C, ss_cold at −40 °C with resistors and capacitors
high, and ff_hot at 85 °C with resistors and capacitors low, all at 1.8 V. Mismatch samples run at tt with
fixed seeds. The benches read only bench sources, never a device current, since extraction renumbers the
devices (design review, finding 6), and every transient bench sets method=gear and a maximum time step
(finding 9).

3. Corner table
===============

``make characterise`` extracts the column (``signoff extract``) and runs four decks of
altaxon/measure/characterise.py on it at each corner, with the corner's header from signoff. It writes
datasheet/column_corners.csv, which says in its first line that ``make characterise`` wrote it. The benches
that need V_trip or C_int read them from this committed table, and the [[rebuilt]] entry of
signoff/column.toml holds it equal to the table rebuilt from the current layout, so a fault that changes the
design departs from it (the fault mim_halved, section 10).

- I_LSB is an eighth of the current into VMEM held at V_trip/2 with every synapse at code 2 (8 LSB).
- C_int is the charge that a bench current of 100 nA carries into VMEM while VMEM rises from 20 % to 80 %
  of V_trip, over that step, with EN high and every code 0 (benches/ramp.sp). VMEM starts from the enabled
  operating point, held at 10 % of V_trip by a bench switch that opens 1 ns into the transient.
- V_trip is VMEM at the first rising edge of SPIKE while a source ramps VMEM at 0.1 V/µs (the trip bench,
  section 6).
- t_reset is the width at VDD/2 of the first SPIKE pulse with every synapse at code 2, after VMEM is released
  from 0.6 V_trip, on a 1 ns step (benches/pulse.sp). The cards of the behavioural neuron take it
  (doc/neuron.rst, section 4).

The table at each corner is given in the datasheet (doc/datasheet.rst, section 3).

The committed table is that of R27, and R28 rebuilt it equal. Magic names the pieces of an rc netlist differently from
one extraction of a layout to the next, and with ngspice's default reltol that order alone moved V_trip at
ff_hot by 0.3 mV and t_reset by 0.16 ns, so a clean CI run rebuilt a table that differed from the committed
one in its fourth digit. ``make characterise`` therefore ran its decks at reltol = 1e-5, where two
differently named extractions of one layout gave figures within 2 µV and 1 ps of each other. That was not
enough: at 1e-5 two extractions of tile_2x2 gave V_trip 753.9514 and 753.9491 mV at tt, on either side of
the fourth digit's step, and t_reset, the difference of two 'when' measures, came out in whole picoseconds
and differed by 1 to 2 ps (doc/tiles.rst, section 4). The decks now run at reltol = 1e-6, and the ramp and
pulse benches take their time by one trig/targ measure. Two extractions of the column then give every
figure equal in the seven digits that ngspice prints, and two of tile_4x4 give figures within 0.4 µV,
0.4 aF and 0.09 ps (T17 of doc/tiles.rst). The change moved the column's t_reset at ss_cold from 81.47 to
81.48 ns and left its other figures as they were. The step from the default reltol to 1e-5 also moved C_int
at tt from 611.8 fF (R12) to 603.4 fF, which then agreed with the small-signal figure below, and V_trip by
0.3 to 0.4 mV. A first form of the pulse bench held VMEM at
0.9 V_trip. There the operating point of the column came out half-way through a reset, SPIKE started high
and the measure found no rising edge at tt and ff_hot, so the bench starts from 0.6 V_trip.

The ramp bench first released VMEM from the neuron's reset as EN rose, so the bias started up during the
ramp, and PSYN, which runs beside VMEM, was still moving while C_int was measured. Two CI runs of one
commit (8719a1b) extracted tile_2x2 with differently named rc pieces, and its table at tt came out as 586.0
and 586.3 fF for column 0, so the [[rebuilt]] check failed in one of them. From the settled start both
extractions give one table (R20). Two CI runs of commit 44090f2 then stopped in ``make characterise``
because the pulse bench of tile_4x4 at ss_cold printed an ngspice error. The operating point had fallen
back to gmin stepping, which passed a res_xhigh_po segment through an overflow before it converged. Its
hold switch started off, so Newton began with VMEM floating. The ramp and pulse benches now start their
switch on, and that extraction's operating point then converged with no gmin stepping. The tables were
rebuilt unchanged. Other decks still reach gmin stepping on some extractions. The change moved the column's C_int from 604.6, 690.0 and 542.1 fF to
609.9, 678.4 and 546.3 fF at tt, ss_cold and ff_hot, most at ss_cold, where the bias starts slowest.

C_int holds the MiM array (about 500 fF at tt), its perimeter, the detector's gate, the drains of the reset,
the hold and the synapse switches, and the wiring of VMEM. Two second simulations stand beside it. The AC
capacitance of VMEM at V_trip/2 on the extracted netlist of R15 at tt is 603.03 fF, 0.06 % below the
ramp's 603.37 fF (test_ramp_against_small_signal, limit 5 %; at default reltol R13 gave 603.0 against
611.8 fF). The DC transfer of the schematic's first inverter (MPS, MP1, MN1 and MNS alone) crosses VDD/2 at
730.0 mV, 24.0 mV below the table's V_trip at tt (R13, test_trip_against_first_inverter, limit 50 mV). The
regenerative stage fires a little above the first inverter's midpoint. The reset pulse of the neuron alone,
extracted, with 80 nA fed from VDD (tests/test_neuron.py) is the second simulation of t_reset, which
test_pulse_against_neuron_reset holds within 10 % of the table at tt.

4. Start-up
===========

The bench benches/startup.sp sets every code to 7, holds VMEM at V_trip/2 of the corner table and raises EN
at 10 µs in a window of 100 µs. The 28 units then carry 2.8 times the PSYN current into the VMEM source, so
the bias current is that source's current divided by 2.8. An operating point of the same netlist with EN
high comes first. The post-processor altaxon/measure/settle.py prints settle_us, the time after EN rises from
which the current stays within 5 % of that operating point, and final_na, the current at the end of the
window. It prints the whole window (100 µs) as settle_us when final_na and the operating point differ by
more than 1 %, so a slow tail can't read as settled (finding 15), and unless final_na lies within 25 % of
the fixed 100, 70 and 145 nA at tt, ss_cold and ff_hot (second review, case 1).

The settle time and the final current at each corner are given in the datasheet (doc/datasheet.rst,
sections 2 and 4), with the bias current after EN rises. Without the neuron the extracted column settled in
5.23, 9.19 and 3.48 µs at tt, ss_cold and ff_hot (R5).

The row bias_settle (20 µs or less at every corner) is met in R16. The schematic without the neuron settled in 4.28,
8.10 and 2.80 µs (R6), and without the slew assist in 13.38 µs at ss_cold (R7).

5. Disabled current
===================

The bench benches/disabled.sp holds EN low and every code at 7 and leaves VMEM to the neuron, whose reset
holds it at VSS. It prints the current of the VDD source as idd_na. The row disabled_current runs it at −40,
27 and 85 °C at every corner. The plan budgets 20 nA at ff_hot for the column without the neuron, which gave
0.62 nA there (R5).

The current at each corner and temperature is given in the datasheet (doc/datasheet.rst, section 2).

Figures near 0.13 nA sit at the floor of ngspice's gmin rather than at a device leakage. The limit is
100 nA.

6. DNL and yield
================

The bench benches/dnl.sp holds EN high and VMEM at V_trip/2 of the corner table and steps each synapse
through its eight codes with the other three at code 0. For each synapse the LSB is (I(7) − I(0))/7 and
DNL(k) = (I(k+1) − I(k))/LSB − 1. The post-processor (``python3 -m altaxon.measure.dnl RUN_LOG --synapses 4``)
prints max_lsb, the largest \|DNL\| over the four synapses, and pass, 1 when every \|DNL\| is 0.5 LSB or
less. It prints 99 and 0 when a synapse's full scale is not within 25 % of 7 LSB of the fixed 10, 7 and
14.5 nA at tt, ss_cold and ff_hot, so a bank with inverted switches can't pass (finding 8). Beside them it
prints full_scale_fails, the number of synapses outside that band, and dnl_fails, the number whose
\|DNL\| on their own LSB exceeds 0.5 LSB. A sample with a gain error and small steps is thereby told
apart from one with a DNL error, and either still fails. A synapse with no full scale at all counts in both.

The 32 codes are one DC sweep, so each point starts from the one before, and the bench sets rshunt = 1e12,
1 TΩ from every node to ground. Without the shunts Newton's iterates on the extracted column reached
1e+130 V and more under mismatch, where the body source of the kit's res_xhigh_po reports 'out of range for
^', which voids the run: with one operating point per code 20 of the 40 samples at tt were void
(``signoff sim signoff/column.toml dnl --samples 40`` at commit 06a7b0d), and with the sweep 13 of 40 (R9).
With the shunts no run of R10 reported an error. They moved the full scale at tt from 71.586 to 71.619 nA
and the code-0 current from 16 pA to 0.5 pA (the sweep at tt with and without them, at commit 5d20d14).

The sweep's first operating point starts from the state that the column settles to after EN rises. The
bench's command first runs benches/dnl_start.sp, a transient of the same column with every code at 0 and
VMEM held, from EN low through EN rising at 1 µs to 20 µs later, the bias_settle limit (gear, maximum step
10 ns). ngspice's wrnodev writes every node voltage at its end, and ``altaxon.measure.deck --start`` turns
them into the nodesets that dnl.sp includes. This start was chosen over nodesets of the bias chain from the
schematic because it is how the column itself starts, and because it sets every node of the extraction,
the rc pieces of the resistor segments among them, which have no name in the schematic. Over the 201 runs of
R25 the start deck took a median of 9.6 s and the sweep 2.5 s, with eight runs at once.

.. list-table::
   :header-rows: 1
   :widths: 16 28 20 20

   * - Corner
     - Full scale, each synapse (nA, R10)
     - Band (nA)
     - I(1) (nA, R10)
   * - tt
     - 71.62 to 71.63
     - 52.5 to 87.5
     - 10.24
   * - ss_cold
     - 43.97 to 43.98
     - 36.75 to 61.25
     - 6.29
   * - ff_hot
     - 104.58 to 104.60
     - 76.1 to 126.9
     - 14.95

The largest \|DNL\| at each corner and the yield over the 40 fixed-seed mismatch samples at tt are given in
the datasheet (doc/datasheet.rst, sections 2 and 8), with the current of every synapse against its code and
the spread of the largest \|DNL\| over the samples. Over the samples of R10 the 160 full scales spread over
61.10 to 80.25 nA with a mean of 71.82 nA and a sigma of 3.82 nA. The figures of the table and the spread
were read from the run logs of R10 (build/signoff/column/spec/dnl/), which print the code currents.

In R17, R22 and R26, on the macro's extraction, every sample of the 40 passed (dnl_yield 1). In R16 one sample of the 40
failed (sample 20, dnl_yield 0.975 against the limit of 0.95), with every
synapse's current about 35 times too high (370 nA at code 1 of synapse 0). The same seed passed in R10 and
R14, whose extractions named the rc pieces differently. Sample 20's deck, rerun once outside the run with
scratch decks that are not in the repository, gave a solution of the DC equations that the column does not
reach from EN low. The inner nodes of the four res_xhigh_po segments of the bias sat near ±1e9 V. Beyond
about 123 V across one 9.285 µm segment the model's voltage coefficient makes the body resistance negative,
so each segment passes a nearly constant 1.6 mA against its voltage. The 1 TΩ shunts carry that current to
ground, so the solution holds only with rshunt. It pulled the bias's rt node to −1.38 V and its mirror to 35
times its current. With nodesets from sample 19 the same netlist converged to the normal state, and a
transient from EN low (gear, maximum step 10 ns) settled to 10.0 nA per LSB within 10 µs. The
post-processor counts such a sample as failing, as its full scale lies outside the band, never as passing.
Whether a sample finds the state depends on how an extraction names its pieces, so dnl_yield could change
between two runs of one commit, which the settled start removes (design review, finding 25).

The false state was not reproduced from the sweep's former start, an operating point from zero. Over the
200 samples of R25 at tt on one extraction, neither start found it: with the settled start and with the
former one (the dnl.sp of commit 976a10b) every code current agreed within 16 pA, and the one failing
sample, 119, failed on the band alone, with a full scale of 87.51 nA against the band's 87.5 nA and every
\|DNL\| small (full_scale_fails 1, dnl_fails 0). No small deck found it from zero either. Forty
variants of the bias core (segment counts, drive, corners, temperatures, mismatch seeds, the bias netlist
itself), run once by scratch decks that are not in the repository, all converged to the normal state through
ngspice's own fallbacks of gmin stepping, source stepping and a transient operating point. The
state does exist in a small deck. The core of the bias with the shunts, tests/cases/false_state/core.spice,
converges to it from nodesets of ±1 kV on the chain's inner nodes and to the normal state from the settled
start, and tests/test_false_state.py holds both, and the plain start too.

Over the 200 samples of R25 the 800 full scales spread over 60.84 to 87.51 nA with a mean of 72.28 nA and
a sigma of 4.91 nA, and dnl_yield was 0.995. The 200-sample Monte Carlo with its own seed is left to
signoff/pending, own:monte_carlo_200.

7. Spike rate and energy per spike
==================================

The bench benches/rate.sp sets every synapse to code 2 (8 LSB). Its operating point, with EN high and VMEM
held at V_trip/2 through a bench switch, gives i_na, the current into VMEM. The switch opens 1 ns into the
transient, so the column starts from its enabled operating point and first fires after about half a period
(design review, finding 19). The transient ends seven periods of the corner's fixed 8 LSB current into C_int
to V_trip, plus t_reset, later (gear, maximum step 10 ns), which the bench prints as tstop. R16 and the runs
before it used a transient of 140 µs with EN rising at 1 µs and counted periods after 21 µs.
altaxon/measure/rate.py reads tstop, checks that the waveform ends there and takes the periods between
rising edges of SPIKE over the whole window. It prints:

- rate_khz, the mean rate, and hand_khz, i_na/(C_int·V_trip) with C_int and V_trip of the corner table.
- error_pct, the rate against hand_khz, or 99 when i_na is not within 25 % of the fixed 80, 56 and 116 nA at
  tt, ss_cold and ff_hot (finding 12).
- energy_pj, the charge from VDD over the whole periods times VDD, divided by their number.

The figures of each corner are given in the datasheet (doc/datasheet.rst, sections 2 and 6), with the
rate against the total code.

The row spike_rate (within ±30 %) is met at the three corners in R16, and with the shortened bench at
−2.43, +2.51 and −4.08 % at tt, ss_cold and ff_hot in the CI run of commit c9b8f0b (README, section 5),
where energy_per_spike read 8.31, 8.41 and 8.22 pJ. Most of the shortfall at ff_hot is
the reset: SPIKE is high for 64 to 69 ns of each 3.67 µs period there (read from the
rate waveform of R10 at its 10 ns step), which is 1.8 % of the period, within the plan's 2 %. At tt and
ss_cold the pulses are 71 to 76 and 75 to 81 ns, 1.3 % and 0.8 % of the period.

The stretch row energy_per_spike (2 pJ or less) is missed at every corner, as the design review expected
(finding 10). The energy is the column's whole supply current over a period: at tt 8.30 pJ over 5.70 µs at 1.8
V (R10) is a mean of 0.81 µA. From the design values, the two core branches carry about 197 nA each (UT·ln 8/R with
R = 273 kΩ), the half-size copy into NREF and the PSYN diode about 100 nA each, and the synapses 82 nA, which
is 0.68 µA or 6.93 pJ per period. The remaining 0.13 µA, found by difference, is drawn by the neuron's
detector and delay. The plan's 5.9 pJ left out the NREF copy and the sink of PSYN. The low-power rival of
finding 10 is studied after sign-off.

8. Frame current
================

The bench benches/frame.sp sets every code to 7 and starts from the disabled column, with EN rising at 50
ns. The transient runs through the bias's settling, 20 µs after EN rises (the bias_settle limit), and then
13 periods of the corner table's 28 LSB into C_int to V_trip plus t_reset (gear, maximum step 10 ns). An
operating point with EN low follows. altaxon/measure/frame.py takes the whole periods of SPIKE after the
settling, which must number two or more and agree in length within 1 %, and scales their mean charge from
the first of their edges to the end of the 250 µs window. It prints idd_mean_ua, the charge before that
edge plus the scaled charge plus the disabled current for the remaining 4.75 ms, over the 5 ms frame, and
charge_nc, the window's charge, periods and period_us. The bench's length is set by the count of periods,
so its cost no longer grows with the spike rate (design review, finding 23). At ff_hot the charge of one
period scatters by up to 3 % with the placement of the 10 ns steps, so only the lengths are held to 1 % and
the charges are averaged.

The mean current of each corner is given in the datasheet (doc/datasheet.rst, sections 2 and 7), with the
supply current from the start of the frame through the simulated periods. The table below gives the means
and run times of the former bench, which simulated a 300 µs window with EN falling at 250 µs, and of this
one, each run at its three corners at once (R23).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Former mean (µA)
     - Mean (µA)
     - Former run time (s)
     - Run time (s)
   * - tt
     - 0.061711
     - 0.061572
     - 275
     - 36
   * - ss_cold
     - 0.035505
     - 0.035507
     - 193
     - 31
   * - ff_hot
     - 0.097517
     - 0.097351
     - 356
     - 29

The row frame_current (0.5 µA or less) is met at the three corners. ``make frame-full`` runs the split bench
at tt, then simulates the whole 5 ms frame with benches/frame_full.sp on the same extracted netlist, EN high
for the first 250 µs, and fails when the two means differ by more than 2 % (finding 4). In R24 both gave
0.061717 µA (a difference of 0.000 %), and the whole frame took 1587 s on one core against 31 s for the
split bench. Each ``signoff sim`` extracts the layout anew, and the two extractions of R23 and R24 named the
net pieces differently, which moved the split mean at tt from 0.061572 to 0.061717 µA (0.24 %).

9. Trip voltage
===============

The bench benches/trip.sp holds EN high and every code at 0 and ramps VMEM with a source at 0.1 V/µs from
0.4 V, and vtrip_mv is VMEM at the first rising edge of SPIKE (gear, maximum step 5 ns). On the extracted column
at the three corners it gives the corner table's V_trip (R12). The mean, range and sigma of the trip voltage
over the 40 fixed-seed mismatch samples at tt, with their histogram, are given in the datasheet
(doc/datasheet.rst, sections 2 and 8). The stretch row trip_spread (sigma 5 mV or less) is met in R16.

10. Faults
==========

R10 applied each fault patch of tests/faults/ to a copy of the project, rebuilt it with ``make column`` and
ran the check that the patch must fail. Each patch begins with lines that say it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 20 46 16 12

   * - Fault
     - Change
     - Must fail
     - R10
   * - pnp_ratio_1to1
     - Q2 drawn and netlisted as Q2_1 alone, with the other seven emitters left unconnected
     - spec:bias_settle
     - caught
   * - msb_as_lsb
     - three of the four units of bit 3 of every synapse turned into dummies
     - spec:dnl
     - caught
   * - mim_halved
     - the neuron's mim_array drawn and netlisted with one row of units instead of two
     - spec:spike_rate
     - caught
   * - integration_short
     - a via from the neuron's VMEM drop to the top side of its p+ ring, in the layout only
     - lvs
     - caught
   * - switches_inverted (own)
     - every synapse switch gate on its code bit instead of the inverter's output
     - spec:dnl
     - caught
   * - switches_inverted_rate (own)
     - the same patch
     - spec:spike_rate
     - caught

mim_halved fails spike_rate because the committed corner table still holds the full C_int, so the rate of
the halved capacitor is about twice hand_khz.
