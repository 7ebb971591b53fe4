
[[edge]]
cell           = "fa_1"
arc            = "CIN-SUM-A=1,B=1"
output         = "rise"
slews_ps       = [10, 1500]
inserted_slews = 0
inserted_loads = 0
