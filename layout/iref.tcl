# iref layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc draw_iref {} {
    lay::start iref
    rows::reset

    # Rows and channel: seven tracks between an 18.1 um NMOS row and an 18.7 um PMOS row
    set yN 2.2
    set yTop 47.62
    rows::channel 21.5 1.0 {vbn pg pd pdb sx st ns}
    rows::rails 0 [expr {$yN - 0.2}] [expr {$yTop + 0.2}] [expr {$yTop + 2.2}]

    # NMOS row: M1 in the middle of the four M2 units, dummies at the ends, all
    # one way round so that the ratio of four holds against gradients
    set x 2.4
    foreach {name d g s} {
        dn1 vss vss vss  m2a pg vbn ns  m2b pg vbn ns  m1 vbn vbn vss
        m2c pg vbn ns  m2d pg vbn ns  dn2 vss vss vss
    } {
        set x [rows::nmos $name $x $yN 16 32 $d $g $s]
    }

    # Power-down and start-up devices, at the end of the row so the units see only units
    set x [rows::nmos mpn $x $yN 1 0.45 vbn pd vss]
    set x [rows::nmos me $x $yN 1 0.45 sx pdb vss]
    set x [rows::nmos md $x $yN 2 4 st vbn vss]
    # Ms is long so that the start-up kick stays near 3 uA
    set x [rows::nmos ms $x $yN 0.5 20 pg st sx]
    set xNend $x

    # PMOS row: M3 and M4 as two 16u units each (the generator takes no 32u by 32u device),
    # M3 M4 M4 M3 between dummies so that both share one centroid
    set x 2.4
    foreach {name d g s} {
        dp1 vdd vdd vdd  m3a pg pg vdd  m4a vbn pg vdd  m4b vbn pg vdd
        m3b pg pg vdd  dp2 vdd vdd vdd
    } {
        set x [rows::pmos $name $x $yTop 16 32 $d $g $s]
    }
    set x [rows::pmos mpp $x $yTop 1 0.45 pg pdb vdd]
    set x [rows::pmos mpre $x $yTop 1 0.45 st pdb vdd]

    # Cst from st to vdd, beside the preset device
    set xc [expr {$x + 1.0}]
    rows::mim cst $xc 36.0 6 6 st vdd

    # Ports on the bottom edge, lowest channel track first
    set xp [expr {$xNend + 1.0}]
    foreach net {vbn pg pd pdb} {
        rows::port_down $net $xp
        set xp [expr {$xp + 3.0}]
    }

    # R1 straight, from the ns track to the vss rail
    rows::resistor r1 [expr {$xp + 1.0}] 0.3 1 44 ns vss

    rows::finish
    rows::supply_ports 4.0
}
