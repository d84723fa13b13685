# Test configuration of the datasheet generator, shaped as signoff/stimdriver.toml

include = "signoff/stimdriver.limits.toml"

[library]
cells     = ["sink_array", "source_array", "opamp_pin", "opamp_nin", "comparator",
             "ladder", "level_up", "level_down", "bias"]
schematic = "design/{cell}.sp"

[[cell]]
name       = "sink_array"
layout     = "build/gds/sink_array.gds"
parasitics = "c"

[[cell]]
name       = "source_array"
layout     = "build/gds/source_array.gds"
parasitics = "c"
