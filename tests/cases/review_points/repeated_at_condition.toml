
[[point]]
cell    = "fa_1"
arc     = "A-COUT-B=0,CIN=1"
output  = "fall"
slew_ps = 908.8
load_ff = 1.0
note    = "hand row, every condition"

[[point]]
cell      = "fa_1"
arc       = "A-COUT-B=0,CIN=1"
output    = "fall"
slew_ps   = 908.8
load_ff   = 1.0
condition = "tt"
found     = "refine"
note      = "the same point at tt"
