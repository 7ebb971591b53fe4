# ----------------------------------------------------------------------
# no_outputs.toml        Cell without an output list
# ----------------------------------------------------------------------

[[cell]]
name        = "inv_1"
inputs      = ["A"]
conditional = false
prior_kohm  = 6
