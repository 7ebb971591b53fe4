# ----------------------------------------------------------------------
# empty_outputs.toml     Cell with an empty output list
# ----------------------------------------------------------------------

[[cell]]
name        = "inv_1"
inputs      = ["A"]
outputs     = []
conditional = false
prior_kohm  = 6
