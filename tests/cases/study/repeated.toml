[[edge]]
cell   = "buf_8"
arc    = "A-X"
output = "fall"
reason = "least margin"

[[edge]]
cell   = "buf_8"
arc    = "A-X"
output = "fall"
reason = "again"
