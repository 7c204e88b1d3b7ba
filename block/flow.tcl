# Block flow
source [file join [file dirname [info script]] place.tcl]
source [file join [file dirname [info script]] route.tcl]
