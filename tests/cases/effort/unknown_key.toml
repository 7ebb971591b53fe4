[[line]]
cell   = "xnor2_1"
arc    = "B-Y-A=0"
output = "fall"
note   = "D0 19 percent off"
worst  = 1.2
