
[[point]]
cell    = "fa_1"
arc     = "CIN-SUM-A=1,B=1"
output  = "rise"
slew_ps = 904.35
load_ff = 0.8188
note    = "rise"

[[point]]
cell    = "fa_1"
arc     = "CIN-SUM-A=1,B=1"
output  = "fall"
slew_ps = 904.35
load_ff = 0.8188
note    = "other edge, same point"

[[point]]
cell    = "fa_1"
arc     = "CIN-SUM-A=0,B=0"
output  = "rise"
slew_ps = 904.35
load_ff = 0.8188
note    = "other state, same point"
