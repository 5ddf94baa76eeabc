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

# Drivers whose net has no load
# The tree's load cells balance its branches and drive nothing, so extraction gives them no
# parasitics. The timing sessions leave them out of the parasitics check by this list.
set floating 0
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm getIoType] ne "OUTPUT" || [[$iterm getMTerm] getSigType] in {POWER GROUND}} {
      continue
    }
    set net [$iterm getNet]
    set loads 0
    if {$net ne "NULL"} {
      foreach other [$net getITerms] {
        if {[$other getIoType] in {INPUT INOUT}} {
          incr loads
        }
      }
      foreach port [$net getBTerms] {
        if {[$port getIoType] in {OUTPUT INOUT}} {
          incr loads
        }
      }
    }
    if {$loads == 0} {
      puts "floating [$inst getName]/[[$iterm getMTerm] getName]"
      incr floating
    }
  }
}
puts "design floating_drivers $floating"
