Shared bias
===========

1. Description
==============

The bias is a ΔVBE/R reference with start-up and enable (architecture section 3.1). Q1 and the eight Q2
devices are the 3x3 pnp_centroid with Q1 in the middle, R is the res_array of four segments, M1 and M2 are the
ABBA pair and M3 and M4 are the lvt mirror, all signed off alone in signoff/primitives.toml (doc/primitives.rst).
M4, the mirror's diode-connected input on PBIAS, carries branch B through M2 and R into the Q2 emitters. M3
copies it into M1, diode-connected on NBIAS, over Q1. The pair holds the emitter of Q1 and the top of R at
one voltage, so the core current is UT·ln 8/R. The control cell bias_control holds every device of the bias
outside the primitives. The bias is placed and wired by the library's tiler (altaxon/tiler.py): the first
row holds pnp_centroid, res_array and bias_control, the second pair and mirror.

The ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 50

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V and ground
   * - EN
     - in
     - enable, high while the node is awake and low while VDD comes up
   * - NREF
     - out
     - gate line of the NMOS diode MR, shared with every column's sink

The devices of bias_control are listed in the table below (altaxon/cells/bias_control.py). Every body is
on the rail of its kind.

.. list-table::
   :header-rows: 1
   :widths: 8 16 30 12 34

   * - Name
     - Kind
     - Drain, gate, source
     - W/L (µm)
     - Role
   * - MC
     - pfet_01v8_lvt
     - NREF, PBIAS, VDD
     - 1/8
     - half-size copy of M4 (one finger of its two)
   * - MR
     - nfet_01v8
     - NREF, NREF, VSS
     - 4/4
     - NMOS diode of NREF, of which each column's sink is a copy
   * - MIP, MIN
     - pfet_01v8, nfet_01v8
     - ENB, EN, VDD or VSS
     - 0.5/0.5
     - EN inverter
   * - MPB
     - pfet_01v8
     - PBIAS, EN, VDD
     - 0.5/0.5
     - holds PBIAS at VDD while EN is low
   * - MNB, MNR
     - nfet_01v8
     - NBIAS or NREF, ENB, VSS
     - 0.5/0.5
     - hold NBIAS and NREF at VSS while EN is low
   * - MPY
     - pfet_01v8
     - Y, EN, VDD
     - 0.5/0.5
     - charges Y while EN is low
   * - MDT
     - nfet_01v8
     - Y, NBIAS, VSS
     - 0.5/1
     - empties Y once NBIAS rises
   * - MSU, MSE
     - nfet_01v8
     - PBIAS, Y, SU and SU, EN, VSS
     - 0.5/4 and 0.5/0.5
     - start-up path: the weak MSU in series with the EN switch

While EN is low, PBIAS sits at VDD and NBIAS and NREF at VSS, so M1 to M4, MC and MR carry no current, MSE
cuts the start-up path and MPY charges Y. When EN rises, MSU and MSE pull PBIAS down, M4 and M3 turn on and M3
charges NBIAS. Once NBIAS turns MDT on, Y empties and the start-up path lets go. At the operating point Y sits
at VSS and the path carries no current. While EN is high Y has no pull-up, so the start-up acts only when EN
rises with VDD already up. EN must be low while VDD comes up and must be taken low after a supply dip. With EN
already high at power-up only leakage charges Y, and the bias stays at zero current and fails bias_settle at
tt and ss_cold. The node wakes every 5 ms, so the start-up is re-armed in every frame.

Every PMOS that is off while the column is disabled has L of 0.25 µm or more (design review, finding 3): M3,
M4 and MC are lvt devices of L = 8 µm, and the pfets of the EN inverter, MPB and MPY, which are on while EN
is low and off while it is high, are pfet_01v8 of L = 0.5 µm.

The bias measures 55.37 × 39.34 µm (2178.26 µm²). It passes DRC, LVS and extraction with parasitics = "rc"
in signoff/column.toml, alone and inside column_1x4 (R14 of doc/column.rst). Every bench of doc/column.rst
runs on the netlist of column_1x4. Until step 5 the bias alone failed its "rc" extraction, which section 4
describes with the change to the pnp_centroid that mended it.

2. Design decisions
===================

2.1 Mirror size
---------------

With the mirror of step 2 (two fingers of W = 2 µm, L = 4 µm per device) the dnl bench on the column
schematic gave a yield of exactly 0.95 over 40 samples at tt (``signoff sim signoff/column.toml dnl
--schematic --corner tt --samples 40`` at commit f7e76c4): both failing samples failed on the full-scale band,
not on DNL. A study of the PSYN current of the column schematic over 40 mismatch samples per variant (ngspice
with signoff's mismatch header at tt, from scratch scripts that are not in the repository) gave the spreads
below.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16

   * - Variant
     - Mean (nA)
     - Sigma (%)
   * - step 2 sizes: M3, M4 two fingers of 2/4, MC 2/4
     - 105.9
     - 11.8
   * - sink and NREF diode as long, narrow nfets of 1/16 (assist off, as its detector needs the 4/4 sink)
     - 102.4
     - 11.7
   * - M3, M4 and MC of 2/8
     - 103.2
     - 7.7
   * - M3, M4 and MC of 1/8 (built)
     - 101.7
     - 8.2
   * - M3, M4 and MC of 2/12
     - 102.6
     - 6.1

The lvt mirror and its copy set most of the spread, not the nfet sink. At 100 nA per finger a 2/4 lvt
device sits in weak inversion, where a threshold offset moves the current most. The built 1/8 keeps the
area of 2/4, cuts the sigma from 11.8 to 8.2 % and brings the mean at tt to within 2 % of 100 nA. On the extracted
column the full scale over the 40 samples of R5 has a sigma of 4.92 nA around 70.99 nA (6.9 %).

2.2 PSYN slew assist
--------------------

At ss_cold PSYN has to fall by about 1.07 V from VDD, and the sink draws only 63 nA from the 38 units on it,
so the slew alone takes most of the settle time. The start-up bench on the schematic at ss_cold, with the
assist left out, settles in 13.38 µs (R7, ``make assist-study``). That leaves 6.6 µs of the 20 µs for
extraction and for the neuron's load, so the assist was built with the bias. The settle time of the
extracted column with its neuron at each corner is given in the datasheet (doc/datasheet.rst, section 2).

The assist sits in the column's PSYN cell (altaxon/cells/psyn.py). MAS, an nfet on NREF of twice the sink's
W/L, pulls PSYN down together with the sink through the switch MAW while the detector asks for it. The
detector is an eleventh synapse unit in the middle of the PSYN row, its gate on PSYN, loaded by MAN, an nfet on
NREF with a twentieth of the sink's W/L (5 nA at tt). While PSYN is above its operating point the unit
carries less than MAN, X stays low and its inverter turns MAW on. About 20 mV above the operating point the
unit's current passes MAN's, X rises and MAW lets go. At the operating point X sits near VDD, the unit
carries MAN's 5 nA and MAW is off. While EN is low, MXR holds X at VSS, and MAS carries nothing because NREF
is at VSS. The assist costs 5 nA per column at the operating point.

With the assist the schematic settles in 8.10 µs at ss_cold (R6), and the extracted column in 9.19 µs (R5).

3. Operating points
===================

The test tests/test_bias.py simulates the enabled column schematic with VMEM held at 0.45 V and every code
at 7. The figures below were computed with its functions at commit e12b7af.

.. list-table::
   :header-rows: 1
   :widths: 30 16 20 20

   * - Quantity
     - Value
     - Hand value
     - Test holds it within
   * - PSYN current at tt, i(VMEM)/2.8
     - 102.36 nA
     - 100 nA (finding 2), and UT·ln 8/(2R) = 98.47 nA with R = 273.09 kΩ drawn
     - 10 % and 15 %
   * - I_core at ss_cold, branch B (the pair's B fingers)
     - 122.75 nA
     - UT·ln 8/R = 133.08 nA with R = 313.94 kΩ of the res_array schematic at ss, res high, −40 °C
     - 15 % (finding 1)

The start-up, disabled, DNL and yield figures of the bias in its column are in doc/column.rst.

4. Extraction of the bias alone
===============================

Up to step 4, Magic's resistance extraction of the bias alone left the collector of one Q2 on a node of the
VSS net that no extracted resistor reached. In the rc netlist the bottom-middle Q2 (X26, column 1 and row 0 of
the grid) had its collector on a node that appeared once, on that device only, while the other eight
collectors shared one node, so signoff counted three pnp groups and 13 nets against two and 12. The
pnp_centroid alone and the same bias inside column_1x4 extracted with "rc". The item was held by the row
column:pex:bias of signoff/pending with a reason that started with 'tool:'.

The sky130A technology file of Magic reads the collector of a pnp_05v5 as the substrate around its well, not
as the p+ tap, so a metal strap cannot put the collector terminal itself on metal. Two layouts were tried,
each with the bias rebuilt by ``make column`` and judged by ``signoff run signoff/column.toml --only
drc,lvs,pex`` in a folder of its own.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Attempt
     - Layout
     - Result
   * - 1
     - Each of the nine devices gets its own p+ collector ring of 505 nm (its whole share of the space between
       wells) with tap, li and met1 and licon and mcon cuts on all four sides, joined to the base ring by the
       met1 bridges. Neighbours' rings abut on the grid lines and the guard ring joins them on met1. The
       shared collector strips of step 2 are gone.
     - Clean in DRC and LVS, but the same failure on the same device and the same node names. Moving the
       bias's VSS entry away from X26 changed nothing.
   * - 2
     - As attempt 1 with each ring 390 nm wide, the middle of the widths that extract at this pitch
     - bias and every other cell of the column pass pex with "rc", and all nine collectors share one node
       of one connected VSS net

At the 6.44 µm pitch of the grid the failure came back with rings of 445 nm or more and of 320 nm or less.
With a pitch 160 to 400 nm larger, rings of 410 and 505 nm both failed, so the cause is a fault of Magic's
resistance extraction that depends on the order of the tiles, not a rule of the layout. The width of 390 nm was
found by trial and follows from no rule, and the drawer refuses widths outside 360 to 505 nm, where
neighbouring rings' cuts would break their spacing or a ring would leave its device's share. To see whether the
pass was a chance of this one layout, the bias was extracted again with random 4 × 4 µm patches cut out of its
other cells: the layout of step 2 and attempt 1 stranded a collector in 17 of 25 such cases, and attempt 2 in
none of 40, nor in nine cases with whole cells removed. These runs came from scratch scripts that are not in
the repository.

Attempt 2 is built. It changes neither the size of the pnp_centroid (20.69 × 20.69 µm, 428.08 µm²) nor that of
the bias, and the row pnp_delta_vbe of signoff/primitives.toml gave 1.361, 1.574 and 1.294 % at tt, ss_cold
and ff_hot, the figures of the layout of step 2. Should a later cell that holds the bias strand a collector again, that cell
alone would be extracted with parasitics = "c", which signoff names for such cells, and say so here.
