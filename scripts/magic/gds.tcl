# Magic batch: write build/gds/NAME.gds from NAME.mag (the kit's GDS output style).
source [file join [file dirname [info script]] common.tcl]
if {[catch {gds write $wovix_out} msg]} { wovix_fail "gds write: $msg" }
quit -noprompt
