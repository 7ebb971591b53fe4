
[[point]]
cell    = "fa_1"
arc     = "A-COUT-B=0,CIN=1"
output  = "fall"
slew_ps = 908.8
load_ff = 1.0
found   = "refine"
note    = "refinement"
