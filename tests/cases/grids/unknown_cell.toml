
[[edge]]
cell           = "nokit_1"
arc            = "A-Y"
output         = "rise"
slews_ps       = [10, 1500]
loads_ff       = [0.5, 156.565]
inserted_slews = 0
inserted_loads = 0
