* ----------------------------------------------------------------------
* typical.spice    Typical corner parameters
* ----------------------------------------------------------------------
.param rbase = 1k
