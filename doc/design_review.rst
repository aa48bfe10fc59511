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
holds the test or run. Step 1 is the current step, and no run of a later step exists yet. In step 1 the bank
and guard_ring primitives and the synapse cell are drawn and netlisted by the library and are taken through
DRC, LVS and extraction by ``signoff run signoff/primitives.toml`` and ``signoff run signoff/column.toml``.
The bank bench (benches/bank.sp) prints bank.dnl_max_lsb at tt, ss_cold and ff_hot on the extracted bank,
and the synapse bench (benches/synapse.sp) is run with ``signoff sim``.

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
     - Operating point of the core schematic at ss_cold within 15 % of UT·ln8/R. Startup bench at ss_cold on
       the extracted column. Crossing of ss with res low at −40 °C.
     - 3, 5 and 8
   * - 2
     - NBIAS sits about 1.22 V above VSS. An NMOS copy of the core current on NBIAS with its source at VSS
       carries 10 to 25 µA instead of 100 nA, which would make 1 LSB 1 to 2.5 µA.
     - High
     - The synapse reference is taken from PBIAS. A half-size lvt PMOS copy feeds an NMOS diode at VSS (line
       NREF), and each column has an NMOS sink on NREF that draws 100 nA from its own PSYN diode.
     - Operating point of the bias schematic at tt, with the PSYN diode current within 10 % of 100 nA.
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
     - dnl bench at ff_hot and disabled bench at −40, 27 and 85 °C, both on the extracted column.
     - 5 (the switch sizes are drawn in the synapse cell of step 1)
   * - 4
     - Seven faults that each rebuild everything take about 35 min. With about 110 ngspice runs and a 5 ms
       frame of 47 s on the schematic, CI needs at least 65 min on two cores against a limit of 60 min.
     - High
     - Each fault rebuilds with ``make primitives`` or ``make column`` only. The frame bench simulates
       300 µs and adds a disabled operating point. CI is timed pinned to two cores.
     - A full .ci/run pinned to two cores at the end of each step, with its wall time recorded in the
       README.
     - 1 and every later step (the figure is kept in the README)
   * - 5
     - A unit loads PSYN with about 31.5 fF and PSYN swings 0.95 V, so a column settles in about 11.8 µs at
       ss_cold, twice the planned time. A PSYN line shared across a tile would take 38.9 µs for 4x4 and
       147 µs for 8x8 against 20 µs.
     - Medium
     - Every column has its own PSYN diode and sink, and the tile bias drives only NREF. The locked row
       tile_bias_settle holds every column of a tile to 20 µs. A slew assist on PSYN is the first remedy if
       extraction erodes the margin.
     - Startup bench at ss_cold on the extracted column. tile_startup on tile_4x4 in CI and on tile_8x8 by
       make.
     - 5 and 7
   * - 6
     - Extraction renumbers the devices, so a startup bench that probes a device current cannot run and
       bias_settle fails at every corner. Under pnp_ratio_1to1 the bench would crash instead of failing the
       row.
     - Medium
     - VMEM is labelled in the top cell. The startup bench holds VMEM at V_trip/2 with a source, sets every
       code to 7 and takes the bias current as the source current divided by 2.8.
     - Startup bench on the extracted column. The fault pnp_ratio_1to1 must fail spec:bias_settle.
     - 3 and 5
   * - 7
     - The locked trip_spread row names column_1x4, but the plan ran the trip bench on the neuron alone, so
       the row would never be measured.
     - Medium
     - The trip bench runs on column_1x4 with codes 0, ramps VMEM slowly from a bench source and reads
       V_trip at the SPIKE edge. The corner table takes V_trip from the same deck.
     - Trip bench with 40 mismatch samples in CI.
     - 5
   * - 8
     - A synapse with every switch inverted delivers I(k) = 7 − k units. The LSB from I(7) − I(0) is then
       −1 unit and every DNL is 0, so the dnl row passes, and spike_rate passes as well.
     - Medium
     - The dnl and rate benches print a failing figure when the full scale is not within 25 % of 7 LSB (dnl)
       or 8 LSB (rate). Section 2 sets the reference value. The bank bench prints 99 when I(7) − I(0) is not
       within 25 % of 7 × 10 nA.
     - Bank bench at tt, ss_cold and ff_hot on the extracted bank. The project fault switches_inverted must
       fail spec:dnl.
     - Bank bench in 1, switches_inverted in 5
   * - 9
     - With trapezoidal integration (``tran 20n 80u``) the PSYN diode current drifts from 127 to 121 nA
       while PSYN stays flat within 1 µV, and settle reads 47.7 µs. Gear gives 5.5 µs, in line with the
       operating point.
     - Medium
     - Every transient bench sets method=gear and a maximum time step.
     - A test that compares final_na of the startup bench with the operating point of the enabled column.
     - Gear in every bench from 1, the test in 5
   * - 10
     - The core, PSYN and synapses draw about 580 nA at tt, so a spike at 178 kHz costs about 5.9 pJ before
       the detector against the 2 pJ stretch target.
     - Medium (stretch)
     - None in this design, because 2 pJ needs a core and PSYN branch at a fraction of the present current.
       The row stays as an unmet stretch row with its best figure. A low-power rival (core at 2 × 25 nA,
       two-unit PSYN diode with slew assist, about 1.5 pJ) is studied after sign-off.
     - Rate bench prints energy_pj at every corner.
     - 5

2. Cases raised after the review
================================

One case has been raised since the design review. It is listed in the table below with the answer of the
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
     - Bank bench in 1. The bias, the startup bench and the dnl bench are not built yet, so the rule is held
       in the reasons of the pending rows column:spec:bias_settle and column:spec:dnl until steps 3 and 5.
