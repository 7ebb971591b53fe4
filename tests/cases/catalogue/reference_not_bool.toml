# ----------------------------------------------------------------------
# reference_not_bool.toml    Reference benches given as a string
# ----------------------------------------------------------------------

[[cell]]
name              = "inv_1"
inputs            = ["A"]
outputs           = [ { pin = "Y", function = "!A" } ]
conditional       = false
prior_kohm        = 6
reference_benches = "yes"
