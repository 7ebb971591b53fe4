
[[point]]
cell    = "fa_1"
arc     = "CIN-SUM-A=1,B=1"
output  = "rise"
slew_ps = nan
load_ff = 1
note    = "not a number"
