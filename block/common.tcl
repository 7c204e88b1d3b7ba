# Block flow settings
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts magic wovix_template.tcl]

# Read a required environment variable
proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "block: environment variable $name is not set"
  }
  return $::env($name)
}

# Read an optional environment variable
proc optional {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

set root $wovix::root
set top [required WOVIX_TOP]
set run [file normalize [required WOVIX_RUN]]
wovix::load_template

# Cells whose outputs have no restoring stage, each with those outputs: the first one's
# restoring cell is placed in the row above the cell, the second one's in the row below.
# Each such output drives one input of restoring_cell and nothing else (place.tcl) and
# has a max_capacitance (sta.tcl).
set unbuffered {wo_fa14tg_1 {CO S}}
set restoring_cell wo_inv_1

# Power straps (route.tcl): VSS and VDD in turn every half strap_pitch, the first (VSS)
# centred strap_offset from the core's left edge. Their via stacks down to the Metal1 rails
# of their net take Metal2 across those rails, which place.tcl keeps restoring wires clear of.
set strap_layer TopMetal1
set strap_width 2.2
set strap_pitch 10.08
set strap_offset 2.4

# Centre and net of each strap, centres in database units
proc strap_centres {} {
  set block [ord::get_db_block]
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  set core [$block getCoreArea]
  set step [expr {round($::strap_pitch * $dbu / 2.0)}]
  set nets [list [wovix::get rails vss] [wovix::get rails vdd]]
  set centres {}
  set k 0
  for {set x [expr {[$core xMin] + round($::strap_offset * $dbu)}]} {$x <= [$core xMax]} {incr x $step} {
    lappend centres [list $x [lindex $nets [expr {$k % 2}]]]
    incr k
  }
  return $centres
}
