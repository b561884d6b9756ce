# ============================================================================
# rows.toml
# Sign-off of the SKY130 row test cells written by tests/test_rows.py
# ============================================================================

kind = "analog"
kit  = "sky130"

# ----------------------------------------------------------------------------
# Corners, as in the crosspoint tile specification on SKY130
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27
params  = { vhv = 3.30 }

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 125
res     = "high"
cap     = "high"
params  = { vhv = 3.00 }

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -40
res     = "low"
cap     = "low"
params  = { vhv = 3.60 }

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

[library]
cells     = ["rows_nfet_01v8", "rows_pfet_01v8", "rows_nfet_g5v0d10v5", "rows_pfet_g5v0d10v5", "rows_wells"]
layout    = "build/rows/gds/{cell}.gds"
schematic = "build/rows/spice/{cell}.spice"
