# altaxon

altaxon draws SKY130 layout primitives and compiles small spiking readout columns from them. A column
holds a shared ΔVBE/R bias, 3-bit current synapses and a MiM integrate-and-fire neuron. Every cell is one
circuit description in Python, from which the library writes both the GDS (on klayout.db) and the SPICE
schematic with the kit's device names.

## 1. Status

The layout kernel, the netlister, the primitives bank, pnp_centroid and guard_ring and the cell synapse are built. They
pass DRC, LVS and extraction in `signoff run`. Everything that is not built or not met yet is a row of
signoff/pending, and test cases that fail are listed in tests/misses.txt.

| Part | Source | Sign-off configuration |
|---|---|---|
| MOS drawer | altaxon/mos.py | through bank, guard_ring and synapse |
| guard_ring | altaxon/guard_ring.py | signoff/primitives.toml |
| bank | altaxon/bank.py, benches/bank.sp | signoff/primitives.toml, row bank_dnl |
| pnp_centroid | altaxon/primitives/pnp_centroid.py, benches/pnp.sp | signoff/primitives.toml, row pnp_delta_vbe |
| synapse | altaxon/synapse.py, benches/synapse.sp | signoff/column.toml, characterised with `signoff sim` (doc/synapse.rst) |

## 2. Set-up on a fresh machine

The machine needs Python 3.11, ngspice, Magic, Netgen, KLayout and the sky130A kit in $PDK_ROOT.

Build the layouts and netlists of every cell into build/ (the main job):

    pip install . && make build

Pass the tests:

    pip install ".[test]" && make test

The plan names numpy, scipy, gdstk and jinja2 for CI as well. None of them is imported by the library
or its tests yet, so they are not installed. klayout is taken from PyPI as the `klayout` package.

## 3. Sign-off

The project needs the `signoff` command. `make signoff` runs it on signoff/primitives.toml,
signoff/column.toml and signoff/tile.toml. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN
means that everything that failed is a row of signoff/pending. The locked limits files in signoff/ are
copies of the project's locked specification, and `signoff run` compares them. Cells that are not drawn
yet are listed with layout = "" in their configuration, which signoff notes and does not check, and the rows
of signoff/pending name them.

No row of signoff/column.toml uses the synapse bench yet, so it is run with `signoff sim` on the extracted synapse at the three corners:

    make column && signoff sim signoff/column.toml synapse

## 4. CI

`bash .ci/run` installs what it uses, builds every cell, runs the tests and `signoff run` on each
configuration, and prints signoff/pending, tests/misses.txt and its own wall time. It fails when a
configuration ends in SIGNOFF FAIL or ERROR.

A full `.ci/run` on a clean clone of commit 3eb3a52 with an empty HOME, pinned to two cores
(`taskset -c 0,1`), took 17 s of wall time. Most of it is the three `signoff run` calls, since no bench of
a row needs more than eight operating points yet.
