# ==============================================================================
# tests/cases/device_cross.toml
# Second simulation of the device bench's figures
# ==============================================================================
# The test runs tt alone, the analog kind still lists the two extremes
kind = "analog"
kit  = "sky130"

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

[library]
cells     = ["ref_rf_nfet_input"]
layout    = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "device_cross"
deck = "tests/cases/device_cross.sp"

[[spec]]
name    = "gm_dc"
figure  = "device_cross.gm_dc_ms"
min     = 0
stretch = true
unit    = "mS"
about   = "printed only: compared with the device bench by the test"
