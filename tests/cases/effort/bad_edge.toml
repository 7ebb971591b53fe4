[[line]]
cell   = "xnor2_1"
arc    = "B-Y-A=0"
output = "falling"
note   = "x"
