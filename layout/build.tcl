# Layout build

set cell $env(CELL)
set root [file dirname [file dirname [file normalize [info script]]]]

# Draw and write; Magic would exit 0 after a script error, so stop with 1 here
if {[catch {
    source [file join $root layout $cell.tcl]
    puts "layout: drawing $cell"
    draw_$cell
    load $cell -silent
    lay::write_gds [file join $root build gds $cell.gds]
} message]} {
    puts stderr "layout: $cell: $message"
    exit 1
}
puts "layout: wrote build/gds/$cell.gds"
quit -noprompt
