[[edge]]
cell   = "inv_1"
arc    = "A-Y"
output = "rise"
fit    = "watcher"
reason = "control"

[[edge]]
cell   = "xnor2_1"
arc    = "B-Y-A=0"
output = "fall"
fit    = "library"
reason = 15
