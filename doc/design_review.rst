Design review of the readout column
===================================

The Altaxon readout column is built on the SkyWater SKY130 PDK from one shared bias, a number of 3-bit
current synapses and one integrate-and-fire neuron. The bias is a ΔVBE/R reference on a 1:8 pnp_05v5
centroid and carries 200 nA per branch at tt. Each column copies it into its own PMOS diode PSYN, so one
synapse unit carries 1 LSB of 10 nA. A synapse switches 1, 2 and 4 units onto the integration node VMEM, and
the neuron integrates that current on a MiM capacitor of about 0.5 pF and resets VMEM when it reaches the
trip voltage. Sign-off is by ``signoff run`` on the extracted layout at the corners tt, ss_cold and ff_hot.

1. Findings of the design review
================================

The design review of the plan raised ten findings before design work began. The plan was changed for each of
them and no requirement was eased. The last column gives the step of the plan (architecture section 8) that
holds the test or run. Step 5 is the current step. In step 1 the bank and guard_ring primitives and the
synapse cell were drawn, in step 2 the primitives mirror, pair, res_array, mim_array and pnp_centroid and the
structure check were added, in step 3 the bias, the column's PSYN cell and the 1x4 column without its
neuron, in step 4 the neuron, joined to VMEM of the column, with the corner table and the rate, frame and
trip benches, and in step 5 the column's LEF, the behavioural neuron with its cards and the model bench.
``signoff run signoff/primitives.toml`` takes the seven primitives through DRC, LVS and extraction and ends in
SIGNOFF PASS. ``signoff run signoff/column.toml`` takes synapse, bias_control, psyn, neuron, bias and
column_1x4 through DRC, LVS and extraction, judges the LEF of column_1x4, meets the eight binding rows on the
extracted column and ends in SIGNOFF PASS (R14). The runs of step 2 are listed in doc/primitives.rst,
section 1, as R1 to R4, and those of steps 3 to 5 in doc/column.rst, section 2, as R5 to R15. No run of step 6
or later exists yet.

The ten findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Step
   * - 1
     - At ss_cold a pfet_01v8 diode of W/L = 4/4 in the bias mirror needs VSG = 1.16 V at 140 nA. With
       VEB(Q1) at 0.765 V, branch B would need about 2.03 V, so M2 enters triode and the core falls to about
       30 nA.
     - High
     - M3, M4 and the PSYN copy are pfet_01v8_lvt with L of 4 µm or more. They need 0.62 to 0.69 V, which
       brings branch B to about 1.55 V. Short lvt devices are not used because they leak at ff_hot.
     - The mirror primitive draws M3 and M4 as pfet_01v8_lvt of 4/4 (two fingers of 2/4 each). Its bench
       gave VSG = 706.4 mV at 200 nA at ss_cold on the extracted mirror (doc/primitives.rst, R2), and the
       mirror of step 3 (two fingers of 1/8) gives 814.8 mV. test_core_current_at_ss_cold in
       tests/test_bias.py holds the core at ss_cold within 15 % of UT·ln 8/R (122.75 against 133.08 nA,
       doc/bias.rst). The startup bench at ss_cold on the extracted column settled in 9.19 µs at 62.83 nA
       without the neuron (doc/column.rst, R5) and in 9.46 µs at 62.80 nA with it (R10). The crossing of
       ss with res low at −40 °C is not run yet.
     - 2 (mirror), 3 (test and startup), 7 (crossing)
   * - 2
     - NBIAS sits about 1.22 V above VSS. An NMOS copy of the core current on NBIAS with its source at VSS
       carries 10 to 25 µA instead of 100 nA, which would make 1 LSB 1 to 2.5 µA.
     - High
     - The synapse reference is taken from PBIAS. A half-size lvt PMOS copy feeds an NMOS diode at VSS (line
       NREF), and each column has an NMOS sink on NREF that draws 100 nA from its own PSYN diode.
     - test_psyn_current_at_tt in tests/test_bias.py holds the PSYN current of the column schematic at tt
       within 10 % of 100 nA (102.36 nA, doc/bias.rst). The bias control cell draws the copy MC and the NMOS
       diode MR, and each column's PSYN cell the sink MSK.
     - 3
   * - 3
     - A pfet_01v8 of 1/0.15 that is off still passes 39.8 nA at ff_hot. Used as a series switch it makes
       code 0 deliver 3.5 LSB and DNL(3 to 4) reach 1.22 LSB. Three such pull-ups that are off while the
       column is disabled draw 119 nA.
     - High
     - Every series switch and every PMOS that is off while disabled has L of 0.25 µm or more or is
       pfet_01v8_hvt, and the disabled column is budgeted at 20 nA at ff_hot. The series switches of the
       synapse are pfet_01v8 with L = 0.5 µm. Each bit has one inverter (pfet and nfet, W = L = 0.5 µm) on
       the switch gate, so a high code bit turns its switch on.
     - dnl bench at ff_hot (max_lsb 0.0019, code 0 at 20 pA) and disabled bench at −40, 27 and 85 °C at
       every corner (0.62 nA at most, at ff_hot and 85 °C), both on the extracted column in R5
       (doc/column.rst). With the neuron, R10 gives 0.807 nA at ff_hot and 85 °C. Every PMOS of the
       bias and the PSYN cell that is off while disabled has L of 0.5 µm or more, and every pfet of the
       neuron has L of 0.25 µm or more (doc/neuron.rst).
     - 3 (the switch sizes are drawn in the synapse cell of step 1), 4 (neuron)
   * - 4
     - Seven faults that each rebuild everything take about 35 min. With about 110 ngspice runs and a 5 ms
       frame of 47 s on the schematic, CI needs at least 65 min on two cores against a limit of 60 min.
     - High
     - Each fault rebuilds with ``make primitives`` or ``make column`` only. The frame bench simulates
       300 µs and adds a disabled operating point. CI is timed pinned to two cores.
     - A full .ci/run pinned to two cores at the end of each step, with its wall time recorded in the
       README. In step 4 the frame bench simulates 300 µs and ``make frame-full`` the whole 5 ms frame at
       tt, outside CI, and the two means agreed to 0.000 % (R11, doc/column.rst). The six column faults
       rebuild with ``make column``, and took 288 s in R10 on eight cores.
     - 1 and every later step (the figure is kept in the README)
   * - 5
     - A unit loads PSYN with about 31.5 fF and PSYN swings 0.95 V, so a column settles in about 11.8 µs at
       ss_cold, twice the planned time. A PSYN line shared across a tile would take 38.9 µs for 4x4 and
       147 µs for 8x8 against 20 µs.
     - Medium
     - Every column has its own PSYN diode and sink, and the tile bias drives only NREF. The locked row
       tile_bias_settle holds every column of a tile to 20 µs. A slew assist on PSYN is the first remedy if
       extraction erodes the margin.
     - Startup bench at ss_cold on the extracted column: 9.19 µs in R5. The slew assist was built in step 3,
       as the schematic without it settles in 13.38 µs at ss_cold (R7, ``make assist-study``) and with it in
       8.10 µs (R6), as doc/bias.rst, section 2.2 gives. tile_startup runs on tile_2x2 and tile_4x4 in CI,
       where every column of tile_4x4 settles within 12.63 µs at ss_cold (T1 of doc/tiles.rst). The
       extracted tile_8x8 of ``make tile-8x8``, with its NREF branch and assists repeated, settles within
       13.96 µs (T5 of doc/tiles.rst).
     - 3 and 6
   * - 6
     - Extraction renumbers the devices, so a startup bench that probes a device current cannot run and
       bias_settle fails at every corner. Under pnp_ratio_1to1 the bench would crash instead of failing the
       row.
     - Medium
     - VMEM is labelled in the top cell. The startup bench holds VMEM at V_trip/2 with a source, sets every
       code to 7 and takes the bias current as the source current divided by 2.8.
     - Startup bench on the extracted column, reading only the VMEM source (R5). The fault pnp_ratio_1to1
       was caught by spec:bias_settle in R5.
     - 3
   * - 7
     - The locked trip_spread row names column_1x4, but the plan ran the trip bench on the neuron alone, so
       the row would never be measured.
     - Medium
     - The trip bench runs on column_1x4 with codes 0, ramps VMEM slowly from a bench source and reads
       V_trip at the SPIKE edge. The corner table takes V_trip from the same deck.
     - The trip bench (benches/trip.sp) runs on the extracted column_1x4 with codes 0 and prints
       vtrip_mv at the SPIKE edge, and ``make characterise`` takes the corner table's V_trip from the same deck.
       In R10 the 40 samples at tt gave a sigma of 2.24 mV (stretch row trip_spread, at most 5 mV).
     - 4
   * - 8
     - A synapse with every switch inverted delivers I(k) = 7 − k units. The LSB from I(7) − I(0) is then
       −1 unit and every DNL is 0, so the dnl row passes, and spike_rate passes as well.
     - Medium
     - The dnl and rate benches print a failing figure when the full scale is not within 25 % of 7 LSB (dnl)
       or 8 LSB (rate). Section 2 sets the reference value. The bank bench prints 99 when I(7) − I(0) is not
       within 25 % of 7 × 10 nA.
     - Bank bench at tt, ss_cold and ff_hot on the extracted bank. The column's dnl bench prints 99 when a
       synapse's full scale leaves the band (tests/test_dnl.py, with inverted switches among the cases), and
       the project fault switches_inverted was caught by spec:dnl in R5 and R10. Its second entry,
       switches_inverted_rate, was caught by spec:spike_rate in R10 (finding 12).
     - Bank bench in 1, switches_inverted in 3, its spike_rate entry in 4
   * - 9
     - With trapezoidal integration (``tran 20n 80u``) the PSYN diode current drifts from 127 to 121 nA
       while PSYN stays flat within 1 µV, and settle reads 47.7 µs. Gear gives 5.5 µs, in line with the
       operating point.
     - Medium
     - Every transient bench sets method=gear and a maximum time step.
     - The startup bench prints the whole window as settle_us when final_na and the operating point of the
       enabled column differ by more than 1 % (altaxon/measure/settle.py and tests/test_settle.py). In R5
       they agreed at every corner.
     - Gear in every bench from 1, the test in 3
   * - 10
     - The core, PSYN and synapses draw about 580 nA at tt, so a spike at 178 kHz costs about 5.9 pJ before
       the detector against the 2 pJ stretch target.
     - Medium (stretch)
     - None in this design, because 2 pJ needs a core and PSYN branch at a fraction of the present current.
       The row stays as an unmet stretch row with its best figure. A low-power rival (core at 2 × 25 nA,
       two-unit PSYN diode with slew assist, about 1.5 pJ) is studied after sign-off.
     - The rate bench prints energy_pj at every corner: 8.30, 8.40 and 8.21 pJ at tt, ss_cold
       and ff_hot in R10, above the plan's 5.9 pJ because the column draws about 0.81 µA at 8 LSB at tt, the
       NREF copy and the sink of PSYN included (doc/column.rst, section 7). The stretch row is printed as
       missed.
     - 4

2. Findings of the review of steps 2 to 4
=========================================

A second review read the requirements, the plan, the locked specification and the built library before steps 2
to 4 were handed out, and raised the five findings below. The plan was changed for each of them and no
requirement was eased. Findings 11, 13 and 14 bear on the primitives of step 2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Step
   * - 11
     - Four resistor segments of 9.25 µm were said to give 214 kΩ, so the core would run at 255 nA and PSYN
       at 127 nA, outside the 25 % band of the startup bench, and the full scale of the DNL bench would
       print 99.
     - High
     - The plan asked for four segments of 11.85 µm. Under the models that ``signoff`` simulates these give
       about 349 kΩ, so the project keeps the 273 kΩ and draws four segments of 9.285 µm (section 3,
       case 2). The review has since corrected the finding: it was simulated on the models under
       libs.tech/ngspice, where a segment of 11.85 µm is 68.3 kΩ, while sign-off uses libs.tech/combined,
       where it is 87.2 kΩ. The corrected plan keeps 273 kΩ as four segments of 9.285 µm (273.0 kΩ, PSYN at
       tt 102.4 nA against the hand value 98.5 nA), which is what the project draws, and sizes every later
       resistor on the sign-off models.
     - test_extracted_at_tt holds the extracted res_array at tt within 5 % of 273 kΩ, and R2 of
       doc/primitives.rst gave 273.01 kΩ. test_psyn_current_at_tt holds the PSYN current at tt within 10 %
       of 100 nA and within 15 % of UT·ln 8/(2R) (102.36 nA against 98.47 nA, doc/bias.rst).
     - 2 (resistor), 3 (bias)
   * - 12
     - The rate bench reads I from the same netlist with no guard, so inverted switches (200 nA at codes 2
       instead of 80 nA) or a reference held up 2x at ff_hot still give a rate that agrees with
       I/(C_int·V_trip).
     - Medium
     - The rate bench prints a failing error_pct when I is not within 25 % of the fixed 80, 56 and 116 nA at
       tt, ss_cold and ff_hot.
     - A second named entry of the fault switches_inverted, switches_inverted_rate, with fails =
       "spec:spike_rate", caught in R10. tests/test_rate.py holds the guard just past 25 % on either side
       at each corner.
     - 4
   * - 13
     - A structure check over every device of every cell finds the bias's start-up devices and the detector
       outside any ring, so the clean run fails and both structure faults count as not caught. The mim_array
       has no ring to find.
     - Medium
     - The check judges each primitive instance, found by its cell name, and only that primitive's device
       diffusions and resistor bodies. mim_array is not judged for a ring.
     - test_loose_devices_beside_a_primitive_pass and test_mim_array_is_not_judged in
       tests/test_structure.py. In R1 the faults guard_ring_missing and dummy_missing were caught by
       ``make check-structure``. With the bias built, ``make check-structure`` judges its four primitives in
       bias.gds and column_1x4.gds and passes the loose devices of bias_control and psyn. The structure faults
       stay caught in the CI run of commit e12b7af. With the neuron built, ``make check-structure`` also
       passes neuron.gds, whose devices stand outside any primitive, and its mim_array, which is not
       judged for a ring. The structure faults stayed caught in the CI run of README section 4.
     - 2 (check), 3 and 4
   * - 14
     - The ramp sees the MiM's area and perimeter and 40 to 60 fF of gates, drains and wiring, 16 to 20 %
       above the area term alone, so a hand check of C_int fails a correct design, while a hand value from
       the drawn area agrees with a wrong drawer.
     - Medium
     - C_int from the ramp is compared with an AC run of VMEM on the same netlist within 5 %, and the
       extracted MiM with the kit model's area and perimeter terms within 5 %. Under the sign-off models the
       perimeter term of the 2 × 2 array is 18.6 fF rather than the 38 fF of the finding.
     - test_extracted_against_hand holds the AC figure of the extracted mim_array (510.6 fF at tt) within 5 %
       of the hand value (499.3 fF), and test_halved_and_doubled_caught shows half and twice the units fail.
       test_ramp_against_small_signal in tests/test_characterise.py holds the corner table's C_int at tt,
       from the ramp, within 5 % of the AC capacitance of VMEM at V_trip/2 on the same extracted netlist
       (611.8 against 603.0 fF in R13, 603.4 against 603.0 fF with the table made at reltol = 1e-5 in
       R15), and test_scaled_mim_moves_the_ramp shows a halved and a doubled MiM
       move both.
     - 2 (mim_array), 4
   * - 15
     - With I = I_op·(1 + 0.08·e^(−t/100 µs)) the end of the window is 3.3 % above I_op, inside the 25 %
       guard. Settling against that end value reads a few µs, while settling to 5 % of I_op takes about
       47 µs.
     - Medium
     - The settle time is measured against the operating point of the enabled column, and the whole window is
       printed when the end-of-window value and that operating point differ by more than 1 %.
     - test_slow_tail_reads_the_window in tests/test_settle.py, with exactly this tail.
     - 3

3. Cases raised after the reviews
=================================

Seven cases have been raised since the design review. They are listed in the table below with the answer of the
project.

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 20 10

   * - Case
     - Failing case
     - Answer
     - Test or run
     - Step
   * - Issue 4, case 1
     - The LSB current is compared only with the corner table, which is regenerated from the same layout. A
       reference held up by the start-up path (580 nA instead of 290 nA at ff_hot, so 29 nA per LSB instead
       of 14.5 nA) therefore passes the startup and DNL full-scale checks.
     - The startup and dnl benches will compare the current with fixed values per corner from the bias
       budget of architecture section 3.1, within 25 %. These are 10 nA per LSB at tt, 7 nA at ss_cold and
       14.5 nA at ff_hot. The regenerated table is never used for this band. The full-scale check of the
       bank bench already uses a fixed value, its own reference current of 7 × 10 nA.
     - Bank bench at every corner. Startup and dnl benches on the extracted column at every corner.
     - Bank bench in 1, startup and dnl benches in 3, with tests of the band just past 25 % on either side
       in tests/test_settle.py and tests/test_dnl.py.
   * - Issue 6, case 2
     - Finding 11 was simulated on the kit's models under libs.tech/ngspice, where one res_xhigh_po_0p35
       segment of 11.85 µm is 68.3 kΩ. ``signoff`` simulates with the models under libs.tech/combined, where
       the same segment is 87.2 kΩ, so the planned resistor of four such segments would be about 349 kΩ, the
       core current 22 % low and PSYN about 78 nA at tt.
     - The specification's 273 kΩ is kept and the segments are drawn 9.285 µm long, which gives 273.0 kΩ on
       the sign-off models. This agrees with the original plan of 9.25 µm segments.
     - test_sign_off_library_segment (87.2 kΩ within 1 %) and test_extracted_at_tt in
       tests/test_res_array.py. R2 of doc/primitives.rst at three corners.
     - 2
   * - Issue 7, case 3
     - With the mirror of step 2 (two fingers of 2/4) the dnl bench on the column schematic passed 38 of 40
       mismatch samples at tt, exactly the 0.95 of dnl_yield. Both failing samples left the full-scale band,
       because the lvt mirror and its copy in weak inversion spread the PSYN current by 11.8 % (sigma).
     - M3, M4 and the copy MC are drawn as fingers of 1/8, the same area, which cuts the sigma to 8.2 % on the
       schematic (doc/bias.rst, section 2.1).
     - In R5 all 40 samples passed on the extracted column, with a full scale of 70.99 nA and a sigma of
       4.92 nA.
     - 3
   * - Issue 7, case 4
     - Magic's resistance extraction of the bias alone leaves the collector of one Q2 on a node that no
       resistor reaches, so signoff counts three pnp groups against two and the pex item of bias fails.
     - Held as the row column:pex:bias of signoff/pending, whose reason started with 'tool:', until step 5.
       Every device of the pnp_centroid now has its own contacted collector ring of 390 nm, a width found by
       trial, with which the bias alone extracts with "rc" (doc/bias.rst, section 4). A ring of 505 nm gave
       the same failure as the shared strips of step 2. The row is gone.
     - R5, where pex of bias stayed open on the tool row, and R14, where it passed.
     - 3 and 5
   * - Issue 8, case 5
     - The first neuron recharged Z through three pfets of 0.5/15 into an nfet MOS capacitor of 2/4, which is
       depleted below about 0.45 V. Its reset pulse was 72 ns on the schematic, but the 18.6 fF of wiring on
       Z stretched it to 148 to 175 ns on the extracted neuron and to 176 to 178 ns of SPIKE at tt in the
       rate bench of R8, against 50 to 100 ns and 2 % of the 8 LSB period (76 ns at ff_hot).
     - Z is recharged by one pfet of 0.5/4 into MCZ, a pfet_01v8_lvt capacitor of 2/14 on VDD that stays
       inverted over the whole swing, and MND is 2/0.15 so that Z reaches VSS while Y is high. The
       extracted neuron gives 72.8, 77.8 and 66.0 ns at tt, ss_cold and ff_hot, the schematic 59.1, 64.1 and
       53.6 ns (R13). The neuron shrank from 1401.7 to 926.8 µm².
     - test_reset_pulse and test_reset_pulse_extracted in tests/test_neuron.py hold 50 to 100 ns on the
       schematic and on the neuron that ``signoff extract`` extracts, at the three corners.
     - 4
   * - Issue 8, case 6
     - Newton's iterates on the extracted column reached 1e+130 V and more under mismatch, where the body
       source of the kit's res_xhigh_po reports 'out of range for ^', and the dnl run is void. With one
       operating point per code this voided 20 of the 40 samples at tt (``signoff sim`` at commit
       06a7b0d), and with the codes as one DC sweep 13 of 40 on the present neuron (R9), so dnl_yield was
       not measured.
     - The dnl bench runs the 32 codes as one DC sweep and sets rshunt = 1e12, 1 TΩ from every node to
       ground, which moved the full scale at tt by 0.05 %. No run of R10 reported an error.
     - R10, with dnl_yield met over 40 samples.
     - 4
   * - Issue 35, case 7
     - With EN high while VDD comes up, only leakage charges Y and the bias stays off.
     - EN must rise after VDD (doc/bias.rst, section 1).
     - None. The startup bench raises EN with VDD at 1.8 V.
     - 3

4. Findings of the review of steps 5 to 7
=========================================

A third review read the requirements, the plan, the device notes and the built column before steps 5 to 7 were
handed out, and raised the five findings below. The plan was changed for each of them and no requirement was
eased. Findings 17 and 18 bear on the hand-over views of step 5, findings 16 and 19 on the tiles of step 6 and
finding 20 on the Monte Carlo of step 7.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Step
   * - 16
     - On the column schematic at ss_cold the start-up took 8.15 µs for one column, 11.04 µs with four columns
       on NREF, 14.85 µs with eight and 20.49 µs with eight columns of eight synapses, before extraction added
       about 1.1 µs, so the 8x8 tile misses tile_bias_settle with the column's bias and PSYN cell.
     - High
     - The tile repeats the NREF branch of the bias (MC and MR) once for every 116 µm² of gate on NREF, and
       each column's PSYN assist (MAS and MAW) once for every four synapses, with units of the column's
       sizes. The 8x8 takes three NREF units and two assist units, and the 1x4, 2x2 and 4x4 keep the
       column's cells.
     - The counts by ``drive`` in altaxon/cells/tile.py, held by tests/test_tile.py. tile_startup on the
       extracted tile_2x2 and tile_4x4 in CI (signoff/tile.toml), and on the extracted tile_8x8 by ``make
       tile-8x8``: 13.96 µs at ss_cold against 12.61 µs on its schematic, which settled in 19.78 µs with the
       column's cells (T5 and S1 of doc/tiles.rst, sections 7 and 8).
     - 6
   * - 17
     - The model, its cards and the LEF were built only by ``make handover``, which neither CI nor a fault copy
       runs. On a clean clone model_rate would fail at every corner, the [[rebuilt]] entries would have
       nothing to compare, and model_doubled, rebuilt with ``make column``, would keep the clean cards.
     - High
     - t_reset_ns is a column of the corner table, measured by ``make characterise`` as the SPIKE pulse of
       benches/pulse.sp. ``make build`` runs ``make models`` and ``make views``. The model bench reads the
       built cards and osdi file, and model_doubled rebuilds with ``make column models``.
     - [[rebuilt]] entries of models/neuron_corners.spice, lef/column_1x4.lef and xschem/column_1x4.sym in
       signoff/column.toml, the fault model_doubled caught by spec:model_rate, and the clean-clone CI run of
       README section 5 (R14 and R16 of doc/column.rst). The tiles' corner tables, LEFs and symbols are
       held the same way by [[rebuilt]] entries of signoff/tile.toml and built by ``make build``.
       ``make handover`` makes only the datasheet, after ``make signoff``.
     - 5
   * - 18
     - Fed 81.85 nA at DC, the behavioural neuron's capacitor is open, so the operating point passes the
       current through a half-on reset (latch 0.43, VMEM 0.751 V). The transient stays there, or no operating
       point converges with a steeper latch.
     - High
     - models/neuron.va has the neuron cell's ports with EN and holds VMEM at VSS while EN is low. The model
       bench raises its EN at 1 µs, as the rate bench of R14 did, so the model starts from reset.
     - test_held_while_en_is_low (VMEM at most 1 mV with 28 LSB on, first spike within two hand periods of EN)
       and test_quiet_without_current (direct operating point, no spike) in tests/test_model.py. The model
       bench benches/model_neuron.sp in R14.
     - 5
   * - 19
     - At about 1.7 s per spike, a 140 µs rate window costs about 2, 7 and 40 min per corner on the 2x2, 4x4
       and 8x8 tiles, over the 30 minutes of one run on the 8x8, and brings CI near 48 of its 60 minutes.
     - Medium
     - tile_rate and the model bench start from the enabled operating point with the VMEM holds released at
       t = 0 and end after six periods. The 4x4 tile_rate is timed once and sets the 8x8's minutes.
     - The model bench (benches/model.sp) releases its hold 1 ns into the transient and ends seven hand
       periods later, so six whole periods follow the first spike (R14). The column's rate bench
       (benches/rate.sp) now starts the same way and ends seven periods of the fixed 8 LSB current later.
       tile_rate (benches/tile_rate.sp) releases every hold 1 ns into the transient and ends six periods of
       the tile's slowest column later; its run times are in doc/tiles.rst, section 6. CI pinned to two
       cores is timed in README section 5. The 4x4's tile_rate took 70 s at ff_hot (T6 of doc/tiles.rst),
       and both tile benches have minutes = 40 from it. The 8x8's took 7.7 to 9.9 min per corner in
       ``make tile-8x8`` (T5, section 8).
     - 5 (model bench), 6 (tiles)
   * - 20
     - The I_LSB spread (5.3 to 6.9 % so far) is set by the shared chain (M4 and MC, MR and the sink, PSYN and
       the units), 1.4 to 2.4 times one unit's 3.4 to 3.8 %, so a unit-based Pelgrom estimate within a factor of
       1.5 fails or passes by chance.
     - Medium
     - The unit's estimate is held against the unit-to-unit spread within each sample, and a whole-chain
       estimate against the I_LSB spread.
     - Not built yet: ``make monte-carlo`` and doc/monte_carlo.rst, with both comparisons as tests on a fixture
       of sample currents (row own:monte_carlo_200 of signoff/pending).
     - 7

The same review found that one channel track per net would spend about 106 µm of channel on the 211 port
nets of the 8x8. The tiler now takes a track only for a net with pins in several instances and sends each
code net and SPIKE_k by a straight met2 stub to the tile's edge, where it is pinned. The 8x8 then has 20
tracks in its upper channel and measured 121 379 µm² with its repeated NREF branch and assists (``make
tile-8x8``, doc/tiles.rst, section 8), and 126 169 µm² once it became a macro with supply straps. It misses the stretch row area_8x8 of 80 000 µm², and the row
own:area_8x8 of signoff/pending records the figure.

Building the tiles showed one more weakness of the tiler. A net with tracks in both channels (PSYN_k and
VMEM_k, whose pins point both ways) was joined by a spine at the right end of the row, so the tracks of
column 0 ran on over every later column. On the extracted tile_4x4 this gave C_int of 1069, 955.8, 802 and
645.3 fF at tt from column 0 to 3, and part of it was coupling to the PSYN lines of the later columns,
which move while the bias starts. The tiler now stands such a spine in a gap widened for it right after
the net's last instance (``beside`` in altaxon/tiler.py), and the four columns of tile_4x4 measure within
a few femtofarads of each other (doc/tiles.rst, section 4). The column keeps its spines at the row's end,
so its layout is unchanged.

5. Findings of the review of steps 7 to 12
==========================================

A fourth review read the requirements, the plan, the device notes and the signed-off column and tiles before
steps 7 to 12 were handed out, and raised the five findings below. The plan was changed for each of them and
no requirement was eased. Findings 23, 24 and 25 are built. The others are not built yet, and each waits for
the step named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Step
   * - 21
     - Extraction added 1.3 µs to the 1x4 and 1.6 µs to the 4x4 at ss_cold with the core, NREF and PSYN sink
       at 131, 65 and 65 nA. A low-energy design at 16.6, 8.3 and 13 nA takes five to eight times as long on
       the same wiring, and the small-signal tail of PSYN (τ = C·n·UT/I, 2.4 µs at 13 nA against 0.47 µs
       today) is not shortened by a slew assist, so 14 µs on the schematic lands at 20 to 27 µs extracted.
     - High
     - NREF and the PSYN diode keep their 100 nA. A candidate that lowers them is judged by the startup
       bench on its extracted 1x4 and 4x4 at ss_cold, never on a schematic bound.
     - Not built yet: startup and tile_startup at ss_cold on the extracted candidates.
     - 10, 11
   * - 22
     - The crossing guard UT·ln 8/(2R) holds only while 10 LSB equals I_core/2. With a 25 nA core and NREF at
       100 nA it reads 12.5 nA against 100 nA, so every crossing would print the whole window or 99.
     - Medium
     - The guard is k·UT·ln 8/R with k = 10·I_LSB/I_core from the circuit description, 1/2 for the signed-off
       column, and the operating-point test of finding 11 likewise.
     - Not built yet: the guard's test at one crossing against the PSYN current of the schematic (row
       own:corner_crossings of signoff/pending).
     - 9, 11
   * - 23
     - The frame bench runs the whole 250 µs window, so its cost doubles when C_int is halved (about 317, 175
       and 500 spikes at 300 fF, the ff_hot run from 414 s to about 840 s).
     - Medium
     - The frame bench simulates the start-up and a whole number of periods after settling and scales the
       charge of one period to the rest of the window, before C_int changes. ``make frame-full`` keeps its
       2 % cross-check.
     - ``make frame-full`` in R24 (doc/column.rst, section 8): 0.061717 µA for the whole frame and for the
       split bench, and the split bench's run times in R23 (29 to 36 s per corner against 193 to 356 s).
       tests/test_frame.py: test_periodic_charge_against_hand, test_two_whole_periods_needed,
       test_drifting_periods_fail_in_both_orders and test_whole_frame_bench_against_hand. CI timed on two
       cores in the README, section 5.
     - 10
   * - 24
     - The plan left met5 open over the block but failed any top-level wire inside the outline, so a route test
       either fails on met5 or never tries it. A met5 wire across VMEM's met4 strap adds about 4 fF, and a
       1.8 V edge on it moves a 300 fF VMEM by about 25 mV.
     - Medium
     - li1 to met4 are obstructed over the whole outline and met5 over the neurons, the PSYN cells and the
       bias, and every pin lies on the outline. The route test checks li1 to met4 inside the outline except
       over the pin shape that a wire lands on, and leaves met5 to the router.
     - tests/test_route.py in CI: test_no_wire_inside_block and test_detailed_route_clean on lef/column_1x4.lef
       and lef/tile_2x2.lef, test_pin_moved_inside_is_caught, and the LEF's cover in tests/test_lef.py
       (test_whole_outline_obstructed_but_for_the_pin_windows, test_met5_over_the_bias_and_neuron_only).
     - 7
   * - 25
     - With the 1 TΩ shunts about one mismatch sample in 120 of the dnl bench converged to a false state with
       res_xhigh_po inner nodes near ±1e9 V (R10, R14, R16). A resistor of 16 to 32 segments would fail 3 to 7 %
       of samples, and dnl_yield would fall below 0.95 in 15 to 50 % of runs.
     - Medium
     - The dnl bench starts its sweep from a settled state, before the resistor is lengthened, and a longer
       resistor is drawn with longer segments rather than more of them.
     - The dnl bench starts from benches/dnl_start.sp, a transient from EN low, through nodesets
       (doc/column.rst, section 6). No deck reached the false state from the former start, so the case is the
       bias core of tests/cases/false_state/core.spice started past the negative body resistance:
       tests/test_false_state.py holds the false state from there and the normal state from the settled
       start. Over 200 samples at tt (R25) neither start found the state.
     - 9

Beside the table, the review found one sample of 200 new-seed mismatch samples of the extracted column with
a full scale of 88.4 nA and every \|DNL\| below 0.07 LSB, which failed the dnl bench's 25 % band on its gain
alone. The dnl bench now prints full_scale_fails and dnl_fails beside max_lsb and pass, so such a sample is
counted apart from a DNL failure, and both still fail the sample (doc/column.rst, section 6). In R25 sample
119 failed in this way, with 87.51 nA (full_scale_fails 1, dnl_fails 0). tests/test_dnl.py holds the counts
in test_counts_in_both_orders, test_gain_error_alone_counts_on_the_band and
test_dnl_error_alone_counts_on_dnl.
