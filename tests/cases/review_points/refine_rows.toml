# a hand row and rows of the refinement at two conditions; the same point may stand once a condition

[[point]]
cell    = "fa_1"
arc     = "CIN-SUM-A=1,B=1"
output  = "rise"
slew_ps = 904.35
load_ff = 0.8188
note    = "hand row"

[[point]]
cell      = "fa_1"
arc       = "A-COUT-B=0,CIN=1"
output    = "fall"
slew_ps   = 908.8
load_ff   = 1.0
condition = "tt"
found     = "refine"
note      = "refinement at tt"

[[point]]
cell      = "fa_1"
arc       = "A-COUT-B=0,CIN=1"
output    = "fall"
slew_ps   = 908.8
load_ff   = 1.0
condition = "nokit_100C_1v60"
found     = "refine"
note      = "refinement at another condition"
