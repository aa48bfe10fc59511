.. datasheet.rst -- written by make datasheet from signoff run signoff/column.toml at commit 8f19956; do not edit

1x4 readout column datasheet
============================

The column_1x4 cell holds a ΔVBE/R bias, four 3-bit current synapses that sum on VMEM and a MiM
integrate-and-fire neuron that fires once VMEM reaches V_trip. It runs from 1.8 V and is enabled by EN for
the awake window of each frame. Every figure and plot of this datasheet comes from ``signoff run signoff/column.toml at commit 8f19956`` on the
extracted column (parasitics rc), from its spec/values.csv, spec/table.md and the logs and waveforms of its
bench folders, and from the committed corner table datasheet/column_corners.csv. The text around the figures
is in doc/column.rst.

1. Ports and pins
=================

The ports are listed below in the order of the column's subcircuit and of its xschem symbol
xschem/column_1x4.sym. The pin position is the centre of the port's pin shape in the layout's coordinates,
as in lef/column_1x4.lef.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 22 48

   * - Port
     - Direction
     - Layer
     - Pin (µm)
     - Function
   * - VDD
     - power
     - met4
     - (1.000, 23.680)
     - supply, 1.8 V
   * - VSS
     - ground
     - met4
     - (228.740, 23.680)
     - ground
   * - EN
     - input
     - met2
     - (124.370, 46.860)
     - enable, high while the node is awake and low while VDD comes up
   * - VMEM
     - inout
     - met2
     - (162.070, 0.500)
     - summed synapse current and integration node, held at VSS while EN is low
   * - S0_D1
     - input
     - met2
     - (91.835, 0.500)
     - code bit 1 (LSB) of synapse 0
   * - S0_D2
     - input
     - met2
     - (94.515, 0.500)
     - code bit 2 of synapse 0
   * - S0_D3
     - input
     - met2
     - (97.195, 0.500)
     - code bit 3 (MSB) of synapse 0
   * - S1_D1
     - input
     - met2
     - (111.160, 0.500)
     - code bit 1 (LSB) of synapse 1
   * - S1_D2
     - input
     - met2
     - (113.840, 0.500)
     - code bit 2 of synapse 1
   * - S1_D3
     - input
     - met2
     - (116.520, 0.500)
     - code bit 3 (MSB) of synapse 1
   * - S2_D1
     - input
     - met2
     - (130.485, 0.500)
     - code bit 1 (LSB) of synapse 2
   * - S2_D2
     - input
     - met2
     - (133.165, 0.500)
     - code bit 2 of synapse 2
   * - S2_D3
     - input
     - met2
     - (135.845, 0.500)
     - code bit 3 (MSB) of synapse 2
   * - S3_D1
     - input
     - met2
     - (149.810, 0.500)
     - code bit 1 (LSB) of synapse 3
   * - S3_D2
     - input
     - met2
     - (152.490, 0.500)
     - code bit 2 of synapse 3
   * - S3_D3
     - input
     - met2
     - (155.170, 0.500)
     - code bit 3 (MSB) of synapse 3
   * - SPIKE
     - output
     - met2
     - (195.305, 46.860)
     - one pulse per firing of the neuron

2. Rows of the specification
============================

The binding and stretch rows of the locked specification are listed below with their limits and the
figure of each corner. A stretch row gates nothing. The status is that of the run's spec/table.md.

.. list-table::
   :header-rows: 1
   :widths: 18 14 16 11 11 11 14

   * - Row
     - Condition
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - bias_settle
     - —
     - ≤ 20 us
     - 5.2669
     - 9.4602
     - 3.5448
     - met
   * - disabled_current
     - -40 °C
     - ≤ 100 nA
     - 0.13164
     - 0.13323
     - 0.1305
     - met
   * - disabled_current
     - 27 °C
     - ≤ 100 nA
     - 0.14107
     - 0.13989
     - 0.15994
     - met
   * - disabled_current
     - 85 °C
     - ≤ 100 nA
     - 0.31718
     - 0.21786
     - 0.80711
     - met
   * - dnl
     - —
     - ≤ 0.5 LSB
     - 0.0022
     - 0.0024
     - 0.0019
     - met
   * - dnl_yield
     - mean of 40 samples
     - ≥ 0.95
     - 1
     - —
     - —
     - met
   * - spike_rate
     - —
     - −30 to +30 %
     - -2.3406
     - -0.6321
     - -3.6469
     - met
   * - frame_current
     - —
     - ≤ 0.5 uA
     - 0.061572
     - 0.035507
     - 0.097351
     - met
   * - area
     - the bounding box of column_1x4
     - ≤ 20000 um2
     - 10880 (every corner)
     - —
     - —
     - met
   * - model_rate
     - —
     - −30 to +30 %
     - 1.0306
     - -0.1869
     - 1.8223
     - met
   * - energy_per_spike (stretch)
     - —
     - ≤ 2 pJ
     - 8.3854
     - 8.4697
     - 8.306
     - missed (stretch)
   * - trip_spread (stretch)
     - sigma of 40 samples
     - ≤ 5 mV
     - 2.0569
     - —
     - —
     - met (stretch)

3. Corner table
===============

The corner table below is the committed datasheet/column_corners.csv that the run's benches read, written
by ``make characterise`` from the extracted column. I_LSB is an eighth of the current into VMEM held at
V_trip/2 at 8 LSB, C_int the charge per volt of a 100 nA ramp of VMEM, V_trip the VMEM at the first rising
edge of SPIKE and t_reset the width of the SPIKE pulse.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 18 18

   * - Corner
     - I_LSB (nA)
     - C_int (fF)
     - V_trip (mV)
     - t_reset (ns)
   * - tt
     - 10.23
     - 609.9
     - 754
     - 76.09
   * - ss_cold
     - 6.284
     - 678.4
     - 730.3
     - 81.48
   * - ff_hot
     - 14.95
     - 546.3
     - 781.4
     - 68.33

4. Start-up
===========

EN rises at 10 µs with every code at 7 and VMEM held at V_trip/2. The 28 units then carry 2.8 times the
current of the PSYN diode, so the bias current is the current into VMEM over 2.8. The plot gives it after EN
rises, and the current at the end of the 100 µs window is listed below. EN must rise after VDD has reached
1.8 V. With EN already high at power-up the bias does not start.

.. list-table::
   :header-rows: 1
   :widths: 20 20

   * - Corner
     - final_na
   * - tt
     - 102.3
   * - ss_cold
     - 62.813
   * - ff_hot
     - 149.4

.. figure:: figures/startup.png

   Bias current after EN rises at the three corners (signoff run signoff/column.toml at commit 8f19956, the startup bench).

5. Synapse currents
===================

Each synapse steps through its eight codes with the other three at code 0 and VMEM held at V_trip/2. The
plot gives the current into VMEM of every synapse against its code at the three corners.

.. figure:: figures/synapse_codes.png

   Current into VMEM against the code of each synapse (signoff run signoff/column.toml at commit 8f19956, the dnl bench).

6. Spike rate
=============

The lines give I/(C_int·V_trip) against the total code, spread over the four synapses as evenly as it
goes, with I the sum of the dnl bench's synapse currents and C_int and V_trip of the corner table. They are
not transients. The points are the transient rates of the rate bench at 8 LSB (codes 2, 2, 2, 2), and
hand_khz is that bench's own I/(C_int·V_trip) from the current into VMEM held at V_trip/2.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 20 16

   * - Corner
     - i_na
     - rate_khz
     - hand_khz
     - Line at 8 LSB (kHz)
     - Periods
   * - tt
     - 81.878
     - 173.88
     - 178.05
     - 178.1
     - 6
   * - ss_cold
     - 50.276
     - 100.84
     - 101.48
     - 101.49
     - 5
   * - ff_hot
     - 119.56
     - 269.87
     - 280.09
     - 280.17
     - 6

.. figure:: figures/rate_code.png

   Spike rate against the total code (signoff run signoff/column.toml at commit 8f19956, the dnl and rate benches).

7. Supply current over the frame
================================

EN rises at 50 ns with every code at 7 and stays high for 250 µs. The frame bench simulates the bias's
start-up and, after the dashed line 20 µs after EN rises, about twelve whole spike periods. The mean charge of
those periods is scaled to the rest of the 250 µs window, and the disabled column's current holds for the
rest of the 5 ms frame.

.. figure:: figures/frame_current.png

   Supply current of the column from the start of the frame through the simulated periods at the three
   corners (signoff run signoff/column.toml at commit 8f19956, the frame bench).

8. Mismatch
===========

The mismatch samples run at tt with fixed seeds. Over the 40 samples of the dnl bench the
largest \|DNL\| of the column had a mean of 0.13295 LSB, a sigma of 0.046441 LSB and a range of
0.053854 to 0.24729 LSB. Over the 40 samples of the trip bench V_trip had a
mean of 753.58 mV, a sigma of 2.0569 mV and a range of 746.63 to
757.68 mV.
No sample was void.
Every synapse's full scale lay within 25 % of 7 LSB in every sample.

.. figure:: figures/mismatch.png

   Largest \|DNL\| of the column and V_trip over the mismatch samples (signoff run signoff/column.toml at commit 8f19956, the dnl and trip
   benches).
