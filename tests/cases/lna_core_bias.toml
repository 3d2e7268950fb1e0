# ==============================================================================
# tests/cases/lna_core_bias.toml
# LNA core's mirrors at three corners
# ==============================================================================
# Not among the Makefile's SIGNOFF_CONFIGS: only the core's mirror test runs it
kind = "analog"
kit  = "sky130"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Each bias input's current (A) at the corner, as the sizing source gives it; the test holds
# these to it
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {i_input = 5.000000e-05, i_source = 1.842076e-04, i_booster = 8.400086e-05, i_cascode = 5.000000e-05, i_stage2 = 2.648591e-04, i_output = 1.944361e-04}

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 125
res     = "high"
cap     = "high"
params  = {i_input = 4.511884e-05, i_source = 1.736105e-04, i_booster = 1.345230e-04, i_cascode = 4.463071e-05, i_stage2 = 2.176869e-04, i_output = 1.968346e-04}

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -40
res     = "low"
cap     = "low"
params  = {i_input = 5.699683e-05, i_source = 2.034045e-04, i_booster = 4.343531e-05, i_cascode = 5.743174e-05, i_stage2 = 3.209145e-04, i_output = 2.025958e-04}

# ------------------------------------------------------------------------------
# Cell and bench
# ------------------------------------------------------------------------------
[library]
cells     = ["lna_core"]
layout    = ""
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "lna_core_bias"
deck = "tests/cases/lna_core_bias.sp"

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Give the analog kind the row it needs: it gates nothing
[[spec]]
name    = "stage3_current"
figure  = "lna_core_bias.m3_ma"
min     = 0
stretch = true
unit    = "mA"
about   = "printed only: the output stage's current, held to the sizing by the test"
