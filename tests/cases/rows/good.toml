[[edge]]
cell = "fa_1"
worst = 2.5

[[edge]]
cell = "xnor2_1"
worst = 1.5
