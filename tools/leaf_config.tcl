# Leaf check configuration

set cell [lindex $argv 0]
if {$cell eq ""} { puts stderr "usage: tclsh tools/leaf_config.tcl CELL"; exit 2 }

# Corners as the sign-off's
puts "kind = \"analog\""
puts "kit = \"ihp-sg13g2\""
puts "name = \"leaf_$cell\""
foreach {name process vdd temp rc} {tt tt 3.3 27 "" slow ss 3.0 -20 wcs fast ff 3.6 70 bcs} {
    puts "\[\[corner\]\]"
    puts "name = \"$name\""
    puts "process = \"$process\""
    puts "vdd = $vdd"
    puts "temp = $temp"
    if {$rc ne ""} {
        foreach key {res cap hbt} { puts "$key = \"$rc\"" }
    }
}

# The drawn leaf against its LVS netlist
puts "\[library\]"
puts "cells = \[\"$cell\"\]"
puts "layout = \"build/gds/{cell}.gds\""
puts "schematic = \"build/lvs/{cell}.spice\""
