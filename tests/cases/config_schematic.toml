name = "luazero"

[library]
cells = ["luazero_bias", "luazero_opamp"]
schematic = "cells/{cell}.spice"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
