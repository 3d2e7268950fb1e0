# ==============================================================================
# tests/cases/sizing_cross.toml
# Decks of the sizing module's cross-check against ngspice
# ==============================================================================
# Not among the Makefile's SIGNOFF_CONFIGS: only the sizing cross-check runs it
kind = "analog"
kit  = "sky130"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# i_gain_a, the gain stage's current (A), rises at ss_hot and falls at ff_cold, as the bias
# block's PTAT-weighted mix gives it to hold gm
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {i_gain_a = 2.5e-3}

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 125
res     = "high"
cap     = "high"
params  = {i_gain_a = 2.9e-3}

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -40
res     = "low"
cap     = "low"
params  = {i_gain_a = 2.3e-3}

# ------------------------------------------------------------------------------
# Cell and benches
# ------------------------------------------------------------------------------
# Name a cell, as signoff needs: the decks hold kit devices only and do not use it
[library]
cells     = ["ref_rf_nfet_input"]
layout    = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "cg_stage"
deck = "tests/cases/cg_stage.sp"

[[bench]]
name = "gain_stage"
deck = "tests/cases/gain_stage.sp"

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Give the analog kind the rows it needs: these gate nothing
[[spec]]
name    = "cg_s11"
figure  = "cg_stage.s11_max_db"
min     = -60
max     = 0
stretch = true
unit    = "dB"
about   = "printed only: worst in-band |S11| of the input stage at 2 mA, compared with the hand model by the test"

[[spec]]
name    = "cg_nf"
figure  = "cg_stage.nf_4g_db"
min     = 0
stretch = true
unit    = "dB"
about   = "printed only: NF of the input stage at 4 GHz from a 290 K source, compared with the hand model by the test"

[[spec]]
name    = "gain_stage_gain"
figure  = "gain_stage.av_4g_db"
min     = 0
stretch = true
unit    = "dB"
about   = "printed only: voltage gain of one cascoded gain stage at 4 GHz, compared with the hand model by the test"
