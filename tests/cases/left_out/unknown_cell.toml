[[edge]]
cell   = "nokit_1"
arc    = "A-Y"
output = "fall"
figure = "slew"
worst  = 1.5
found  = "unseen"
