Layout primitives
=================

1. Description
==============

The primitives are the library's building blocks for the bias and the neuron. Each is one circuit
description in Python, from which the library draws the GDS and writes the SPICE schematic with the kit's
device names. Every primitive but mim_array sits in a closed tap guard ring. The rows of mirror, pair and bank
end in a dummy device at each end, whose gate is wired to the ring. The defaults of each drawer are the
instance that the bias or the neuron will use, and that instance is signed off alone in
``signoff/primitives.toml``. The bank and the guard ring are described with the synapse (doc/synapse.rst).

The figures in this section come from the runs below, all at commit 9ecc1dd unless a section says otherwise.
The mirror was resized in step 3 (section 2), and its figures come from the runs R1 to R3 repeated at commit
e12b7af.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command
     - Gives
   * - R1
     - ``signoff run signoff/primitives.toml -v``
     - SIGNOFF PASS: drc, lvs and pex of the seven primitives, areas, wiring capacitance, pnp_delta_vbe
       and bank_dnl at three corners, the three primitive faults caught
   * - R2
     - ``signoff sim signoff/primitives.toml BENCH -j 2`` for the benches mirror, pair, res_array, mim_array
       and pnp
     - figures of the extracted cells at tt, ss_cold and ff_hot
   * - R3
     - ``signoff sim signoff/primitives.toml BENCH --corner tt --samples 40 -j 2`` for mirror, pair and pnp
     - 40 fixed-seed mismatch samples of the extracted cells at tt
   * - R4
     - ``python3 -m pytest -q tests`` at commit 470a982
     - the resistor and capacitor comparisons of sections 4 and 5

The corners are those of the specification: tt at 27 °C, ss_cold at −40 °C with resistors and capacitors
high, and ff_hot at 85 °C with resistors and capacitors low, all at 1.8 V. The characterisation benches of
R2 and R3 feed no binding row, so ``signoff run`` does not run them.

The seven primitives are summarised in the table below. Every one passed drc, lvs and pex in R1.

.. list-table::
   :header-rows: 1
   :widths: 16 34 14 14 12

   * - Primitive
     - Signed-off instance
     - Size (µm)
     - Area (µm²)
     - Stretch target (µm²)
   * - mirror
     - bias mirror M3, M4
     - 12.35 × 11.31
     - 139.68
     - 150
   * - pair
     - bias pair M1, M2
     - 17.97 × 10.70
     - 192.28
     - 200
   * - bank
     - 3-bit mirror bank
     - 21.48 × 12.31
     - 264.36
     - 400
   * - res_array
     - bias resistor R
     - 6.29 × 15.24
     - 95.83
     - 300
   * - mim_array
     - neuron capacitor C_int
     - 16.62 × 16.92
     - 281.21
     - 700
   * - pnp_centroid
     - bias transistors Q1, Q2
     - 20.69 × 20.69
     - 428.08
     - 900
   * - guard_ring
     - one pfet and one nfet in their rings
     - 7.13 × 3.45
     - 24.58
     - none

2. mirror
=========

The mirror is a two-device current mirror of either type. The diode-connected input A and the output B are
drawn as equal single-finger units in one row, interleaved about the centre with a dummy at each end, so
both devices share one centroid. With two fingers each the slots run dummy, A, B, B, A, dummy. The units are
drawn by the bank's row drawer, the sources meet the ring and the gates and drains drop to met1 buses below
the row. A pfet mirror sits in an n+ ring at VDD and an nfet mirror in a p+ ring at VSS.

The signed-off instance is the bias mirror M3, M4. It uses pfet_01v8_lvt, two fingers of W = 1 µm and
L = 8 µm per device (2/8 per device), which keeps L at 4 µm or more as design review finding 1 requires and
gives the half-size copy of M4 as one finger. Step 2 drew two fingers of 2/4. In step 3 a mismatch study of
the column schematic showed that this mirror and its copy set most of the spread of the column's full scale
(section 2 of doc/bias.rst), and the narrower, longer finger of the same area moves them further from weak
inversion and cuts that spread. Its ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 50

   * - Port
     - Type
     - Function
   * - VDD
     - supply
     - sources, bodies, dummies and the n+ ring (VSS for an nfet mirror)
   * - IN
     - in
     - gate line and drain of the diode-connected device A
   * - OUT
     - out
     - drain of the output device B

The bench benches/mirror.sp draws 200 nA from IN and holds OUT at 1.0 V, near NBIAS in the bias. The copy
error is I(OUT)/200 nA − 1, so it holds the effect of the unequal drain voltages. The table below gives the
extracted mirror in R2.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - VSG (mV)
     - Copy error (%)
   * - tt
     - 625.7
     - +0.23
   * - ss_cold
     - 814.8
     - −0.02
   * - ff_hot
     - 451.7
     - +0.56

In R3 the copy error spread over −5.35 to +7.95 % with a sigma of 2.71 %, and VSG over 621.2 to 630.6 mV with
a sigma of 2.3 mV. The two-finger mirror of 2/4 of step 2 gave a sigma of 4.06 % in R3 at commit 9ecc1dd. The
mirror's mismatch sets the ratio of the two bias branches, so it is the largest single spread of the bias
current among the primitives. At ss_cold VSG is 0.81 V at 200 nA, above the 0.69 V that architecture section
3.1 gives for 4/4 at 140 nA. The bias still holds its current there: the PSYN current of the extracted
column is 62.8 nA at ss_cold in the startup bench (doc/column.rst), 10 % under the fixed 70 nA.

3. pair
=======

The pair is a common-centroid pair in ABBA order with an end dummy at each side, in the slots dummy, A, B, B,
A, dummy for two fingers per device. The devices share the gate G. Their sources are separate nets, because
in the bias M1's source is the emitter of Q1 and M2's source is the top of R. The sources rise to met1 buses
above the row and the gate and drains drop to buses below it. Dummies have every terminal on the ring net,
VSS for nfets.

The signed-off instance is the bias pair M1, M2 of nfet_01v8, two fingers of W = 2 µm and L = 6 µm per device
(4/6 per device). The pair's VGS mismatch adds directly to the 54 mV ΔVBE across R, so the length was chosen
for an offset sigma under 1 mV within the area target. Its ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 50

   * - Port
     - Type
     - Function
   * - G
     - in
     - common gate, NBIAS in the bias
   * - DA, DB
     - out
     - drains of A and B
   * - SA, SB
     - in
     - sources of A and B
   * - VSS
     - supply
     - bodies, dummies and the p+ ring

The bench benches/pair.sp feeds 200 nA into A as a diode with both sources at VSS and holds B's drain at the
gate voltage, so the copy error of B is mismatch alone. In R2 VGS was 557.5, 624.4 and 499.5 mV at tt,
ss_cold and ff_hot, and the nominal copy error was below 1e-8 %. In R3 VGS spread over 555.2 to 559.8 mV
with a sigma of 0.903 mV, and the copy error had a sigma of 2.69 %. A sigma of 0.9 mV is 1.7 % of ΔVBE.

4. res_array
============

The resistor array holds res_xhigh_po_0p35 segments of 0.35 µm width side by side, joined head to head in li
into one series chain from A to B, with a dummy segment at each end whose heads are strapped to the ring.
Each head carries one contact slot of 0.19 × 2.0 µm. The segments stand 0.48 µm apart (poly.9), inside one
p+ ring at VSS that is 0.48 µm from every resistor poly. One urpm, one npc and one psdm rectangle cover the
array. The segment length is the length between the inner edges of the head slots, which is the l that Magic
extracts and that the schematic carries. Its ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 50

   * - Port
     - Type
     - Function
   * - A, B
     - terminal
     - ends of the series chain
   * - VSS
     - supply
     - substrate terminal of every segment, the dummies and the p+ ring

The signed-off instance is the bias resistor R of 273 kΩ, drawn as four segments of 9.285 µm (37.14 µm in
all). Design review finding 11 asks for four segments of 11.85 µm. That figure comes from the models under
libs.tech/ngspice, where one segment of 11.85 µm is 68.3 kΩ. ``signoff`` simulates with the models under
libs.tech/combined, where the same segment is 87.2 kΩ (test_sign_off_library_segment in R4), so four
segments of 11.85 µm would give about 349 kΩ and a core current 22 % low. The 273 kΩ of the specification
is kept and the length is chosen for it. Section 3 of doc/design_review.rst records the case.

The bench benches/res_array.sp puts 1 V across A and B. The table below gives the extracted resistor in R2.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - Resistor corner
     - R (kΩ)
   * - tt
     - nominal
     - 273.01
   * - ss_cold
     - high
     - 313.92
   * - ff_hot
     - low
     - 232.03

The test test_extracted_at_tt in R4 holds the operating point of the extracted array at tt within 5 % of
273 kΩ, because resistor bodies are not compared in LVS. test_schematic_against_hand holds the schematic
within 2 % of a hand figure from the equations of the kit's model, and test_hand_figure_is_the_target holds
that hand figure within 1 % of 273 kΩ. The drawer refuses a segment below 0.5 µm, the smallest length of
the kit's own device generator.

5. mim_array
============

The MiM array holds equal cap_mim_m3_1 units in rows and columns on one met3 bottom plate. Every top plate
carries a met4 band over a row of via3 across its middle, and met4 straps of 1 µm along each row and column
join the top plates. The straps stay narrow because metal wider than 3 µm brings the wide-metal spacing rules
into the 0.84 µm gaps between plates. An optional ring of dummy units adds one unit on every side, each a
unit with both plates on BOT, and the schematic holds the dummies as well. The array has no guard ring. Its
ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 50

   * - Port
     - Type
     - Function
   * - TOP
     - terminal
     - top plates (capm), the first terminal of each unit, on met4
   * - BOT
     - terminal
     - the met3 bottom plate, labelled on a met3 strip off the plates

The signed-off instance is C_int of the neuron: 2 × 2 units of 7.75 × 7.75 µm, without the dummy ring. The kit's
model gives C = 2 fF/µm² × (w + 0.15 µm)(l + 0.15 µm) per unit at tt, which is an area term of 480.5 fF, a
perimeter term of 18.6 fF and 0.2 fF of corners, 499.3 fF in all. The drawer refuses a unit side below 2 µm
or above 30 µm, the limits of the kit's device generator, which are wider than capm.1.

The bench benches/mim_array.sp drives TOP with 1 V of AC at 1 MHz, with BOT grounded. In R2 the extracted
array gave 510.6, 581.5 and 445.1 fF at tt, ss_cold and ff_hot. The 2.3 % above the hand value at tt is
wiring that Magic extracts between TOP and BOT and from TOP to the substrate. The test
test_extracted_against_hand in R4 holds the AC figure of the extracted array at tt within 5 % of the hand
value, and test_halved_and_doubled_caught shows that an array of half or twice the units fails it (design
review finding 14).

6. pnp_centroid
===============

The centroid holds nine pnp_05v5 devices in a 3 × 3 grid with Q1 in the middle and the eight Q2 around it,
so the centroid of Q2 lies on Q1. Each device has a p+ emitter of exactly 3.40 × 3.40 µm in a 5.17 µm nwell
under PNPID (82/44), with an n+ base ring of 0.29 µm inside the well. Magic chooses the device by emitter
area alone, and extracts each as sky130_fd_pr__pnp_05v5_W3p40L3p40. p+ collector strips run between the
wells and are shared by neighbours, so every device sits in a closed collector ring at the nwell spacing of
1.27 µm, on a pitch of 6.44 µm. A separate closed p+ guard ring at VSS encloses the grid. Every shape is drawn
by the library in Python. No kit cell is instanced or copied, and no Magic script was needed. Its ports are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 50

   * - Port
     - Type
     - Function
   * - E1
     - terminal
     - emitter of Q1, on met3
   * - E2
     - terminal
     - the eight emitters of Q2, joined on met2
   * - VSS
     - supply
     - bases and collectors, on met1, and the guard ring

The bench benches/pnp.sp feeds 200 nA into E1 and 200 nA into E2 together, a current density ratio of 8,
with bases and collectors at VSS. It prints the error of VBE(Q1) − VBE(Q2) against (kT/q)·ln 8 at the
simulation temperature, which a behavioural source reads from ``temper``. The table below gives the extracted
centroid in R1 and R2, which printed the same figures.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - ΔVBE (mV)
     - (kT/q)·ln 8 (mV)
     - pnp.dvbe_error_pct
   * - tt
     - 54.517
     - 53.785
     - +1.361
   * - ss_cold
     - 42.436
     - 41.779
     - +1.574
   * - ff_hot
     - 65.008
     - 64.178
     - +1.294

The row pnp_delta_vbe (−2 to +2 %) is met at the three corners. The error is the model's own:
``signoff sim signoff/primitives.toml pnp --schematic -j 2`` at commit 470a982 gave the same three figures
on the schematic, so the layout adds nothing at DC. At ss_cold
0.43 % of the band is left. In R3 the error at tt spread over +1.10 to +1.63 % with a sigma of 0.13 %.
Mismatch is simulated at tt only, so a sample at ss_cold could come within about 0.1 % of the limit. The
test tests/test_pnp_centroid.py runs the bench on ideal diodes and finds 53.785 mV and 0 % at 27 °C, +2.00 %
with an emission coefficient of 1.02, and −200 % with Q1 and Q2 swapped.

7. Structure check
==================

``make check-structure`` rebuilds every cell and runs altaxon/measure/structure.py on the GDS of every cell
that the library builds. It finds each primitive by its cell name in the hierarchy (the primitive's name, or
the name followed by a suffix for a variant) and judges only the diffusions and resistor bodies of that cell's
own hierarchy. Devices of a cell that lie outside every primitive are not judged. The judgements are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 60

   * - Primitive
     - Judged
   * - mirror, pair, bank
     - one closed tap ring holds every device, and each row ends in a dummy at both ends
   * - res_array, pnp_centroid
     - one closed tap ring holds every device and resistor body
   * - guard_ring
     - each device lies in a closed tap ring of its own
   * - mim_array
     - nothing, since it has no ring

A ring is closed when its merged tap shape has a hole. A row is a group of gates (poly over diffusion) whose
vertical extents overlap, ordered along x. A dummy is a device whose gate poly reaches the tap of its ring
through licon, li, mcon, met1, via and met2. Diffusion is left out of that path, since a diode-connected
device would otherwise reach its source rail through its own channel. A failure names the cell with the words
"guard ring missing" or "dummy missing". A missing or unreadable GDS, a primitive without devices and a run
that judged nothing are errors. The check reads the layout only, never the circuit description, and repeats
no DRC or LVS rule.

In R1 the faults check caught guard_ring_missing (the bank's tap ring removed) and dummy_missing (the bank's
two end dummies removed) through ``make check-structure``, and poly_spacing_cut through drc. On the clean build
the check judged six primitives and found no fault. The synapse draws its bank row in its own cell, so it
holds no primitive instance and nothing in it is judged.
