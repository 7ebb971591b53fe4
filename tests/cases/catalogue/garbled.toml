# ----------------------------------------------------------------------
# garbled.toml           Catalogue with an unterminated string
# ----------------------------------------------------------------------

[[cell]]
name        = "inv_1"
inputs      = ["A]
outputs     = [ { pin = "Y", function = "!A" } ]
conditional = false
prior_kohm  = 6
