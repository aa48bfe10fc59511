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
     - enable, high while the node is awake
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
cuts the start-up path and MPY charges Y. When EN rises, MSU and MSE pull PBIAS down, M4 and M3 turn on and
M3 charges NBIAS. Once NBIAS turns MDT on, Y empties and the start-up path lets go. At the operating point Y
sits at VSS and the path carries no current. While EN is high Y has no pull-up, so the start-up acts once
per enable. A zero-current state with EN high is still no DC solution, because with NBIAS at VSS only MPY's
leakage acts on Y, which then turns MSU on. The node wakes every 5 ms, so the start-up is re-armed in every
frame.

Every PMOS that is off while the column is disabled has L of 0.25 µm or more (design review, finding 3): M3,
M4 and MC are lvt devices of L = 8 µm, and the pfets of the EN inverter, MPB and MPY, which are on while EN
is low and off while it is high, are pfet_01v8 of L = 0.5 µm.

The bias measures 55.37 × 39.34 µm (2178.26 µm²). It passes DRC and LVS in signoff/column.toml. Its
extraction with parasitics = "rc" alone fails in signoff: Magic's resistance extraction leaves the collector
of one Q2 on a node that no resistor reaches, so signoff counts three pnp groups where the schematic has two.
The row column:pex:bias of signoff/pending holds this with a reason that starts with 'tool:'. The same bias
extracts with "rc" inside column_1x4, and every bench of doc/column.rst runs on that netlist.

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
extraction and for the neuron's load, so the assist was built with the bias. With the neuron in the extracted
column the start-up settles in 9.46 µs at ss_cold (R10, doc/column.rst).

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
