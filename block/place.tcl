# Block placement
source [file join [file dirname [info script]] common.tcl]

# Find the greatest common divisor
proc gcd {a b} {
  while {$b != 0} { lassign [list $b [expr {$a % $b}]] a b }
  return $a
}

# Find the restoring cell of each unbuffered output
# unbuffered (common.tcl) gives each cell whose outputs have no restoring stage. Each such
# output must drive one input of restoring_cell and nothing else. A cluster is the cell,
# then for each output: the restoring cell, the x offset that puts the restoring input
# over the output on one Metal2 track, the row step (+1 above, -1 below) and the
# output's centre in the cell.
proc restoring_clusters {unbuffered restoring_cell site_dbu} {
  set clusters {}
  set step 1
  foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {![dict exists $unbuffered $master]} continue
    set cluster [list $inst]
    set step 1
    foreach pin [dict get $unbuffered $master] {
      set iterm [$inst findITerm $pin]
      set net [$iterm getNet]
      if {$net eq "NULL"} { error "place: [$inst getName]/$pin is not connected" }
      set loads {}
      foreach other [$net getITerms] {
        if {[$other getInst] ne $inst} { lappend loads $other }
      }
      set load [lindex $loads 0]
      if {[llength [$net getBTerms]] > 0 || [llength $loads] != 1
          || [[[$load getInst] getMaster] getName] ne $restoring_cell
          || [[$load getMTerm] getIoType] ne "INPUT"} {
        error "place: [$inst getName]/$pin (net [$net getName]) must drive one $restoring_cell input and nothing else"
      }
      # Centre of the output over the centre of the input, to the nearest site
      set out_box [[$iterm getMTerm] getBBox]
      set in_box [[$load getMTerm] getBBox]
      set dx [expr {(([$out_box xMin] + [$out_box xMax]) - ([$in_box xMin] + [$in_box xMax])) / 2.0}]
      set centre [expr {([$out_box xMin] + [$out_box xMax]) / 2}]
      lappend cluster [list [$load getInst] [expr {round($dx / $site_dbu) * $site_dbu}] $step $centre]
      set step [expr {-$step}]
    }
    lappend clusters $cluster
  }
  return [lsort -command {apply {{p q} {
    string compare [[lindex $p 0] getName] [[lindex $q 0] getName]}}} $clusters]
}

# Set each cluster in the rows nearest its cell's global placement
# The cell takes free sites in one row, each restoring cell the sites over or under its
# output in the next row; no fixed cell (taps, endcaps) or cluster set before lies in
# them, and no wire from an output to its restoring cell crosses a rail under a strap's
# via stack (blocked: each rail net's x ranges). Their cells are FIRM, so detailed
# placement moves only the others.
proc place_clusters {clusters blocked} {
  set vdd [wovix::get rails vdd]
  set vss [wovix::get rails vss]
  set block [ord::get_db_block]
  set rows {}
  foreach row [$block getRows] {
    set box [$row getBBox]
    lappend rows [list [$box yMin] $row [$box xMin] [$box xMax] [[$row getSite] getWidth]]
  }
  set rows [lsort -integer -index 0 $rows]
  # Taken x ranges of each row
  set taken {}
  foreach inst [$block getInsts] {
    if {![$inst isFixed]} continue
    set box [$inst getBBox]
    dict lappend taken [$box yMin] [list [$box xMin] [$box xMax]]
  }
  foreach cluster $clusters {
    set cell [lindex $cluster 0]
    set box [$cell getBBox]
    set want_x [$box xMin]
    set want_y [$box yMin]
    set best {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
      lassign [lindex $rows $r] y row x_min x_max site
      for {set x $x_min} {$x + [[$cell getMaster] getWidth] <= $x_max} {incr x $site} {
        set places [list [list $cell $r $x]]
        set free 1
        foreach part [lrange $cluster 1 end] {
          lassign $part inst dx dr centre
          lappend places [list $inst [expr {$r + $dr}] [expr {$x + $dx}]]
          # The rail crossed: VDD above a row of orientation R0 and below one of MX
          set rail [expr {([$row getOrient] eq "R0") == ($dr > 0) ? $vdd : $vss}]
          foreach range [dict get $blocked $rail] {
            if {[lindex $range 0] < $x + $centre && $x + $centre < [lindex $range 1]} { set free 0 }
          }
        }
        if {!$free} continue
        foreach place $places {
          lassign $place inst pr px
          set width [[$inst getMaster] getWidth]
          if {$pr < 0 || $pr >= [llength $rows]} { set free 0; break }
          lassign [lindex $rows $pr] py prow px_min px_max
          if {$px < $px_min || $px + $width > $px_max} { set free 0; break }
          set ranges [expr {[dict exists $taken $py] ? [dict get $taken $py] : {}}]
          foreach range $ranges {
            if {$px < [lindex $range 1] && [lindex $range 0] < $px + $width} { set free 0; break }
          }
          if {!$free} break
        }
        if {!$free} continue
        set cost [expr {abs($x - $want_x) + abs($y - $want_y)}]
        if {$best eq "" || $cost < [lindex $best 0]} { set best [list $cost $places] }
      }
    }
    if {$best eq ""} { error "place: no free room for [$cell getName] and its restoring cells" }
    foreach place [lindex $best 1] {
      lassign $place inst pr px
      lassign [lindex $rows $pr] py prow
      $inst setOrient [$prow getOrient]
      $inst setLocation $px $py
      $inst setPlacementStatus FIRM
      dict lappend taken $py [list $px [expr {$px + [[$inst getMaster] getWidth]}]]
    }
  }
}

# Check each restoring cell is still over or under its output
proc check_clusters {clusters row_height} {
  foreach cluster $clusters {
    set cell [lindex $cluster 0]
    set box [$cell getBBox]
    foreach part [lrange $cluster 1 end] {
      lassign $part inst dx dr
      set at [$inst getBBox]
      if {[$at xMin] != [$box xMin] + $dx || [$at yMin] != [$box yMin] + $dr * $row_height} {
        error "place: [$inst getName] is not at its place by [$cell getName]"
      }
    }
  }
  puts "place: [llength $clusters] unbuffered cells, each with its restoring cells over and under its outputs"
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
# Each unbuffered output's restoring cell is set beside its driver after global
# placement and held there while the rest is legalised.
global_placement -density $density
set clusters [restoring_clusters $unbuffered $restoring_cell $site_dbu]
# A strap's via stack and two Metal2 pitches either side of it, on its net's rails
set blocked [dict create [wovix::get rails vdd] {} [wovix::get rails vss] {}]
set reach [expr {round(($strap_width / 2.0 + 2 * $m2_pitch) * $dbu)}]
foreach strap [strap_centres] {
  lassign $strap centre net
  dict lappend blocked $net [list [expr {$centre - $reach}] [expr {$centre + $reach}]]
}
place_clusters $clusters $blocked
detailed_placement
foreach cluster $clusters {
  [lindex $cluster 0] setPlacementStatus PLACED
  foreach part [lrange $cluster 1 end] { [lindex $part 0] setPlacementStatus PLACED }
}
check_clusters $clusters [expr {round([wovix::get row height] * $dbu)}]
check_placement -verbose

# Write the placed block
file mkdir $run
write_def [file join $run ${top}_placed.def]
write_db [file join $run ${top}_placed.odb]
