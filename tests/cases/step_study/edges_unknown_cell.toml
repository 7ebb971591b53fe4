[[edge]]
cell   = "inv_1"
arc    = "A-Y"
output = "rise"
fit    = "watcher"
reason = "control"

[[edge]]
cell   = "nosuch"
arc    = "A-Y"
output = "fall"
fit    = "library"
reason = "intercept"
