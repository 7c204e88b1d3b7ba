# Block static timing
source [file join [file dirname [info script]] common.tcl]

# Stop with a message
proc fail {message} {
  error "sta: $message"
}

# Run a step and keep what it logs
# The captured messages are printed again, so they stay in the log.
proc logged {script} {
  utl::redirectStringBegin
  set code [catch {uplevel 1 $script} message]
  set text [utl::redirectStringEnd]
  puts -nonewline $text
  if {$code == 1} {
    set first [lindex [regexp -inline -line {^\[ERROR.*$} $text] 0]
    fail [expr {$first ne "" ? $first : $message}]
  }
  return $text
}

# Fail on any warning or error logged
proc fail_on_messages {step text} {
  set lines [regexp -all -inline -line {^(?:\[WARNING|\[ERROR|Warning:|Error:).*$} $text]
  if {[llength $lines] > 0} {
    fail "$step logged [llength $lines] warnings or errors, the first: [lindex $lines 0]"
  }
}

# Write a report with its header
proc write_report {name text} {
  set channel [open [file join $::out $name] w]
  puts $channel "# Written by block/sta.tcl (openroad, make sta) at corner $::corner"
  puts $channel "# from $::odb and $::liberty"
  puts -nonewline $channel $text
  close $channel
}

# Run settings
set corner [required WOVIX_CORNER]
if {![regexp {^(typ|slow|fast)_[0-9]+p[0-9]+V_m?[0-9]+C$} $corner]} {
  fail "corner name '$corner' is not like typ_1p20V_25C"
}
set flow_home [required FLOW_HOME]
set library wovix_$corner
set liberty [file join [optional WOVIX_LIBERTY_DIR [file join $root lib]] $library.lib]
set odb [file join $run $top.odb]
set out [file normalize [optional WOVIX_STA_RUN [file join $root build sta $corner]]]
set kit [wovix::get kit]
set rcx_rules [file join $flow_home platforms $kit rcx_patterns.rules]

# Constraint values
# The period sets only the slack; no delay depends on it.
set period 5.0
set driver wo_buf_2
set driver_pin X
set load_cell wo_inv_1
set load_pin A
# Allow 2 fF of wire on each output, about 12 um of Metal2 at the platform's setRC value.
set wire_allowance 0.002

# Check the inputs
foreach {what path} [list Liberty $liberty ODB $odb "RCX rules" $rcx_rules] {
  if {![file isfile $path]} { fail "$what $path is missing" }
}

# Clear the old reports
file mkdir $out
set spef [file join $out $top.spef]
foreach name {summary.txt max.rpt min.rpt max_endpoints.rpt min_endpoints.rpt checks.rpt
              parasitics.rpt capacitance.rpt} {
  file delete -force [file join $out $name]
}
file delete -force $spef

# Read the Liberty
set text [logged { read_liberty $liberty }]
fail_on_messages "read_liberty $liberty" $text
if {[llength [get_libs -quiet $library]] != 1} {
  fail "$liberty holds no library $library"
}

# Read the routed block
# The ODB holds the tech and library LEFs the flow read, and read_db replaces any
# library read before it, so the LEFs are not read again here.
set text [logged { read_db $odb }]
fail_on_messages "read_db $odb" $text
set block [ord::get_db_block]
if {$block eq "NULL"} { fail "$odb holds no block" }
if {[$block getName] ne $top} { fail "$odb holds block [$block getName], not $top" }

# Check every cell has a Liberty cell
set masters {}
foreach inst [$block getInsts] {
  dict set masters [[$inst getMaster] getName] 1
}
set unlinked {}
foreach master [lsort [dict keys $masters]] {
  if {[llength [get_lib_cells -quiet $library/$master]] != 1} { lappend unlinked $master }
}
if {[llength $unlinked] > 0} { fail "no Liberty cell in $liberty for [join $unlinked {, }]" }
foreach cell [get_cells *] {
  if {[$cell liberty_cell] eq "NULL"} {
    fail "instance [get_full_name $cell] has no Liberty cell"
  }
}

# Extract the wire parasitics
# OpenRCX with the platform's rules, as ORFS's final report runs it. It writes a
# total-capacitance file to the working folder, so it runs in the report folder.
set here [pwd]
cd $out
set text [logged {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rcx_rules
  write_spef $spef
  read_spef $spef
}]
cd $here
fail_on_messages "extract_parasitics" $text

# Check every net has parasitics
set text [logged { report_parasitic_annotation -report_unannotated }]
write_report parasitics.rpt $text
if {![regexp {Found (\d+) unannotated drivers} $text -> unannotated]} {
  fail "report_parasitic_annotation printed no count of unannotated drivers"
}
if {$unannotated != 0} { fail "$unannotated drivers have no parasitics, see parasitics.rpt" }

# Constrain the block
set text [logged {
  create_clock -name virtual_clock -period $period
  set_input_delay 0 -clock virtual_clock [all_inputs]
  set_output_delay 0 -clock virtual_clock [all_outputs]
  set_driving_cell -lib_cell $driver -pin $driver_pin [all_inputs]
  set pin_capacitance [get_property [get_lib_pins $library/$load_cell/$load_pin] capacitance]
  set load [expr {$pin_capacitance + $wire_allowance}]
  set_load $load [all_outputs]
}]
fail_on_messages "the constraints" $text

# Count the unconstrained endpoints
set endpoints [sta::endpoint_count]
if {$endpoints == 0} { fail "the block has no timing endpoints" }
set unconstrained 0
foreach delay {max min} {
  set constrained {}
  foreach path_end [find_timing_paths -path_delay $delay -unconstrained \
                      -group_path_count [expr {$endpoints + 1}] -endpoint_path_count 1] {
    if {![$path_end is_unconstrained]} { dict set constrained [get_full_name [$path_end pin]] 1 }
  }
  set unconstrained [expr {max($unconstrained, $endpoints - [dict size $constrained])}]
}

# Find the worst paths
# Every endpoint has the same required time, so the least slack is the latest
# arrival for max and the earliest for min.
set worst {}
foreach delay {max min} {
  set path_ends [find_timing_paths -path_delay $delay -group_path_count 1 -endpoint_path_count 1]
  if {[llength $path_ends] != 1} { fail "no $delay path found" }
  set path_end [lindex $path_ends 0]
  dict set worst $delay ns [expr {[$path_end data_arrival_time] * 1e9}]
  dict set worst $delay from [get_full_name [get_property $path_end startpoint]]
  dict set worst $delay to [get_full_name [get_property $path_end endpoint]]
  write_report $delay.rpt [logged {
    report_checks -path_delay $delay -format full -fields {slew cap input_pins fanout} -digits 4
  }]
  write_report ${delay}_endpoints.rpt [logged {
    report_checks -path_delay $delay -format end -group_path_count [expr {$endpoints + 1}] \
      -endpoint_path_count 1 -digits 4
  }]
}

# Count the max_capacitance and max_slew violations
# OpenSTA's own counts (sta::max_capacitance_violation_count) and report_check_types
# -violators pass over any slack within its float tolerance of zero, 1e-15 in SI units:
# 1 fF, more than the wire allowance of the adder's S and CO. So every pin with a limit
# is reported, and the rows marked VIOLATED (slack below zero) are counted here.
set pin_count [expr {[llength [get_pins -hierarchical *]] + [llength [get_ports *]] + 1}]
set violations {}
set limited {}
set report ""
foreach check {capacitance slew} {
  set text [logged { report_check_types -max_$check -max_count $pin_count -digits 6 }]
  append report $text
  set rows [regexp -all -inline -line {^(\S+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+) \((MET|VIOLATED)\)$} $text]
  if {![regexp -line "^max $check\$" $text] || [llength $rows] == 0} {
    write_report capacitance.rpt $report
    fail "report_check_types printed no max $check rows: the count can't be read"
  }
  set count 0
  foreach {row pin limit value slack state} $rows {
    dict set limited $check $pin 1
    if {$state eq "VIOLATED" ? $slack > 0 : $slack < 0} {
      write_report capacitance.rpt $report
      fail "the max $check row '$row' is marked $state against its slack"
    }
    if {$state eq "VIOLATED"} { incr count }
  }
  # The worst slack must agree in sign with the count, and OpenSTA's count must not exceed it
  set worst_slack [sta::max_${check}_check_slack]
  set own_count [sta::max_${check}_violation_count]
  if {($worst_slack < 0) != ($count > 0) || $own_count > $count} {
    write_report capacitance.rpt $report
    fail "max $check: $count rows VIOLATED, but the worst slack is $worst_slack and OpenSTA counts $own_count"
  }
  dict set violations $check $count
}
# Every unbuffered output must have its max_capacitance
foreach cell [get_cells *] {
  set master [get_name [$cell liberty_cell]]
  if {![dict exists $unbuffered $master]} continue
  foreach pin [dict get $unbuffered $master] {
    if {![dict exists $limited capacitance [get_full_name $cell]/$pin]} {
      write_report capacitance.rpt $report
      fail "[get_full_name $cell]/$pin ($master) has no max_capacitance in $liberty"
    }
  }
}
write_report capacitance.rpt $report

# Write the summary
set summary [format "sta %s worst_max_ns=%.4f max_from=%s max_to=%s worst_min_ns=%.4f min_from=%s min_to=%s endpoints=%d unconstrained=%d max_capacitance_violations=%d max_slew_violations=%d" \
  $corner [dict get $worst max ns] [dict get $worst max from] [dict get $worst max to] \
  [dict get $worst min ns] [dict get $worst min from] [dict get $worst min to] \
  $endpoints $unconstrained [dict get $violations capacitance] [dict get $violations slew]]
write_report summary.txt "# Output load [format %.6f $load] pF: $load_cell/$load_pin plus $wire_allowance pF of wire\n$summary\n"
puts $summary
if {$unconstrained != 0} { fail "$unconstrained of $endpoints endpoints are unconstrained" }
foreach check {capacitance slew} {
  if {[dict get $violations $check] > 0} {
    fail "[dict get $violations $check] max_$check violations, see capacitance.rpt"
  }
}

# Check the constraints
set text [logged { check_setup -verbose }]
write_report checks.rpt $text
fail_on_messages "check_setup" $text
