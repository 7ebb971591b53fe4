[[edge]]
cell   = "xnor2_1"
arc    = "B-Y-A=2"
output = "fall"
reason = "left out"
