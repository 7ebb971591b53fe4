[[edge]]
cell   = "fa_1"
arc    = "B-COUT-A=0,CIN=1"
output = "fall"
figure = "slew"
worst  = 1.01
found  = "unseen"
