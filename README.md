# Aubra

Aubra is a Python library of SKY130 layout primitives. Each primitive is a Python function
that draws a cell on Magic's sky130 layers, writes it through Magic as `.mag` and GDS, and
renders its schematic from its own Jinja2 SPICE template. Devices are painted from layers: no
kit cell or kit generator draws them. The library's first product is the RF lab's wideband
receiver front end, a common-gate-input LNA for the UWB low band (3.1 to 4.8 GHz, 1.8 V
devices) with its bias block.

## Commands

On a fresh machine, from the project's root:

    make          # installs the package, builds every reference cell's layout and netlist and
                  # the schematics of the LNA core, the bias block and lna into build/, then
                  # runs lna's sp, noise and p1db benches on its schematic at tt and prints
                  # its figures beside the hand model
    make check    # the test command: install, build, unit tests, the sign-off stage, then the
                  # tests that read sign-off's reports; prints signoff/pending however it ends

`make signoff` runs the sign-off stage alone. `make schematic-page` runs every bench of `lna`
on its schematic at tt, ss_hot and ff_cold, the RF benches on the core alone, the sp bench
over the sampled rows' mismatch samples on both, and the NF cross-check at tt, and writes *The
front end lna on its schematic* (`doc/lna/schematic.md`) with its plots (about 6 min). The
generated tables and pages below are remade by hand, not by `make`:

    python3 -m aubra.sizing.devices --write          # nfet tables, three signoff sim runs
                                                     # (about 45 s)
    python3 -m aubra.sizing.passives --write         # resistors and pnp table (about 3 s)
    python3 -m aubra.layout.wiring --write -j 6      # rf_nfet's wiring table through
                                                     # signoff extract (about 15 s)
    python3 -m aubra.sizing.budget --write -j 6      # the search from six seeds, the seeds
                                                     # table, aubra/sizing/chosen.toml and the
                                                     # budget page in doc/sizing/ (about 20 min)
    python3 -m aubra.sizing.budget --pages           # the budget pages alone, from the
                                                     # chosen sizing (about 30 s)
    python3 -m aubra.blocks.sensitivity --write -j 5 # each node's capacitance budget on the
                                                     # core's schematic, doc/lna/ (about 5 min)
    python3 -m aubra.blocks.mismatch --write -j 4    # each way of setting the stage currents
                                                     # over 30 mismatch samples, doc/lna/
                                                     # (about 3 min)
    python3 -m aubra.blocks.bias --write             # the bias block's units at the core's
                                                     # ports, aubra/blocks/ (about 10 s)
    python3 -m aubra.blocks.bias_schematic --write   # the bias block's benches at three
                                                     # corners, its samples and its faults,
                                                     # doc/bias/ (about 2 min)

After a new chosen sizing, run the budget first, then the wiring table, then `make
schematic-page`, the sensitivity study and the mismatch study, each at a commit. The wiring
table holds the chosen sizing's devices, and the schematic page and both studies read the
built core. After a change to the core or to the bias block's reference, characterise the
bias block's units again before its page.

## 1. What is built

Two primitives are built. Sign-off judges each through reference cells, listed in
`signoff/primitives.toml`.

| primitive | what it draws | parameters |
|---|---|---|
| `rf_nfet` | multi-finger nfet_01v8 or nfet_01v8_lvt with shared source and drain, gates contacted at both ends, the drain's via1 and metal2 kept off the source strap, optional tied-off dummies | W per finger, L, fingers, dummies at each end, flavour |

The LNA core's devices are drawn without dummies. Sign-off's extraction gives a shorted
dummy's node its whole diffusion area a second time, which stays open on `signoff/pending`
as a fault of the command. *Wiring of the drawn rf_nfet* gives the capacitance that the drawn
device adds by finger, from sign-off's extraction.
| `guard_ring` | closed p-tap or n-tap ring, contacted all round on tap, li and met1 | inner box, kind, width |

The sizing module (`aubra/sizing/`) holds the hand analysis of the LNA. It covers the input
impedance, S11 and noise factor of the common-gate stage, the gain stages, and the whole chain
as one nodal network with its coupling dividers, output capacitor and MiM bottom plates. Every
device is read at its own Vsb, and every gate voltage that the bias block must make is held
inside what its circuit can make. Its device values come from one-transistor and passives runs
through `signoff sim`, kept as tables in `tests/cases/`. The tests hold the hand model to
ngspice on the same circuits, stage by stage and as a whole chain at all three corners. Its
corner budget is one sizing of the gm-boosted common-gate input with what the floorplan adds
at each node, chosen by scipy's differential evolution from six fixed seeds, each polished,
the best kept. It gives the predicted rows at the three corners, the bias weights and the
predictions for the planted faults (*Corner budget of the front end*).

## 2. The LNA core

`lna_core` is the amplifier without its bias block. The gm-boosted common-gate input M1 with
its booster and its degenerated current source Mcs drives two cascoded common-source stages,
each AC-coupled by a MiM and loaded by poly resistors. The output stage drives the 50 ohm
port through a MiM. Every element is a kit device. `aubra/blocks/lna.py` draws every part from
the chosen sizing, and the schematic template and, later, the layout generator read it there.

Its bias comes in as six currents, one per stage, so that the bias block sets each stage's mix
of its PTAT and CTAT currents. Each mirror input feeds a replica of one finger of its stage
under a finger of the stage's cascode, and the replica's drain is the input itself, so the
stage carries its fingers' multiple of the input. A pfet holds the booster's and both gain
stages' inputs near vdd, where each stage's own drain sits, so that replica and stage see the
same voltages. The pfets' gate line is a share of vdd. Each pfet takes a tenth of its input
into the stage's gate line, which returns it into the replica's cascode node. The booster's
pfet feeds the booster's cascode line first, so the booster's cascode node sits under its gate
line by a share of the cascode's gate-source voltage and follows the booster's density at
every corner. A 4 kohm zero before each of these gate lines' bypasses damps its loop. Mcs's
replica keeps its drain at its input under a finger of M1, since Mcs's gate is a direct gate
at the input that takes no zero, and it reads within 2.8 % of the sizing at every corner (the
mirror test of `test_lna_core.py` at 198ab49).
Every kit device and resistor gives `mult` beside `m`, so that the kit's mismatch draw falls
with the root of its fingers or legs. *Mismatch of the LNA core* measures seven ways of
setting the stage currents over 30 samples and keeps the one-finger replica, the one that
holds every row at the least supply current. Two more inputs set voltages. One sets M1's gate
through a diode whose source sits where s1 does, and one sets the stages' cascode gate. pd
high pulls every bias input and gate line to vss and turns every current of the core off.

The ports are given in the table below. Each bias input takes a current sourced into it from
vdd. The current at tt is that of the chosen sizing.

| port | direction | what it carries | at tt |
|---|---|---|---|
| rfin | in | RF input, AC-coupled to s1 | 50 ohm port |
| rfout | out | RF output, AC-coupled from the output stage | 50 ohm port |
| vdd | supply | 1.8 V | |
| vss | ground | ground and substrate | |
| pd | in | power down, high turns the core off | 0 V for on |
| ibias_input | bias | M1's gate voltage | 50.0 uA |
| ibias_source | bias | Mcs's current, 6 fingers to one | 184.2 uA |
| ibias_booster | bias | the booster's current, 40 fingers to one | 84.0 uA |
| ibias_cascode | bias | the cascode gate of both stages | 50.0 uA |
| ibias_stage2 | bias | stage 2's current, 12 fingers to one | 264.9 uA |
| ibias_output | bias | the output stage's current, 20 fingers to one | 194.4 uA |

In `lna` the bias block feeds these inputs. The core alone runs the same benches with `-D
cell=lna_core`, whose decks feed the inputs from ideal current sources at the currents that
the sizing's mixes give at the bench's corner. The build writes those currents beside the
netlist (`build/netlist/lna_core.bias.toml`), with the hand model's voltage at each bias
input, at fourteen signal nets and at seven nets of the held replicas, from which each bench
deck starts its operating point, on the core alone and on `lna`. From 0 V the operating point
needs gmin stepping, which ran away in one mismatch sample (review table, row D2). The
mismatch study and the layout sensitivity study run the core alone.

## 3. The bias block

`bias` makes the core's six inputs. A PTAT loop drops delta VBE of a `pnp_05v5` pair of ratio
1:8 across `res_xhigh_po`, and a CTAT loop drops VBE of one unit across a second
`res_xhigh_po`. Each loop carries 20 uA at tt. Every output is a whole number of 1.25 uA units
of the two pfet lines, and the booster's, whose weight of PTAT passes 1, sinks CTAT units on
an nfet line. The gain word switches the gain stages' legs in shares of 7, 1, 2 and 4 of 14,
so word 0 leaves them half their current and moves no other output. A start-up without a pd
edge pulls both loops on until their ground lines carry current. pd high turns every line
and output off. `aubra/blocks/bias.py` is its sizing source.

A pfet mirror cannot copy its master within 3 % over the 0.2 to 1.3 V that the core's ports
leave it, so `python3 -m aubra.blocks.bias --write` characterises one unit of each line at
each port's own voltage with the core's schematic as the load, through `signoff sim`, and
writes `aubra/blocks/bias_legs.toml`. The build fits each output's units to it. A test holds
the table to the reference and core as built.

The ports are given in the table below.

| port | direction | what it carries |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| pd | in | power down, high turns every current off |
| g0, g1, g2 | in | gain word, 7 full gain |
| ibias_input to ibias_output | out | the core's six inputs, each sourced from vdd |
| iref | out | the reference on a test output, held 0.6 V under vdd by the benches, tied to vdd in the front end |

The benches below run on its schematic through `signoff sim signoff/bias.toml BENCH --corner
C --schematic`. `signoff/bias.toml` is not among the configurations that `make check` runs
until the layout of `bias` exists.

| bench | what it runs | figures |
|---|---|---|
| `iref` | the block into the core's schematic, an operating point, word 0, then the reference at each temperature from -40 to 125 C in the same run | iref_ua, iref_var_pct, each output and its error, error_max_pct, the block's supply current |
| `outputs` | the iref bench with each output device's saturation margin, on the schematic only | the iref bench's, margin_min_mv |
| `startup` | from every node at 0 V with pd falling, then vdd ramped over 1 us and 1 ms with pd tied low, each against the same deck's operating point | settle_us, ramp_settle_us, idd_off_ua |
| `legs` | one unit of each line at each port's voltage, for the characterisation | each unit's current |

Its figures at three corners, its mismatch, the two planted faults and the front end's
supply current are in *Bias block on its schematic*.

## 4. The front end lna

`lna` is the cell that the specification judges, `lna_core` with one instance of `bias` and
nothing else (`aubra/blocks/front_end.py`, template `lna.spice.j2`). The bias block feeds the
core's six inputs inside the cell, and its reference's test output is tied to vdd, where it
carries no current. The ports are given in the table below.

| port | direction | what it carries |
|---|---|---|
| rfin | in | RF input, AC-coupled to s1 |
| rfout | out | RF output, AC-coupled from the output stage |
| vdd | supply | 1.8 V |
| vss | ground | ground and substrate |
| pd | in | power down, high turns every current off |
| g0, g1, g2 | in | gain word, g0 the least significant bit, 7 full gain |

The benches below run on its schematic through `signoff sim signoff/lna.toml BENCH --corner C
--schematic`. Each takes `--bias FILE` for its starts. sp, noise, p1db and op take `-D
word=N` for another gain word, and the specification judges word 7. Every bench of `lna`
holds the bias reference's far side inside the rails, since ngspice can stop on a false
solution there. `signoff/lna.toml` is not among the configurations that `make check` runs
until the layout of `lna` exists.

| bench | what it runs | figures |
|---|---|---|
| `sp` | operating point, then S-parameters from 3.1 to 4.8 GHz and from 0.1 to 20 GHz | s21_min_db, s11_max_db, s12_max_db, s21_4g_db, mu_min, idd_ma |
| `noise` | .noise from a 50 ohm source, referred to 290 K | nf_max_db, nf_4g_db |
| `p1db` | one 4 GHz tone at coarse levels, then bisection, 8 transients at most in one ngspice run | p1db_in_dbm, gain_db, p1db_out_dbm, each stage's gain drop at the 1 dB point |
| `startup` | on `lna` only, an operating point with pd low, pd held high and falling at 0.1 us, then vdd ramped from 0 V over 1 us and over 1 ms with pd tied low, each against that operating point | idd_off_ua, settle_us, ramp_fast_settle_us, ramp_slow_settle_us, ramp_settle_us, idd_op_ma |
| `gain` | on `lna` only, the sp bench's band sweep at each of the eight gain words in one ngspice run, the word's sources altered between analyses | gain_range_db, s11_max_all_db, s11_max_word, and for each word k s21_4g_wk_db, s11_max_wk_db, s21_min_wk_db |
| `nf_trnoise` | .noise at 4 GHz, an operating point, then three transients of explicit noise sources, every source on, the source's alone and every source off | nf_trnoise_db, nf_noise_4g_db, nf_difference_db, nf_ratio_db, nf_predicted_db, floor_ratio, left_out_share, kept_sources, source_calibration, band_bias_db, tran_all_s, tran_source_s, tran_none_s |
| `op` | operating point, on the schematic only, since it names the core's devices | idd_ma, the current, gm and gmb of each stage device and its replica, and on `lna` idd_core_ma and idd_bias_ma |

The p1db bench discards 160 periods while the bias settles and takes the fundamental over the
next 8. It exits non-zero where the gain has not fallen 1 dB by its last level. The startup
bench writes each transient's supply current to `startup_edge.dat`, `startup_ramp_fast.dat`
and `startup_ramp_slow.dat` in its run folder, in columns time and idd_a. It exits non-zero
where a run ends more than 2 % from its operating point or that operating point draws under
10 mA. The op bench gives the core's own draw as the currents from vdd into the core's
devices and the rest of the supply current to the bias block.

The nf_trnoise bench is the plan's NF cross-check. It keeps each instance that carries more
than 1 % of the added noise factor at 4 GHz and gives it a source across its device, sized
from the device table at its own operating point, or 4kT/R for a resistor. The source
resistor's noise at 290 K comes as its EMF. The sources are not ngspice's `trnoise`, whose
draws in ngspice 45 differ from run to run whatever seed is set, so that two runs could not
share their source noise. Each is an XSPICE `filesource` of one table of fixed-seed Gaussian
draws 20 ps apart, the waveform that `trnoise` makes. It is a module of `aubra/blocks/`,
since it reads the device table, and took 86.5 s at tt, 42 s of it the transient with every
source on, on one core (*The front end lna on its schematic*, section 15).
`test_nf_trnoise.py` runs it at tt in make check and holds it to the noise bench's NF at
4 GHz within 0.5 dB, and the planted fault `nf_trnoise_channels_doubled` on a copy must move
it by more than that.

Every row at three corners, the core alone beside it, the gain words, the start-up, the rows
over mismatch samples, the cross-check, the supply current split and the plots are in *The
front end lna on its schematic*.

## 5. What stays open

Every row, cell, bench, check, fault and view not yet built or met is listed in
`signoff/pending`, which `make check` prints on every run. The budget predicts that the nf row
is not met at ss_hot, by the plain common-gate input (*Attempts on the nf row, attempt 1*) and
by the gm-boosted one (*Attempts on the nf row, attempt 2*). With the layout measured by node
and the search run from six seeds, the budget predicts 6.79 dB at ss_hot, where the lna
schematic reads 6.08 dB (*Attempts on the nf row, attempt 4*; *The front end lna on its
schematic*). That sizing misses the p1db row on the lna schematic at ss_hot, -25.52 dBm
against -25 dBm, which the budget predicts the layout's gain loss brings to -24.00 dBm. On the
lna schematic the gain spreads over mismatch samples with a sigma of 0.323 dB at tt, 0.216 dB
on the core alone, against the gain_spread stretch row's 0.1667 dB. A replica of more fingers
narrows the core's share at a cost in supply current that the samples at ss_hot do not leave
(*Mismatch of the LNA core*). The gain word moves S21 at 4 GHz by 3.9 to 4.1 dB against the
gain_range stretch row's 6 dB (*The front end lna on its schematic*, section 8). On ss
devices at 1.62 V, lna loses its gain when cold. The booster's input is gone at -40 C, where
S21 reads 2.82 dB (`signoff sim signoff/lna.toml sp --corner ss_hot --at temp=-40` at
43fd235, review row H6), and S21 stays under 12 dB up to about 0 C. The bias block's
reference varies 14.7 % over temperature at tt against the stretch row's 10 %, and the
booster's input spreads with a sigma of 19.3 % over samples at ff_cold (*Bias block on its
schematic*).
*Layout sensitivity of the LNA core* gives the capacitance that alone takes a row to its limit
at each node, which the layout of `lna` is held to. The design review's findings and the state
of each are in the review table (*Design review of the front end*).

## 6. What the project needs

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

## 7. Layout of the repository

The folders hold the parts below.

| folder | what it holds |
|---|---|
| `aubra/layout/` | geometry, the Magic writer and the primitives |
| `aubra/templates/` | Jinja2 SPICE templates of the primitives and the benches |
| `aubra/bench/` | command benches for signoff (`python3 -m aubra.bench NAME`) |
| `aubra/sizing/` | hand analysis, device tables, the search and the corner budget |
| `aubra/blocks/` | the blocks' sizing sources, the lna cell, the NF cross-check and the schematic figures of lna and the bias block |
| `aubra/reference.py` | the reference cells that sign-off judges |
| `signoff/` | sign-off configurations, the locked specification copies and the open items |
| `doc/` | the corner budget, the rf_nfet wiring, the schematic figures of lna and the bias block, the layout sensitivity, the mismatch study, the recorded attempts and the review table |
| `tests/` | pytest, with `cases/` (inputs written here) and `faults/` (planted bugs as patches) |

`signoff/devices.toml` only characterises kit devices with sign-off's model header. It judges
no block and is not among the configurations that `make check` runs.
