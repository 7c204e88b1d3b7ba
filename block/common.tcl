# Block flow settings
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts magic wovix_template.tcl]

# Read a required environment variable
proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "block: environment variable $name is not set"
  }
  return $::env($name)
}

# Read an optional environment variable
proc optional {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

set root $wovix::root
set top [required WOVIX_TOP]
set run [file normalize [required WOVIX_RUN]]
wovix::load_template
