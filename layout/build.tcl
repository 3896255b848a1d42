# Layout build

set cell $env(CELL)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout $cell.tcl]

# Draw and write
puts "layout: drawing $cell"
draw_$cell
load $cell -silent
lay::write_gds [file join $root build gds $cell.gds]
puts "layout: wrote build/gds/$cell.gds"
quit -noprompt
