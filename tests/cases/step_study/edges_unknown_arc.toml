[[edge]]
cell   = "inv_1"
arc    = "A-Y"
output = "rise"
fit    = "watcher"
reason = "control"

[[edge]]
cell   = "xnor2_1"
arc    = "B-Y-A=2"
output = "fall"
fit    = "library"
reason = "intercept"
