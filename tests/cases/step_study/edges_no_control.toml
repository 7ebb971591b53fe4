[[edge]]
cell   = "xnor2_1"
arc    = "B-Y-A=0"
output = "fall"
fit    = "library"
reason = "intercept"

[[edge]]
cell   = "fa_1"
arc    = "A-SUM-B=0,CIN=0"
output = "fall"
fit    = "watcher"
reason = "slope and intercept"
