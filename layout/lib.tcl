# Layout helpers

namespace eval lay {
    variable dir [file dirname [file normalize [info script]]]
}

# Open a fresh cell for drawing
proc lay::start {cell} {
    load $cell -silent
    select top cell
    catch {delete}
    box 0 0 0 0
}

# Place a kit device with its lower-left corner at x y (um); return the instance name
proc lay::device {name generator x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    lassign [box values] llx lly
    move [expr {$x - $llx}]um [expr {$y - $lly}]um
    return $name
}

# Place a drawn subcell with its lower-left corner at x y (um)
proc lay::instance {cell name x y} {
    box 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] llx lly
    move [expr {$x - $llx}]um [expr {$y - $lly}]um
    return $name
}

# Bounding box of an instance (um)
proc lay::bbox {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

# Child cell of an instance
proc lay::child_of {name} {
    return [uplevel #0 [list instance list celldef $name]]
}

# Label box of a port of an instance, in the parent's um
proc lay::term {name port} {
    findlabel $name/$port
    return [box values]
}

# Paint a rectangle on a layer (um)
proc lay::rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Paint a straight wire of width w between two points on one axis (um)
proc lay::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        lay::rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } elseif {$y1 == $y2} {
        lay::rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        error "lay::wire: ($x1,$y1)-($x2,$y2) is not straight"
    }
}

# Paint a via stack centred at x y between two metals (1..7), size s um
proc lay::via {from to x y {s 0.5}} {
    set h [expr {$s / 2.0}]
    for {set m $from} {$m < $to} {incr m} {
        lay::rect via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Label a port on a metal shape that covers the box (um)
proc lay::port {name layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $name c $layer
    uplevel #0 {port make}
}

# Write the open cell and its children as GDS, then add the rhigh marker layers
proc lay::write_gds {path} {
    file mkdir [file dirname $path]
    gds write $path.raw
    variable dir
    exec tclsh [file join $dir rhigh_marks.tcl] $path.raw $path
    file delete $path.raw
}
