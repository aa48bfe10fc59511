1x4 readout column
==================

1. Description
==============

The column holds the shared bias (doc/bias.rst), the column's PSYN cell and four synapses (doc/synapse.rst),
whose outputs join on VMEM (architecture section 3.4). This is its first form: the neuron joins VMEM in the
next step, and until then the benches hold VMEM at 0.45 V, half the planned V_trip. The PSYN cell holds the
column's PMOS diode of ten synapse units in one row with a dummy at each end, its NMOS sink MSK on NREF (a
copy of the bias's NMOS diode MR, 4/4), the pull-up MPU that holds PSYN at VDD while EN is low, and the slew
assist of doc/bias.rst, section 2.2. The sink draws 100 nA from the diode at tt, so one unit carries 1 LSB of
10 nA.

The column is compiled by the library's tiler (altaxon/tiler.py) from its circuit description
(altaxon/cells/column.py), which also writes the schematic as subcircuit instances of the library's cells.
The tiler places the instances in one row, bias, psyn and the four synapses, and gives each pin of an
instance one straight vertical met2 stub, clear of the cell's own met2, to a met1 track of its net in the
routing channel above or below the row, with a via where they meet. The ports are pinned on their tracks in
the top cell, VMEM among them.

The ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 50

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V and ground
   * - EN
     - in
     - enable, high while the node is awake
   * - VMEM
     - labelled net
     - summed synapse current, the integration node once the neuron joins
   * - S0_D1 … S3_D3
     - in
     - code of synapse k on Sk_D1 to Sk_D3, bit 1 the LSB

The column measures 161.94 × 49.92 µm (8083.8 µm², the row area, limit 20 000 µm²) without its neuron.
Its cells measure 2178.26 µm² (bias), 511.83 µm² (psyn), 258.48 µm² (bias_control, inside the bias) and
307.66 µm² (each synapse).

2. Runs
=======

The figures of this section and of doc/bias.rst come from the runs below.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Run
     - Command
     - Gives
   * - R5
     - ``signoff run signoff/column.toml`` at commit e12b7af, in the CI run of README section 4
     - drc, lvs and pex of synapse, bias_control, psyn, bias and column_1x4, the rows bias_settle,
       disabled_current, dnl, dnl_yield and area on the extracted column, the faults caught
   * - R6
     - ``signoff sim signoff/column.toml startup --schematic`` at commit e12b7af
     - start-up of the column schematic at the three corners
   * - R7
     - ``make assist-study`` at commit e12b7af
     - start-up of the column schematic at ss_cold without the PSYN slew assist

The corners are those of the specification: tt at 27 °C, ss_cold at −40 °C with resistors and capacitors
high, and ff_hot at 85 °C with resistors and capacitors low, all at 1.8 V. Mismatch samples run at tt with
fixed seeds. The benches read only bench sources, never a device current, since extraction renumbers the
devices (design review, finding 6), and every transient bench sets method=gear and a maximum time step
(finding 9).

3. Start-up
===========

The bench benches/startup.sp sets every code to 7, holds VMEM at 0.45 V and raises EN at 10 µs in a window of
100 µs. The 28 units then carry 2.8 times the PSYN current into the VMEM source, so the bias current is that
source's current divided by 2.8. An operating point of the same netlist with EN high comes first. The
post-processor altaxon/measure/settle.py prints settle_us, the time after EN rises from which the current
stays within 5 % of that operating point, and final_na, the current at the end of the window. It prints the
whole window (100 µs) as settle_us when final_na and the operating point differ by more than 1 %, so a slow
tail can't read as settled (finding 15), and unless final_na lies within 25 % of the fixed 100, 70 and 145 nA
at tt, ss_cold and ff_hot (second review, case 1).

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 18 18

   * - Corner
     - settle_us, extracted (R5)
     - final_na, extracted (R5)
     - settle_us, schematic (R6)
     - Fixed value, band ±25 %
   * - tt
     - 5.23
     - 102.27
     - 4.28
     - 100 nA
   * - ss_cold
     - 9.19
     - 62.83
     - 8.10
     - 70 nA
   * - ff_hot
     - 3.48
     - 149.32
     - 2.80
     - 145 nA

The row bias_settle (20 µs or less at every corner) is met. Without the slew assist the schematic settles in
13.38 µs at ss_cold (R7).

4. Disabled current
===================

The bench benches/disabled.sp holds EN low, every code at 7 and VMEM at 0.45 V, and prints the current of the
VDD source as idd_na. The row disabled_current runs it at −40, 27 and 85 °C at every corner. The plan budgets
20 nA at ff_hot for the column without the neuron, and R5 gives 0.62 nA there.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 20

   * - Corner
     - −40 °C (nA)
     - 27 °C (nA)
     - 85 °C (nA)
   * - tt
     - 0.110
     - 0.118
     - 0.241
   * - ss_cold
     - 0.110
     - 0.117
     - 0.177
   * - ff_hot
     - 0.109
     - 0.133
     - 0.617

Figures near 0.11 nA sit at the floor of ngspice's gmin rather than at a device leakage. The limit is
100 nA.

5. DNL and yield
================

The bench benches/dnl.sp holds EN high and VMEM at 0.45 V and steps each synapse through its eight codes with
the other three at code 0. For each synapse the LSB is (I(7) − I(0))/7 and DNL(k) = (I(k+1) − I(k))/LSB − 1.
The post-processor (``python3 -m altaxon.measure.dnl RUN_LOG --synapses 4``) prints max_lsb, the largest
\|DNL\| over the four synapses, and pass, 1 when every \|DNL\| is 0.5 LSB or less. It prints 99 and 0 when a
synapse's full scale is not within 25 % of 7 LSB of the fixed 10, 7 and 14.5 nA at tt, ss_cold and ff_hot, so
a bank with inverted switches can't pass (finding 8).

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 20 20

   * - Corner
     - max_lsb (R5)
     - Full scale, each synapse (nA)
     - Band (nA)
     - I(1) (nA)
   * - tt
     - 0.0023
     - 71.58
     - 52.5 to 87.5
     - 10.25
   * - ss_cold
     - 0.0027
     - 43.98
     - 36.75 to 61.25
     - 6.30
   * - ff_hot
     - 0.0019
     - 104.52
     - 76.1 to 126.9
     - 14.96

The four synapses give the same figures to four digits at each corner. Code 0 delivers 16 to 20 pA. Over the
40 fixed-seed mismatch samples of R5 at tt every sample passed (dnl_yield 1.0, limit 0.95). The largest
\|DNL\| of any synapse in any sample was 0.272 LSB, and the 160 full scales spread over 61.56 to 81.16 nA with
a mean of 70.99 nA and a sigma of 4.92 nA. The figures of the table and the spread were read from the run
logs of R5 (build/signoff/column/spec/dnl/), which print the code currents.

6. Faults
=========

R5 applied each fault patch of tests/faults/ to a copy of the project, rebuilt it with ``make column`` and
simulated the row that the patch must fail. Each patch begins with lines that say it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 20 46 16 12

   * - Fault
     - Change
     - Must fail
     - R5
   * - pnp_ratio_1to1
     - Q2 drawn and netlisted as Q2_1 alone, with the other seven emitters left unconnected
     - spec:bias_settle
     - caught
   * - msb_as_lsb
     - three of the four units of bit 3 of every synapse turned into dummies
     - spec:dnl
     - caught
   * - switches_inverted (own)
     - every synapse switch gate on its code bit instead of the inverter's output
     - spec:dnl
     - caught

The faults mim_halved and integration_short need the neuron and stay rows of signoff/pending.
