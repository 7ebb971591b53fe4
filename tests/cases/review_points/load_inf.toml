
[[point]]
cell    = "fa_1"
arc     = "CIN-SUM-A=1,B=1"
output  = "rise"
slew_ps = 100
load_ff = inf
note    = "infinite"
