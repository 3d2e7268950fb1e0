# Aubra

Aubra is a Python library of SKY130 layout primitives. Each primitive is a Python function
that draws a cell on Magic's sky130 layers (devices painted from layers, no kit cell or kit
generator used), writes it through Magic as `.mag` and GDS, and renders its schematic from its
own Jinja2 SPICE template. Its first product is the RF lab's wideband receiver front end: a
common-gate-input LNA for the UWB low band (3.1-4.8 GHz, 1.8 V devices) with its bias block.

Built so far: `rf_nfet` (multi-finger RF nfet with shared source and drain, gates contacted at
both ends, optional tied-off dummies) and `guard_ring` (closed p-tap or n-tap ring, contacted
all round), each judged by sign-off through reference cells (`aubra/reference.py`,
`signoff/primitives.toml`). What is not built or not met yet is listed in `signoff/pending`.

## Commands

On a fresh machine, from the project's root:

    make          # installs the package, builds every reference cell's layout and netlist
                  # into build/, and prints a line per cell with its size
    make check    # the test command: install, build, unit tests, the sign-off stage, then the
                  # tests that read sign-off's reports; prints signoff/pending however it ends

`make signoff` runs the sign-off stage alone.

## What the project needs

- `signoff`, the project's sign-off tool: it runs the kit's DRC and LVS, extracts parasitics,
  runs the project's benches on the extracted netlists at the corners and holds each figure
  against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
- Magic, netgen, ngspice and KLayout, and the sky130A kit under `$PDK_ROOT`.
- Python 3.11 with numpy, scipy, jinja2, scikit-rf and matplotlib; the tests also use pytest
  and KLayout's Python module (`pip install -e '.[test]'`). Every package is taken by its own
  name from PyPI.

## Layout of the repository

    aubra/layout/     geometry, the Magic writer, the primitives (rf_nfet, guard_ring)
    aubra/templates/  Jinja2 SPICE templates of the primitives and the benches
    aubra/bench/      command benches for signoff (python3 -m aubra.bench NAME)
    aubra/reference.py  the reference cells that sign-off judges
    signoff/          sign-off configurations, the locked specification copies, pending
    tests/            pytest; cases/ (inputs written here), faults/ (planted bugs as patches)
