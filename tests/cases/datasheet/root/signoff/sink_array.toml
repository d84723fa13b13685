# Test configuration of the datasheet generator, shaped as signoff/sink_array.toml

kind = "analog"

[library]
cells      = ["sink_array"]
layout     = "build/gds/{cell}.gds"
schematic  = "design/{cell}.sp"
parasitics = "c"

# The project's own extraction, with parallel fingers merged
[[cell]]
name      = "sink_array"
extracted = "build/merged/{cell}.spice"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {dvdd = 1.2}

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 3.0
temp    = 0
res     = "wcs"
cap     = "wcs"
params  = {dvdd = 1.09}

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 3.6
temp    = 70
res     = "bcs"
cap     = "bcs"
params  = {dvdd = 1.31}

[[spec]]
name   = "fullscale_cathodic_drawn"
figure = "fullscale.cath_error_pct"
max    = 3
unit   = "%"
about  = "test row fullscale_cathodic_drawn"
