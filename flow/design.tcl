# Routed design figures

read_db $::env(SHEVRIN_RESULTS)/6_final.odb
read_liberty $::env(SHEVRIN_LIBERTY)

# Antennas after routing
check_antennas

# Core area and cells
set block [ord::get_db_block]
set core [$block getCoreArea]
set microns [[[ord::get_db] getTech] getDbUnitsPerMicron]
set area [expr {double([$core dx]) * [$core dy] / $microns / $microns}]
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller]} {
    incr cells
  }
}
puts [format "design core_area_um2 %.1f" $area]
puts "design cells $cells"
puts "design flip_flops [llength [all_registers -edge_triggered -cells]]"

# Pins on each net for the activity trace
# A port is listed on the net of its own name.
set ports {}
foreach port [get_ports *] {
  dict set ports [get_full_name $port] 1
}
set listing [open $::env(SHEVRIN_NETS) w]
foreach net [get_nets *] {
  set name [get_full_name $net]
  set names [list $name]
  foreach pin [get_pins -quiet -of_objects $net] {
    lappend names [get_full_name $pin]
  }
  if {[dict exists $ports $name]} {
    lappend names $name
  }
  puts $listing [join $names "\t"]
}
close $listing

# Nets on register outputs
set listing [open $::env(SHEVRIN_REGISTER_NETS) w]
foreach register [all_registers -edge_triggered -cells] {
  foreach pin [get_pins -quiet -of_objects $register -filter "direction == output"] {
    foreach net [get_nets -quiet -of_objects $pin] {
      puts $listing [get_full_name $net]
    }
  }
}
close $listing
