# ----------------------------------------------------------------------
# duplicate_cell.toml    Cell listed twice
# ----------------------------------------------------------------------

[[cell]]
name        = "inv_1"
inputs      = ["A"]
outputs     = [ { pin = "Y", function = "!A" } ]
conditional = false
prior_kohm  = 6

[[cell]]
name        = "buf_8"
inputs      = ["A"]
outputs     = [ { pin = "X", function = "A" } ]
conditional = false
prior_kohm  = 1

[[cell]]
name        = "inv_1"
inputs      = ["A"]
outputs     = [ { pin = "Y", function = "!A" } ]
conditional = false
prior_kohm  = 6
