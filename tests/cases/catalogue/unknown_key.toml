# ----------------------------------------------------------------------
# unknown_key.toml       Cell with a misspelt key
# ----------------------------------------------------------------------

[[cell]]
name        = "mux2i_1"
inputs      = ["A0", "A1", "S"]
outputs     = [ { pin = "Y", function = "!((A0&!S)|(A1&S))" } ]
conditonal  = true
prior_kohm  = 10
