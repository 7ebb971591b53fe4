[[edge]]
cell   = "inv_1"
arc    = "A-Y"
output = "rise"
fit    = "watcher"
reason = "control"

[[edge]]
cell   = "inv_1"
arc    = "A-Y"
output = "rise"
fit    = "library"
reason = "again"
