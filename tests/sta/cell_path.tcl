foreach name {KIT_LIBRARY WRITTEN_LIBRARY PATH_NETLIST PATH_TOP PATH_START PATH_FINISH} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
foreach path [list $::env(KIT_LIBRARY) $::env(WRITTEN_LIBRARY) $::env(PATH_NETLIST)] {
  if {![file isfile $path]} {
    error "$path is missing"
  }
}

set sta_pocv_mode normal
puts "pocv [sta::pocv_mode]"

# kit first, as a design reads them
read_liberty $::env(KIT_LIBRARY)
read_liberty $::env(WRITTEN_LIBRARY)
read_verilog $::env(PATH_NETLIST)
link_design $::env(PATH_TOP)
report_units

set kit_name ""
set written_name ""
foreach library [get_libs *] {
  set file [get_property $library filename]
  if {$file eq $::env(KIT_LIBRARY)} {
    set kit_name [get_name $library]
  } elseif {$file eq $::env(WRITTEN_LIBRARY)} {
    set written_name [get_name $library]
  }
}
if {$kit_name eq "" || $written_name eq "" || $kit_name eq $written_name} {
  error "expected the kit's and the written library under two names, found '$kit_name' and '$written_name'"
}
puts "libraries $kit_name $written_name"

# An instance's liberty_cell is its link cell, taken from the first library
# that holds the name (the kit's). Delays come from the last library read
# that holds a cell of that name, so the written library is asked by name.
foreach instance [get_cells *] {
  set link [get_property $instance liberty_cell]
  set timed [get_lib_cells -quiet $written_name/[get_name $link]]
  if {$timed eq ""} {
    set timed $link
  }
  set arcs {}
  foreach arc_set [$timed timing_arc_sets] {
    lappend arcs "[get_name [$arc_set from]]->[get_name [$arc_set to]]"
  }
  puts [concat model [get_name $instance] [get_name $timed] [get_name [get_property $timed library]] $arcs]
}

# inside every table's index range, so no sigma is read by extrapolation; the
# values are in the library's units of ns and pF
set_input_transition 0.1 [all_inputs]
set_load 0.005 [get_ports $::env(PATH_FINISH)]

foreach edge {rise fall} {
  puts "path $edge"
  report_checks -unconstrained -from [get_ports $::env(PATH_START)] -${edge}_to [get_ports $::env(PATH_FINISH)] \
    -format full -fields {input_pin variation} -digits 9
}
puts done
