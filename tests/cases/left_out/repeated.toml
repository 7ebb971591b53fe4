[[edge]]
cell   = "fa_1"
arc    = "B-COUT-A=0,CIN=1"
output = "fall"
figure = "slew"
worst  = 3.11
found  = "unseen"

[[edge]]
cell   = "fa_1"
arc    = "B-COUT-A=0,CIN=1"
output = "fall"
figure = "slew"
worst  = 2.5
found  = "unseen"
