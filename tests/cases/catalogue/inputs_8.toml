# ----------------------------------------------------------------------
# inputs_8.toml          Cell at the input limit
# ----------------------------------------------------------------------

[[cell]]
name        = "and8_1"
inputs      = ["A", "B", "C", "D", "E", "F", "G", "H"]
outputs     = [ { pin = "X", function = "A&B&C&D&E&F&G&H" } ]
conditional = false
prior_kohm  = 0.5
netlist     = "cells/and8_1.spice"
