# ----------------------------------------------------------------------
# bad_function.toml      Function with an unmatched parenthesis
# ----------------------------------------------------------------------

[[cell]]
name        = "nand3_2"
inputs      = ["A", "B", "C"]
outputs     = [ { pin = "Y", function = "!(A&B&C" } ]
conditional = false
prior_kohm  = 6
