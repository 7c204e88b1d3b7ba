# Magic batch: write build/lef/NAME.lef, the abstract of NAME (pins, OBS, size, site, class).
source [file join [file dirname [info script]] common.tcl]
if {[catch {lef write $wovix_out} msg]} { wovix_fail "lef write: $msg" }
quit -noprompt
