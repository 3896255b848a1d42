# vcmb layout

source [file join [file dirname [file normalize [info script]]] ota.tcl]

namespace eval vcmb {
    # Left trunks (x centres): vss 1.0 (2 wide), fb, d2, x1, tail; the devices start at x0
    variable left {fb 3.0 d2 4.4 x1 5.8 tail 7.2}
    variable x0 8.8

    # Right trunks and risers, offsets from the right dummies' outer edge
    variable right {tail 1.2 x1 2.6 d2 4.0 vcm 5.4 pdb 7.0 vdd 9.5}

    # Lanes above the pair, bottom up: the nets that cross from one side to the other
    variable lanes {vcm 83.6 fb 84.8 d2 86.0 x1 87.2}
    variable ytop 89.0
}

# Trunk x of a net on one side
proc vcmb::trunk {side net} {
    variable left
    variable right
    variable xright
    if {$side eq "left"} { return [dict get $left $net] }
    return [expr {$xright + [dict get $right $net]}]
}

proc vcmb::lane {net} {
    variable lanes
    return [dict get $lanes $net]
}

# Metal2 trunk from y1 to y2 with a via at each end
proc vcmb::riser {x y1 y2} {
    lay::wire metal2 0.8 $x $y1 $x $y2
    lay::via 1 2 $x $y1
    lay::via 1 2 $x $y2
}

# One pair row: dummy, two 8-finger halves, dummy; returns the names of the halves
proc vcmb::pair_row {y left right tag} {
    set x $vcmb::x0
    ota::dummy dl$tag $x $y
    set x [expr {[lindex [ota::get dl$tag box] 2] + 1.0}]
    ota::mos $left sg13_hv_nmos $x $y 10 12 8
    set x [expr {[lindex [ota::get $left box] 2] + 1.0}]
    ota::mos $right sg13_hv_nmos $x $y 10 12 8
    set x [expr {[lindex [ota::get $right box] 2] + 1.0}]
    ota::dummy dr$tag $x $y
    foreach m [list $left $right] { ota::buses $m 0.8 0 }
    ota::bridge dl$tag $left
    ota::bridge $left $right
    ota::bridge $right dr$tag

    # Join the two halves' tail buses under the gap
    set far [expr {[ota::get $left near] - 1.3}]
    lay::wire metal2 0.8 [ota::col $left 8] $far [ota::col $right 0] $far
}

# Gate bus height of a MOS
proc vcmb::gate_bus {name} {
    return [expr {[lindex [ota::get $name box] 3] + 0.5}]
}

# Gate pad on the top edge: the upper row's gate bus and the lower row's lane up to a 2 x 2 um pad
proc vcmb::gate_pad {name x gate ytop} {
    lay::via 1 2 $x $gate
    lay::via 1 2 $x [vcmb::lane $name]
    lay::rect metal2 [expr {$x - 0.4}] $gate [expr {$x + 0.4}] $ytop
    lay::rect metal2 [expr {$x - 1.0}] [expr {$ytop - 2.0}] [expr {$x + 1.0}] $ytop
    lay::port $name metal2 [expr {$x - 1.0}] [expr {$ytop - 2.0}] [expr {$x + 1.0}] $ytop
}

proc draw_vcmb {} {
    lay::start vcmb
    set x0 $vcmb::x0

    # Tail and sink, bottom row, with the vss bus under them
    set yb 6.2
    ota::mos m5 sg13_hv_nmos $x0 $yb 2 4 1
    set x7 [expr {[lindex [ota::get m5 box] 2] + 3.0}]
    ota::mos m7 sg13_hv_nmos $x7 $yb 2 4 3
    ota::buses m5 2.0 1
    ota::buses m7 2.0 1
    set near_b [ota::get m5 near]
    set gate_b [vcmb::gate_bus m5]

    # PMOS row: mirror M3, M4, output M6, hold M8, then Rz laid along x
    set yp 36.6
    ota::mos m3 sg13_hv_pmos $x0 $yp 10 20 4
    set x [expr {[lindex [ota::get m3 box] 2] + 2.4}]
    ota::mos m4 sg13_hv_pmos $x $yp 10 20 4
    set x [expr {[lindex [ota::get m4 box] 2] + 2.9}]
    ota::mos m6 sg13_hv_pmos $x $yp 6 2 8
    set x [expr {[lindex [ota::get m6 box] 2] + 2.9}]
    ota::mos m8 sg13_hv_pmos $x $yp 1 0.5 1 50
    foreach m {m3 m4 m6 m8} { ota::buses $m 2.0 1 }
    set near_p [ota::get m3 near]
    set xrz [expr {[lindex [ota::get m8 box] 2] + 2.4}]
    lay::device rz rhigh $xrz [expr {$near_p - 0.5}] w 1 l 22 b 0 bar 0 guard 0
    select cell rz
    rotate 90
    lassign [box values] rx1 ry1
    move [expr {$xrz - $rx1}]um [expr {$near_p - 0.5 - $ry1}]um
    lassign [lay::bbox rz] rx1 ry1 rx2 ry2

    # Input pair as a cross-coupled quad: M2 left and M1 right in the lower row, M1 left and
    # M2 right in the upper row, so both halves of each device share one centroid
    set y1 53.4
    set y2 69.6
    vcmb::pair_row $y1 m2a m1a 1
    vcmb::pair_row $y2 m1b m2b 2
    set vcmb::xright [lindex [ota::get dr2 box] 2]
    set near1 [ota::get m1a near]
    set near2 [ota::get m1b near]
    set far1 [expr {$near1 - 1.3}]
    set far2 [expr {$near2 - 1.3}]
    set gate1 [vcmb::gate_bus m1a]
    set gate2 [vcmb::gate_bus m1b]
    set ytop $vcmb::ytop
    puts "vcmb: right edge of the pair [format %.2f $vcmb::xright]"

    # Miller capacitor: four 24 um units in a row, left of the out column
    # The generator joins no plates in a one-row array; TopMetal1 and Metal5 bars do.
    set xout [expr {([lindex [ota::get m6 box] 0] + [lindex [ota::get m6 box] 2]) / 2.0}]
    lay::device cc cap_cmim 0 3.4 w 24 l 24 nx 4 ny 1
    lassign [lay::bbox cc] cx1 cy1 cx2 cy2
    select cell cc
    move [expr {$xout - 3.0 - $cx2}]um 0
    select clear
    lassign [lay::bbox cc] cx1 cy1 cx2 cy2
    set ccx [expr {($cx1 + $cx2) / 2.0}]
    set ccy [expr {($cy1 + $cy2) / 2.0}]
    foreach k {-3 -1 1 3} {
        set tx [expr {$ccx + $k * 12.9}]
        lay::rect metal6 [expr {$tx - 0.82}] [expr {$ccy + 11.5}] [expr {$tx + 0.82}] [expr {$ccy + 13.5}]
        lay::rect metal5 [expr {$tx - 0.5}] [expr {$ccy - 13.5}] [expr {$tx + 0.5}] [expr {$ccy - 12.4}]
    }

    # Top plates: TopMetal1 bar out to a via stack beside the far end of Rz
    set xz [expr {$rx2 + 0.3}]
    set yz [expr {$ccy + 15.0}]
    lay::rect metal6 [expr {$ccx - 39.52}] [expr {$ccy + 13.5}] [expr {$xz + 1.5}] [expr {$ccy + 16.5}]
    lay::via 1 6 $xz $yz 2.0

    # Bottom plates: Metal5 bar to a via stack over the out pad
    set yo [expr {$ccy - 14.5}]
    lay::rect metal5 [expr {$ccx - 39.2}] [expr {$ccy - 15.5}] [expr {$xout + 1.0}] [expr {$ccy - 13.5}]
    lay::via 1 5 $xout $yo 2.0

    # vss: pad, trunk up the left edge, bottom bus, dummy rings
    ota::vss_pad {dl1 dl2} $near_b 3

    # vbn: gate buses of M5 and M7, down the gap between them to the pad
    set xvbn [expr {([lindex [ota::get m5 box] 2] + [lindex [ota::get m7 box] 0]) / 2.0}]
    ota::vbn_pad 1 $xvbn $gate_b

    # out: M7 drains under the plates, M6 drains, the bottom plates; pad below the via stack
    lay::wire metal1 0.6 [ota::col m7 1] $near_b $xout $near_b
    lay::wire metal1 0.6 $xout $yo $xout $near_p
    lay::rect metal2 [expr {$xout - 1.0}] 0 [expr {$xout + 1.0}] [expr {$yo + 1.0}]
    lay::port out metal2 [expr {$xout - 1.0}] 0 [expr {$xout + 1.0}] 2.0

    # tail: M5 drain up the left trunk to the lower row, the two rows joined at the right
    set xtail [vcmb::trunk left tail]
    set xtail_r [vcmb::trunk right tail]
    lay::wire metal1 0.6 $xtail $near_b [ota::col m5 1] $near_b
    lay::via 1 2 $xtail $near_b
    lay::wire metal2 0.8 $xtail $near_b $xtail $far1
    lay::wire metal2 0.8 $xtail $far1 [ota::col m2a 0] $far1
    lay::wire metal2 0.8 [ota::col m1a 8] $far1 $xtail_r $far1
    lay::wire metal2 0.8 [ota::col m2b 8] $far2 $xtail_r $far2
    lay::wire metal2 0.8 $xtail_r $far1 $xtail_r $far2

    # d2: M3 drains and the mirror gates, M2a drains (lower left), M2b drains (upper right)
    set gate_p [vcmb::gate_bus m3]
    set xd2 [vcmb::trunk left d2]
    set xd2_r [vcmb::trunk right d2]
    lay::wire metal1 0.6 $xd2 $near1 [ota::col m2a 1] $near1
    lay::wire metal1 0.6 $xd2 $near_p [ota::col m3 1] $near_p
    lay::wire metal1 0.6 $xd2 $gate_p [ota::col m4 4] $gate_p
    foreach y [list $near1 $near_p $gate_p] { lay::via 1 2 $xd2 $y }
    vcmb::riser $xd2 $near_p [vcmb::lane d2]
    lay::wire metal1 0.6 [ota::col m2b 7] $near2 $xd2_r $near2
    vcmb::riser $xd2_r $near2 [vcmb::lane d2]

    # x1: M4 drains, M8 drain, M6 gates and Rz; M1a drains (lower right) drop onto the M6
    # gate bus; M1b drains (upper left) come round over the top
    set gate6 [vcmb::gate_bus m6]
    set xa [expr {([lindex [ota::get m4 box] 2] + [lindex [ota::get m6 box] 0]) / 2.0}]
    set xb [expr {([lindex [ota::get m6 box] 2] + [lindex [ota::get m8 box] 0]) / 2.0}]
    ota::x1_bus $xa $xb $near_p $gate6 $rx1 $xout $near1
    set xx1 [vcmb::trunk left x1]
    set xx1_r [vcmb::trunk right x1]
    lay::wire metal1 0.6 $xx1 $near2 [ota::col m1b 1] $near2
    vcmb::riser $xx1 $near2 [vcmb::lane x1]
    lay::wire metal1 0.6 [ota::col m1a 7] $near1 $xx1_r $near1
    vcmb::riser $xx1_r $near1 [vcmb::lane x1]

    # z: far end of Rz down to the top plates' via stack
    lay::wire metal1 0.6 $xz $yz $xz $near_p
    lay::rect metal1 [expr {$rx2 - 0.335}] [expr {$near_p - 0.48}] $xz [expr {$near_p + 0.48}]

    # fb: M2a gates out to the left trunk, M2b gates straight up to the pad
    set xfb [vcmb::trunk left fb]
    lay::wire metal1 0.6 $xfb $gate1 [ota::col m2a 0] $gate1
    vcmb::riser $xfb $gate1 [vcmb::lane fb]
    set xfb_pad [ota::col m2b 4]
    vcmb::gate_pad fb $xfb_pad $gate2 $ytop

    # vcm: M1b gates straight up to the pad, M1a gates out to the right trunk
    set xvcm_pad [ota::col m1b 4]
    vcmb::gate_pad vcm $xvcm_pad $gate2 $ytop
    set xvcm [vcmb::trunk right vcm]
    lay::wire metal1 0.6 [ota::col m1a 8] $gate1 $xvcm $gate1
    vcmb::riser $xvcm $gate1 [vcmb::lane vcm]

    # Lanes over the pair
    lay::wire metal1 0.6 $xvcm_pad [vcmb::lane vcm] $xvcm [vcmb::lane vcm]
    lay::wire metal1 0.6 $xfb [vcmb::lane fb] $xfb_pad [vcmb::lane fb]
    lay::wire metal1 0.6 $xd2 [vcmb::lane d2] $xd2_r [vcmb::lane d2]
    lay::wire metal1 0.6 $xx1 [vcmb::lane x1] $xx1_r [vcmb::lane x1]

    # pdb: M8 gate along the channel, up the right edge
    set gate8 [vcmb::gate_bus m8]
    set xpdb [vcmb::trunk right pdb]
    lay::wire metal1 0.6 [ota::col m8 0] $gate8 $xpdb $gate8
    lay::via 1 2 $xpdb $gate8
    lay::wire metal2 0.8 $xpdb $gate8 $xpdb [expr {$ytop - 0.4}]
    lay::rect metal2 [expr {$xpdb - 1.0}] [expr {$ytop - 2.0}] [expr {$xpdb + 1.0}] $ytop
    lay::port pdb metal2 [expr {$xpdb - 1.0}] [expr {$ytop - 2.0}] [expr {$xpdb + 1.0}] $ytop

    # vdd: PMOS bus out to the right edge and up to the pad
    set xvdd [vcmb::trunk right vdd]
    set far_p [expr {$near_p - 1.9}]
    lay::rect metal2 [expr {[ota::col m3 0] - 1.08}] [expr {$far_p - 1.0}] [expr {$xvdd + 1.0}] [expr {$far_p + 1.0}]
    lay::rect metal2 [expr {$xvdd - 1.0}] [expr {$far_p - 1.0}] [expr {$xvdd + 1.0}] $ytop
    lay::rect metal2 [expr {$xvdd - 1.0}] [expr {$ytop - 2.0}] [expr {$xvdd + 3.0}] $ytop
    lay::port vdd metal2 [expr {$xvdd - 1.0}] [expr {$ytop - 2.0}] [expr {$xvdd + 3.0}] $ytop

    select top cell
    puts "vcmb: bounding box [box values]"
}
