Integrate-and-fire neuron
=========================

1. Description
==============

The neuron integrates the summed synapse current on C_int, a 2x2 mim_array of cap_mim_m3_1 units of
7.75 × 7.75 µm between VMEM (top plate) and VSS (bottom plate), and fires when VMEM reaches V_trip
(architecture section 3.3). The trip detector is a first inverter, MP1 and MN1, starved by the long devices
MPS (gate on VSS) and MNS (gate on EN), followed by a regenerative stage. Once X falls past the threshold of
the second inverter MP2 and MN2, Y turns MNF on, which with MNI (gate on VMEM) pulls X further down, so the
edge is sharp even though VMEM moves at only about 0.15 V/µs at 8 LSB. Y then empties Z through MND, R rises
and the reset nfet MNR discharges VMEM to VSS. X returns high and Y falls, but Z is recharged only through the
weak stack MPD1 to MPD3 into the gate of MCZ, so R stays high for the reset pulse. SPIKE is R buffered by two
inverters, so one SPIKE pulse of the reset's width is sent per firing. While EN is low, MNE holds VMEM at VSS,
the first inverter's pull-down is cut by MNS, and every node sits at a rail.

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
     - enable; while it is low the reset holds VMEM at VSS
   * - VMEM
     - inout
     - integration node, the top plate of C_int
   * - SPIKE
     - out
     - one pulse of the reset's width per firing

The devices are listed in the table below (altaxon/cells/neuron.py). Every body is on the rail of its kind.
Every pfet has L of 0.25 µm or more, so none that is off while the column is disabled (MP2, MP4, MP6) leaks
more than a few pA (design review, finding 3).

.. list-table::
   :header-rows: 1
   :widths: 12 14 26 12 36

   * - Name
     - Kind
     - Drain, gate, source
     - W/L (µm)
     - Role
   * - MPS
     - pfet_01v8
     - A, VSS, VDD
     - 0.5/4
     - starves the first inverter's pull-up
   * - MP1, MN1
     - pfet_01v8, nfet_01v8
     - X, VMEM, A or B
     - 1/2, 0.5/8
     - first inverter, sets V_trip
   * - MNS
     - nfet_01v8
     - B, EN, VSS
     - 0.5/8
     - starves the first inverter's pull-down
   * - MP2, MN2
     - pfet_01v8, nfet_01v8
     - Y, X, VDD or VSS
     - 0.5/0.25, 0.5/0.15
     - second inverter
   * - MNF, MNI
     - nfet_01v8
     - X, Y, F and F, VMEM, VSS
     - 0.5/0.5
     - regenerative pull-down of X
   * - MPD1 to MPD3
     - pfet_01v8
     - Z to VDD in series, gates on VSS
     - 0.5/15
     - weak recharge of Z, sets the reset pulse
   * - MND
     - nfet_01v8
     - Z, Y, VSS
     - 0.5/0.15
     - empties Z when the detector fires
   * - MCZ
     - nfet_01v8
     - VSS, Z, VSS
     - 2/4
     - gate capacitance on Z
   * - MP4, MN4
     - pfet_01v8, nfet_01v8
     - R, Z, VDD or VSS
     - 0.5/2
     - inverter of Z, long to limit its crossbar current while Z rises slowly
   * - MNR
     - nfet_01v8
     - VMEM, R, VSS
     - 1/0.5
     - reset
   * - MNE
     - nfet_01v8
     - VMEM, ENB, VSS
     - 0.5/0.5
     - holds VMEM at VSS while EN is low
   * - MPE, MNN
     - pfet_01v8, nfet_01v8
     - ENB, EN, VDD or VSS
     - 0.5/0.25, 0.5/0.15
     - EN inverter
   * - MP5, MN5, MP6, MN6
     - pfet_01v8, nfet_01v8
     - RB and SPIKE
     - 0.5/0.25, 0.5/0.15, 1/0.25
     - SPIKE buffer

2. Layout
=========

The nfets stand in one strip inside a p+ ring and the pfets in one strip inside an n+ ring above it, drawn by
the library's strip drawer (altaxon/cells/loose.py). Nets that join the two strips run on vertical met2 drops,
and the five ports are met2 drops up to the cell's top edge, where the tiler reaches them. C_int stands right
of the rings. Its top plate's met4 strap runs left to the VMEM drop and lands on it through via3 and via2, and
its met3 bottom plate reaches the right side of the p+ ring through via2, met2 and via. The mim_array has no
guard ring, as its primitive has none.
