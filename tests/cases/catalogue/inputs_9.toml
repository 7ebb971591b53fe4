# ----------------------------------------------------------------------
# inputs_9.toml          Cell one input past the limit
# ----------------------------------------------------------------------

[[cell]]
name        = "and9_1"
inputs      = ["A", "B", "C", "D", "E", "F", "G", "H", "I"]
outputs     = [ { pin = "X", function = "A&B&C&D&E&F&G&H&I" } ]
conditional = false
prior_kohm  = 0.5
