* ----------------------------------------------------------------------
* slow.spice    Slow corner parameters
* ----------------------------------------------------------------------
.param rbase = 1.2k
