# Parasitic extraction
source [file join [file dirname [info script]] common.tcl]
# Extract R and C; scripts/pex_view.py then ties the wells to the rails.
if {[catch {
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice format ngspice
    ext2spice -o $wovix_out
} msg]} { wovix_fail "parasitic extraction: $msg" }
quit -noprompt
