[[edge]]
cell   = "buf_8"
arc    = "A-X"
output = "fall"
figure = "slew"
worst  = 1.22
found  = "unseen"
