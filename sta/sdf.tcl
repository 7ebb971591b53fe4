# ----------------------------------------------------------------------
# sdf.tcl    SDF written, read back and every arc annotated
# ----------------------------------------------------------------------

# Nine digits are written because each arc's delay is rounded on its own in
# the SDF. At the default three the rounded delays tie, and at six the sum of
# four roundings moved the adder's arrival by 2e-6 ns, past the path check.
proc sdf_round_trip {sdf top} {
  write_sdf -digits 9 -no_timestamp $sdf
  read_sdf $sdf

  sta::redirect_string_begin
  report_annotated_delay -cell -net
  set annotated [sta::redirect_string_end]
  if {![regexp {\n\s+(\d+)\s+(\d+)\s+0\s*\n} $annotated -> total count] || $total != $count} {
    error "$sdf leaves arcs of $top unannotated:\n$annotated"
  }
}
