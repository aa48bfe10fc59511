.. datasheet.rst -- written by {{ command }} from {{ run_name }}; do not edit

1x4 readout column datasheet
============================

The column_1x4 cell holds a ΔVBE/R bias, four 3-bit current synapses that sum on VMEM and a MiM
integrate-and-fire neuron that fires once VMEM reaches V_trip. It runs from 1.8 V and is enabled by EN for
the awake window of each frame. Every figure and plot of this datasheet comes from ``{{ run_name }}`` on the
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
{% for pin in pins %}
   * - {{ pin.port }}
     - {{ pin.direction }}
     - {{ pin.layer }}
     - ({{ pin.x }}, {{ pin.y }})
     - {{ pin.function }}
{% endfor %}

2. Rows of the specification
============================

The binding and stretch rows of the locked specification are listed below with their limits and the
figure of each corner. A stretch row gates nothing. The status is that of the run's spec/table.md.

.. list-table::
   :header-rows: 1
   :widths: 18 14 16 {% for corner in corners %}11 {% endfor %}14

   * - Row
     - Condition
     - Limit
{% for corner in corners %}
     - {{ corner }}
{% endfor %}
     - Status
{% for row in rows %}
   * - {{ row.name }}{% if row.stretch %} (stretch){% endif %}

     - {{ row.condition or "—" }}
     - {{ row.limit }}
{% if row.every is not none %}
     - {{ row.every }} (every corner)
{% for corner in corners[1:] %}
     - —
{% endfor %}
{% else %}
{% for value in row["values"] %}
     - {{ value }}
{% endfor %}
{% endif %}
     - {{ row.status }}
{% endfor %}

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
{% for line in table %}
   * - {{ line.corner }}
     - {{ line.i_lsb_na }}
     - {{ line.c_int_ff }}
     - {{ line.v_trip_mv }}
     - {{ line.t_reset_ns }}
{% endfor %}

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
{% for line in startup %}
   * - {{ line.corner }}
     - {{ line.final_na }}
{% endfor %}

.. figure:: {{ figures.startup }}

   Bias current after EN rises at the three corners ({{ run_name }}, the startup bench).

5. Synapse currents
===================

Each synapse steps through its eight codes with the other three at code 0 and VMEM held at V_trip/2. The
plot gives the current into VMEM of every synapse against its code at the three corners.

.. figure:: {{ figures.synapses }}

   Current into VMEM against the code of each synapse ({{ run_name }}, the dnl bench).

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
{% for line in rate %}
   * - {{ line.corner }}
     - {{ line.i_na }}
     - {{ line.rate_khz }}
     - {{ line.hand_khz }}
     - {{ line.line_khz }}
     - {{ line.periods }}
{% endfor %}

.. figure:: {{ figures.rate }}

   Spike rate against the total code ({{ run_name }}, the dnl and rate benches).

7. Supply current over the frame
================================

EN rises at 50 ns with every code at 7 and stays high for 250 µs. The frame bench simulates the bias's
start-up and, after the dashed line 20 µs after EN rises, about twelve whole spike periods. The mean charge of
those periods is scaled to the rest of the 250 µs window, and the disabled column's current holds for the
rest of the 5 ms frame.

.. figure:: {{ figures.frame }}

   Supply current of the column from the start of the frame through the simulated periods at the three
   corners ({{ run_name }}, the frame bench).

8. Mismatch
===========

The mismatch samples run at tt with fixed seeds. Over the {{ dnl.count }} samples of the dnl bench the
largest \|DNL\| of the column had a mean of {{ dnl.mean }} LSB, a sigma of {{ dnl.sigma }} LSB and a range of
{{ dnl.least }} to {{ dnl.greatest }} LSB. Over the {{ trip.count }} samples of the trip bench V_trip had a
mean of {{ trip.mean }} mV, a sigma of {{ trip.sigma }} mV and a range of {{ trip.least }} to
{{ trip.greatest }} mV.
{% if dnl_void or trip_void %}
Void samples, which printed no figure and fail their rows: {{ (dnl_void + trip_void) | join(", ") }}.
{% else %}
No sample was void.
{% endif %}
{% if dnl_full_scale %}
Samples of the dnl bench with a synapse's full scale outside 25 % of 7 LSB, which fail the row whatever
their DNL and are left out of the histogram: {{ dnl_full_scale | join(", ") }}.
{% else %}
Every synapse's full scale lay within 25 % of 7 LSB in every sample.
{% endif %}

.. figure:: {{ figures.mismatch }}

   Largest \|DNL\| of the column and V_trip over the mismatch samples ({{ run_name }}, the dnl and trip
   benches).
