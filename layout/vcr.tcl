# vcr layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval vcr {
    # Column of 40u-long PMOS units, bottom to top: instance, width, role.
    # Every active unit is a 3.25u half, so M1, M2 and the replica are built of one device (two
    # 3.25u halves in parallel carry 1.1 to 1.5 % more than one 6.5u unit). The order is
    # mirror-symmetric, so M1, M2 and the replica share one centroid in the middle. M1 sits
    # next to M2 (their square terms cancel), and M1's halves lie about as far from the centre
    # as the replica's (20.9 and 21.7 um rms), so a curved gradient moves M1 and Mr alike.
    # The dummies at both ends give the end units the same surroundings as the inner ones.
    variable column {
        Dm1 6.5 dummy
        Mr1a 3.25 mr
        Mr1b 3.25 mr
        M1a 3.25 m1
        M2a 3.25 m2
        Mr2a 3.25 mr
        Mr2b 3.25 mr
        Mr3a 3.25 mr
        Mr3b 3.25 mr
        M2b 3.25 m2
        M1b 3.25 m1
        Mr4a 3.25 mr
        Mr4b 3.25 mr
        Dm2 6.5 dummy
    }

    # Unit geometry (generator, guard 1): n-well 42.94 wide and W + 2.72 tall, centre xc.
    # The units are stacked at that pitch, so their wells abut and merge, all on iin.
    variable length 40
    variable xc 21.47
    variable right 42.94

    # Vertical buses, metal1 (x1 x2): drains and gates on the left, sources on the right.
    # vc runs between g1 and t so that t, which swings with the output, does not lie
    # beside g1. The iin bus covers the right side of every guard ring.
    variable bus {
        g1  {-5.4 -4.8}
        vc  {-3.8 -3.2}
        t   {-2.2 -1.2}
        iin {42.09 44.09}
        rs  {45.14 46.14}
    }

    # Cell outline: pads touch the top and bottom edges
    variable top 93.2
    variable bottom -19.0
}

# Centre x of a bus
proc vcr::at {net} {
    variable bus
    lassign [dict get $bus $net] x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

# Metal1 bus from y1 to y2
proc vcr::bus {net y1 y2} {
    variable bus
    lassign [dict get $bus $net] x1 x2
    lay::rect metal1 $x1 $y1 $x2 $y2
}

# Metal2 stub at height y from x to a bus, with its via
proc vcr::stub {net x y {w 0.5}} {
    set b [vcr::at $net]
    set h [expr {$w / 2.0}]
    lay::rect metal2 [expr {min($x, $b) - 0.25}] [expr {$y - $h}] [expr {max($x, $b) + 0.25}] [expr {$y + $h}]
    lay::via 1 2 $b $y
}

# Metal2 pad on the outline, joined to the metal1 bus below it by a via array
proc vcr::pad {name x1 y1 x2 y2 {via 1}} {
    lay::rect metal2 $x1 $y1 $x2 $y2
    if {$via} {
        lay::via 1 2 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 1.6
    }
    lay::port $name metal2 $x1 $y1 $x2 $y2
}

# One column unit with its lower edge at y; returns its centre y
proc vcr::unit {name w y role} {
    variable length
    variable xc
    lay::device $name sg13_hv_pmos 0 $y w $w l $length nf 1 guard 1
    set yc [expr {$y + $w / 2.0 + 1.36}]
    set hw [expr {$w / 2.0}]
    set xd [expr {$xc - $length / 2.0 - 0.19}]
    set xs [expr {$xc + $length / 2.0 + 0.19}]
    set gate_top [expr {$yc + $hw + 0.075}]

    # Stop if the generator no longer puts the drain where the wiring expects it
    lassign [lay::term $name D] x y
    if {abs($x - $xd) > 0.01 || abs($y - $yc) > 0.01} {
        error "vcr: $name drain label at $x $y, expected $xd $yc"
    }

    switch -- $role {
        dummy {
            # Tie drain, source and gate to the guard ring (iin) in metal1. The bridges stop
            # 0.3 short of the diffusion ends to keep wide metal1 0.22 from the gate strips.
            lay::rect metal1 [expr {$xc - 20.78}] [expr {$yc - $hw + 0.3}] [expr {$xc - 20.04}] [expr {$yc + $hw - 0.3}]
            lay::rect metal1 [expr {$xc + 20.04}] [expr {$yc - $hw + 0.3}] [expr {$xc + 20.78}] [expr {$yc + $hw - 0.3}]
            lay::rect metal1 [expr {$xc - 19.9}] [expr {$yc + $hw + 0.115}] [expr {$xc + 19.9}] [expr {$yc + $hw + 0.67}]
        }
        mr {
            # Diode: join the drain strip to the top gate strip, then drain to g1, source to rs
            lay::rect metal2 [expr {$xd - 0.1}] [expr {$yc + $hw - 0.6}] [expr {$xd + 0.69}] [expr {$gate_top + 0.29}]
            vcr::stub g1 $xd $yc
            vcr::stub rs $xs $yc
        }
        m1 - m2 {
            # Drain to t, source onto the iin bus, gate runner above the unit
            vcr::stub t $xd $yc
            lay::rect metal1 [expr {$xc + 20.04}] [expr {$yc - $hw + 0.3}] [expr {$xc + 20.78}] [expr {$yc + $hw - 0.3}]
            set net [expr {$role eq "m1" ? "g1" : "vc"}]
            lay::rect metal2 [expr {$xc - 16}] $gate_top [expr {$xc - 12}] [expr {$yc + $hw + 1.115}]
            set yr [expr {$yc + $hw + 0.865}]
            lay::rect metal2 [expr {[vcr::at $net] - 0.25}] [expr {$yr - 0.25}] [expr {$xc - 12}] [expr {$yr + 0.25}]
            lay::via 1 2 [vcr::at $net] $yr
        }
    }
    return $yc
}

proc draw_vcr {} {
    lay::start vcr
    set right $vcr::right

    # Matched column
    set y 0.0
    foreach {name w role} $vcr::column {
        set yc [vcr::unit $name $w $y $role]
        dict set centre $name $yc
        dict set width $name $w
        set y [expr {$y + $w + 2.72}]
    }
    set column_top $y
    puts "vcr: column 0 0 $right $column_top"

    # Replica switch, right of the rs bus so that its drain faces rs; a metal1 strap under
    # the rs jog ties its guard ring to the iin bus
    set xw [expr {$right + 5.06}]
    set yw -5.5
    lay::device Msw sg13_hv_pmos [expr {$xw - 1.97}] [expr {$yw - 2.36}] w 2 l 1 nf 1 guard 1
    lay::rect metal1 [lindex [dict get $vcr::bus iin] 0] [expr {$yw - 1.1}] [expr {$xw - 1.12}] [expr {$yw - 0.5}]
    set xr [vcr::at rs]
    lay::rect metal2 [expr {$xr - 0.25}] [expr {$yw - 0.25}] [expr {$xw - 0.59}] [expr {$yw + 0.25}]
    lay::rect metal2 [expr {$xr - 0.25}] [expr {$yw - 0.25}] [expr {$xr + 0.25}] [expr {$yw + 2.55}]
    lay::via 1 2 $xr [expr {$yw + 2.3}]

    # Bias and clamp NMOS, stacked at the foot of g1, both drains facing the g1 bus.
    # Sources are bridged to their guard rings, a metal1 strap joins the two rings, and the
    # vss bus covers the right side of the Mrs ring.
    # Mrs runs under the column; its drain and gate contacts keep their place from the left.
    set xn -4.4
    set yn -10.1
    set wrs 4
    set lrs 40
    lay::device Mrs sg13_hv_nmos $xn $yn w $wrs l $lrs nf 1 guard 1
    set xrs [expr {$xn + $lrs + 1.16}]
    set yrs [expr {$yn + ($wrs + 2.1) / 2.0}]
    set yrs_top [expr {$yn + $wrs + 2.1}]
    lay::device Mcl sg13_hv_nmos $xn -15.1 w 1 l 1 nf 1 guard 1
    set xcl [expr {$xn + 1.66}]
    set ycl -13.55
    vcr::stub g1 [expr {$xn + 0.97}] $yrs
    vcr::stub g1 [expr {$xcl - 0.69}] $ycl
    set hrs [expr {$wrs / 2.0 - 0.1}]
    lay::rect metal1 [expr {$xrs + 0.04}] [expr {$yrs - $hrs}] [expr {$xrs + 0.78}] [expr {$yrs + $hrs}]
    lay::rect metal1 [expr {$xcl + 0.54}] [expr {$ycl - 0.4}] [expr {$xcl + 1.28}] [expr {$ycl + 0.4}]
    lay::rect metal1 [expr {$xcl - 1.28}] [expr {$ycl + 1.01}] [expr {$xcl - 0.98}] [expr {$yn + 0.54}]
    set vss_x1 [expr {$xrs + 0.62}]
    set vss_x2 [expr {$vss_x1 + 2.0}]
    lay::rect metal1 $vss_x1 $vcr::bottom $vss_x2 [expr {$yrs_top - 0.38}]

    # Divider: three straight 4u rhigh bars side by side, s and t ends at the bottom.
    # Ra1 is the outermost bar so that vout stays far from g1.
    set xb [expr {$right + 6.5}]
    set xa2 [expr {$xb + 6.4}]
    set xa1 [expr {$xa2 + 6.4}]
    lay::device Rb rhigh [expr {$xb - 2}] 0 w 4 l 52.94 bar 0 guard 0
    lay::device Ra2 rhigh [expr {$xa2 - 2}] 0 w 4 l 1.2 bar 0 guard 0
    lay::device Ra1 rhigh [expr {$xa1 - 2}] 0 w 4 l 62.06 bar 0 guard 0
    set rb_top [expr {52.94 + 0.86}]
    set ra2_top [expr {1.2 + 0.86}]
    set ra1_top [expr {62.06 + 0.86}]

    # Node t: Rb foot, Ra2 head, and the track under the column to the t bus
    lay::rect metal2 [expr {$xb - 1.93}] -0.5 [expr {$xb + 3.7}] 0.375
    lay::rect metal2 [expr {$xb + 2.7}] -0.5 [expr {$xb + 3.7}] [expr {$ra2_top - 0.005}]
    lay::rect metal2 [expr {$xb + 2.7}] [expr {$ra2_top - 0.375}] [expr {$xa2 + 1.93}] [expr {$ra2_top - 0.005}]
    lay::rect metal2 [expr {$xb - 1}] -2.0 [expr {$xb + 1}] -0.5
    lay::rect metal2 [expr {[vcr::at t] - 0.5}] -2.0 [expr {$xb + 1}] -1.0
    lay::via 1 2 [vcr::at t] -1.5

    # Node s: Ra2 and Ra1 feet, down between the bars and across to the switch source
    lay::rect metal2 [expr {$xa2 - 1.93}] -0.5 [expr {$xa1 + 1.93}] 0.375
    lay::rect metal2 [expr {$xa2 + 2.7}] -5.8 [expr {$xa2 + 3.7}] -0.5
    lay::rect metal2 [expr {$xw + 0.59}] [expr {$yw - 0.3}] [expr {$xa2 + 3.7}] [expr {$yw + 0.3}]

    # rdyb: clamp gate to switch gate along the foot of the cell
    lay::rect metal2 [expr {$xcl - 0.18}] -16.0 [expr {$xcl + 0.18}] [expr {$ycl - 0.65}]
    lay::rect metal2 [expr {$xcl - 0.18}] -16.3 [expr {$xw + 0.18}] -15.7
    lay::rect metal2 [expr {$xw - 0.18}] -17.0 [expr {$xw + 0.18}] [expr {$yw - 1.1}]

    # vbn: bias gate out to the left of g1
    lay::rect metal2 [expr {$xn + 2.4}] -11.25 [expr {$xn + 2.76}] [expr {$yn + 0.9}]
    lay::rect metal2 -7.0 -11.25 [expr {$xn + 2.76}] -10.75

    # Buses
    vcr::bus g1 [expr {$ycl - 0.25}] [expr {[dict get $centre Mr4b] + 0.25}]
    vcr::bus vc [expr {[dict get $centre M2a] + [dict get $width M2a] / 2.0 + 0.615}] $vcr::top
    vcr::bus t -2.0 [expr {[dict get $centre M1b] + 0.25}]
    vcr::bus iin [expr {$yw - 1.1}] $vcr::top
    vcr::bus rs [expr {$yw + 2.0}] [expr {[dict get $centre Mr4b] + 0.25}]

    # Wires from the bar heads to the top pads
    lay::rect metal2 [expr {$xb - 1}] [expr {$rb_top - 0.375}] [expr {$xb + 1}] $vcr::top
    lay::rect metal2 [expr {$xa1 - 1}] [expr {$ra1_top - 0.375}] [expr {$xa1 + 1}] $vcr::top

    # Ports
    set top $vcr::top
    set foot $vcr::bottom
    set pad_top [expr {$top - 2}]
    set pad_foot [expr {$foot + 2}]
    set xv [vcr::at vc]
    set xi [vcr::at iin]
    vcr::pad vc [expr {$xv - 1}] $pad_top [expr {$xv + 1}] $top
    vcr::pad iin [expr {$xi - 1}] $pad_top [expr {$xi + 1}] $top
    vcr::pad vcmt [expr {$xb - 1}] $pad_top [expr {$xb + 1}] $top 0
    vcr::pad vout [expr {$xa1 - 1}] $pad_top [expr {$xa1 + 1}] $top 0
    lay::rect metal2 -8.0 $foot -6.0 -10.75
    vcr::pad vbn -8.0 $foot -6.0 $pad_foot 0
    vcr::pad vss $vss_x1 $foot $vss_x2 $pad_foot
    vcr::pad rdyb [expr {$xw - 1}] $foot [expr {$xw + 1}] $pad_foot 0

    select top cell
    puts "vcr: outline [box values]"
    select clear
}
