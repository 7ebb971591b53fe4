# ----------------------------------------------------------------------
# no_inputs.toml         Cell with an empty input list
# ----------------------------------------------------------------------

[[cell]]
name        = "inv_1"
inputs      = []
outputs     = [ { pin = "Y", function = "1" } ]
conditional = false
prior_kohm  = 6
