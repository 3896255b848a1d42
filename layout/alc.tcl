# alc layout

source [file join [file dirname [file normalize [info script]]] ota.tcl]

namespace eval alc {
    # Left edge, x centres: vdd strap 0..4 (rows::supply_ports), iin trunk, h trunk, sk trunk;
    # the NMOS row starts at xn with Mr7, whose vdd drain rises left of the PMOS row
    variable xi 5.6
    variable xh 7.6
    variable xs 11.3
    variable xn 10.5
    variable xp 11.5

    # Rows: NMOS on the vss rail, PMOS from the vdd rail; tracks from y0 at 1 um
    variable yN 2.2
    variable y0 15.7
    variable ntrack 17

    # Ports on the bottom edge, their tracks run on to columns at the right end
    variable ports {vout vcm vcmt amb rdyb vbn pg}

    # NMOS row, left to right: name w l left gate right. The hold node's devices and the
    # iin devices first, beside the trunks; the transconductor last, under its resistors.
    variable nrow {
        mr7  10   1    vdd  gf   h
        mcl  1    2    h    ub   vss
        mh1  1    2    h    act  ho
        mo9  1    1    ho   actb vss
        mo8  2    4    ho   n1   vss
        mo7  2    4    n1   n1   vss
        mo7o 1    1    n1   actb vss
        mi11 7    8    iin  n2   vss
        mi10 2    8    n2   n2   vss
        mi10o 1   1    n2   actb vss
        mx3  1    40   gc   vbna vss
        mr6  1    1    gf   preb vss
        mr5  1    0.45 gf   pre  rb
        mr3  10   1    rb   rb   rr
        mr4  10   2    rr   rr   vss
        mw3  1    1    td   actb vss
        mw4n 1    0.45 pre  td   vss
        mw5  1    0.45 pre  actb vss
        mw6n 1    0.45 preb pre  vss
        mt2n 2    0.45 act  actb vss
        mt1n 1    0.45 actb q    vss
        ml1n 0.5  4    q    qb   vss
        ml3  2    0.45 q    rdyb vss
        ml4  2    0.45 q    ambb vss
        ml2n 0.5  4    qb   q    vss
        ml5  2    0.45 qb   st   vss
        mu4  2    0.45 ub   act  vss
        mu2n 0.5  4    ub   u    vss
        mu1n 0.5  4    u    ub   vss
        mu3  2    0.45 u    rdyb vss
        ms4  1    1    st   ambb vss
        ms5  1    1    st   rdyb vss
        ms2  1    16   st   vbne vss
        mc5  1    16   ct   vbne vss
        mc1  4    4    co   vcmt ct
        mc2  2    4    ct   vcm  cd
        ma1n 0.5  2    ambb amb  vss
        ma2n 1    0.45 ambi ambb vss
        ma3n 1    0.45 ambi rdyb vss
        mv2  1    0.45 vbne ambb vss
        mv7  1    0.45 vbne rdyb vss
        mv1  1    0.45 vbne ambi vbn
        mv3  1    0.45 vbna act  vbn
        mv4  1    0.45 vbna actb vss
        mp1  1    16   vtgt vbna vss
        mt1  1    8    sa1  vbna vss
        mg1  10   4    d1   vout sa1
        mg2  10   4    d2   vtgt sa2
        mt2  1    8    sa2  vbna vss
    }

    # PMOS row: name w l left gate right body. Mx2's well is on iin, Mx1's on vcmt; Mi12 is
    # four 19.25u units.
    variable prow {
        mh2   1     2    h    actb ho   {}
        mx2   2     2    ho   gc   iin  iin
        mi12a 19.25 4    iin  d1   vdd  {}
        mi12b 19.25 4    iin  d1   vdd  {}
        mi12c 19.25 4    iin  d1   vdd  {}
        mi12d 19.25 4    iin  d1   vdd  {}
        mo5   20    4    ho   d2   vdd  {}
        mi9   20    4    n2   d2   vdd  {}
        mg4   20    4    d2   d2   vdd  {}
        mg4o  1     1    d2   act  vdd  {}
        mg3o  1     1    d1   act  vdd  {}
        mg3   20    4    d1   d1   vdd  {}
        mo6   20    4    n1   d1   vdd  {}
        mx1   20    2    gc   gc   vcmt vcmt
        mx4   1     0.45 gc   act  vdd  {}
        mr1   1     8    rb   pga  vdd  {}
        mw1   0.5   20   td   pga  vdd  {}
        mv5   2     0.45 pga  actb pg   {}
        mv6   1     0.45 pga  act  vdd  {}
        mw4p  2     0.45 pre  td   act  {}
        mw6p  2     0.45 preb pre  vdd  {}
        mt2p  4     0.45 act  actb vdd  {}
        mt1p  2     0.45 actb q    vdd  {}
        ml1p  0.5   4    q    qb   vdd  {}
        ml2p  0.5   4    qb   q    vdd  {}
        mu2p  0.5   4    ub   u    vdd  {}
        mu1p  0.5   4    u    ub   vdd  {}
        ms1   1     1    st   co   vdd  {}
        mc7   1     1    co   ambi vdd  {}
        mc4   2     4    co   cd   vdd  {}
        mc3   2     4    cd   cd   vdd  {}
        mc8   1     1    cd   ambi vdd  {}
        mc9   1     1    ct   ambi vdd  {}
        ma1p  1     2    ambb amb  vdd  {}
        ma2p  2     0.45 ax   ambb vdd  {}
        ma3p  2     0.45 ambi rdyb ax   {}
        mt1u  1     1    sa1  act  vdd  {}
        mt2u  1     1    sa2  act  vdd  {}
    }

    # Resistor field right of the PMOS row: Rd as 18 bars of 50u, Rped as 6 of 51.5u, 1u wide,
    # at a 1.8 um pitch; an even count puts both ends of each at the bottom, over the channel
    variable xr 345.0
    variable pitch 1.8
}

# A chain of n straight 1u rhigh bars from x at a pitch, lower ends at y; the bars are joined
# alternately at the top and the bottom, both ends of the chain are at the bottom
proc alc::chain {name n l x y first last} {
    set p $alc::pitch
    for {set k 0} {$k < $n} {incr k} {
        lay::device ${name}_$k rhigh [expr {$x + $k * $p}] $y w 1 l $l bar 0 guard 0
    }
    set top [expr {$y + $l + 0.53}]
    for {set k 0} {$k < $n - 1} {incr k} {
        set xa [expr {$x + $k * $p}]
        set xb [expr {$xa + $p + 1.0}]
        if {$k % 2 == 0} {
            lay::rect metal1 $xa $top $xb [expr {$top + 0.33}]
        } else {
            lay::rect metal1 $xa $y $xb [expr {$y + 0.33}]
        }
    }
    # Risers straight from the end contacts, which carry their own vias
    lappend rows::risers($first) [list [expr {$x + 0.5}] [expr {$y + 0.165}]]
    lappend rows::risers($last) [list [expr {$x + ($n - 1) * $p + 0.5}] [expr {$y + 0.165}]]
    return [expr {$x + $n * $p}]
}

# Smallest x from x0 on at which risers at x + each offset (of nets nets) stay 0.8 um from
# every riser already drawn up from the NMOS row, but for risers of the same net; used for the
# resistor chains and Ct's stack (moving every PMOS device this way made the row 45 um longer)
proc alc::clear {x0 offsets nets} {
    set x $x0
    while 1 {
        set ok 1
        foreach off $offsets net $nets {
            if {$net eq "vdd"} continue
            foreach {n xn} $alc::up {
                if {$n ne $net && abs($x + $off - $xn) < 0.8} { set ok 0; break }
            }
            if {!$ok} break
        }
        if {$ok} { return $x }
        set x [expr {$x + 0.05}]
    }
}

# Tracks, packed from the left and from the bottom. A riser that comes up from the NMOS row
# and one that comes down from above at the same x (of two nets) need the rising net's track
# below the other's: a net takes a track once every net that must lie below it has one.
proc alc::pack {} {
    set down {}
    foreach net [array names rows::risers] {
        if {$net in {vdd vss}} continue
        set xs [lmap p $rows::risers($net) {lindex $p 0}]
        # a port's track runs on to its column at the right end
        set x2 [expr {$net in $alc::ports ? 1e6 : [tcl::mathfunc::max {*}$xs]}]
        dict set span $net [list [tcl::mathfunc::min {*}$xs] $x2]
        dict set below $net {}
    }
    foreach net [dict keys $span] {
        foreach p $rows::risers($net) {
            lassign $p x y
            if {$y > $alc::y0} { lappend down $net $x }
        }
    }
    foreach {a xa} $alc::up {
        if {$a eq "vdd"} continue
        foreach {b xb} $down {
            if {$a ne $b && abs($xa - $xb) < 0.75} {
                dict lappend below $b $a
            }
        }
    }
    set left [lsort -real -index 1 [lmap n [dict keys $span] {list $n {*}[dict get $span $n]}]]
    set done {}
    set t 0
    while {[llength $left]} {
        set end -1e9
        set taken {}
        set rest {}
        foreach item $left {
            lassign $item net x1 x2
            set ready 1
            foreach a [dict get $below $net] {
                if {$a ni $done} { set ready 0; break }
            }
            if {$ready && $x1 > $end + 1.2} {
                set rows::track($net) [expr {$alc::y0 + $t}]
                lappend taken $net
                set end $x2
            } else {
                lappend rest $item
            }
        }
        if {![llength $taken]} {
            error "alc: tracks: a cycle among [lmap i $rest {lindex $i 0}]"
        }
        lappend done {*}$taken
        set left $rest
        incr t
    }
    puts "alc: $t tracks"
    if {$t > $alc::ntrack} { error "alc: $t tracks, room for $alc::ntrack" }
}

proc draw_alc {} {
    lay::start alc
    rows::reset
    set xi $alc::xi
    set xh $alc::xh
    set xs $alc::xs
    set yN $alc::yN

    # Row heights: the channel's top track, then the tallest PMOS (20u) below the vdd rail
    set ytrack [expr {$alc::y0 + $alc::ntrack - 1}]
    set yTop [expr {$ytrack + 1.4 + 22.72}]
    rows::rails 0 [expr {$yN - 0.2}] [expr {$yTop + 0.2}] [expr {$yTop + 2.2}]

    # NMOS row
    set x $alc::xn
    foreach {name w l d g s} $alc::nrow {
        set x [rows::nmos $name $x $yN $w $l $d $g $s]
    }
    set xNend $x
    set alc::up {}
    foreach net [array names rows::risers] {
        if {$net eq "vss"} continue
        foreach p $rows::risers($net) { lappend alc::up $net [lindex $p 0] }
    }

    # PMOS row
    set x $alc::xp
    foreach {name w l d g s b} $alc::prow {
        set x [rows::pmos $name $x $yTop $w $l $d $g $s $b]
    }
    set xPend $x
    puts "alc: NMOS row ends at [format %.2f $xNend], PMOS row at [format %.2f $xPend]"
    if {$xPend > $alc::xr - 2.0} { error "alc: PMOS row runs into the resistors" }

    # iin and h leave the channel at the left edge, left of the PMOS row, and rise on Metal2
    set ycross [expr {$ytrack + 1.0}]
    rows::drop iin $xi $ycross
    rows::drop h $xh $ycross

    # Resistor field over the channel, right of the PMOS row
    set yb [expr {$ytrack + 1.5}]
    set p $alc::pitch
    set x [alc::clear $alc::xr [list 0.5 [expr {17 * $p + 0.5}]] {sa1 sa2}]
    set x [alc::chain rd 18 50 $x $yb sa1 sa2]
    set x [alc::clear [expr {$x + $p}] [list 0.5 [expr {5 * $p + 0.5}]] {vcmt vtgt}]
    set x [alc::chain rped 6 51.5 $x $yb vcmt vtgt]
    set xRend $x

    # Sink Msk: two rows of eight 10u/40u fingers above the vdd rail; drains (odd columns) on
    # the Metal1 bus below each row, sources (even) on the Metal2 bus below that, gates above
    set ya [expr {$yTop + 2.2 + 4.0}]
    set yb2 [expr {$ya + 16.2}]
    set xm 14.0
    ota::mos mska sg13_hv_nmos $xm $ya 10 40 8
    ota::mos mskb sg13_hv_nmos $xm $yb2 10 40 8
    ota::buses mska 0.8 0
    ota::buses mskb 0.8 0
    lassign [ota::get mska box] mx1 my1 mx2 my2
    puts "alc: Msk [format %.2f $mx1]..[format %.2f $mx2]"
    if {$mx2 > $alc::xr - 3.0} { error "alc: Msk runs into the resistors" }

    # Trunks: iin from the crossing to the top edge, h up to the caps' via stack, sk from the
    # lower source bus to Rs
    set xlast [ota::col mska 8]
    set gate_a [expr {[lindex [ota::get mska box] 3] + 0.5}]
    set gate_b [expr {[lindex [ota::get mskb box] 3] + 0.5}]
    foreach m {mska mskb} gate [list $gate_a $gate_b] {
        set near [ota::get $m near]
        set far [expr {$near - 1.3}]
        # drains to the iin trunk, gates to the h trunk, sources to the sk trunk
        lay::wire metal1 0.6 $xi $near [ota::col $m 1] $near
        lay::via 1 2 $xi $near
        lay::wire metal1 0.6 $xh $gate [ota::col $m 0] $gate
        lay::via 1 2 $xh $gate
        lay::wire metal2 0.8 $xs $far [ota::col $m 0] $far
    }

    # Hold capacitors: four 32u units over the sink, the array's bottom plates joined by a
    # Metal5 bar below, top plates by a TopMetal1 bar above, down a via stack on the h trunk
    # The generator caps cap_cmim at 30 um unless told the kit's own limit.
    set ccy [expr {($ya - 2.4 + $gate_b + 0.3) / 2.0}]
    lay::device ch cap_cmim 0 0 w 32 l 32 nx 4 ny 1 wmax 32 lmax 32
    lassign [lay::bbox ch] cx1 cy1 cx2 cy2
    select cell ch
    move [expr {18.0 - $cx1}]um [expr {$ccy - ($cy1 + $cy2) / 2.0}]um
    select clear
    lassign [lay::bbox ch] cx1 cy1 cx2 cy2
    set ccx [expr {($cx1 + $cx2) / 2.0}]
    set ccy [expr {($cy1 + $cy2) / 2.0}]
    set upitch [expr {($cx2 - $cx1) / 4.0}]
    foreach k {-3 -1 1 3} {
        set tx [expr {$ccx + $k * $upitch / 2.0}]
        lay::rect metal6 [expr {$tx - 0.82}] [expr {$ccy + 15.5}] [expr {$tx + 0.82}] [expr {$ccy + 17.5}]
        lay::rect metal5 [expr {$tx - 0.5}] [expr {$ccy - 17.5}] [expr {$tx + 0.5}] [expr {$ccy - 16.4}]
    }
    set yh [expr {$ccy + 19.0}]
    lay::rect metal6 [expr {$xh - 1.5}] [expr {$ccy + 17.5}] [expr {$ccx + 2.0 * $upitch - 0.4}] [expr {$ccy + 20.5}]
    lay::via 1 6 $xh $yh 1.8
    lay::wire metal2 0.8 $xh $ycross $xh $yh
    set y5 [expr {$ccy - 18.5}]
    puts "alc: caps [format %.2f $cx1]..[format %.2f $cx2], [format %.2f $cy1]..[format %.2f $cy2]"

    # Rs: one 12u bar of 397u laid along x above the sink, sk at the left, vss at the right
    set yrs [expr {$gate_b + 2.0}]
    lay::device rs rhigh 0 0 w 12 l 397 bar 0 guard 0
    select cell rs
    rotate 90
    lassign [box values] rx1 ry1
    move [expr {16.0 - $rx1}]um [expr {$yrs - $ry1}]um
    select clear
    lassign [lay::bbox rs] rx1 ry1 rx2 ry2
    set yrc [expr {($ry1 + $ry2) / 2.0}]
    set ytop [expr {$ry2 + 0.6}]
    lay::wire metal2 0.8 $xs [expr {[ota::get mska near] - 1.3}] $xs $yrc
    lay::rect metal2 [expr {$xs - 0.4}] [expr {$yrc - 1.0}] [expr {$rx1 + 0.6}] [expr {$yrc + 1.0}]

    # iin trunk to its pad on the top edge
    lay::wire metal2 0.8 $xi $ycross $xi [expr {$ytop - 1.0}]
    lay::rect metal2 [expr {$xi - 1.0}] [expr {$ytop - 2.0}] [expr {$xi + 1.0}] $ytop
    lay::port iin metal2 [expr {$xi - 1.0}] [expr {$ytop - 2.0}] [expr {$xi + 1.0}] $ytop

    # Ct (td to vss) right of the resistors, top plate down a stack beside it to the td track
    set xct [alc::clear [expr {$xRend + 2.0}] 13.7 td]
    set yct [expr {$y5 - 0.5}]
    lay::device ct cap_cmim $xct $yct w 10 l 10
    set xv [expr {$xct + 11.2 + 2.5}]
    set yv [expr {$yct + 5.6}]
    lay::rect metal6 [expr {$xct + 5.6}] [expr {$yv - 1.5}] [expr {$xv + 1.5}] [expr {$yv + 1.5}]
    lay::via 1 6 $xv $yv 1.8
    rows::drop td $xv $yv

    # Ports
    alc::pack
    set xport [expr {max($xNend, $xv + 2.0) + 1.0}]
    # ports_down takes the columns left to right from the lowest track up
    set ports [lsort -command {apply {{a b} {
        expr {$rows::track($a) < $rows::track($b) ? -1 : 1}
    }}} $alc::ports]
    rows::ports_down $ports $xport
    set xlast [expr {[tcl::mathfunc::max {*}[lmap n $alc::ports {lindex $rows::span($n) 1}]] + 3.0}]

    # vss column at the right edge: the rail, Rs's far end, the Metal5 bar of the bottom plates
    set xv1 [expr {$xlast + 4.0}]
    set xv2 [expr {$xv1 + 2.0}]
    rows::stretch vss -0.5 $xv2
    rows::stretch vdd -0.5 $xPend
    lay::rect metal1 $xv1 0 $xv2 [expr {$yrc + 1.0}]
    lay::rect metal1 [expr {$rx2 - 0.6}] [expr {$yrc - 1.0}] $xv2 [expr {$yrc + 1.0}]
    lay::rect metal5 [expr {$cx1 + 1.0}] [expr {$y5 - 1.0}] $xv2 [expr {$y5 + 1.0}]
    lay::via 1 5 [expr {($xv1 + $xv2) / 2.0}] $y5 1.6

    # Sink rings to the Metal5 bar: a pad outside each ring's right side, a stack, a strap
    foreach m {mska mskb} {
        set cy [ota::get $m cy]
        set xpad [expr {$xlast + 2.0}]
        lay::rect metal1 [expr {$xlast + 0.43}] [expr {$cy - 0.9}] [expr {$xpad + 0.9}] [expr {$cy + 0.9}]
        lay::via 1 5 $xpad $cy 1.2
        lay::rect metal5 [expr {$xpad - 0.8}] $y5 [expr {$xpad + 0.8}] [expr {$cy + 0.8}]
    }

    rows::finish
    set rows::above [expr {$ytop - ($yTop + 2.2)}]
    rows::supply_ports 4.0

    select top cell
    puts "alc: bounding box [box values]"
}
