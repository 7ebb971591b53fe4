
[[edge]]
cell           = "fa_1"
arc            = "CIN-SUM-A=1,B=1"
output         = "rise"
slews_ps       = [10, 1500]
loads_ff       = [0.5, 156.566]
inserted_slews = 0
inserted_loads = 0
