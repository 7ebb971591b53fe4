# ----------------------------------------------------------------------
# output_is_input.toml   Output pin that is also an input
# ----------------------------------------------------------------------

[[cell]]
name        = "inv_1"
inputs      = ["A"]
outputs     = [ { pin = "A", function = "!A" } ]
conditional = false
prior_kohm  = 6
