# The sizing module's hand figures against ngspice at one point, for tests/test_sizing_cross.py:
# the common-gate input stage (Zin, S11, NF, S11 against M1's gm) at tt, and one cascoded gain
# stage at each corner. Plain decks of kit devices and ideal parts, on sign-off's model header:
#     signoff sim tests/cases/sizing_cross.toml BENCH --corner C --schematic
# It is not among the Makefile's SIGNOFF_CONFIGS.
kind = "analog"
kit = "sky130"

# The lock's three corners, as in signoff/primitives.toml. i_gain_a is the gain stage's
# current at the corner (A): more at ss_hot and less at ff_cold, as the bias block's
# PTAT-weighted mix gives it to hold gm (the plan, section 2, bias distribution).
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {i_gain_a = 2.5e-3}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
params = {i_gain_a = 2.9e-3}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
params = {i_gain_a = 2.3e-3}

# signoff needs a cell; the decks hold kit devices only and do not instantiate it.
[library]
cells = ["ref_rf_nfet_input"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "cg_stage"
deck = "tests/cases/cg_stage.sp"

[[bench]]
name = "gain_stage"
deck = "tests/cases/gain_stage.sp"

# The analog kind needs rows; these gate nothing.
[[spec]]
name = "cg_s11"
figure = "cg_stage.s11_max_db"
min = -60
max = 0
stretch = true
unit = "dB"
about = "printed only: worst in-band |S11| of the input stage at 2 mA, compared with the hand model by the test"

[[spec]]
name = "cg_nf"
figure = "cg_stage.nf_4g_db"
min = 0
stretch = true
unit = "dB"
about = "printed only: NF of the input stage at 4 GHz from a 290 K source, compared with the hand model by the test"

[[spec]]
name = "gain_stage_gain"
figure = "gain_stage.av_4g_db"
min = 0
stretch = true
unit = "dB"
about = "printed only: voltage gain of one cascoded gain stage at 4 GHz, compared with the hand model by the test"
