# Aubra

Aubra is a Python library of SKY130 layout primitives. Each primitive is a Python function
that draws a cell on Magic's sky130 layers (devices painted from layers, no kit cell or kit
generator used), writes it through Magic as `.mag` and GDS, and renders its schematic from its
own Jinja2 SPICE template. Its first product is the RF lab's wideband receiver front end: a
common-gate-input LNA for the UWB low band (3.1-4.8 GHz, 1.8 V devices) with its bias block.

Built so far: `rf_nfet` (multi-finger RF nfet with shared source and drain, gates contacted at
both ends, optional tied-off dummies) and `guard_ring` (closed p-tap or n-tap ring, contacted
all round), each judged by sign-off through reference cells (`aubra/reference.py`,
`signoff/primitives.toml`). The sizing module (`aubra/sizing/`) holds the hand analysis of the
LNA (input impedance and S11 of the common-gate stage, its noise factor, the Friis cascade,
the S11-against-gm study) and the corner budget, *Corner budget of the front end*
(`doc/sizing/budget.md`): one sizing chosen by a fixed-seed search, its predicted rows at the
three corners, the bias weights and the planted faults' predictions. Its device values come from
one-transistor and passives runs through `signoff sim`, cached in `tests/cases/`. What is not
built or not met yet is listed in `signoff/pending`; the budget predicts that the nf row is not
met at ss_hot (*Attempts on the nf row, attempt 1*, `doc/attempts/nf-1.md`).

## Commands

On a fresh machine, from the project's root:

    make          # installs the package, builds every reference cell's layout and netlist
                  # into build/, and prints a line per cell with its size
    make check    # the test command: install, build, unit tests, the sign-off stage, then the
                  # tests that read sign-off's reports; prints signoff/pending however it ends

`make signoff` runs the sign-off stage alone. The sizing module's generated files are remade
by hand, not by `make`:

    python3 -m aubra.sizing.devices --write    # nfet table, three signoff sim runs (about 8 s)
    python3 -m aubra.sizing.passives --write   # resistors and pnp table (about 3 s)
    python3 -m aubra.sizing.budget --write     # the search, aubra/sizing/chosen.toml and the
                                               # budget pages in doc/sizing/ (about 40 s)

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
    aubra/sizing/     hand analysis, device tables, the search and the corner budget
    aubra/reference.py  the reference cells that sign-off judges
    signoff/          sign-off configurations, the locked specification copies, pending;
                      devices.toml only characterises devices with sign-off's model header
    doc/              the corner budget (sizing/), recorded attempts (attempts/), the review
                      table (review.md)
    tests/            pytest; cases/ (inputs written here), faults/ (planted bugs as patches)
