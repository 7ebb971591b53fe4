# ----------------------------------------------------------------------
# prove_adder.tcl    Equivalence of a mapped netlist and its RTL
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] environment.tcl]

set rtl      [setting RTL]
set top      [setting TOP]
set liberty  [setting LIBERTY]
set netlist  [setting NETLIST]

# ======================================================================
# gold and gate
# ======================================================================

yosys read_verilog -sv $rtl
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys rename $top gold
yosys design -stash gold

# Without -lib every cell becomes a module built from its function, so the
# gate model is the logic the library states, not a blackbox.
yosys read_liberty $liberty
yosys read_verilog $netlist
yosys hierarchy -check -top $top
yosys flatten
yosys rename $top gate
yosys design -stash gate

yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate

# A cell whose function was not read would stay an instance and leave its
# outputs free, so every gate cell must be a Yosys primitive by now.
set instances [yosys tee -q -s result.string select -list gate/t:* gate/t:\$* %d]
if {[string trim $instances] ne ""} {
  error "prove_adder.tcl: $netlist keeps cells without logic:\n$instances"
}

# Yosys exits at its own errors, so the checks read the text of each pass.
set problems [yosys tee -q -s result.string check gold gate]
if {![regexp {Found and reported 0 problems} $problems]} {
  error "prove_adder.tcl: $netlist or $rtl has driver problems:\n$problems"
}

# ======================================================================
# proof
# ======================================================================

yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter

set bits 0
foreach line [split [yosys tee -q -s result.string dump miter/i:*] "\n"] {
  if {[regexp {^\s*wire (?:width (\d+) )?.*\minput\M} $line -> width]} {
    incr bits [expr {$width eq "" ? 1 : $width}]
  }
}

# Undefined values are modelled and every input is held defined, so an
# undriven net in either design gives x at an output and fails the proof.
set answer [yosys tee -q -s result.string sat -prove-asserts -enable_undef -set-def-inputs -show-inputs miter]
if {![regexp {SAT proof finished - no model found: SUCCESS!} $answer]} {
  error "prove_adder.tcl: $netlist differs from $rtl ($top):\n$answer"
}
puts "proven: $netlist equals $rtl ($top, all $bits input bits)"
