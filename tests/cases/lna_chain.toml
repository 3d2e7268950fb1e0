# ==============================================================================
# tests/cases/lna_chain.toml
# Whole LNA chain deck of the chain cross-check
# ==============================================================================
# Not among the Makefile's SIGNOFF_CONFIGS: only the chain cross-check runs it
kind = "analog"
kit  = "sky130"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Each stage's current (A) is its tt current times the bias block's mix at the corner, for
# the deck's PTAT weights mix1, mix2 and mix3
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {i1_a = 1.96457e-3, i2_a = 3.10230e-3, i3_a = 5.85797e-3}

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 125
res     = "high"
cap     = "high"
params  = {i1_a = 2.56988e-3, i2_a = 3.56984e-3, i3_a = 4.27063e-3}

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -40
res     = "low"
cap     = "low"
params  = {i1_a = 1.52930e-3, i2_a = 2.85002e-3, i3_a = 7.58247e-3}

# ------------------------------------------------------------------------------
# Cell and bench
# ------------------------------------------------------------------------------
# Name a cell, as signoff needs: the deck holds kit devices only and does not use it
[library]
cells     = ["ref_rf_nfet_input"]
layout    = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "lna_chain"
deck = "tests/cases/lna_chain.sp"

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Give the analog kind the row it needs: it gates nothing
[[spec]]
name    = "chain_s21"
figure  = "lna_chain.s21_4g_db"
min     = 0
stretch = true
unit    = "dB"
about   = "printed only: S21 of the whole chain at 4 GHz, compared with the hand model by the test"
