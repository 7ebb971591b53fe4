# ----------------------------------------------------------------------
# tolerances.toml    Tolerances matching the case convergence table
# ----------------------------------------------------------------------

[[tolerance]]
value  = "tau"
kind   = "relative"
amount = 6.3e-05

[[tolerance]]
value  = "p_inv"
kind   = "relative"
amount = 0.00129

[[tolerance]]
value  = "g"
kind   = "relative"
amount = 0.00183

[[tolerance]]
value  = "p"
kind   = "relative"
amount = 0.0036

[[tolerance]]
value  = "k"
kind   = "absolute"
amount = 0.00051

[[tolerance]]
value  = "Cin"
kind   = "relative"
amount = 9.6e-05

[[tolerance]]
value  = "delay"
kind   = "relative"
amount = 0.00087

[[tolerance]]
value  = "slew"
kind   = "relative"
amount = 0.00222
