name = "luazero"

[library]
cells = ["luazero_bias", "luazero_opamp"]
schematic = "cells/{cell}.spice"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[cell]]
name = "luazero_opamp"
layout = ""
