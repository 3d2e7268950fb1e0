# ==============================================================================
# tests/cases/lna_core_off.toml
# LNA core with pd high at three corners
# ==============================================================================
# Not among the Makefile's SIGNOFF_CONFIGS: only the core's power-down test runs it
kind = "analog"
kit  = "sky130"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 125
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -40
res     = "low"
cap     = "low"

# ------------------------------------------------------------------------------
# Cell and bench
# ------------------------------------------------------------------------------
[library]
cells     = ["lna_core"]
layout    = ""
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "lna_core_off"
deck = "tests/cases/lna_core_off.sp"

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Give the analog kind the row it needs: it gates nothing
[[spec]]
name    = "core_off"
figure  = "lna_core_off.core_off_ua"
max     = 10
stretch = true
unit    = "uA"
about   = "printed only: the core's own supply current with pd high, held by the test"
