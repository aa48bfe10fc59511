# altaxon

altaxon draws SKY130 layout primitives and compiles small spiking readout columns from them. A column
holds a shared ΔVBE/R bias, 3-bit current synapses and a MiM integrate-and-fire neuron. Every cell is one
circuit description in Python, from which the library writes both the GDS (on klayout.db) and the SPICE
schematic with the kit's device names.

## 1. Status

The layout kernel, the netlister, the tiler, the seven primitives, the structure check, the synapse, the
bias, the neuron, the 1x4 column with its neuron, the column's LEF, behavioural neuron, xschem symbol
and generated datasheet, the tiles tile_2x2 and tile_4x4 with their corner tables, LEFs and symbols, and the
8x8 tile of `make tile-8x8` are built. The column and the tiles are place-and-route macros, with every
signal pin on the outline, VDD and VSS on met4 straps and LEFs that obstruct the whole block, and the route
test of tests/test_route.py places, routes and powers column_1x4 and tile_2x2 from their committed LEFs
with OpenROAD in CI (section 4).
`signoff run signoff/primitives.toml` ends in SIGNOFF PASS: the seven primitives pass DRC, LVS and
extraction, the rows bank_dnl and pnp_delta_vbe are met at tt, ss_cold and ff_hot, and the three faults of
the primitives are caught. `signoff run signoff/column.toml` ends in SIGNOFF PASS (R29, doc/column.rst):
synapse, bias_control, psyn, neuron, bias and column_1x4 pass DRC, LVS and extraction with parasitics = "rc",
the lef item of column_1x4 passes, the eight binding rows bias_settle, disabled_current, dnl, dnl_yield,
spike_rate, frame_current, area and model_rate are met on the extracted column at the three corners and over
the mismatch samples, the corner table, the model cards, the LEF and the xschem symbol are rebuilt equal, and the faults
pnp_ratio_1to1, msb_as_lsb, mim_halved, integration_short and the project's switches_inverted (for dnl and
for spike_rate) and model_doubled are caught. The stretch row energy_per_spike is missed (8.47 pJ at ss_cold
against 2 pJ, doc/datasheet.rst). `signoff run signoff/tile.toml` ends in SIGNOFF PASS (T19, doc/tiles.rst):
tile_2x2 and tile_4x4 pass DRC, LVS, extraction with parasitics = "rc" and the lef item, the rows
tile_bias_settle and tile_spike_rate are met on every column of both extracted tiles at the three corners,
their corner tables, LEFs and symbols are rebuilt equal, and the project's fault nref_open is caught. The
same configuration run as the variant tile-8x8 by `make tile-8x8` ends in SIGNOFF PASS on tile_8x8, whose
bias repeats its NREF branch three times and whose PSYN cells repeat their slew assist twice (doc/tiles.rst,
sections 7 and 8). The 8x8 misses its stretch row area_8x8 (126 169 µm² against 80 000 µm²). Everything
that is not built or not met yet is a row of signoff/pending, and test cases that fail are listed in
tests/misses.txt.

The library is laid out in folders by layer, as the table below shows.

| Folder | Holds |
|---|---|
| altaxon/ | kernel (tech, geometry, layout, circuit, wires), the tiler and build |
| altaxon/primitives/ | mos, guard_ring, mirror, pair, bank, res_array, mim_array, pnp_centroid |
| altaxon/cells/ | synapse, bias_control, psyn, bias, neuron, column (column_1x4), tile (tile_NxM) and the strip drawer of loose devices |
| altaxon/measure/ | bench post-processors, ngspice figures and the structure check |
| altaxon/handover/ | hand-over views: the LEF writer, the card writer of the behavioural neuron, the xschem symbol writer and the datasheet renderer with its template |
| benches/ | ngspice decks that signoff runs |
| models/ | the behavioural neuron in Verilog-A and the committed copy of its cards |
| lef/ | the committed LEFs of column_1x4, tile_2x2 and tile_4x4 |
| xschem/ | the committed xschem symbols of column_1x4, tile_2x2 and tile_4x4 |
| doc/ | datasheet sections, the design review table, and the generated datasheet with its plots in doc/figures/ |

The built parts and where they are signed off are listed below.

| Part | Source | Sign-off configuration |
|---|---|---|
| MOS drawer | altaxon/primitives/mos.py | through every primitive and cell that uses it |
| guard_ring | altaxon/primitives/guard_ring.py | signoff/primitives.toml |
| mirror | altaxon/primitives/mirror.py, benches/mirror.sp | signoff/primitives.toml, characterised with `signoff sim` |
| pair | altaxon/primitives/pair.py, benches/pair.sp | signoff/primitives.toml, characterised with `signoff sim` |
| bank | altaxon/primitives/bank.py, benches/bank.sp | signoff/primitives.toml, row bank_dnl |
| res_array | altaxon/primitives/res_array.py, benches/res_array.sp | signoff/primitives.toml, value held by tests/test_res_array.py |
| mim_array | altaxon/primitives/mim_array.py, benches/mim_array.sp | signoff/primitives.toml, value held by tests/test_mim_array.py |
| pnp_centroid | altaxon/primitives/pnp_centroid.py, benches/pnp.sp | signoff/primitives.toml, row pnp_delta_vbe |
| structure check | altaxon/measure/structure.py | `make check-structure`, faults guard_ring_missing and dummy_missing |
| synapse | altaxon/cells/synapse.py, benches/synapse.sp | signoff/column.toml, characterised with `signoff sim` (doc/synapse.rst) |
| bias_control | altaxon/cells/bias_control.py, altaxon/cells/loose.py | signoff/column.toml, pins held by tests/test_cells.py |
| psyn | altaxon/cells/psyn.py, altaxon/cells/loose.py | signoff/column.toml, pins held by tests/test_cells.py |
| tiler | altaxon/tiler.py | through bias, column_1x4 and the tiles, refusals, track order, edge stubs, spines, supply straps and pins on the outline held by tests/test_tiler.py |
| bias | altaxon/cells/bias.py | signoff/column.toml, operating points held by tests/test_bias.py (doc/bias.rst) |
| neuron | altaxon/cells/neuron.py, altaxon/cells/loose.py | signoff/column.toml, reset pulse held by tests/test_neuron.py on the schematic and the extracted neuron (doc/neuron.rst) |
| column_1x4 | altaxon/cells/column.py, benches/startup.sp, disabled.sp, dnl_start.sp, dnl.sp, rate.sp, frame.sp, frame_full.sp, trip.sp | signoff/column.toml, rows bias_settle, disabled_current, dnl, dnl_yield, spike_rate, frame_current, area and the stretch rows energy_per_spike and trip_spread (doc/column.rst) |
| deck runner | altaxon/measure/deck.py | runs the startup, dnl, rate and frame decks with the corner's row of the table, and the dnl deck from the settled state of benches/dnl_start.sp (--start), held by tests/test_deck.py; the bias core's false DC state and the settled start held by tests/test_false_state.py on tests/cases/false_state/core.spice |
| rate, dnl and frame figures | altaxon/measure/rate.py, altaxon/measure/dnl.py, altaxon/measure/frame.py | signoff/column.toml, rows spike_rate, dnl, dnl_yield and frame_current, and `make frame-full`, held by tests/test_rate.py, tests/test_dnl.py and tests/test_frame.py |
| corner table | altaxon/measure/characterise.py, benches/trip.sp, ramp.sp, ilsb.sp | signoff/column.toml, [[rebuilt]] of datasheet/column_corners.csv, C_int and V_trip held by tests/test_characterise.py |
| LEF writer | altaxon/handover/lef.py | signoff/column.toml and signoff/tile.toml, lef check and [[rebuilt]] of lef/column_1x4.lef and the tiles' LEFs, cover, antenna areas by hand, refusals and OpenROAD placement held by tests/test_lef.py |
| route test | tests/test_route.py, tests/route/ | CI: OpenROAD places, routes and powers column_1x4 and tile_2x2 from their committed LEFs; the checks held by the same file on tests/cases/route_* |
| behavioural neuron | models/neuron.va, altaxon/handover/cards.py | signoff/column.toml, row model_rate and [[rebuilt]] of models/neuron_corners.spice, hand rates held by tests/test_model.py (doc/neuron.rst) |
| model figure | altaxon/measure/model.py, benches/model.sp, model_neuron.sp | signoff/column.toml, row model_rate, held by tests/test_model_figure.py |
| xschem symbol writer | altaxon/handover/symbol.py | signoff/column.toml and signoff/tile.toml, [[rebuilt]] of xschem/column_1x4.sym and the tiles' symbols, pin order in xschem netlists of tests/cases/column_tb.sch and tile_2x2_tb.sch and refusals held by tests/test_symbol.py |
| datasheet renderer | altaxon/handover/datasheet.py, datasheet.rst.j2 | `make datasheet` from a named run, refusals, figures against values.csv and plots held by tests/test_datasheet.py |
| tile_2x2, tile_4x4 | altaxon/cells/tile.py, altaxon/measure/tile_deck.py, benches/tile_*.sp | signoff/tile.toml, rows tile_bias_settle and tile_spike_rate, fault nref_open (doc/tiles.rst) |
| tile_8x8 and the scaled drive | altaxon/cells/tile.py (drive), bias.py, bias_control.py, psyn.py | `make tile-8x8`, signoff/tile.toml as the variant tile-8x8, counts held by tests/test_tile.py (doc/tiles.rst) |
| tile summary | altaxon/handover/tile_report.py | `make tile-8x8`, refusals and the wiring share held by tests/test_tile_report.py |
| tile benches | altaxon/measure/tile_bench.py | signoff/tile.toml, slowest column and worst neuron held by tests/test_tile_bench.py |
| tile corner tables | altaxon/measure/characterise.py --tile, benches/tile_trip.sp, tile_ramp.sp, tile_ilsb.sp, tile_pulse.sp | signoff/tile.toml, [[rebuilt]] of datasheet/tile_2x2_corners.csv and tile_4x4_corners.csv, I_LSB and C_int held by tests/test_tile_characterise.py, as is the refusal of pulses of two columns within 100 ns |
| fault patches | tests/faults/*.patch | signoff's faults check, marks and patching held by tests/test_faults.py |

Every device, the pnp_05v5 included, is drawn by the library in Python on klayout.db. No kit cell is
instanced or copied, and no Magic script is needed. The bias resistor is drawn as four segments of 9.285 µm
rather than the planned 11.85 µm, because the models that `signoff` simulates give 273 kΩ at that length
(doc/design_review.rst, section 3).

## 2. Set-up on a fresh machine

The machine needs Python 3.11, ngspice, Magic, Netgen, KLayout, OpenVAF, OpenROAD, xschem and the sky130A
kit in $PDK_ROOT.

Build the layouts and netlists of every cell into build/ (the main job):

    pip install . && make build

Pass the tests:

    pip install ".[test]" && make test

`make test` runs pytest with one worker for each core that it may use (pytest-xdist, `-n $(nproc)`), and
the tests of one file stay on one worker. The tests that extract a cell keep signoff's logs in a temporary
folder, so that no two workers share build/signoff/.

The datasheet renderer imports jinja2 and matplotlib, which the extra `handover` installs and the extra
`test` installs as well, since the tests render a datasheet. The plan also names numpy, scipy and gdstk for
CI. None of them is imported by the library or its tests, so they are not asked for (matplotlib brings numpy
in as its own dependency). klayout is taken from PyPI as the `klayout` package. The tests build the
primitives, call `signoff extract`, ngspice and xschem, so those tools must be on PATH.

`make characterise` extracts the column and writes the corner table (I_LSB, C_int, V_trip and the reset
pulse t_reset at tt, ss_cold and ff_hot) into build/datasheet/column_corners.csv. Each corner's decks and logs
are kept in build/characterise/CORNER/. The committed datasheet/column_corners.csv must equal the built one,
so it is copied from build/ and committed whenever the column changes. `make models` compiles
models/neuron.va with OpenVAF into build/models/neuron.osdi and writes the neuron's cards from the committed
table into build/models/neuron_corners.spice, and `make views` writes build/lef/column_1x4.lef from the
drawn column and build/xschem/column_1x4.sym from its circuit description. The committed
models/neuron_corners.spice, lef/column_1x4.lef and xschem/column_1x4.sym must equal the built ones in the
same way. `make build` includes all three steps. For the tiles, `make characterise` also extracts
tile_2x2 and tile_4x4 and writes one row per column and corner into build/datasheet/tile_2x2_corners.csv
and tile_4x4_corners.csv (decks in build/characterise/tile_NxM/CORNER/), and `make views` writes their LEFs
and symbols into build/lef/ and build/xschem/. The committed copies in datasheet/, lef/ and xschem/ must
equal them. `make tile-times` prints the compile time of a 1x4, 2x2, 4x4 and 8x8 tile (doc/tiles.rst).

`make tile-8x8`, after `make build`, draws the 8x8 tile, extracts it, writes its corner table, LEF and
symbol into build/, runs its start-up bench at ss_cold on the schematic and then `signoff run
signoff/tile.toml` as the variant tile-8x8, whose [vars] entries the Makefile sets in TILE_8X8. The run's
folder is build/signoff/tile-8x8, and the target ends with a summary of the 8x8's drawn checks, its area
and, per corner, its settle time beside the schematic's and its worst rate error. It took about 36 minutes
on six cores (doc/tiles.rst, section 8) and is not part of CI. `make tiles TILES='tile_8x8'` draws the 8x8
alone, which the fault nref_open of that variant uses.

`make check-structure` rebuilds every cell and runs the structure check on each GDS. `make assist-study`
simulates the start-up of the column schematic at ss_cold without the PSYN slew assist (doc/bias.rst,
section 2.2). `make frame-full` runs the split frame bench at tt, then simulates the whole 5 ms frame
(benches/frame_full.sp) on the same extracted netlist, which took 1587 s on one core (doc/column.rst,
section 8), and fails when the two mean supply currents differ by more than 2 %.

## 3. Sign-off

The project needs the `signoff` command, which is installed on the machine and not by this project.
`make signoff` runs it on signoff/primitives.toml, signoff/column.toml and signoff/tile.toml. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN
means that everything that failed is a row of signoff/pending. The locked limits files in signoff/ are
copies of the project's locked specification, and `signoff run` compares them. Cells that are not drawn
yet are listed with layout = "" in their configuration, which signoff notes and does not check, and each has
its own row own:cell_NAME in signoff/pending.

Benches that feed no binding row are run with `signoff sim` on the extracted cell at the three corners:

    make build && signoff sim signoff/column.toml synapse
    signoff sim signoff/primitives.toml mirror

## 4. Hand-over

A designer who places the column in a larger chip gets its GDS and schematic from `make build`, its LEF
abstract lef/column_1x4.lef, a behavioural model of its neuron, an xschem symbol xschem/column_1x4.sym and a
datasheet doc/datasheet.rst generated from a named sign-off run. The tiles have the same views
(lef/tile_2x2.lef, lef/tile_4x4.lef and their symbols).

The column and the tiles are place-and-route macros, and their LEFs are written for a digital router. Each
LEF has CLASS BLOCK, the bounding box as SIZE and each port as a PIN with its direction and use (POWER for
VDD, GROUND for VSS, ANALOG for VMEM). Every signal pin is a met2 rectangle, 0.26 by 1 µm, on the bottom or
top edge: the code bits and VMEM at the bottom, EN and SPIKE at the top (doc/column.rst, section 1, and
doc/tiles.rst, section 2). Each carries ANTENNAGATEAREA and ANTENNADIFFAREA, the gate and the drain and
source area on its net, summed from the circuit description. li1, met1, met2, met3 and met4 are obstructed
over the whole outline except a window around each pin of that layer's spacing to metal wider than 3 µm
(0.28 µm on met2), and met5 is obstructed over the bias, the PSYN cells and the neurons, so that no
top-level wire crosses VMEM or a bias node. met5 stays free over the synapses. The shapes keep the
layout's coordinates, whose lower left is the origin.

VDD and VSS are met4 straps, 2 µm wide, over the block's whole height at its left and right edge, pinned
over their length. A top-level power grid reaches them from met5: a horizontal met5 stripe that crosses a
strap lands on it with via4. The straps are 47 µm or more long, so a met5 grid of 27.2 µm pitch crosses each
of them with at least one stripe of its own net wherever the block is placed, and the 4 µm between a strap
and the first cell leaves room for the stripe to end short of the met5 obstruction beyond. In OpenROAD the
block takes a macro grid that joins met4 to met5:

    add_global_connection -net VDD -inst_pattern {^block$} -pin_pattern {^VDD$}
    add_global_connection -net VSS -inst_pattern {^block$} -pin_pattern {^VSS$}
    define_pdn_grid -name block -voltage_domains CORE -macro -instances block \
      -halo {2.0 2.0 2.0 2.0} -grid_over_boundary
    add_pdn_connect -grid block -layers {met4 met5}

The route test (tests/test_route.py, with its scripts in tests/route/) places and routes each committed LEF
as a user would. tests/route/top.py writes a top with a buffer driving each input pin, a flip-flop clocked by
each SPIKE and a top-level port on each VMEM. tests/route/floorplan.tcl reads the kit's technology and cell
LEFs and the block's LEF, places the block, cuts the rows from under it and places the cells. route.tcl
routes on met1 to met5, and power.tcl builds the core grid of sky130hd's platform with the block grid above.
The steps that place and route the block are:

    read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    read_lef lef/column_1x4.lef
    read_verilog top.v
    link_design route_top
    initialize_floorplan -site unithd -die_area {0 0 289.74 107.36} -core_area {5 5 284.74 102.36}
    make_tracks
    place_inst -name block -location {30 30} -orientation R0 -status FIRM
    cut_rows -halo_width_x 2 -halo_width_y 2
    global_placement -skip_io -density 0.5
    place_pins -hor_layers met3 -ver_layers met2
    global_placement -density 0.5
    detailed_placement
    set_routing_layers -signal met1-met5
    global_route
    detailed_route -droute_end_iter 16 -or_seed 1

The test holds the result to what a designer needs: detailed routing ends with no violation and no DRT-0073
(no access to a pin), every net of a block pin is joined to all its pins, and no top-level wire lies inside
the block's outline on li1 to met4 except over the pin shape that it lands on. A copy of a LEF with one pin
moved 3 µm inside the outline must fail it. After pdngen, each VDD and VSS strap must carry a via or shape of
its own grid net, and no grid shape may cross an obstruction of the block.

The behavioural neuron models/neuron.va has the neuron cell's ports in the same order (VDD, VSS, EN, VMEM,
SPIKE), so it replaces the transistor-level neuron in the column's schematic. It integrates the current into
VMEM on c_int, fires at v_trip, holds the reset for t_reset and holds VMEM at VSS while EN is low. Its cards
hold one library section per corner with the values of the corner table. ngspice loads the compiled model
before the netlist is read:

    .control
    pre_osdi build/models/neuron.osdi
    .endc
    .lib "models/neuron_corners.spice" tt
    Nneuron vdd vss en vmem spike neuron_card

The model must be started with EN low, as the column itself is. With the input current on and EN high at
the operating point, the capacitor is open and the current flows through a half-on reset, which is no state
of a working neuron (doc/design_review.rst, finding 18). The model draws no supply current of its own, so
supply current and energy per spike come from the transistor-level column. The row model_rate holds its rate
within ±30 % of the extracted column's at 8 LSB, and doc/neuron.rst, section 4, gives how close it comes.

The xschem symbol has the column's ports in the order of its subcircuit, each pin with its direction (in for
EN and the code bits, out for SPIKE, inout for VMEM and the supplies). VDD is on top, VSS below, the inputs
on the left and VMEM and SPIKE on the right. The symbol's spice_sym_def holds only a comment, so xschem
writes the instance line and no subcircuit of its own. The deck that simulates the schematic must include
the column's netlist, build/spice/column_1x4.spice for the schematic or the extracted netlist for the layout.
The symbol is found like any other by xschem's library path, for example:

    xschem --tcl 'append XSCHEM_LIBRARY_PATH :/path/to/altaxon/xschem' top.sch

The datasheet doc/datasheet.rst holds the ports and pins, every binding and stretch row at each corner
against its limit, the corner table and five plots in doc/figures/: the bias current after EN rises, each
synapse's current against its code, the rate against the total code, the supply current over the enabled
window of the frame and the spread of |DNL| and V_trip over the mismatch samples. It is rendered by
`make datasheet` from the folder of a `signoff run signoff/column.toml` (build/signoff/column, or
RUN=FOLDER) through the template altaxon/handover/datasheet.rst.j2. The commit of the run is read from the
file commit in that folder, which `make signoff` writes, and a run made from uncommitted changes is refused.
`make handover` runs `make signoff` and then `make datasheet`:

    pip install ".[handover]" && make handover

The figures of the column's rows at each corner are kept only in the generated datasheet. The sections in
doc/ describe the benches and point to it.

## 5. CI

`bash .ci/run` installs what it uses, builds every cell, runs the tests and `signoff run` on each
configuration, and prints signoff/pending, tests/misses.txt and its own wall time. It fails when a
configuration ends in SIGNOFF FAIL or ERROR.

`bash .ci/run` checks first that every tool it calls is on PATH, OpenVAF, OpenROAD and xschem among them, and
fails with the tool's name when one is missing. It installs jinja2 and matplotlib through the package's
extras `test` and `handover`.

A full `.ci/run` on a clean clone of commit 680b134 with an empty HOME, pinned to two cores
(`taskset -c 0,1`), took 1640 s of wall time and ended with exit 0, while a second clean clone ran CI on
the other six cores (886 s, exit 0). The tests (1173, on two pytest workers) took 152 s. In `signoff run
signoff/column.toml` the benches of the column's rows took 541 s and the seven column faults 183 s, and
`signoff run signoff/tile.toml` spent 271 s on the tile benches. All three configurations ended in SIGNOFF
PASS. The column's benches took 958 s at commit 29eb24e. Most of the saving is the frame bench, which now
simulates the start-up and about twelve periods instead of a 300 µs window (doc/column.rst, section 8), less
the dnl bench's start transient in each of its 43 runs.

At commit 29eb24e CI on two cores took 2123 s and ended with exit 0, with about 570 s for `make build`, 139 s
for the tests and 169 s for the column's faults. The run on six cores at the same commit failed the [[rebuilt]]
check of datasheet/tile_4x4_corners.csv. Its extraction gave t_reset of column 1 at ff_hot as 66.338 ns,
against 66.333 ns in the committed table, and the two round to 66.34 and 66.33. Two CI runs of commit
7b6c6ca failed the same way. The pulse bench fired every column of the tile at once, and that pulse met the
edges of the other columns. The tile's pulse and trip benches now start the columns 300 ns apart and
refuse a table whose pulses come within 100 ns of one another (doc/tiles.rst, section 4). One of two CI
runs of commit 6763452 then failed the same check on V_trip of tile_2x2 (753.9491 against 753.9514 mV), so
`make characterise` now runs at reltol = 1e-6 and times its ramps and pulses by one trig/targ measure; two
extractions of each block then gave equal tables (R27 of doc/column.rst, T17 of doc/tiles.rst). `make
frame-full` and `make tile-8x8` are not part of CI.

At commit d5fa568, before the pins moved to the outline, CI on two cores took 2198 s, with 947 s for the
column's benches, 184 s for its faults and 322 s for the tile benches.

The timing before it, at commit c9b8f0b, took 2211 s, with 918 s for the column's benches and 305 s for
the tiles' run. An earlier one, at commit bbedab6, took 3125 s, with 1932 s for the column's benches and
722 s for its faults. Between those two runs the column's rate bench was shortened (finding 19 of
doc/design_review.rst): it starts from the enabled operating point and ends seven periods later, where it
ran 140 µs before. The machine itself was faster at c9b8f0b, so the two totals do not measure the saving
alone. CI time has varied by more than a factor of two between machines of this kind, and the tiles' tables
and benches, about 14 minutes at d5fa568, are the first place to look for time if a run comes near its 60
minutes.
