# ----------------------------------------------------------------------
# duplicate_input.toml   Input pin listed twice
# ----------------------------------------------------------------------

[[cell]]
name        = "nand3_2"
inputs      = ["A", "B", "A"]
outputs     = [ { pin = "Y", function = "!(A&B)" } ]
conditional = false
prior_kohm  = 6
