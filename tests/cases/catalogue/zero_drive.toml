# ----------------------------------------------------------------------
# zero_drive.toml        Cell with a drive resistance of zero
# ----------------------------------------------------------------------

[[cell]]
name        = "inv_1"
inputs      = ["A"]
outputs     = [ { pin = "Y", function = "!A" } ]
conditional = false
prior_kohm  = 0
