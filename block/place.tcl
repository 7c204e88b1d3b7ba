# Block placement
source [file join [file dirname [info script]] common.tcl]

# Find the greatest common divisor
proc gcd {a b} {
  while {$b != 0} { lassign [list $b [expr {$a % $b}]] a b }
  return $a
}

# Find the restoring cell of each unbuffered output
# unbuffered is a list of cell, left output, right output: the cell's outputs without
# a restoring stage. Each must drive one input of restoring_cell and nothing else; the
# cluster is the left output's restoring cell, the cell, the right output's.
proc restoring_clusters {unbuffered restoring_cell} {
  set clusters {}
  foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {![dict exists $unbuffered $master]} continue
    set cluster {}
    foreach pin [dict get $unbuffered $master] {
      set iterm [$inst findITerm $pin]
      set net [$iterm getNet]
      if {$net eq "NULL"} { error "place: [$inst getName]/$pin is not connected" }
      set loads {}
      foreach other [$net getITerms] {
        if {[$other getInst] ne $inst} { lappend loads $other }
      }
      if {[llength [$net getBTerms]] > 0 || [llength $loads] != 1
          || [[[[lindex $loads 0] getInst] getMaster] getName] ne $restoring_cell
          || [[[lindex $loads 0] getMTerm] getIoType] ne "INPUT"} {
        error "place: [$inst getName]/$pin (net [$net getName]) must drive one $restoring_cell input and nothing else"
      }
      lappend cluster [[lindex $loads 0] getInst]
    }
    lappend clusters [list [lindex $cluster 0] $inst [lindex $cluster 1]]
  }
  return [lsort -command {apply {{p q} {
    string compare [[lindex $p 1] getName] [[lindex $q 1] getName]}}} $clusters]
}

# Set each cluster, abutted, in the row nearest its cell's global placement
# A cluster takes the free sites nearest its cell: no fixed cell (taps, endcaps) or
# cluster set before it lies in them. Its cells are FIRM, so detailed placement moves
# only the others.
proc place_clusters {clusters} {
  set block [ord::get_db_block]
  set rows {}
  foreach row [$block getRows] {
    set box [$row getBBox]
    lappend rows [list $row [$box yMin] [$box xMin] [$box xMax] [[$row getSite] getWidth]]
  }
  # Taken x ranges of each row
  set taken {}
  foreach inst [$block getInsts] {
    if {![$inst isFixed]} continue
    set box [$inst getBBox]
    dict lappend taken [$box yMin] [list [$box xMin] [$box xMax]]
  }
  foreach cluster $clusters {
    set cell [lindex $cluster 1]
    set width 0
    foreach inst $cluster { incr width [[$inst getMaster] getWidth] }
    set box [$cell getBBox]
    set want_x [expr {[$box xMin] - [[[lindex $cluster 0] getMaster] getWidth]}]
    set want_y [$box yMin]
    set best {}
    foreach entry $rows {
      lassign $entry row y x_min x_max site
      set ranges [expr {[dict exists $taken $y] ? [dict get $taken $y] : {}}]
      for {set x $x_min} {$x + $width <= $x_max} {incr x $site} {
        set free 1
        foreach range $ranges {
          if {$x < [lindex $range 1] && [lindex $range 0] < $x + $width} { set free 0; break }
        }
        if {!$free} continue
        set cost [expr {abs($x - $want_x) + abs($y - $want_y)}]
        if {$best eq "" || $cost < [lindex $best 0]} { set best [list $cost $row $x $y] }
      }
    }
    if {$best eq ""} { error "place: no free row room for [$cell getName] and its restoring cells" }
    lassign $best cost row x y
    foreach inst $cluster {
      $inst setOrient [$row getOrient]
      $inst setLocation $x $y
      $inst setPlacementStatus FIRM
      incr x [[$inst getMaster] getWidth]
    }
    dict lappend taken $y [list [expr {$x - $width}] $x]
  }
}

# Check each cluster is still abutted in one row
proc check_clusters {clusters} {
  foreach cluster $clusters {
    set x [[[lindex $cluster 0] getBBox] xMin]
    set y [[[lindex $cluster 0] getBBox] yMin]
    foreach inst $cluster {
      set box [$inst getBBox]
      if {[$box xMin] != $x || [$box yMin] != $y} {
        error "place: [$inst getName] is not abutted in its cluster with [[lindex $cluster 1] getName]"
      }
      set x [$box xMax]
    }
  }
  puts "place: [llength $clusters] unbuffered cells, each abutted by its restoring cells"
}

set pdk_root [required PDK_ROOT]
set netlist [file normalize [required WOVIX_NETLIST]]

# Block settings
set utilisation [optional WOVIX_UTILISATION 50]
set aspect_ratio [optional WOVIX_ASPECT_RATIO 1.0]
set density [optional WOVIX_DENSITY 0.70]
# Cells whose outputs have no restoring stage (left and right of the cell), and the
# restoring cell each such output drives
set unbuffered {wo_fa14tg_1 {CO S}}
set restoring_cell wo_inv_1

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
# Each unbuffered output's restoring cell is set beside its driver after global
# placement and held there while the rest is legalised.
global_placement -density $density
set clusters [restoring_clusters $unbuffered $restoring_cell]
place_clusters $clusters
detailed_placement
foreach cluster $clusters {
  foreach inst $cluster { $inst setPlacementStatus PLACED }
}
check_clusters $clusters
check_placement -verbose

# Write the placed block
file mkdir $run
write_def [file join $run ${top}_placed.def]
write_db [file join $run ${top}_placed.odb]
