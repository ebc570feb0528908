# PDK_ROOT as opwear reads it
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
  set kit_root $::env(PDK_ROOT)/sky130A
} else {
  set kit_root /opt/pdk/sky130A
}
set kit_library $kit_root/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

if {![info exists ::env(WRITTEN_LIBRARY)] || $::env(WRITTEN_LIBRARY) eq ""} {
  error "WRITTEN_LIBRARY names no library"
}
set written_library $::env(WRITTEN_LIBRARY)

foreach path [list $kit_library $written_library] {
  if {![file isfile $path]} {
    error "$path is missing"
  }
}

read_liberty $kit_library
read_liberty $written_library

set names {}
foreach library [get_libs *] {
  lappend names [get_name $library]
}
if {[llength $names] != 2 || [lindex $names 0] eq [lindex $names 1]} {
  error "expected two libraries of different names, found [llength $names]: $names"
}
puts "libraries [join $names { }]"
