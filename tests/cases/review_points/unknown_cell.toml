
[[point]]
cell    = "nokit_1"
arc     = "A-Y"
output  = "rise"
slew_ps = 100
load_ff = 1
note    = "no such cell"
