[[edge]]
cell = "fa_1"
error = 3
