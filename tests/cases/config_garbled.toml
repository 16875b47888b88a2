name = "luazero"

[library]
cells = ["luazero_bias", "luazero_opamp"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "luazero_opamp"
layout "build/gds/luazero_opamp.gds"
