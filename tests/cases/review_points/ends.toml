
[[point]]
cell    = "fa_1"
arc     = "CIN-SUM-A=1,B=1"
output  = "rise"
slew_ps = 10
load_ff = 0.5
note    = "low ends"

[[point]]
cell    = "fa_1"
arc     = "CIN-SUM-A=1,B=1"
output  = "rise"
slew_ps = 1500
load_ff = 156.565
note    = "high ends"
