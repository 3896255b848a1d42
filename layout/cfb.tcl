# cfb layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc draw_cfb {} {
    lay::start cfb

    # Cf as four 24.05 um units, two by two
    # The generator joins the plates of each column only; the bars below join the columns.
    lay::device cf cap_cmim 0 0 w 24.05 l 24.05 nx 2 ny 2
    lassign [lay::bbox cf] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set top [expr {$cy + 29.4}]
    set bottom [expr {$cy - 28.4}]

    # Top plates on TopMetal1, 1.64 um clear of the plates, 0.5 um round the via stack
    foreach side {-1 1} {
        set tx [expr {$cx + $side * 12.925}]
        lay::rect metal6 [expr {$tx - 0.82}] [expr {$cy + 25.0}] [expr {$tx + 0.82}] [expr {$cy + 26.4}]
    }
    lay::rect metal6 [expr {$cx - 13.745}] [expr {$cy + 26.4}] [expr {$cx + 13.745}] $top

    # Bottom plates on Metal5
    foreach side {-1 1} {
        set tx [expr {$cx + $side * 12.925}]
        lay::rect metal5 [expr {$tx - 0.5}] [expr {$cy - 25.7}] [expr {$tx + 0.5}] [expr {$cy - 26.4}]
    }
    lay::rect metal5 [expr {$cx - 13.425}] $bottom [expr {$cx + 13.425}] [expr {$cy - 26.4}]

    # Ports: iin on top, vout below, each through a via stack to a Metal2 pad beside it
    # The labels sit clear of the via stacks, where they stay on Metal2.
    lay::via 2 6 $cx [expr {$cy + 27.9}] 2.0
    lay::rect metal2 [expr {$cx - 1.0}] [expr {$cy + 26.9}] [expr {$cx + 3.5}] $top
    lay::port iin metal2 [expr {$cx + 1.5}] [expr {$top - 2.0}] [expr {$cx + 3.5}] $top
    lay::via 2 5 $cx [expr {$cy - 27.4}] 2.0
    lay::rect metal2 [expr {$cx - 1.0}] $bottom [expr {$cx + 3.5}] [expr {$cy - 26.4}]
    lay::port vout metal2 [expr {$cx + 1.5}] $bottom [expr {$cx + 3.5}] [expr {$cy - 26.4}]

    # vss only carries the schematic's wire loads: a lone pad
    set vx [expr {$cx + 20.0}]
    lay::rect metal2 [expr {$vx - 1.0}] $bottom [expr {$vx + 1.0}] [expr {$bottom + 2.0}]
    lay::port vss metal2 [expr {$vx - 1.0}] $bottom [expr {$vx + 1.0}] [expr {$bottom + 2.0}]

    select top cell
    puts "cfb: bounding box [box values]"
}
