[[edge]]
cell   = "xnor2_1"
arc    = "B-Y-A=1"
output = "fall"
reason = "left out"

[[edge]]
cell   = "buf_8"
arc    = "A-X"
output = "fall"
reason = "least margin"
