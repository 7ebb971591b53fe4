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
proc report_longest {file note} {
  set handle [open $file w]
  puts $handle "# $note"
  close $handle
  report_checks -unconstrained -path_delay max -format full \
    -fields {capacitance slew input_pin} -digits 6 >> $file
}

set conditions "input transition $input_transition ns on all inputs, load $output_load pF on all outputs"

# computed delays
report_longest $path_report "$conditions, delays from $liberty"

# SDF round trip
sdf_round_trip $sdf $top

report_longest $path_report_sdf "$conditions, delays from $sdf"
