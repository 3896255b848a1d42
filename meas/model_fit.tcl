# Model fit and comparison

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval mfit {
    variable search_tol 0.005       ;# a Zt within 0.5 % of its target
    variable search_steps 12
    variable targets {250e3 375e3 500e3}   ;# Ohm, the three comparison points
    variable grid_step 0.1                 ;# V, the Vc grid of the Req table
    variable grid_points 37                ;# 0 V to 3.6 V
    variable regulation_max 10e-3          ;# V, |iin - vcm|
}

# The columns of a sweep file, each a list; exactly ncols columns, at least `least` points.
proc mfit::read_sweep {file ncols {least 2}} {
    set cols [wave::read_table $file $ncols]
    set n [llength [lindex $cols 0]]
    if {$n < $least} {
        wave::fail "$file: $n points, at least $least needed"
    }
    return $cols
}

# Guards over a set of DC points. point: dict vdd, iunitd, ratio. Each list holds one value a
# point; an empty list skips its guard. Returns the failures, one line a guard, first point only.
proc mfit::guards {where point iu isd rdy reg} {
    variable regulation_max
    set vdd [dict get $point vdd]
    set iunitd [dict get $point iunitd]
    set ratio [dict get $point ratio]
    set out {}
    set k 0
    foreach x $iu {
        if {!($x > 0.5 * $iunitd && $x < 2.0 * $iunitd)} {
            lappend out [format "guard unit: the unit current is %.4g uA at point %d of %s,\
                outside 0.5x..2x of its design value %.4g uA: no figure" \
                [expr {$x * 1e6}] $k $where [expr {$iunitd * 1e6}]]
            break
        }
        incr k
    }
    set k 0
    foreach x $isd u $iu {
        if {$x eq ""} break
        if {!($x > 0.5 * $ratio * $u && $x < 2.0 * $ratio * $u)} {
            lappend out [format "guard supply: the supply current is %.4g uA at point %d of %s,\
                outside 0.5x..2x of %s times the unit current: no figure" \
                [expr {$x * 1e6}] $k $where $ratio]
            break
        }
        incr k
    }
    set k 0
    foreach x $rdy {
        if {!($x > 0.9 * $vdd)} {
            lappend out [format "guard ready: rdy is %.4g V at point %d of %s, under 0.9 VDD:\
                no figure" $x $k $where]
            break
        }
        incr k
    }
    set k 0
    foreach x $reg {
        if {!(abs($x) < $regulation_max)} {
            lappend out [format "guard regulation: iin lies %.4g mV from vcm at point %d of %s:\
                no figure" [expr {$x * 1e3}] $k $where]
            break
        }
        incr k
    }
    return $out
}

# Zt over a Vc sweep: the chord between the outputs at two photocurrents dipd apart.
proc mfit::zt_chord {vout_lo vout_hi dipd} {
    if {$dipd <= 0} {
        wave::fail "photocurrent step $dipd A is not positive"
    }
    if {[llength $vout_lo] != [llength $vout_hi]} {
        wave::fail "the two sweeps hold [llength $vout_lo] and [llength $vout_hi] points"
    }
    return [lmap a $vout_lo b $vout_hi {expr {($a - $b) / $dipd}}]
}

# Vc where Zt first rises through each target, by linear interpolation.
proc mfit::crossings {vc zt targets} {
    set out {}
    foreach target $targets {
        set found ""
        for {set k 1} {$k < [llength $zt]} {incr k} {
            set z0 [lindex $zt [expr {$k - 1}]]
            set z1 [lindex $zt $k]
            if {$z0 < $target && $z1 >= $target} {
                set v0 [lindex $vc [expr {$k - 1}]]
                set v1 [lindex $vc $k]
                set found [expr {$v0 + ($target - $z0) * ($v1 - $v0) / ($z1 - $z0)}]
                break
            }
        }
        if {$found eq ""} {
            set lo [tcl::mathfunc::min {*}$zt]
            set hi [tcl::mathfunc::max {*}$zt]
            wave::fail [format "Zt never rises through %.4g kOhm (%.4g to %.4g kOhm over the\
                sweep)" [expr {$target / 1e3}] [expr {$lo / 1e3}] [expr {$hi / 1e3}]]
        }
        lappend out $found
    }
    return $out
}

# The grid points of a sweep that bracket each target: {v0 z0 v1 z1} a target.
proc mfit::brackets {vc zt targets} {
    set out {}
    foreach target $targets v [crossings $vc $zt $targets] {
        for {set k 1} {$k < [llength $zt]} {incr k} {
            set z0 [lindex $zt [expr {$k - 1}]]
            set z1 [lindex $zt $k]
            if {$z0 < $target && $z1 >= $target} {
                lappend out [list [lindex $vc [expr {$k - 1}]] $z0 [lindex $vc $k] $z1 0]
                break
            }
        }
    }
    return $out
}

# Next Vc inside a bracket, by false position.
proc mfit::next_vc {bracket target} {
    lassign $bracket v0 z0 v1 z1
    if {$z1 == $z0} { return [expr {($v0 + $v1) / 2.0}] }
    return [expr {$v0 + ($target - $z0) * ($v1 - $v0) / ($z1 - $z0)}]
}

# Narrow a bracket with a new point. An end kept twice in a row has its distance to the target
# halved (Illinois), so that a bent curve does not stall the search at one end.
proc mfit::narrow {bracket v z target} {
    lassign $bracket v0 z0 v1 z1 kept
    if {$z < $target} {
        set v0 $v
        set z0 $z
        if {$kept == 1} { set z1 [expr {$target + ($z1 - $target) / 2.0}] }
        set kept 1
    } else {
        set v1 $v
        set z1 $z
        if {$kept == -1} { set z0 [expr {$target - ($target - $z0) / 2.0}] }
        set kept -1
    }
    return [list $v0 $z0 $v1 $z1 $kept]
}

# Least-squares slope of y on x.
proc mfit::slope {x y} {
    set n [llength $x]
    if {$n < 2 || [llength $y] != $n} {
        wave::fail "a slope needs two or more pairs ($n and [llength $y] values)"
    }
    set mx [expr {[tcl::mathop::+ {*}$x] / $n}]
    set my [expr {[tcl::mathop::+ {*}$y] / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach xi $x yi $y {
        set sxx [expr {$sxx + ($xi - $mx) ** 2}]
        set sxy [expr {$sxy + ($xi - $mx) * ($yi - $my)}]
    }
    if {$sxx <= 0} {
        wave::fail "a slope over equal x values"
    }
    return [expr {$sxy / $sxx}]
}

# I = c + g V + b V^2 by least squares; returns dict g b c a2 (a2 = b / g, in 1/V).
proc mfit::square_fit {v i} {
    set n [llength $v]
    if {$n < 4 || [llength $i] != $n} {
        wave::fail "the square fit needs four or more points ($n voltages, [llength $i] currents)"
    }

    # normal equations on V scaled to its largest magnitude
    set s [tcl::mathfunc::max {*}[lmap x $v {expr {abs($x)}}]]
    if {$s <= 0} {
        wave::fail "the square fit has no voltage across the resistor"
    }
    foreach name {s0 s1 s2 s3 s4 t0 t1 t2} {set $name 0.0}
    foreach x $v y $i {
        set u [expr {$x / $s}]
        set s0 [expr {$s0 + 1}]
        set s1 [expr {$s1 + $u}]
        set s2 [expr {$s2 + $u ** 2}]
        set s3 [expr {$s3 + $u ** 3}]
        set s4 [expr {$s4 + $u ** 4}]
        set t0 [expr {$t0 + $y}]
        set t1 [expr {$t1 + $y * $u}]
        set t2 [expr {$t2 + $y * $u ** 2}]
    }
    lassign [solve3 [list $s0 $s1 $s2 $s1 $s2 $s3 $s2 $s3 $s4] [list $t0 $t1 $t2]] c g b
    set g [expr {$g / $s}]
    set b [expr {$b / $s / $s}]
    if {$g <= 0} {
        wave::fail [format "the resistor's conductance fits as %.4g S, not positive" $g]
    }
    return [dict create g $g b $b c $c a2 [expr {$b / $g}]]
}

# 3 x 3 linear system by Cramer's rule; a is row-major.
proc mfit::solve3 {a r} {
    lassign $a a11 a12 a13 a21 a22 a23 a31 a32 a33
    set det [expr {$a11 * ($a22 * $a33 - $a23 * $a32) - $a12 * ($a21 * $a33 - $a23 * $a31)
        + $a13 * ($a21 * $a32 - $a22 * $a31)}]
    if {abs($det) < 1e-12 * max(abs($a11 * $a22 * $a33), 1e-300)} {
        wave::fail "the square fit is singular: the voltages do not spread"
    }
    set out {}
    for {set c 0} {$c < 3} {incr c} {
        set m $a
        for {set row 0} {$row < 3} {incr row} {
            lset m [expr {3 * $row + $c}] [lindex $r $row]
        }
        lassign $m b11 b12 b13 b21 b22 b23 b31 b32 b33
        lappend out [expr {($b11 * ($b22 * $b33 - $b23 * $b32) - $b12 * ($b21 * $b33 - $b23 * $b31)
            + $b13 * ($b21 * $b32 - $b22 * $b31)) / $det}]
    }
    return $out
}

# Req at each grid point: the chord between the two forced points with the square term taken
# out, Req = (1 + a2 (V1 + V2)) (V2 - V1) / (I2 - I1).
proc mfit::req_table {v1 i1 v2 i2 a2} {
    set out {}
    set k 0
    foreach a $v1 ia $i1 b $v2 ib $i2 {
        if {$a eq "" || $b eq ""} {
            wave::fail "the two forced sweeps hold [llength $v1] and [llength $v2] points"
        }
        set dv [expr {$b - $a}]
        set di [expr {$ib - $ia}]
        if {!($dv > 0 && $di > 0)} {
            wave::fail [format "Req at grid point %d: the current does not rise with the voltage\
                (dV %.4g V, dI %.4g A)" $k $dv $di]
        }
        lappend out [expr {(1.0 + $a2 * ($a + $b)) * $dv / $di}]
        incr k
    }
    return $out
}

# Req and the square term at each grid point, from the two forced sweeps: with
# I = V / Req (1 + a2 V), I/V is a line in V whose intercept is 1/Req and whose slope is a2/Req.
proc mfit::pair_table {v1 i1 v2 i2} {
    set req {}
    set sq {}
    set k 0
    foreach a $v1 ia $i1 b $v2 ib $i2 {
        if {$a eq "" || $b eq ""} {
            wave::fail "the two forced sweeps hold [llength $v1] and [llength $v2] points"
        }
        if {!($a > 0 && $b > $a && $ia > 0 && $ib > $ia)} {
            wave::fail [format "grid point %d: the forced points are not two rising ones\
                (%.4g V %.4g A, %.4g V %.4g A)" $k $a $ia $b $ib]
        }
        set y1 [expr {$ia / $a}]
        set y2 [expr {$ib / $b}]
        set slope [expr {($y2 - $y1) / ($b - $a)}]
        set g [expr {$y1 - $slope * $a}]
        if {!($g > 0)} {
            wave::fail [format "grid point %d: no positive conductance at 0 V (%.4g S)" $k $g]
        }
        lappend req [expr {1.0 / $g}]
        lappend sq [expr {$slope / $g}]
        incr k
    }
    return [list $req $sq]
}

# The grid's Vc must run 0, step, 2 step, ...; the table is held at its last value to 3.6 V.
proc mfit::full_table {vc req} {
    variable grid_step
    variable grid_points
    if {[llength $vc] != [llength $req] || [llength $vc] < 2} {
        wave::fail "the Req table has [llength $req] values for [llength $vc] grid points"
    }
    if {[llength $vc] > $grid_points} {
        wave::fail "the Req table has [llength $vc] grid points, more than $grid_points"
    }
    set k 0
    foreach x $vc {
        if {abs($x - $k * $grid_step) > 1e-6} {
            wave::fail [format "grid point %d lies at Vc %.6g V, not %.1f V" $k $x \
                [expr {$k * $grid_step}]]
        }
        incr k
    }
    set out $req
    while {[llength $out] < $grid_points} {
        lappend out [lindex $req end]
    }
    return $out
}

# Zt of the model's network at DC with an ideal loop: Req + ra + Req ra / rb, and rs, the source
# resistance of vcm, adds Req rs / rb.
proc mfit::zt_network {req ra rb {rs 0}} {
    return [expr {$req + $ra + $req * ($ra + $rs) / $rb}]
}

# The -3 dB frequency of |Zt(f)| against its first point, interpolated on log f.
proc mfit::pole {f mag} {
    if {[llength $f] < 2 || [llength $mag] != [llength $f]} {
        wave::fail "the AC run holds [llength $f] frequencies and [llength $mag] magnitudes"
    }
    set ref [lindex $mag 0]
    if {$ref <= 0} {
        wave::fail "the AC run starts at zero magnitude"
    }
    set level [expr {$ref / sqrt(2.0)}]
    for {set k 1} {$k < [llength $f]} {incr k} {
        set m0 [lindex $mag [expr {$k - 1}]]
        set m1 [lindex $mag $k]
        if {$m0 >= $level && $m1 < $level} {
            set f0 [lindex $f [expr {$k - 1}]]
            set f1 [lindex $f $k]
            if {$f0 <= 0 || $f1 <= $f0} {
                wave::fail "the AC run's frequencies do not rise ($f0 then $f1 Hz)"
            }
            set x [expr {log($f0) + ($level - $m0) * (log($f1) - log($f0)) / ($m1 - $m0)}]
            return [expr {exp($x)}]
        }
    }
    wave::fail [format "|Zt| never falls 3 dB under its value at %.4g Hz" [lindex $f 0]]
}

# Worst |model / transistors - 1| in percent, and each point's.
proc mfit::compare {zt_tr zt_model} {
    if {[llength $zt_tr] == 0 || [llength $zt_tr] != [llength $zt_model]} {
        wave::fail "[llength $zt_tr] transistor and [llength $zt_model] model values to compare"
    }
    set each {}
    foreach a $zt_tr b $zt_model {
        if {!($a > 0)} {
            wave::fail [format "the transistors' Zt is %.4g Ohm, not positive" $a]
        }
        lappend each [expr {100.0 * abs($b / $a - 1.0)}]
    }
    return [list [tcl::mathfunc::max {*}$each] $each]
}
