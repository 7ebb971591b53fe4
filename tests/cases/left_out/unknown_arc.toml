[[edge]]
cell   = "fa_1"
arc    = "B-COUT-A=1,CIN=1"
output = "fall"
figure = "slew"
worst  = 1.5
found  = "unseen"
