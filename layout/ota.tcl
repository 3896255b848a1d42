# ota layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval ota {
    variable geo
}

# Place a MOS with its guard ring; return its name
# Source/drain columns leave on Metal2 through the bottom of the ring, gates on
# Metal2 through the top; cov shortens the column vias where fingers are narrow.
proc ota::mos {name generator x y w l nf {cov 100}} {
    variable geo
    lay::device $name $generator $x $y w $w l $l nf $nf guard 1 conn_gates 1 \
        viagate 0 viasrc $cov viadrn $cov
    lassign [lay::bbox $name] x1 y1 x2 y2
    set edge [expr {[string match *pmos $generator] ? 1.28 : 0.97}]
    set cy [expr {($y1 + $y2) / 2.0}]
    dict set geo($name) nf $nf
    dict set geo($name) pitch [expr {$l + 0.38}]
    dict set geo($name) col0 [expr {$x1 + $edge}]
    dict set geo($name) cy $cy
    dict set geo($name) gate [expr {$cy + $w / 2.0}]
    dict set geo($name) box [list $x1 $y1 $x2 $y2]
    dict set geo($name) near [expr {$y1 - 0.7}]
    return $name
}

# x of column i of a MOS
proc ota::col {name i} {
    variable geo
    return [expr {[dict get $geo($name) col0] + $i * [dict get $geo($name) pitch]}]
}

proc ota::get {name key} {
    variable geo
    return [dict get $geo($name) $key]
}

# Wire a MOS: odd columns to a Metal1 bus just below, even columns to a Metal2
# bus below that (width fw), gates to a Metal1 bus just above
# With tie set, the ring joins the even-column bus (the supply of that device).
proc ota::buses {name fw tie} {
    set nf [get $name nf]
    set pitch [get $name pitch]
    set cy [get $name cy]
    set top $cy
    set near [get $name near]
    set far_top [expr {$near - 0.9}]
    set far_bottom [expr {$far_top - $fw}]
    lassign [get $name box] x1 y1 x2 y2
    set first [col $name 0]
    set last [col $name $nf]

    # Source/drain strips
    for {set i 0} {$i <= $nf} {incr i} {
        set x [col $name $i]
        if {$i % 2} {
            lay::rect metal2 [expr {$x - 0.15}] $near [expr {$x + 0.15}] $top
            lay::via 1 2 $x $near
        } else {
            lay::rect metal2 [expr {$x - 0.15}] [expr {$far_top - 0.1}] [expr {$x + 0.15}] $top
        }
    }
    set last_odd [col $name [expr {$nf % 2 ? $nf : $nf - 1}]]
    lay::rect metal1 [expr {[col $name 1] - 0.25}] [expr {$near - 0.3}] [expr {$last_odd + 0.25}] [expr {$near + 0.3}]
    if {$tie} {
        lay::rect metal2 [expr {$first - 1.08}] $far_bottom [expr {$last + 1.08}] $far_top
        foreach x [list [expr {$first - 0.83}] [expr {$last + 0.83}]] {
            lay::rect metal1 [expr {$x - 0.3}] [expr {$cy - 0.3}] [expr {$x + 0.3}] [expr {$cy + 0.3}]
            lay::via 1 2 $x $cy
            lay::rect metal2 [expr {$x - 0.25}] [expr {$far_top - 0.1}] [expr {$x + 0.25}] $cy
        }
    } else {
        lay::rect metal2 [expr {$first - 0.15}] $far_bottom [expr {$last + 0.15}] $far_top
    }

    # Gate links: a via on each finger's top contact, Metal2 over the ring
    set gate [get $name gate]
    set gate_bus [expr {$y2 + 0.5}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$first + ($k + 0.5) * $pitch}]
        lay::rect metal1 [expr {$x - 0.3}] [expr {$gate + 0.115}] [expr {$x + 0.3}] [expr {$gate + 0.325}]
        lay::rect via1 [expr {$x - 0.25}] [expr {$gate + 0.12}] [expr {$x + 0.25}] [expr {$gate + 0.32}]
        lay::rect metal2 [expr {$x - 0.3}] [expr {$gate + 0.075}] [expr {$x + 0.3}] $gate_bus
        lay::via 1 2 $x $gate_bus
    }
    lay::rect metal1 [expr {$first - 0.15}] [expr {$y2 + 0.2}] [expr {$last + 0.15}] [expr {$y2 + 0.8}]
}

# Dummy finger at the end of the input pair: drain, source, gate and ring on one net
proc ota::dummy {name x y} {
    mos $name sg13_hv_nmos $x $y 10 12 1
    set cy [get $name cy]
    set gate [get $name gate]
    set left [col $name 0]
    set right [col $name 1]
    lay::rect metal1 [expr {$left - 0.59}] [expr {$cy - 4.0}] [expr {$left + 0.15}] [expr {$gate + 0.14}]
    lay::rect metal1 [expr {$right - 0.15}] [expr {$cy - 4.0}] [expr {$right + 0.59}] [expr {$gate + 0.14}]
    lay::rect metal1 [expr {$left - 0.59}] [expr {$gate + 0.14}] [expr {$right + 0.59}] [expr {$gate + 0.67}]
}

# Ring-to-ring bridge between two neighbours in a row (right ring of a, left ring of b)
proc ota::bridge {a b} {
    set cy [get $a cy]
    set x1 [expr {[col $a [get $a nf]] + 0.43}]
    set x2 [expr {[col $b 0] - 0.43}]
    lay::rect metal1 $x1 [expr {$cy - 0.5}] $x2 [expr {$cy + 0.5}]
}

# vss pad on the bottom edge, its trunk up the left edge to the upper dummy, the bus under the
# sink up to its last column, and the dummies' rings
proc ota::vss_pad {dummies near_b last_sink_col} {
    set ydum [ota::get [lindex $dummies end] cy]
    lay::rect metal2 0 0 4.0 2.6
    lay::rect metal2 0 0 2.0 [expr {$ydum + 0.5}]
    lay::rect metal2 0 [expr {$near_b - 2.9}] [expr {[ota::col m7 $last_sink_col] + 1.08}] [expr {$near_b - 0.9}]
    lay::port vss metal2 0 0 4.0 2.0
    foreach d $dummies {
        set cy [ota::get $d cy]
        lay::via 1 2 1.0 $cy
        lay::wire metal1 0.6 1.0 $cy [expr {[ota::col $d 0] - 0.45}] $cy
    }
}

# x1: M4's drains along the PMOS channel, across to the M6 gate bus at xa and back at xb, on to
# Rz's near end at rx1, and down at xout to the input row's near channel
proc ota::x1_bus {xa xb near_p gate6 rx1 xout near1} {
    lay::wire metal1 0.6 [ota::col m4 3] $near_p $xa $near_p
    lay::wire metal1 0.6 $xa $gate6 $xb $gate6
    lay::wire metal1 0.6 $xb $near_p $rx1 $near_p
    lay::rect metal1 $rx1 [expr {$near_p - 0.48}] [expr {$rx1 + 0.335}] [expr {$near_p + 0.48}]
    foreach x [list $xa $xb] {
        lay::via 1 2 $x $near_p
        lay::via 1 2 $x $gate6
        lay::wire metal2 0.5 $x $near_p $x $gate6
    }
    lay::wire metal1 0.6 $xout $gate6 $xout $near1
}

# vbn: the gate buses of the tail M5 (from its column tail_col) and the sink M7, down at x to the pad
proc ota::vbn_pad {tail_col x gate_b} {
    lay::rect metal1 [ota::col m5 $tail_col] [expr {$gate_b - 0.3}] [ota::col m7 0] [expr {$gate_b + 0.3}]
    lay::wire metal1 0.6 $x 1.0 $x $gate_b
    lay::via 1 2 $x 1.0
    lay::rect metal2 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0
    lay::port vbn metal2 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0
}

proc draw_ota {} {
    lay::start ota

    # Trunks at the left edge (x centres): vss 1.0 (2 wide), d2 3.0, inp 4.4, tail 5.8
    set xd2 3.0
    set xinp 4.4
    set xtail 5.8
    set x0 7.4

    # Tail and sink, bottom row: vss bus 2.6..4.6 over the pads
    # M5 sits at the left end, under the tail trunk; the gap to M7 carries vbn down to its pad.
    set yb 6.2
    ota::mos m5 sg13_hv_nmos $x0 $yb 2 4 4
    ota::mos m7 sg13_hv_nmos 29.9 $yb 2 4 20
    ota::buses m5 2.0 1
    ota::buses m7 2.0 1
    set near_b [ota::get m5 near]
    set gate_b [expr {[lindex [ota::get m5 box] 3] + 0.5}]

    # Miller capacitor: four 24 um units in a row, bottom right
    # The generator joins no plates in a one-row array; TopMetal1 and Metal5 bars do.
    set xout 122.0
    lay::device cc cap_cmim 125.0 3.4 w 24 l 24 nx 4 ny 1
    lassign [lay::bbox cc] cx1 cy1 cx2 cy2
    set ccx [expr {($cx1 + $cx2) / 2.0}]
    set ccy [expr {($cy1 + $cy2) / 2.0}]
    foreach k {-3 -1 1 3} {
        set tx [expr {$ccx + $k * 12.9}]
        lay::rect metal6 [expr {$tx - 0.82}] [expr {$ccy + 11.5}] [expr {$tx + 0.82}] [expr {$ccy + 13.5}]
        lay::rect metal5 [expr {$tx - 0.5}] [expr {$ccy - 13.5}] [expr {$tx + 0.5}] [expr {$ccy - 12.4}]
    }
    lay::rect metal6 [expr {$ccx - 39.52}] [expr {$ccy + 13.5}] [expr {$ccx + 39.52}] [expr {$ccy + 16.5}]
    lay::rect metal5 [expr {$xout - 1.0}] [expr {$ccy - 15.5}] [expr {$ccx + 39.2}] [expr {$ccy - 13.5}]
    set yz [expr {$ccy + 15.0}]
    lay::via 1 6 $ccx $yz 2.0
    set yo [expr {$ccy - 14.5}]
    lay::via 1 5 $xout $yo 2.0

    # PMOS row: mirror M3, M4, output M6, hold switch M8; vdd bus 33..35
    # M6 sits over the out trunk, M8 between M6 and Rz, both of which it shares x1 with.
    set yp 36.6
    ota::mos m3 sg13_hv_pmos $x0 $yp 10 10 4
    ota::mos m4 sg13_hv_pmos 54.48 $yp 10 10 4
    ota::mos m6 sg13_hv_pmos 102.06 $yp 5 2 16
    ota::mos m8 sg13_hv_pmos 146.2 $yp 1 0.5 1 50
    foreach m {m3 m4 m6 m8} { ota::buses $m 2.0 1 }
    set near_p [ota::get m3 near]

    # Nulling resistor, laid along x right of M8
    lay::device rz rhigh 152.6 [expr {$near_p - 0.5}] w 1 l 22 b 0 bar 0 guard 0
    select cell rz
    rotate 90
    lassign [box values] rx1 ry1
    move [expr {152.6 - $rx1}]um [expr {$near_p - 0.5 - $ry1}]um
    lassign [lay::bbox rz] rx1 ry1 rx2 ry2

    # Input pair rows: M1 (inp) below, M2 (inn) above, each between two dummies
    # A 16-finger 10u/12u device is 200 um long, so the pair is stacked, not side by side;
    # both rows have the same orientation and the same wiring. M2 is on top so that inn
    # goes from its gate bus straight to the pad, clear of out and the supplies.
    set y1 53.4
    set y2 69.6
    foreach {m dl dr y} [list m1 d1l d1r $y1 m2 d2l d2r $y2] {
        ota::dummy $dl $x0 $y
        ota::mos $m sg13_hv_nmos [expr {$x0 + 15.32}] $y 10 12 16
        ota::dummy $dr [expr {$x0 + 15.32 + 201.02}] $y
        ota::buses $m 0.8 0
        ota::bridge $dl $m
        ota::bridge $m $dr
    }
    set xright [expr {$x0 + 15.32 + 201.02 + 14.32}]
    set xtail_r [expr {$xright + 1.2}]
    set xrdy [expr {$xright + 3.0}]
    set xvdd [expr {$xright + 5.9}]
    set ytop 83.6

    # vss: pad, trunk up the left edge, bottom bus, dummy rings
    ota::vss_pad {d1l d2l} $near_b 20

    # vbn: gate buses of M5 and M7, down the gap to the pad
    ota::vbn_pad 4 28.38 $gate_b

    # out: M7 drains, M6 drains and the bottom plates, pad below the via stack
    lay::wire metal1 0.6 [ota::col m7 19] $near_b $xout $near_b
    lay::wire metal1 0.6 $xout $yo $xout $near_p
    lay::rect metal2 [expr {$xout - 1.0}] 0 [expr {$xout + 1.0}] [expr {$yo + 1.0}]
    lay::port out metal2 [expr {$xout - 1.0}] 0 [expr {$xout + 1.0}] 2.0

    # tail: M5 drains up the left trunk to M1, M2 round the right end to M1
    lay::wire metal1 0.6 $xtail $near_b [ota::col m5 1] $near_b
    lay::via 1 2 $xtail $near_b
    set far1 [expr {[ota::get m1 near] - 1.3}]
    set far2 [expr {[ota::get m2 near] - 1.3}]
    lay::wire metal2 0.8 $xtail $near_b $xtail $far1
    lay::wire metal2 0.8 $xtail $far1 [ota::col m1 0] $far1
    lay::wire metal2 0.8 [ota::col m1 16] $far1 $xtail_r $far1
    lay::wire metal2 0.8 [ota::col m2 16] $far2 $xtail_r $far2
    lay::wire metal2 0.8 $xtail_r $far1 $xtail_r $far2

    # d2: M2 drains, M3 drains and the mirror gates on the left trunk
    set gate_p [expr {[lindex [ota::get m3 box] 3] + 0.5}]
    set near2 [ota::get m2 near]
    lay::wire metal1 0.6 $xd2 $near2 [ota::col m2 1] $near2
    lay::wire metal1 0.6 $xd2 $near_p [ota::col m3 1] $near_p
    lay::wire metal1 0.6 $xd2 $gate_p [ota::col m4 4] $gate_p
    foreach y [list $near2 $near_p $gate_p] { lay::via 1 2 $xd2 $y }
    lay::wire metal2 0.8 $xd2 $near_p $xd2 $near2

    # inp: M1 gates up the left trunk to the top edge
    set gate1 [expr {[lindex [ota::get m1 box] 3] + 0.5}]
    lay::wire metal1 0.6 $xinp $gate1 [ota::col m1 0] $gate1
    lay::via 1 2 $xinp $gate1
    lay::wire metal2 0.8 $xinp $gate1 $xinp [expr {$ytop - 0.4}]
    lay::rect metal2 [expr {$xinp - 1.0}] [expr {$ytop - 2.0}] [expr {$xinp + 1.0}] $ytop
    lay::port inp metal2 [expr {$xinp - 1.0}] [expr {$ytop - 2.0}] [expr {$xinp + 1.0}] $ytop

    # inn: M2 gates straight up to the pad
    set gate2 [expr {[lindex [ota::get m2 box] 3] + 0.5}]
    set xinn [expr {([ota::col m2 0] + [ota::col m2 16]) / 2.0}]
    lay::via 1 2 $xinn $gate2
    lay::rect metal2 [expr {$xinn - 1.0}] [expr {$ytop - 2.0}] [expr {$xinn + 1.0}] $ytop
    lay::port inn metal2 [expr {$xinn - 1.0}] [expr {$ytop - 2.0}] [expr {$xinn + 1.0}] $ytop

    # x1: M1 drains, M4 drains, M8 drain, M6 gates and Rz
    set gate6 [expr {[lindex [ota::get m6 box] 3] + 0.5}]
    set near1 [ota::get m1 near]
    set xa 100.31
    set xb 144.45
    ota::x1_bus $xa $xb $near_p $gate6 $rx1 $xout $near1

    # z: far end of Rz down to the top plates
    set xz [expr {$rx2 + 0.3}]
    lay::rect metal1 $rx2 [expr {$yz - 1.0}] [expr {$ccx + 1.0}] [expr {$yz + 1.0}]
    lay::wire metal1 0.6 $xz $yz $xz $near_p
    lay::rect metal1 [expr {$rx2 - 0.335}] [expr {$near_p - 0.48}] $xz [expr {$near_p + 0.48}]

    # rdy: M8 gate along the channel, up the right edge
    set gate8 [expr {[lindex [ota::get m8 box] 3] + 0.5}]
    lay::wire metal1 0.6 [ota::col m8 0] $gate8 $xrdy $gate8
    lay::via 1 2 $xrdy $gate8
    lay::wire metal2 0.8 $xrdy $gate8 $xrdy [expr {$ytop - 0.4}]
    lay::rect metal2 [expr {$xrdy - 1.0}] [expr {$ytop - 2.0}] [expr {$xrdy + 1.0}] $ytop
    lay::port rdy metal2 [expr {$xrdy - 1.0}] [expr {$ytop - 2.0}] [expr {$xrdy + 1.0}] $ytop

    # vdd: PMOS bus out to the right edge and up to the pad
    set far_p [expr {$near_p - 1.9}]
    lay::rect metal2 [expr {[ota::col m3 0] - 1.08}] [expr {$far_p - 1.0}] [expr {$xvdd + 1.0}] [expr {$far_p + 1.0}]
    lay::rect metal2 [expr {$xvdd - 1.0}] [expr {$far_p - 1.0}] [expr {$xvdd + 1.0}] $ytop
    lay::rect metal2 [expr {$xvdd - 1.0}] [expr {$ytop - 2.0}] [expr {$xvdd + 3.0}] $ytop
    lay::port vdd metal2 [expr {$xvdd - 1.0}] [expr {$ytop - 2.0}] [expr {$xvdd + 3.0}] $ytop

    select top cell
    puts "ota: bounding box [box values]"
}
