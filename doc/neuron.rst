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
long pfet MPD1 (gate on VSS) into MCZ, an lvt PMOS capacitor between Z and VDD, so R stays high for the reset
pulse. SPIKE is R buffered by two inverters, so one SPIKE pulse of the reset's width is sent per firing. While
EN is low, MNE holds VMEM at VSS, the first inverter's pull-down is cut by MNS, and every node sits at a rail.

MCZ is a pfet_01v8_lvt with its source, drain and body on VDD, so its channel stays inverted while Z climbs
from 0 V to the threshold of MP4 and MN4 (about 0.75 V), and its 28 µm² of gate, rather than the wiring of Z,
sets the pulse. The first form of the neuron recharged Z through three pfets of 0.5/15 into an nfet MOS
capacitor of 2/4 with its source and drain on VSS. That capacitor is depleted below about 0.45 V, so the
schematic's pulse rested on a few fF, and the 18.6 fF of wiring on Z in the extracted column (coupling to R
and VSS, summed from the extracted netlist of R8) stretched the pulse from 72 ns on the schematic to 165 ns on
the extracted neuron at tt (the deck of tests/test_neuron.py at a 2 ns step, run by a scratch script at
commit 6491bfa), and SPIKE to 176 to 178 ns in the column's rate bench (R8). The present form gives 66 to
78 ns extracted at the three corners (section 3).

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
more than a few pA (design review, finding 3). MCZ has its source, drain and body on VDD and carries no
current.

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
   * - MPD1
     - pfet_01v8
     - Z, VSS, VDD
     - 0.5/4
     - slow recharge of Z, sets the reset pulse with MCZ
   * - MND
     - nfet_01v8
     - Z, Y, VSS
     - 2/0.15
     - empties Z when the detector fires, wide enough to take Z to VSS while Y is high
   * - MCZ
     - pfet_01v8_lvt
     - VDD, Z, VDD
     - 2/14
     - gate capacitance on Z, inverted from 0 to about 1.1 V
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

3. Figures
==========

The neuron measures 54.39 × 17.04 µm (926.81 µm², R10) and passes drc, lvs and pex with parasitics = "rc" in
R10. Its figures on the extracted column, the corner table with its V_trip, C_int and t_reset, the rates, the
energy per spike, the frame current and the spread of the trip voltage, are given in the datasheet
(doc/datasheet.rst), and the benches behind them in doc/column.rst. The runs are listed in doc/column.rst,
section 2.

The reset pulse is the time R spends above VDD/2 from the second firing, with the neuron alone fed 80 nA
(8 LSB at tt) from VDD and EN rising at 1 µs, the deck of tests/test_neuron.py (gear, maximum step 5 ns). The
extracted neuron is the one that ``signoff extract signoff/column.toml neuron`` writes. The plan asks for 50 to
100 ns and at most 2 % of the 8 LSB period, which is 114, 197 and 73 ns at tt, ss_cold and ff_hot for the
periods of R10.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 24

   * - Corner
     - Schematic (ns, R13)
     - Extracted neuron (ns, R13)
     - SPIKE high in the column's rate bench (ns, R10)
   * - tt
     - 59.1
     - 72.8
     - 71 to 76
   * - ss_cold
     - 64.1
     - 77.8
     - 75 to 81
   * - ff_hot
     - 53.6
     - 66.0
     - 64 to 69

The last column was read from the rate waveforms of R10, sampled at the bench's 10 ns maximum step. The first
form of the neuron gave 72 ns on the schematic but 165 ns on the extracted neuron and 176 to 178 ns of SPIKE in
R8 at tt (section 1 and doc/design_review.rst, Issue 8, case 5).

The current of the column with its neuron while EN is low is given in the datasheet (doc/datasheet.rst,
section 2, disabled_current).

4. Behavioural model
====================

models/neuron.va is a Verilog-A model of the neuron for a designer who simulates a larger chip around the
column. It has the cell's ports in the same order (VDD, VSS, EN, VMEM, SPIKE), so it replaces the neuron in the
column's schematic. OpenVAF compiles it (``make models``) into build/models/neuron.osdi, and ngspice loads it
with ``pre_osdi``, or signoff through ``osdi`` in the [spice] table of signoff/column.toml.

OpenVAF schedules no event and keeps no variable from one time step to the next (device notes, section 5), so
the state lives in two internal nodes, each swinging from 0 to 1 V on 1 pF, and every switch is a tanh step.

- The latch node is bistable. It is set when VMEM crosses v_trip, and cleared when the delay node reaches 1 V
  or when EN is low. Its gain is low and its time constant 1 ns, because a steep latch let Newton jump between
  its two branches within one step and end a pulse about 1 ns early.
- The delay node ramps at 1 V per t_reset while the latch is high, and is emptied within about 1 ns once the
  latch has fallen.
- VMEM carries c_int to VSS, and a reset conductance of 1/r_reset (1 kΩ) to VSS while the latch is above its
  midpoint or EN is low. A reset that acted below the midpoint could balance the input current and stall
  VMEM at v_trip.
- SPIKE is pulled to VDD while the latch is high and to VSS otherwise, each through r_out (1 kΩ).

Its parameters c_int, v_trip and t_reset come from the corner table (doc/column.rst, section 3). ``make
models`` writes them into build/models/neuron_corners.spice (altaxon/handover/cards.py), one library section
per corner, each with one card neuron_card, and models/neuron_corners.spice is the committed copy, which a
[[rebuilt]] entry holds equal to the built one. A deck selects a corner with ``.lib "neuron_corners.spice"
tt``. The parameters r_reset and r_out keep their defaults in the cards.

The model's rate is 1/(c_int·v_trip/I + t_reset). tests/test_model.py holds it at tt within 2 % of that hand
value at 80 nA and within 5 % at 28 LSB, the SPIKE pulse within 5 % of t_reset, VMEM at 1 mV or less with 28
LSB fed while EN is low, the first spike within two hand periods after EN rises, and a direct operating point
and no spike without input current. The same decks (gear, maximum step 1 ns), run once at each corner with
its card from a scratch script that is not in the repository, gave rates within 0.08 % of the hand value at
80 nA, 8 LSB and 28 LSB.

The row model_rate compares the model with the extracted column at 8 LSB (benches/model.sp and
model_neuron.sp, run by altaxon/measure/model.py). The extracted column starts from its enabled operating
point with VMEM held at V_trip/2, which gives i_na, the current into VMEM, and the hold is released 1 ns into
the transient. The model is fed i_na by a bench source and starts from reset, with EN low until 1 µs (design
review, finding 18). Each run ends six whole periods after its first spike (finding 19), and each rate is the
count of periods between the first and the last rising edge of SPIKE over their time. The rates of R14 of
doc/column.rst are listed below, and the row's figure model.error_pct at each corner is given in the
datasheet (doc/datasheet.rst, section 2).

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 20

   * - Corner
     - i_na (nA)
     - Extracted column (kHz)
     - Model (kHz)
   * - tt
     - 81.85
     - 175.55
     - 177.49
   * - ss_cold
     - 50.26
     - 101.73
     - 98.44
   * - ff_hot
     - 119.52
     - 272.78
     - 278.96

The row's band is ±30 %, and the model stays within the project's aim of ±5 % at the three corners. The model
follows its hand value within 0.1 %, so what remains is the extracted column's own departure from
I/(C_int·V_trip), which the row spike_rate shows as well.
The fault model_doubled writes twice c_int into every card and must fail the row.

The model draws no supply current but SPIKE's, so supply current and energy per spike come from the
transistor-level column. Its v_trip follows neither VDD nor the slope of VMEM, and EN falling during a pulse
ends the pulse at once, which has not been compared with the cell. Fed current at DC with EN high, it has no
direct operating point, and ngspice's stepping lands on a half-on reset, so a deck must start it with EN low.
