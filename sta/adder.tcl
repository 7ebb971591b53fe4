# ----------------------------------------------------------------------
# adder.tcl    Longest adder path before and after SDF
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. synth environment.tcl]
source [file join [file dirname [info script]] sdf.tcl]

set liberty          [setting LIBERTY]
set netlist          [setting NETLIST]
set top              [setting TOP]
set sdf              [setting SDF]
set path_report      [setting PATH_REPORT]
set path_report_sdf  [setting PATH_REPORT_SDF]
set carry_report     [setting CARRY_REPORT]
set carry_report_sdf [setting CARRY_REPORT_SDF]

set input_transition 0.1
set output_load      0.005

# ======================================================================
# design
# ======================================================================

read_liberty $liberty
read_verilog $netlist

# Black boxes would hide a cell that the library lacks, so they are refused.
if {![link_design -no_black_boxes $top]} {
  error "$netlist does not link as $top against $liberty"
}

set_input_transition $input_transition [all_inputs]
set_load $output_load [all_outputs]

# ======================================================================
# reports
# ======================================================================

# The design has no clock, so its paths are unconstrained and only
# -unconstrained lets report_checks show them.
proc report_longest {file note args} {
  set handle [open $file w]
  puts $handle "# $note"
  close $handle
  report_checks -unconstrained -path_delay max -format full \
    -fields {capacitance slew input_pin} -digits 6 {*}$args >> $file
}

# The longest path may carry only rising carries, so the longest path through
# a falling COUT of any full adder is reported on its own.
proc report_carry_fall {file note} {
  set carries [get_pins -quiet */COUT]
  if {[llength $carries] == 0} {
    error "the netlist has no COUT pin to time a falling carry through"
  }
  report_longest $file $note -fall_through $carries
}

set conditions "input transition $input_transition ns on all inputs, load $output_load pF on all outputs"

# computed delays
report_longest $path_report "$conditions, delays from $liberty"
report_carry_fall $carry_report "$conditions, delays from $liberty"

# SDF round trip
sdf_round_trip $sdf $top

report_longest $path_report_sdf "$conditions, delays from $sdf"
report_carry_fall $carry_report_sdf "$conditions, delays from $sdf"
