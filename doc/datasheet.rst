.. datasheet.rst -- written by make datasheet from signoff run signoff/column.toml at commit f6042fb; do not edit

1x4 readout column datasheet
============================

The column_1x4 cell holds a ΔVBE/R bias, four 3-bit current synapses that sum on VMEM and a MiM
integrate-and-fire neuron that fires once VMEM reaches V_trip. It runs from 1.8 V and is enabled by EN for
the awake window of each frame. Every figure and plot of this datasheet comes from ``signoff run signoff/column.toml at commit f6042fb`` on the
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
     - met1
     - (116.405, 48.230)
     - supply, 1.8 V
   * - VSS
     - ground
     - met1
     - (124.680, 0.630)
     - ground
   * - EN
     - input
     - met1
     - (118.370, 48.730)
     - enable, high while the node is awake
   * - VMEM
     - inout
     - met1
     - (156.322, 3.130)
     - summed synapse current and integration node, held at VSS while EN is low
   * - S0_D1
     - input
     - met1
     - (85.835, 1.630)
     - code bit 1 (LSB) of synapse 0
   * - S0_D2
     - input
     - met1
     - (88.515, 2.130)
     - code bit 2 of synapse 0
   * - S0_D3
     - input
     - met1
     - (91.195, 2.630)
     - code bit 3 (MSB) of synapse 0
   * - S1_D1
     - input
     - met1
     - (105.160, 3.630)
     - code bit 1 (LSB) of synapse 1
   * - S1_D2
     - input
     - met1
     - (107.840, 4.130)
     - code bit 2 of synapse 1
   * - S1_D3
     - input
     - met1
     - (110.520, 4.630)
     - code bit 3 (MSB) of synapse 1
   * - S2_D1
     - input
     - met1
     - (124.485, 5.130)
     - code bit 1 (LSB) of synapse 2
   * - S2_D2
     - input
     - met1
     - (127.165, 5.630)
     - code bit 2 of synapse 2
   * - S2_D3
     - input
     - met1
     - (129.845, 6.130)
     - code bit 3 (MSB) of synapse 2
   * - S3_D1
     - input
     - met1
     - (143.810, 6.630)
     - code bit 1 (LSB) of synapse 3
   * - S3_D2
     - input
     - met1
     - (146.490, 7.130)
     - code bit 2 of synapse 3
   * - S3_D3
     - input
     - met1
     - (149.170, 7.630)
     - code bit 3 (MSB) of synapse 3
   * - SPIKE
     - output
     - met1
     - (189.305, 51.230)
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
     - 5.2716
     - 9.4577
     - 3.549
     - met
   * - disabled_current
     - -40 °C
     - ≤ 100 nA
     - 0.13162
     - 0.13323
     - 0.1305
     - met
   * - disabled_current
     - 27 °C
     - ≤ 100 nA
     - 0.14107
     - 0.13988
     - 0.15994
     - met
   * - disabled_current
     - 85 °C
     - ≤ 100 nA
     - 0.31717
     - 0.21788
     - 0.8071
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
     - 0.975
     - —
     - —
     - met
   * - spike_rate
     - —
     - −30 to +30 %
     - -2.4245
     - 2.5382
     - -4.1099
     - met
   * - frame_current
     - —
     - ≤ 0.5 uA
     - 0.061657
     - 0.03559
     - 0.097413
     - met
   * - area
     - the bounding box of column_1x4
     - ≤ 20000 um2
     - 11117 (every corner)
     - —
     - —
     - met
   * - model_rate
     - —
     - −30 to +30 %
     - 1.1093
     - -3.235
     - 2.2972
     - met
   * - energy_per_spike (stretch)
     - —
     - ≤ 2 pJ
     - 8.3003
     - 8.4057
     - 8.2419
     - missed (stretch)
   * - trip_spread (stretch)
     - sigma of 40 samples
     - ≤ 5 mV
     - 2.2756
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
     - 603.4
     - 754
     - 76.05
   * - ss_cold
     - 6.283
     - 693.7
     - 730.3
     - 81.45
   * - ff_hot
     - 14.94
     - 537.7
     - 781.5
     - 68.3

4. Start-up
===========

EN rises at 10 µs with every code at 7 and VMEM held at V_trip/2. The 28 units then carry 2.8 times the
current of the PSYN diode, so the bias current is the current into VMEM over 2.8. The plot gives it after EN
rises, and the current at the end of the 100 µs window is listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20

   * - Corner
     - final_na
   * - tt
     - 102.28
   * - ss_cold
     - 62.803
   * - ff_hot
     - 149.36

.. figure:: figures/startup.png

   Bias current after EN rises at the three corners (signoff run signoff/column.toml at commit f6042fb, the startup bench).

5. Synapse currents
===================

Each synapse steps through its eight codes with the other three at code 0 and VMEM held at V_trip/2. The
plot gives the current into VMEM of every synapse against its code at the three corners.

.. figure:: figures/synapse_codes.png

   Current into VMEM against the code of each synapse (signoff run signoff/column.toml at commit f6042fb, the dnl bench).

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
     - 81.853
     - 175.55
     - 179.91
     - 179.96
     - 20
   * - ss_cold
     - 50.265
     - 101.74
     - 99.218
     - 99.231
     - 11
   * - ff_hot
     - 119.52
     - 272.74
     - 284.43
     - 284.5
     - 31

.. figure:: figures/rate_code.png

   Spike rate against the total code (signoff run signoff/column.toml at commit f6042fb, the dnl and rate benches).

7. Supply current over the frame
================================

EN is high for the first 250 µs of the frame with every code at 7, and low after the dashed line. The
current after the 300 µs window is that of the disabled column to the end of the 5 ms frame.

.. figure:: figures/frame_current.png

   Supply current of the column over the enabled window at the three corners (signoff run signoff/column.toml at commit f6042fb, the frame
   bench).

8. Mismatch
===========

The mismatch samples run at tt with fixed seeds. Over the 39 samples of the dnl bench the
largest \|DNL\| of the column had a mean of 0.13698 LSB, a sigma of 0.053013 LSB and a range of
0.057979 to 0.27709 LSB. Over the 40 samples of the trip bench V_trip had a
mean of 753.12 mV, a sigma of 2.2756 mV and a range of 748.18 to
756.62 mV.
No sample was void.
Samples of the dnl bench with a synapse's full scale outside 25 % of 7 LSB, which fail the row whatever
their DNL and are left out of the histogram: tt_sample_20.

.. figure:: figures/mismatch.png

   Largest \|DNL\| of the column and V_trip over the mismatch samples (signoff run signoff/column.toml at commit f6042fb, the dnl and trip
   benches).
