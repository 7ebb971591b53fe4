# ----------------------------------------------------------------------
# chain.tcl    Timed chain for both input edges, before and after SDF
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. synth environment.tcl]
source [file join [file dirname [info script]] sdf.tcl]

set liberty          [setting LIBERTY]
set netlist          [setting NETLIST]
set top              [setting TOP]
set sdf              [setting SDF]
set paths            [setting PATHS]
set input_transition [setting INPUT_TRANSITION]

# ======================================================================
# design
# ======================================================================

read_liberty $liberty
read_verilog $netlist

# Black boxes would hide a cell that the library lacks, so they are refused.
if {![link_design -no_black_boxes $top]} {
  error "$netlist does not link as $top against $liberty"
}

if {[llength [all_inputs]] != 1 || [llength [all_outputs]] != 1} {
  error "$top must have one input and one output"
}
set input  [all_inputs]
set output [all_outputs]
set_input_transition $input_transition $input

# ======================================================================
# reports
# ======================================================================

# The chain has no clock, so its path is unconstrained and only
# -unconstrained lets report_checks show it.
proc report_edge {file edge} {
  global input output
  set handle [open $file w]
  puts $handle "# input $edge"
  close $handle
  report_checks -unconstrained -path_delay max -${edge}_from $input -to $output -format full \
    -fields {capacitance slew input_pin} -digits 6 >> $file
}

foreach edge {rise fall} {
  report_edge $paths.$edge.path $edge
}

# SDF round trip
sdf_round_trip $sdf $top

foreach edge {rise fall} {
  report_edge $paths.$edge.sdf.path $edge
}
