[[edge]
cell = "fa_1"
