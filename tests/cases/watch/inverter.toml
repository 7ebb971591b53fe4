# ----------------------------------------------------------------------
# inverter.toml    Watch list of inv_1 alone, for the tolerances stage
# ----------------------------------------------------------------------

[[cell]]
name           = "inv_1"
arcs           = ["A-Y"]
slew_ps        = 47
second_slew_ps = 320
load_ff        = 4
