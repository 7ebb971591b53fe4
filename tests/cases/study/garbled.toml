[[edge]]
cell   = "xnor2_1
arc    = "B-Y-A=1"
