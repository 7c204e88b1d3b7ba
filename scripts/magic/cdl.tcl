# Magic batch: extract NAME without parasitics and write build/cdl/NAME.cdl (LVS netlist).
# Row cells hold no ties, so their PMOS bodies are the cell's NWell node and their NMOS
# bodies the substrate node: wo_tap ties both in a row.
source [file join [file dirname [info script]] common.tcl]
if {[catch {
    extract all
    ext2spice lvs
    ext2spice format ngspice
    ext2spice -o $wovix_out
} msg]} { wovix_fail "extraction: $msg" }
quit -noprompt
