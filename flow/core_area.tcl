# Core area of a floorplan

read_db $::env(SHEVRIN_ODB)

set block [ord::get_db_block]
set core [$block getCoreArea]
set microns [[[ord::get_db] getTech] getDbUnitsPerMicron]
puts [format "design core_area_um2 %.1f" [expr {double([$core dx]) * [$core dy] / $microns / $microns}]]
