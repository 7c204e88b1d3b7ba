# Block power grid, routing and fill
source [file join [file dirname [info script]] common.tcl]

# Grid settings
# The straps are set in common.tcl: a pair every 10.08 um (21 sites) puts power-grid
# vias on every rail under many cell pins, the case that breaks a pin with no landing
# clear of the rails.
set iterations 64

# Template values
set rail_width [wovix::get rails width]
set vdd [wovix::get rails vdd]
set vss [wovix::get rails vss]
set fill_cell [wovix::get taps fill_cell]

# Read the placed block
# block/flow.tcl runs this stage in the placement's process, with the block loaded.
if {[ord::get_db_block] eq "NULL"} {
  set placed [file join $run ${top}_placed.odb]
  if {![file exists $placed]} { error "route: $placed is missing (run block/place.tcl first)" }
  read_db $placed
}

# Make the power grid
# Follow-pins are exactly the cells' rails: anything wider covers the first and
# last signal tracks.
add_global_connection -net $vdd -pin_pattern "^${vdd}\$" -power
add_global_connection -net $vss -pin_pattern "^${vss}\$" -ground
global_connect
set_voltage_domain -name CORE -power $vdd -ground $vss
# Give the block its supply pins on the straps
define_pdn_grid -name grid -voltage_domains CORE -pins $strap_layer
add_pdn_stripe -grid grid -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid grid -layer $strap_layer -width $strap_width -pitch $strap_pitch \
  -offset $strap_offset
add_pdn_connect -grid grid -layers [list Metal1 $strap_layer]
pdngen

# Check the straps lie where place.tcl took them to be
set centres {}
foreach net [list $vdd $vss] {
  foreach swire [[[ord::get_db_block] findNet $net] getSWires] {
    foreach box [$swire getWires] {
      if {![$box isVia] && [[$box getTechLayer] getName] eq $strap_layer} {
        lappend centres [list [expr {([$box xMin] + [$box xMax]) / 2}] $net]
      }
    }
  }
}
if {[lsort -integer -index 0 $centres] ne [strap_centres]} {
  error "route: $strap_layer straps at [lsort -integer -index 0 $centres], not at [strap_centres] as placed for"
}

# Route the signals
set_routing_layers -signal Metal2-Metal5
global_route
set report [file join $run $top.drc.rpt]
file delete -force $report
detailed_route -output_drc $report -droute_end_iter $iterations -verbose 1

# Fail on any routing violation
if {![file exists $report]} { error "route: detailed_route wrote no $report" }
set channel [open $report]
set violations [regexp -all -line {^violation type:} [read $channel]]
close $channel
if {$violations > 0} { error "route: $violations routing violations, see $report" }

# Fill the rows
filler_placement $fill_cell
check_placement -verbose

# Write the results
write_def [file join $run $top.def]
write_db [file join $run $top.odb]
