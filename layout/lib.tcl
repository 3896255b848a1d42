# Layout helpers

namespace eval lay {
    variable dir [file dirname [file normalize [info script]]]
    variable top ""
}

# Open a fresh cell for drawing
proc lay::start {cell} {
    variable top $cell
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
    # Magic's port fails when called from inside a namespace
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

# Rows of guarded devices, a channel of Metal2 tracks between them, supply rails
#
# A device's drain leaves on a Metal2 stub to the left of its guard ring, the source to the
# right, the gate up or down from its contact strip; each stub drops to Metal1 just outside the
# ring, and a Metal1 riser takes it to the net's track (or to the rail for vdd and vss).
namespace eval rows {
    variable gap 2.4
    variable direct {}
    variable above 0.0
}

proc rows::reset {{direct {}}} {
    variable track; variable risers; variable span; variable rail; variable stubs
    array unset track; array unset risers; array unset span; array unset rail; array unset stubs
    array set track {}; array set risers {}; array set span {}; array set stubs {}
    set rows::direct $direct
    set rows::above 0.0
    array set rail {vss {} vdd {}}
}

# Tracks of the channel, bottom up
proc rows::channel {y0 pitch nets} {
    variable track
    foreach net $nets {
        set track($net) $y0
        set y0 [expr {$y0 + $pitch}]
    }
}

# Rail heights; their lengths follow the devices
proc rows::rails {vss1 vss2 vdd1 vdd2} {
    variable rail
    set rail(vss) [list $vss1 $vss2 1e9 -1e9]
    set rail(vdd) [list $vdd1 $vdd2 1e9 -1e9]
}

proc rows::stretch {net x1 x2} {
    variable rail
    lassign $rail($net) y1 y2 a b
    set rail($net) [list $y1 $y2 [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
}

proc rows::widen {net x} {
    variable span
    if {[info exists span($net)]} {
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# Via from a Metal2 stub to Metal1 at x y, then a riser to the net's track or rail; a net kept
# on Metal2 (rows::reset) only notes the stub's end
proc rows::drop {net x y} {
    variable risers; variable direct; variable stubs
    if {$net in $direct} {
        lappend stubs($net) [list $x $y]
        return
    }
    lay::via 1 2 $x $y 0.4
    lappend risers($net) [list $x $y]
}

# Place a guarded MOS with lower-left x y0; return the next free x
# The offsets (0.97 to a contact column, 0.83 to a gate strip, 0.31 more for the PMOS well)
# are those of the kit generator's nf=1 guard=1 cells.
# The ring goes to the row's rail, or with b set to the device's source or drain net, to that
# terminal's riser (a well of its own, as a PMOS whose body is not vdd needs).
proc rows::mos {kind name x y0 w l d g s {b ""}} {
    variable gap
    set o [expr {$kind eq "pmos" ? 0.31 : 0.0}]
    set wb [expr {$l + 2.32 + 2 * $o}]
    set hb [expr {$w + 2.1 + 2 * $o}]
    lay::device $name sg13_hv_$kind $x $y0 w $w l $l nf 1 guard 1
    set ym [expr {$y0 + $hb / 2.0}]
    set rb [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    rows::stretch $rb [expr {$x - $gap}] [expr {$x + $wb + $gap}]

    # Drain to the left, source to the right
    set xd [expr {$x + 0.97 + $o}]
    set xs [expr {$x + $wb - 0.97 - $o}]
    lay::wire metal2 0.2 [expr {$x - 0.5}] $ym $xd $ym
    rows::drop $d [expr {$x - 0.5}] $ym
    lay::wire metal2 0.2 $xs $ym [expr {$x + $wb + 0.5}] $ym
    rows::drop $s [expr {$x + $wb + 0.5}] $ym

    # Gate from the strip on the side of its destination
    set xg [expr {$x + $wb / 2.0}]
    set gw [expr {min(0.26, $l)}]
    if {$kind eq "pmos"} {
        set low [expr {$g ne "vdd"}]
    } else {
        set low [expr {$g eq "vss"}]
    }
    set yb [expr {$y0 + 0.83 + $o}]
    set yt [expr {$y0 + $hb - 0.83 - $o}]
    if {$low} {
        set yv [expr {$y0 - 0.45}]
        lay::wire metal2 $gw $xg $yb $xg [expr {$yv - 0.1}]
        lay::wire metal2 $gw $xg $yt $xg [expr {$y0 + $hb - 0.2}]
    } else {
        set yv [expr {$y0 + $hb + 0.45}]
        lay::wire metal2 $gw $xg $yt $xg [expr {$yv + 0.1}]
        lay::wire metal2 $gw $xg $yb $xg [expr {$y0 + 0.2}]
    }
    rows::drop $g $xg $yv

    # Ring to its own net: a Metal1 strap at mid-height from the ring's outer side to the riser
    if {$b ne "" && $b ne $rb} {
        if {$b eq $s} {
            lay::rect metal1 [expr {$x + $wb - $o - 0.5}] [expr {$ym - 0.2}] [expr {$x + $wb + 0.65}] [expr {$ym + 0.2}]
        } elseif {$b eq $d} {
            lay::rect metal1 [expr {$x - 0.65}] [expr {$ym - 0.2}] [expr {$x + $o + 0.5}] [expr {$ym + 0.2}]
        } else {
            error "rows: body $b of $name is neither its source nor its drain"
        }
        return [expr {$x + $wb + $gap}]
    }

    # Ring to rail at the two corners only: a rail along the ring would make the ring a wide
    # line, too close to the gate strip beside it
    if {$kind eq "pmos"} {
        set r1 [expr {$y0 + $hb - 0.85}]
        set r2 [expr {$y0 + $hb + 0.5}]
    } else {
        set r1 [expr {$y0 - 0.5}]
        set r2 [expr {$y0 + 0.54}]
    }
    foreach xc [list [expr {$x + 0.38 + $o}] [expr {$x + $wb - 0.77 - $o}]] {
        lay::rect metal1 $xc $r1 [expr {$xc + 0.39}] $r2
    }
    return [expr {$x + $wb + $gap}]
}

proc rows::nmos {name x y0 w l d g s} {
    return [rows::mos nmos $name $x $y0 $w $l $d $g $s]
}

# A PMOS hangs from the top line yt, its ring on the vdd rail (or on b, its source or drain)
proc rows::pmos {name x yt w l d g s {b ""}} {
    set hb [expr {$w + 2.72}]
    return [rows::mos pmos $name $x [expr {$yt - $hb}] $w $l $d $g $s $b]
}

# Straight rhigh from a track (top end) to the vss rail (bottom end)
proc rows::resistor {name x y w l top bottom} {
    lay::device $name rhigh $x $y w $w l $l bar 0 guard 0
    set yt [expr {$y + $l + 0.66}]
    lay::wire metal2 0.3 [expr {$x + $w / 2.0}] $yt [expr {$x + $w + 1.0}] $yt
    rows::drop $top [expr {$x + $w + 1.0}] $yt
    rows::stretch $bottom [expr {$x - 0.3}] [expr {$x - 0.3}]
    lay::rect metal1 [expr {$x - 0.3}] $y [expr {$x + $w - 0.07}] [expr {$y + 0.33}]
}

# MIM with its bottom plate strapped on Metal5 to its rail and its top plate taken down a via
# stack to a track; the stacks' Metal3 and Metal4 pads are the only shapes on those layers
proc rows::mim {name x y w l top bottom {yc ""}} {
    variable rail
    lay::device $name cap_cmim $x $y w $w l $l
    set s [expr {$w + 1.2}]
    if {$yc eq ""} { set yc [expr {$y + $s / 2.0}] }

    # Top plate out to the right, down a via stack beside the plate
    set xv [expr {$x + $s + 2.5}]
    lay::rect metal6 [expr {$x + $s / 2.0}] [expr {$yc - 1.5}] [expr {$xv + 1.5}] [expr {$yc + 1.5}]
    lay::via 1 6 $xv $yc 1.8
    lay::rect metal2 [expr {$xv - 0.9}] [expr {$yc - 0.9}] [expr {$xv + 0.9}] [expr {$yc + 0.9}]
    rows::drop $top $xv $yc

    # Bottom plate to the rail
    lassign $rail($bottom) r1 r2
    set yr [expr {($r1 + $r2) / 2.0}]
    set xb [expr {$x + $s / 2.0}]
    if {$yr > $y} {
        lay::rect metal5 [expr {$xb - 1.2}] [expr {$y + $s - 0.5}] [expr {$xb + 1.2}] [expr {$yr + 1.0}]
    } else {
        lay::rect metal5 [expr {$xb - 1.2}] [expr {$y + 0.5}] [expr {$xb + 1.2}] [expr {$yr - 1.0}]
    }
    lay::via 1 5 $xb $yr 1.8
    rows::stretch $bottom [expr {$x - 1.0}] [expr {$xv + 1.5}]
}

# A track turned down to a port pad on the bottom edge at x
proc rows::port_down {net x} {
    variable track
    rows::widen $net $x
    lay::wire metal2 0.6 $x $track($net) $x 1.0
    lay::rect metal2 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0
    lay::port $net metal2 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0
}

# Tracks, risers and rails
proc rows::finish {} {
    variable track; variable risers; variable span; variable rail

    # Risers of different nets must not touch
    set all {}
    foreach net [array names risers] {
        foreach p $risers($net) { lappend all [list $net {*}$p] }
    }
    foreach a $all {
        lassign $a na xa ya
        foreach b $all {
            lassign $b nb xb yb
            if {$na eq $nb || abs($xa - $xb) >= 0.75} continue
            set ta [rows::riser_end $na $ya]
            set tb [rows::riser_end $nb $yb]
            if {max($ya, $ta) > min($yb, $tb) - 0.6 && max($yb, $tb) > min($ya, $ta) - 0.6} {
                lappend clash "$na at $xa and $nb at $xb"
            }
        }
    }
    if {[info exists clash]} { error "rows: risers collide: [join $clash {; }]" }

    # Risers
    foreach a $all {
        lassign $a net x y
        set t [rows::riser_end $net $y]
        lay::wire metal1 0.3 $x $y $x $t
        if {[info exists track($net)]} {
            lay::via 1 2 $x $t 0.4
            rows::widen $net $x
        }
    }

    # Bridge via pads of one net that land closer than Metal1's spacing on their track
    foreach net [array names track] {
        if {![info exists risers($net)]} continue
        set xs [lsort -real [lmap p $risers($net) {lindex $p 0}]]
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            if {$xb - $xa > 0 && $xb - $xa < 0.6} {
                set t $track($net)
                lay::rect metal1 [expr {$xa - 0.2}] [expr {$t - 0.2}] [expr {$xb + 0.2}] [expr {$t + 0.2}]
            }
        }
    }

    # Tracks
    foreach net [array names span] {
        lassign $span($net) a b
        lay::wire metal2 0.4 [expr {$a - 0.2}] $track($net) [expr {$b + 0.2}] $track($net)
    }

    # Rails
    foreach net {vss vdd} {
        lassign $rail($net) y1 y2 a b
        if {$a < $b} { lay::rect metal1 $a $y1 $b $y2 }
    }
}

# End of a riser: its track, or the near edge of its rail
proc rows::riser_end {net y} {
    variable track; variable rail
    if {[info exists track($net)]} { return $track($net) }
    lassign $rail($net) y1 y2
    if {$y < $y1} { return [expr {$y1 + 0.2}] }
    if {$y > $y2} { return [expr {$y2 - 0.2}] }
    return $y
}

# vdd and vss pads at the left ends of their rails
proc rows::supply_ports {w} {
    variable rail
    lassign $rail(vss) y1 y2 a
    set x [expr {$a + 0.5}]
    lay::via 1 2 [expr {$x + $w / 2.0}] [expr {$y1 + 1.0}] [expr {min($w, 2.0)}]
    lay::rect metal2 $x $y1 [expr {$x + $w}] [expr {$y1 + 2.0}]
    lay::port vss metal2 $x $y1 [expr {$x + $w}] [expr {$y1 + 2.0}]
    lassign $rail(vdd) y1 y2 a
    set x [expr {$a + 0.5}]
    variable above
    set yt [expr {$y2 + $above}]
    lay::via 1 2 [expr {$x + $w / 2.0}] [expr {$y2 - 1.0}] [expr {min($w, 2.0)}]
    lay::rect metal2 $x [expr {$y2 - 2.0}] [expr {$x + $w}] $yt
    lay::port vdd metal2 $x [expr {$yt - 2.0}] [expr {$x + $w}] $yt
}

# Tracks turned down to ports on the bottom edge, right of xmin; a column must clear every
# track below its own
proc rows::ports_down {nets xmin} {
    variable track; variable risers
    set x $xmin
    foreach net $nets {
        foreach other [array names track] {
            if {$track($other) >= $track($net) || ![info exists risers($other)]} continue
            foreach p $risers($other) {
                set x [expr {max($x, [lindex $p 0] + 2.0)}]
            }
        }
        rows::port_down $net $x
        set x [expr {$x + 3.0}]
    }
}

# A net kept on Metal2: its stubs joined and taken straight up to a port on the top edge
proc rows::port_up {net} {
    variable stubs; variable rail
    set xs {}
    foreach p $stubs($net) { lappend xs [lindex $p 0]; set y [lindex $p 1] }
    set a [tcl::mathfunc::min {*}$xs]
    set b [tcl::mathfunc::max {*}$xs]
    if {$b > $a} { lay::wire metal2 0.3 $a $y $b $y }
    set x [expr {($a + $b) / 2.0}]

    # Pad above the rail, so that the net only crosses it; the vdd pad then reaches up too
    variable above 2.0
    set yt [lindex $rail(vdd) 1]
    lay::wire metal2 0.6 $x $y $x [expr {$yt + 1.0}]
    lay::rect metal2 [expr {$x - 1.0}] $yt [expr {$x + 1.0}] [expr {$yt + 2.0}]
    lay::port $net metal2 [expr {$x - 1.0}] $yt [expr {$x + 1.0}] [expr {$yt + 2.0}]
}
