#!/usr/bin/env tclsh
# Write the template properties into cells' .mag files in place.
# Usage: tclsh scripts/magic/props.tcl cells/NAME/NAME.mag [...]   (wo_tap gets LEF class CORE WELLTAP)
source [file join [file dirname [info script]] wovix_template.tcl]
if {[catch {set tap_cell [wovix::get taps tap_cell]} msg]} {
    puts stderr $msg
    exit 1
}
set status 0
foreach path $argv {
    set cls CORE
    if {[file rootname [file tail $path]] eq $tap_cell} { set cls "CORE WELLTAP" }
    if {[catch {wovix::apply_template $path $cls} msg]} {
        puts stderr "wovix: $path: $msg"
        set status 1
    }
}
exit $status
