[[edge]]
cell   = "a221oi_1"
arc    = "A1-Y-A2=1,B1=0,B2=0,C1=0"
output = "fall"
figure = "slew"
worst  = 1.5
found  = "unseen"
