# two state-edges of fa_1, the second with one inserted line an axis

[[edge]]
cell           = "fa_1"
arc            = "CIN-SUM-A=1,B=1"
output         = "rise"
slews_ps       = [10, 122.474, 1500]
loads_ff       = [0.5, 8.85, 156.565]
inserted_slews = 0
inserted_loads = 0

[[edge]]
cell           = "fa_1"
arc            = "A-COUT-B=0,CIN=1"
output         = "fall"
slews_ps       = [10, 100, 550.6, 908.8, 1500]
loads_ff       = [0.5, 3, 8.85, 156.565]
inserted_slews = 1
inserted_loads = 1
