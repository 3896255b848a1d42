# dalvane layout

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
foreach leaf {iref park vcmb ota vcr cfb alc} {
    source [file join $here $leaf.tcl]
}

namespace eval top {
    # Leaves left to right: instance, cell; the gaps between them carry the Metal4 risers
    # vcmb sits between park and vcr: vcmt then joins three neighbours, and vcmb's vcm pad
    # lies on the way from park to ota's inp
    # alc sits at the right end, its iin pad at its left edge: iin, the sink's drain, then runs
    # on only from ota's inn pad, where any place inside the row would lengthen it by all of alc
    variable row {
        xiref iref
        xpark park
        xvcmb vcmb
        xvcr  vcr
        xcf   cfb
        xota  ota
        xalc  alc
    }
    variable gap 8.0

    # Nets of the top cell: leaf ports on each, and whether it is a pin of dalvane
    variable nets {
        vdd  {pin 1 width 3.0 ports {xiref vdd xpark vdd xvcmb vdd xota vdd xalc vdd}}
        vss  {pin 1 width 3.0 ports {xiref vss xpark vss xvcmb vss xota vss xvcr vss xcf vss xalc vss}}
        pd   {pin 1 width 1.0 ports {xiref pd xpark pd}}
        pdb  {pin 0 width 1.0 ports {xiref pdb xpark pdb xvcmb pdb}}
        vbn  {pin 0 width 1.0 ports {xiref vbn xpark vbn xvcmb vbn xota vbn xvcr vbn xalc vbn}}
        pg   {pin 0 width 1.0 ports {xiref pg xpark pg xalc pg}}
        rdy  {pin 0 width 1.0 ports {xpark rdy xota rdy}}
        rdyb {pin 0 width 1.0 ports {xpark rdyb xvcr rdyb xalc rdyb}}
        vcm  {pin 1 width 1.0 ports {xpark vcm xota inp xvcmb vcm xalc vcm}}
        vcmt {pin 0 width 1.0 ports {xpark vcmt xvcmb fb xvcmb out xvcr vcmt xalc vcmt}}
        iin  {pin 1 width 1.0 ports {xpark iin xota inn xvcr iin xcf iin xalc iin}}
        vout {pin 1 width 1.0 ports {xpark vout xota out xvcr vout xcf vout xalc vout}}
        vc   {pin 1 width 1.0 ports {xvcr vc}}
        amb  {pin 1 width 1.0 ports {xalc amb}}
    }

    # Channel tracks: Metal3 along x, pitch for a 1 um track; wide tracks take more
    variable space 1.0
    variable margin 3.0
}

# Pads of a net: {x1 y1 x2 y2 side} for each leaf port
proc top::pads {net} {
    variable nets
    variable placed
    set pads {}
    foreach {inst port} [dict get $nets $net ports] {
        lassign [lay::term $inst $port] x1 y1 x2 y2
        lassign [dict get $placed $inst] bx1 by1 bx2 by2
        if {abs($y2 - $by2) < 0.05} {
            set side top
        } elseif {abs($y1 - $by1) < 0.05} {
            set side bottom
        } else {
            error "top: pad $inst/$port at $x1 $y1 $x2 $y2 is on neither edge of $inst"
        }
        lappend pads [list $x1 $y1 $x2 $y2 $side $inst $port]
    }
    return $pads
}

# Pack net intervals onto tracks, left-edge first; returns net -> track index
proc top::pack {intervals} {
    variable space
    set order [lsort -real -index 1 $intervals]
    set ends {}
    set tracks [dict create]
    foreach item $order {
        lassign $item net x1 x2 width
        set placed 0
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t 0] + $space < $x1 && [lindex $ends $t 1] == $width} {
                lset ends $t 0 $x2
                dict set tracks $net $t
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend ends [list $x2 $width]
            dict set tracks $net [expr {[llength $ends] - 1}]
        }
    }
    return [list $tracks [lmap e $ends {lindex $e 1}]]
}

# Track centre lines of a channel, going away from the cells
proc top::track_y {widths start direction} {
    variable space
    set ys {}
    set y $start
    foreach w $widths {
        set y [expr {$y + $direction * ($w / 2.0)}]
        lappend ys $y
        set y [expr {$y + $direction * ($w / 2.0 + $space)}]
    }
    return [list $ys $y]
}

proc draw_dalvane {} {
    set margin $top::margin

    # Draw the leaves
    foreach {inst cell} $top::row {
        puts "dalvane: drawing $cell"
        draw_$cell
    }

    # Place the leaves in a row, bottoms aligned
    lay::start dalvane
    set x 0.0
    set top::placed [dict create]
    foreach {inst cell} $top::row {
        lay::instance $cell $inst $x 0
        set box [lay::bbox $inst]
        dict set top::placed $inst $box
        set x [expr {[lindex $box 2] + $top::gap}]
    }
    set row_top 0.0
    set row_left Inf
    set row_right -Inf
    dict for {inst box} $top::placed {
        set row_top [expr {max($row_top, [lindex $box 3])}]
        set row_left [expr {min($row_left, [lindex $box 0])}]
        set row_right [expr {max($row_right, [lindex $box 2])}]
    }

    # Risers: Metal4 columns in the gaps between leaves
    set risers {}
    set previous ""
    foreach {inst cell} $top::row {
        set box [dict get $top::placed $inst]
        if {$previous ne ""} {
            set left [lindex $previous 2]
            set right [lindex $box 0]
            for {set rx [expr {$left + 2.0}]} {$rx <= $right - 2.0} {set rx [expr {$rx + 2.5}]} {
                lappend risers $rx
            }
        }
        set previous $box
    }

    # Gather pads and the channel intervals of each net
    set top_intervals {}
    set bottom_intervals {}
    set pads [dict create]
    set spans [dict create]
    dict for {net info} $top::nets {
        set list [top::pads $net]
        dict set pads $net $list
        set width [dict get $info width]
        foreach side {top bottom} {
            set xs {}
            foreach pad $list {
                lassign $pad x1 y1 x2 y2 s
                if {$s eq $side} { lappend xs $x1 $x2 }
            }
            dict set spans $net $side $xs
        }
    }

    # A net with pads on both sides gets a riser, which its tracks must reach
    set riser_of [dict create]
    dict for {net info} $top::nets {
        set tx [dict get $spans $net top]
        set bx [dict get $spans $net bottom]
        if {[llength $tx] && [llength $bx]} {
            set all [concat $tx $bx]
            set centre [expr {([tcl::mathfunc::min {*}$all] + [tcl::mathfunc::max {*}$all]) / 2.0}]
            set best ""
            foreach rx $risers {
                if {$best eq "" || abs($rx - $centre) < abs($best - $centre)} { set best $rx }
            }
            if {$best eq ""} { error "top: no riser left for $net" }
            set risers [lsearch -all -inline -not -exact $risers $best]
            dict set riser_of $net $best
            puts "dalvane: $net rises at x = [format %.1f $best]"
            dict set spans $net top [concat $tx $best $best]
            dict set spans $net bottom [concat $bx $best $best]
        }
    }

    foreach side {top bottom} {
        set intervals {}
        dict for {net info} $top::nets {
            set xs [dict get $spans $net $side]
            if {![llength $xs]} continue
            lappend intervals [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [dict get $info width]]
        }
        lassign [top::pack $intervals] tracks widths
        if {$side eq "top"} {
            lassign [top::track_y $widths [expr {$row_top + $margin}] 1] ys edge
        } else {
            lassign [top::track_y $widths [expr {-$margin}] -1] ys edge
        }
        dict set channel $side [list $tracks $ys]
        puts "dalvane: $side channel, [llength $widths] tracks"
    }

    # Draw each net: tracks, stubs to the pads, risers; a pin's label sits at its track's left end
    set labelled [dict create]
    dict for {net info} $top::nets {
        set width [dict get $info width]
        set stub [expr {min($width, 2.0)}]
        set cut [expr {$stub - 0.4}]
        foreach side {top bottom} {
            set xs [dict get $spans $net $side]
            if {![llength $xs]} continue
            lassign [dict get $channel $side] tracks ys
            set ty [lindex $ys [dict get $tracks $net]]
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            lay::rect metal3 [expr {$x1 - $stub / 2.0}] [expr {$ty - $width / 2.0}] [expr {$x2 + $stub / 2.0}] [expr {$ty + $width / 2.0}]
            foreach pad [dict get $pads $net] {
                lassign $pad px1 py1 px2 py2 s
                if {$s ne $side} continue
                set cx [expr {($px1 + $px2) / 2.0}]
                set py [expr {$side eq "top" ? $py2 - 1.0 : $py1 + 1.0}]
                lay::rect metal2 [expr {$cx - $stub / 2.0}] [expr {min($py, $ty)}] [expr {$cx + $stub / 2.0}] [expr {max($py, $ty)}]
                lay::via 2 3 $cx $ty $cut
            }
            if {[dict exists $riser_of $net]} {
                set rx [dict get $riser_of $net]
                lay::via 3 4 $rx $ty 0.6
            }
            if {[dict get $info pin] && ![dict exists $labelled $net]} {
                lay::port $net metal3 [expr {$x1 - $stub / 2.0}] [expr {$ty - $width / 2.0}] [expr {$x1 + $stub / 2.0}] [expr {$ty + $width / 2.0}]
                dict set labelled $net 1
            }
        }
        if {[dict exists $riser_of $net]} {
            set rx [dict get $riser_of $net]
            set ty [lindex [dict get $channel top] 1 [dict get [lindex [dict get $channel top] 0] $net]]
            set by [lindex [dict get $channel bottom] 1 [dict get [lindex [dict get $channel bottom] 0] $net]]
            lay::rect metal4 [expr {$rx - 0.5}] [expr {$by - 0.5}] [expr {$rx + 0.5}] [expr {$ty + 0.5}]
        }
    }
    puts "dalvane: placed and wired"
}
