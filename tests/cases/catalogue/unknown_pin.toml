# ----------------------------------------------------------------------
# unknown_pin.toml       Function naming a pin that is not an input
# ----------------------------------------------------------------------

[[cell]]
name        = "nand3_2"
inputs      = ["A", "B", "C"]
outputs     = [ { pin = "Y", function = "!(A&B&D)" } ]
conditional = false
prior_kohm  = 6
