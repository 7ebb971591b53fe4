
[[edge]]
cell           = "a221oi_1"
arc            = "A1-Y-A2=1,B1=0,B2=0,C1=0"
output         = "fall"
slews_ps       = [10, 100, 1500]
loads_ff       = [0.5, 156.565]
inserted_slews = 1
inserted_loads = 0

[[edge]]
cell           = "a221oi_1"
arc            = "A1-Y-A2=1,B1=0,B2=1,C1=0"
output         = "fall"
slews_ps       = [10, 100, 1500]
loads_ff       = [0.5, 156.565]
inserted_slews = 1
inserted_loads = 0
