# Test configuration of the datasheet generator, shaped as signoff/stimdriver.toml

include = "signoff/stimdriver.limits.toml"

[[cell]]
name   = "sink_array"
layout = "build/gds/sink_array.gds"
