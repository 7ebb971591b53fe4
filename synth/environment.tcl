# ----------------------------------------------------------------------
# environment.tcl    Script settings taken from the environment
# ----------------------------------------------------------------------

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "environment variable $name is not set"
  }
  return $::env($name)
}
