# ----------------------------------------------------------------------
# map_adder.tcl    Map an adder onto the written library
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] environment.tcl]

set rtl       [setting RTL]
set top       [setting TOP]
set liberty   [setting LIBERTY]
set netlist   [setting NETLIST]
# FA_CELLS is the fa_1 count the netlist must hold, one per sum bit
set fa_cells  [setting FA_CELLS]
set fa_map    [file join [file dirname [info script]] fa_map.v]

# ======================================================================
# synthesis
# ======================================================================

yosys read_liberty -lib $liberty
yosys read_verilog -sv $rtl
yosys hierarchy -check -top $top
yosys synth -flatten -top $top

# extract_fa also builds $fa cells for the partial adders it finds (eight in
# a 4-bit adder), whose outputs hang. They are dropped while still $fa cells,
# because an fa_1 with hanging outputs is kept when its ports are unknown.
yosys extract_fa
yosys opt_clean
yosys techmap -map $fa_map t:\$fa
yosys opt_clean -purge

# abc reads the written library but its mapper fails an assertion on any
# logic that needs a two-input gate, which the library lacks; once every
# full adder is an fa_1, at most inverters remain for it.
yosys abc -liberty $liberty
yosys opt_clean -purge

# ======================================================================
# checks
# ======================================================================

set liberty_cells {}
set handle [open $liberty r]
foreach {match name} [regexp -all -inline {\n\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} [read $handle]] {
  lappend liberty_cells $name
}
close $handle

set statistics [yosys tee -q -s result.json stat -json]
set counts [dict get $statistics modules "\\$top" num_cells_by_type]

# generic or unknown cells
dict for {type count} $counts {
  if {[string index $type 0] eq "\$"} {
    set reason "leaves $type unmapped"
  } elseif {[lsearch -exact $liberty_cells $type] < 0} {
    set reason "maps to $type, which $liberty does not hold,"
  } else {
    continue
  }
  set instances [yosys tee -q -s result.string select -list t:$type]
  error "map_adder.tcl: $rtl $reason in $count instance(s):\n$instances"
}

# one full adder per bit
set found 0
if {[dict exists $counts sky130_fd_sc_hd__fa_1]} {
  set found [dict get $counts sky130_fd_sc_hd__fa_1]
}
if {$found != $fa_cells} {
  error "map_adder.tcl: $rtl maps to $found sky130_fd_sc_hd__fa_1 cells, expected $fa_cells"
}

# Yosys exits at its own errors, so the check reads the text of the pass.
set problems [yosys tee -q -s result.string check]
if {![regexp {Found and reported 0 problems} $problems]} {
  error "map_adder.tcl: $rtl maps to a netlist with driver problems:\n$problems"
}

# ======================================================================
# netlist
# ======================================================================

yosys tee -o [file rootname $netlist].stat stat -liberty $liberty
yosys write_verilog -noattr $netlist
puts "mapped: $rtl to $netlist ($found sky130_fd_sc_hd__fa_1)"
