# Shared preamble of the Magic batch scripts: one cell per Magic process, run in
# build/work/NAME/ where the Makefile has copied NAME.mag. Env: WOVIX_CELL, WOVIX_OUT.
proc wovix_fail {msg} {
    puts stderr "wovix: $msg"
    quit -noprompt
    exit 1
}
if {![info exists env(WOVIX_CELL)] || ![info exists env(WOVIX_OUT)]} {
    wovix_fail "WOVIX_CELL and WOVIX_OUT must be set"
}
set wovix_cell $env(WOVIX_CELL)
set wovix_out [file normalize $env(WOVIX_OUT)]
file mkdir [file dirname $wovix_out]
if {![file exists $wovix_cell.mag]} { wovix_fail "$wovix_cell.mag is not in [pwd]" }
if {[catch {load $wovix_cell -silent} msg]} { wovix_fail "cannot load $wovix_cell: $msg" }
select top cell
