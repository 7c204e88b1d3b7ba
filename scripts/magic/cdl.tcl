# Magic batch: extract NAME without parasitics and write build/cdl/NAME.cdl (LVS netlist).
source [file join [file dirname [info script]] common.tcl]
if {[catch {
    extract style ngspice(lvs)
    extract all
    ext2spice lvs
    ext2spice format ngspice
    ext2spice -o $wovix_out
} msg]} { wovix_fail "extraction: $msg" }
quit -noprompt
