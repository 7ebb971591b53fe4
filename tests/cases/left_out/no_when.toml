[[edge]]
cell   = "nand3_2"
arc    = "A-Y-B=1,C=1"
output = "fall"
figure = "slew"
worst  = 1.5
found  = "unseen"
