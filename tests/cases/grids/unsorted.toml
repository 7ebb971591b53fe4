
[[edge]]
cell           = "fa_1"
arc            = "CIN-SUM-A=1,B=1"
output         = "rise"
slews_ps       = [10, 550.6, 100, 1500]
loads_ff       = [0.5, 156.565]
inserted_slews = 0
inserted_loads = 0
