# Block placement
source [file join [file dirname [info script]] common.tcl]

# Find the greatest common divisor
proc gcd {a b} {
  while {$b != 0} { lassign [list $b [expr {$a % $b}]] a b }
  return $a
}

set pdk_root [required PDK_ROOT]
set netlist [file normalize [required WOVIX_NETLIST]]

# Block settings
set utilisation [optional WOVIX_UTILISATION 50]
set aspect_ratio [optional WOVIX_ASPECT_RATIO 1.0]
set density [optional WOVIX_DENSITY 0.70]

# Template values
set kit [wovix::get kit]
set site [wovix::get site name]
set site_width [wovix::get site width]
set m1_pitch [wovix::get row m1_pitch]
set m2_offset [wovix::get m2_tracks offset]
set m2_pitch [wovix::get m2_tracks pitch]
set d_tap [wovix::get taps d_tap]
set tap_cell [wovix::get taps tap_cell]

# Read the technology, library and netlist
read_lef [file join $pdk_root $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
read_lef [file join $root lef wovix_site.lef]
read_lef [file join $root lef wovix.lef]
read_verilog $netlist
link_design $top

# Find the core offset
# Row origins must sit on both the Metal1 y grid and the site x grid, so the core
# starts at the least common multiple of the Metal1 pitch and the site width.
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set m1_dbu [expr {round($m1_pitch * $dbu)}]
set site_dbu [expr {round($site_width * $dbu)}]
set core_space [expr {double($m1_dbu / [gcd $m1_dbu $site_dbu] * $site_dbu) / $dbu}]

# Make the floorplan
initialize_floorplan -site $site -utilization $utilisation -aspect_ratio $aspect_ratio \
  -core_space $core_space

# Round the die up to the core offset
# A die that is a whole number of core offsets keeps the block on its parent's Metal1
# and site grids when it is placed as a macro.
set die [[ord::get_db_block] getDieArea]
set step [expr {round($core_space * $dbu)}]
set width [expr {double((([$die dx] + $step - 1) / $step) * $step) / $dbu}]
set height [expr {double((([$die dy] + $step - 1) / $step) * $step) / $dbu}]
initialize_floorplan -site $site -die_area [list 0 0 $width $height] \
  -core_area [list $core_space $core_space [expr {$width - $core_space}] [expr {$height - $core_space}]]

# Make the tracks
# Metal1 and Metal2 follow the template, each crossing the other's grid; the
# layers above keep the kit's tracks.
foreach layer [[ord::get_db_tech] getLayers] {
  if {[$layer getType] ne "ROUTING"} continue
  set name [$layer getName]
  if {$name eq "Metal1" || $name eq "Metal2"} {
    make_tracks $name -x_offset $m2_offset -x_pitch $m2_pitch -y_offset 0 -y_pitch $m1_pitch
  } else {
    make_tracks $name
  }
}

# Insert taps and endcaps
tapcell -tapcell_master $tap_cell -endcap_master $tap_cell -distance $d_tap

# Place the pins
place_pins -hor_layers Metal3 -ver_layers Metal2

# Place the cells
global_placement -density $density
detailed_placement
check_placement -verbose

# Write the placed block
file mkdir $run
write_def [file join $run ${top}_placed.def]
write_db [file join $run ${top}_placed.odb]
