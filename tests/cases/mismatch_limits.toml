# ------------------------------------------------------------------------
# mismatch_limits.toml  rows and corners of the mismatch statistics tests
# ------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 25

[[corner]]
name    = "sf"
process = "sf"
vdd     = 1.98
temp    = 0

[[spec]]
name    = "hold_snm"
figure  = "hold_snm.snm_mv"
min     = 250
unit    = "mV"

[[spec]]
name    = "hold_copy"
figure  = "hold_snm.snm_mv"
min     = 250
unit    = "mV"

[[spec]]
name    = "access"
figure  = "read_fast.access_ns"
max     = 4.0
unit    = "ns"
