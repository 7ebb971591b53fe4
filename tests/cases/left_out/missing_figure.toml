[[edge]]
cell = "fa_1"
arc = "B-COUT-A=0,CIN=1"
output = "fall"
worst = 2.0
