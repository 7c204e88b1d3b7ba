#!/usr/bin/env tclsh
# Write the template properties into cells' .mag files in place.
# Usage: tclsh scripts/magic/props.tcl cells/NAME/NAME.mag [...]   (the tap cell gets LEF class CORE WELLTAP,
# the fill cell CORE SPACER, others CORE)
source [file join [file dirname [info script]] wovix_template.tcl]
if {[catch {
    set tap_cell [wovix::get taps tap_cell]
    set fill_cell [wovix::get taps fill_cell]
} msg]} {
    puts stderr $msg
    exit 1
}
set status 0
foreach path $argv {
    set cls CORE
    set name [file rootname [file tail $path]]
    if {$name eq $tap_cell} { set cls "CORE WELLTAP" }
    if {$name eq $fill_cell} { set cls "CORE SPACER" }
    if {[catch {wovix::apply_template $path $cls} msg]} {
        puts stderr "wovix: $path: $msg"
        set status 1
    }
}
exit $status
