
[[point]]
cell    = "fa_1"
arc     = "CIN-SUM-A=1,B=1"
output  = "rise"
slew_ps = 904.35
load_ff = 0.8188
note    = "first case"

[[point]]
cell    = "a221oi_1"
arc     = "A1-Y-A2=1,B1=0,B2=0,C1=0"
output  = "fall"
slew_ps = 120
load_ff = 4
note    = "second case"
