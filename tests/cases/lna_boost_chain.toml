# ==============================================================================
# tests/cases/lna_boost_chain.toml
# Whole boosted LNA chain deck of the chain cross-check
# ==============================================================================
# Not among the Makefile's SIGNOFF_CONFIGS: only the chain cross-check runs it
kind = "analog"
kit  = "sky130"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Each stage's current (A) is its tt current times the bias block's mix at the corner, for
# the deck's PTAT weights mix1, mix2, mix3 and, for the booster's ib_a, mixb
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {i1_a = 1.10525e-3, i2_a = 3.17831e-3, i3_a = 3.88872e-3, ib_a = 3.36003e-3}

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 125
res     = "high"
cap     = "high"
params  = {i1_a = 1.04166e-3, i2_a = 2.61224e-3, i3_a = 3.93669e-3, ib_a = 5.38092e-3}

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -40
res     = "low"
cap     = "low"
params  = {i1_a = 1.22043e-3, i2_a = 3.85097e-3, i3_a = 4.05192e-3, ib_a = 1.73741e-3}

# ------------------------------------------------------------------------------
# Cell and bench
# ------------------------------------------------------------------------------
# Name a cell, as signoff needs: the deck holds kit devices only and does not use it
[library]
cells     = ["ref_rf_nfet_input"]
layout    = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "lna_boost_chain"
deck = "tests/cases/lna_boost_chain.sp"

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Give the analog kind the row it needs: it gates nothing
[[spec]]
name    = "chain_s21"
figure  = "lna_boost_chain.s21_4g_db"
min     = 0
stretch = true
unit    = "dB"
about   = "printed only: S21 of the whole boosted chain at 4 GHz, compared with the hand model by the test"
