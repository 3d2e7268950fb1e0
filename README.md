# Aubra

Aubra is a Python library of SKY130 layout primitives. Each primitive is a Python function
that draws a cell on Magic's sky130 layers, writes it through Magic as `.mag` and GDS, and
renders its schematic from its own Jinja2 SPICE template. Devices are painted from layers: no
kit cell or kit generator draws them. The library's first product is the RF lab's wideband
receiver front end, a common-gate-input LNA for the UWB low band (3.1 to 4.8 GHz, 1.8 V
devices) with its bias block.

## Commands

On a fresh machine, from the project's root:

    make          # installs the package, builds every reference cell's layout and netlist
                  # into build/, and prints a line per cell with its size
    make check    # the test command: install, build, unit tests, the sign-off stage, then the
                  # tests that read sign-off's reports; prints signoff/pending however it ends

`make signoff` runs the sign-off stage alone. The sizing module's generated files are remade
by hand, not by `make`:

    python3 -m aubra.sizing.devices --write    # nfet tables, three signoff sim runs (about 45 s)
    python3 -m aubra.sizing.passives --write   # resistors and pnp table (about 3 s)
    python3 -m aubra.sizing.budget --write     # the search, aubra/sizing/chosen.toml and the
                                               # budget page in doc/sizing/ (about 11 min)

## 1. What is built

Two primitives are built. Sign-off judges each through reference cells, listed in
`signoff/primitives.toml`.

| primitive | what it draws | parameters |
|---|---|---|
| `rf_nfet` | multi-finger nfet_01v8 with shared source and drain, gates contacted at both ends, tied-off dummies | W per finger, L, fingers, dummies at each end |
| `guard_ring` | closed p-tap or n-tap ring, contacted all round on tap, li and met1 | inner box, kind, width |

The sizing module (`aubra/sizing/`) holds the hand analysis of the LNA. It covers the input
impedance, S11 and noise factor of the common-gate stage, the gain stages, and the whole chain
as one nodal network with its coupling dividers, output capacitor and MiM bottom plates. Every
device is read at its own Vsb, and every gate voltage that the bias block must make is held
inside what its circuit can make. Its device values come from one-transistor and passives runs
through `signoff sim`, kept as tables in `tests/cases/`. The tests hold the hand model to
ngspice on the same circuits, stage by stage and as a whole chain at all three corners. Its corner budget is one sizing
of the gm-boosted common-gate input, chosen by scipy's differential evolution from a fixed seed
and polished, with its predicted rows at the three corners, the bias weights and the
predictions for the planted faults (*Corner budget of the front end*).

## 2. What stays open

Every row, cell, bench, check, fault and view not yet built or met is listed in
`signoff/pending`, which `make check` prints on every run. The budget predicts that the nf row
is not met at ss_hot, by the plain common-gate input (*Attempts on the nf row, attempt 1*) and
by the gm-boosted one (*Attempts on the nf row, attempt 2*). The design review's findings and
the state of each are in the review table (*Design review of the front end*).

## 3. What the project needs

The project needs the tools below. Only a signoff run whose last line is `SIGNOFF PASS` is
signed off.

| tool | what it does here |
|---|---|
| `signoff` | the project's sign-off, which runs the kit's DRC and LVS, extracts parasitics, runs the project's benches on the extracted netlists at each corner and holds each figure to the specification |
| Magic, netgen | Magic writes the layouts, and sign-off extracts and matches them with both |
| ngspice | every bench, always through `signoff sim` or `signoff run` |
| KLayout | its Python module reads GDS in the geometry tests |
| sky130A under `$PDK_ROOT` | the process kit |
| Python 3.11 | numpy, scipy, jinja2, scikit-rf and matplotlib, and for the tests pytest and klayout (`pip install -e '.[test]'`) |

Every Python package is taken by its own name from PyPI.

## 4. Layout of the repository

The folders hold the parts below.

| folder | what it holds |
|---|---|
| `aubra/layout/` | geometry, the Magic writer and the primitives |
| `aubra/templates/` | Jinja2 SPICE templates of the primitives and the benches |
| `aubra/bench/` | command benches for signoff (`python3 -m aubra.bench NAME`) |
| `aubra/sizing/` | hand analysis, device tables, the search and the corner budget |
| `aubra/reference.py` | the reference cells that sign-off judges |
| `signoff/` | sign-off configurations, the locked specification copies and the open items |
| `doc/` | the corner budget, the recorded attempts and the review table |
| `tests/` | pytest, with `cases/` (inputs written here) and `faults/` (planted bugs as patches) |

`signoff/devices.toml` only characterises kit devices with sign-off's model header. It judges
no block and is not among the configurations that `make check` runs.
