edge = "fa_1"
