[[edge]]
cell   = "xnor2_1"
arc    = "B-Y-A=1"
output = "falling"
reason = "left out"
