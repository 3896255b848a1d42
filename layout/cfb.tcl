# cfb layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc draw_cfb {} {
    lay::start cfb

    # Cf as four 24.05 um units, two by two
    lay::device c1 cap_cmim 0 0 w 24.05 l 24.05 nx 2 ny 2
    lassign [lay::bbox c1] x1 y1 x2 y2
    puts "cfb: MIM array $x1 $y1 $x2 $y2"
    save cfb
}

