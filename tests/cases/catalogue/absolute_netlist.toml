# ----------------------------------------------------------------------
# absolute_netlist.toml  Netlist override given as an absolute path
# ----------------------------------------------------------------------

[[cell]]
name        = "inv_1"
inputs      = ["A"]
outputs     = [ { pin = "Y", function = "!A" } ]
conditional = false
prior_kohm  = 6
netlist     = "/netlists/inv_1.spice"
