[[edge]]
cell   = "fa_1"
arc    = "B-COUT-A=0,CIN=1"
output = "falling"
figure = "slew"
worst  = 1.5
found  = "unseen"
