3-bit current synapse
=====================

1. Description
==============

The synapse is a 3-bit binary-weighted PMOS current source on the gate line PSYN of its column. Seven
pfet_01v8 units of W = 1 µm and L = 8 µm carry 1 LSB each. They share one row with two end dummies in the
order dummy, 4, 2, 4, 1, 4, 2, 4, dummy, so the centroid of every bit lies on the middle slot. The dummies
have gate and source at VDD. The units of bit k drain onto an inner bus, and a series pfet_01v8 switch of
W = L = 0.5 µm joins that bus to OUT. A local inverter (pfet and nfet, W = L = 0.5 µm) drives each switch
gate, so a high code bit turns its units on. The row, the switches and the inverter pfets sit in one n+
guard ring at VDD, and the inverter nfets sit in a p+ guard ring at VSS.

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
   * - PSYN
     - in
     - gate line of the column's PSYN diode, 1 LSB per unit
   * - D1, D2, D3
     - in
     - code bits, D1 is the LSB, high turns the bit on
   * - OUT
     - out
     - summed current, joined to VMEM in the column

The cell measures 307.66 µm² at its bounding box. This figure and the checks below come from
``signoff run signoff/column.toml`` at commit 8d2317d, where the synapse passed DRC, LVS and extraction
with parasitics = "rc".

2. Test conditions
==================

The bench benches/synapse.sp is run on the extracted synapse. A diode-connected kit pfet_01v8 of the unit's
size is fed 10 nA and sets PSYN as one unit of the column's PSYN diode does. OUT is held at 0.45 V by a
source, and the eight codes are stepped as eight operating points. The post-processor altaxon/dnl.py takes
the LSB as (I(7) − I(0))/7 and prints the largest \|DNL\|. It prints 99 in place of the DNL when I(7) − I(0)
is not within 25 % of 7 × 10 nA, so an inverted or scaled bank cannot pass.

The figures of section 3 were printed by ``signoff sim signoff/column.toml synapse -j 2`` at commit 8d2317d,
and those of section 4 by ``signoff sim signoff/column.toml synapse --corner tt --samples 40 -j 2`` at the
same commit. ``signoff sim`` is not a sign-off, and the binding rows dnl and dnl_yield of the column are
measured on column_1x4, which is not built yet.

3. Corners
==========

The table below gives the figures of the extracted synapse at the three corners of the specification.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 16

   * - Corner
     - Largest \|DNL\| (LSB)
     - I(7) − I(0) (nA)
     - I(1) (nA)
     - Code 0 (pA)
   * - tt, 27 °C
     - 0.0023
     - 69.90
     - 9.997
     - 4.07
   * - ss_cold, −40 °C
     - 0.0023
     - 69.54
     - 9.946
     - 4.08
   * - ff_hot, 85 °C
     - 0.0022
     - 70.12
     - 10.029
     - 5.04

The code-0 current at ff_hot is 5.04 pA, or 0.0005 LSB. It is the leakage of the three switches of
L = 0.5 µm with their gates at VDD, against 39.8 nA for a single pfet_01v8 switch of 1/0.15 at the same
corner.

4. Mismatch
===========

Forty mismatch samples with fixed seeds at tt gave the figures below. The bench reference unit varies
with the samples as well, so the spread of I(1) holds the mismatch of two units.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Figure
     - Range
     - Sigma
   * - Largest \|DNL\| (LSB)
     - 0.0155 to 0.1755
     - 0.0349
   * - I(7) − I(0) (nA)
     - 64.48 to 74.01
     - 2.46
   * - I(1) (nA)
     - 8.99 to 11.28
     - 0.544

The sigma of I(1) is 5.4 % of 10 nA. A hand estimate from the unit's σ(ΔI/I) of 3.4 to 3.8 % in the plan,
times √2 for the two units, gives 4.8 to 5.4 %. A sigma taken from 40 samples is itself uncertain by about
11 %, so the two agree. Every sample stays within 0.5 LSB, which the column's row
dnl_yield will judge over four synapses on column_1x4.

5. Mirror bank
==============

The primitive bank is the same row with a diode-connected reference unit and no switches. Its bench
benches/bank.sp feeds 10 nA into the reference and steers each bit either to OUT, held at 0.45 V, or to a
dump node at the same voltage. ``signoff run signoff/primitives.toml`` at commit 8d2317d met the row
bank_dnl at 0 LSB at tt, ss_cold and ff_hot (to four decimals), with I(7) − I(0) of 70.39, 70.31 and 70.43 nA.
Forty mismatch samples at tt (``signoff sim signoff/primitives.toml bank --corner tt --samples 40 -j 2``)
gave a largest \|DNL\| of 0.0076 to 0.2271 LSB, with a sigma of 0.0455 LSB. The bank measures 264.36 µm².
