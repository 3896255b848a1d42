# Model fit and comparison

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval mfit {
    variable search_tol 0.005       ;# a Zt within 0.5 % of its target
    variable search_steps 12
    variable targets {250e3 375e3 500e3}   ;# Ohm, the three comparison points
    variable regulation_max 10e-3          ;# V, |iin - vcm|
    variable boltzmann_q 8.617333262e-5    ;# V/K, k/q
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
    return [lindex [line $x $y] 0]
}

# Least-squares line y = a x + b; returns {a b}.
proc mfit::line {x y} {
    set n [llength $x]
    if {$n < 2 || [llength $y] != $n} {
        wave::fail "a line needs two or more pairs ($n and [llength $y] values)"
    }
    set mx [expr {[tcl::mathop::+ {*}$x] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$y] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach xi $x yi $y {
        set sxx [expr {$sxx + ($xi - $mx) ** 2}]
        set sxy [expr {$sxy + ($xi - $mx) * ($yi - $my)}]
    }
    if {$sxx <= 0} {
        wave::fail "a line over equal x values"
    }
    set a [expr {$sxy / $sxx}]
    return [list $a [expr {$my - $a * $mx}]]
}

# Solve a x = b by Gaussian elimination with partial pivoting; a is a list of rows.
proc mfit::solve {a b} {
    set n [llength $b]
    set scale 0.0
    foreach row $a {
        foreach e $row {set scale [expr {max($scale, abs($e))}]}
    }
    for {set r 0} {$r < $n} {incr r} {
        lset a $r [lmap e [concat [lindex $a $r] [lindex $b $r]] {expr {double($e)}}]
    }
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $pivot $c])} {set pivot $r}
        }
        set big [lindex $a $pivot $c]
        if {abs($big) <= 1e-12 * $scale} {
            wave::fail "a singular system: the data do not fix every unknown"
        }
        set row [lindex $a $pivot]
        lset a $pivot [lindex $a $c]
        lset a $c $row
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set f [expr {[lindex $a $r $c] / $big}]
            if {$f == 0.0} continue
            set other [lindex $a $r]
            lset a $r [lmap u $other v $row {expr {$u - $f * $v}}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set s [lindex $a $r $n]
        for {set c [expr {$r + 1}]} {$c < $n} {incr c} {
            set s [expr {$s - [lindex $a $r $c] * [lindex $x $c]}]
        }
        lset x $r [expr {$s / [lindex $a $r $r]}]
    }
    return $x
}

# Linear least squares: each element of `columns` is one unknown's column; returns the
# coefficients. The columns are scaled to unit size first, so that a current in amperes and a
# voltage in volts can share one system.
# Normal equations of columns against y: {matrix right-hand side}
proc mfit::normal {columns y} {
    set matrix {}
    set rhs {}
    foreach ci $columns {
        set row {}
        foreach cj $columns {
            lappend row [tcl::mathop::+ 0.0 {*}[lmap u $ci v $cj {expr {$u * $v}}]]
        }
        lappend matrix $row
        lappend rhs [tcl::mathop::+ 0.0 {*}[lmap u $ci v $y {expr {$u * $v}}]]
    }
    return [list $matrix $rhs]
}

proc mfit::lsq {columns y} {
    set m [llength $columns]
    set npts [llength $y]
    foreach col $columns {
        if {[llength $col] != $npts} {
            wave::fail "least squares over columns of [llength $col] and $npts values"
        }
    }
    if {$npts < $m} {
        wave::fail "least squares of $m unknowns on $npts points"
    }
    set sizes {}
    set scaled {}
    foreach col $columns {
        set size [expr {sqrt([tcl::mathop::+ {*}[lmap u $col {expr {$u * $u}}]] / $npts)}]
        if {$size <= 0} {
            wave::fail "least squares with a column of zeros"
        }
        lappend sizes $size
        lappend scaled [lmap u $col {expr {$u / $size}}]
    }
    lassign [normal $scaled $y] a b
    return [lmap x [solve $a $b] size $sizes {expr {$x / $size}}]
}

# softplus(z) = w ln(1 + exp(z / w)), without overflow
proc mfit::softplus {z w} {
    if {$z > 0} {
        return [expr {$z + $w * log(1.0 + exp(-$z / $w))}]
    }
    return [expr {$w * log(1.0 + exp($z / $w))}]
}

# The pair's current at a gate drive vsg = V(iin) - V(vc) and a voltage v = V(iin) - V(t), as in
# model/dalvane.va. p: dict k vtp n theta nsub delta kappa ut.
proc mfit::pair_current {p vsg v} {
    dict with p {}
    set w [expr {2.0 * $nsub * $ut}]
    set x [expr {$vsg - $vtp}]
    set vov [softplus $x $w]
    set vrev [softplus [expr {$x - $n * $v}] $w]
    set i2 [expr {$k / (2.0 * $n) * ($vov * $vov - $vrev * $vrev) / (1.0 + $theta * $vov)}]
    set c1 [expr {0.5 * $n * (1.0 + 2.0 * $kappa)}]
    set vm [expr {max($v, -$delta / (2.0 * $c1))}]
    set i1 [expr {$k * ($delta * $vm + $c1 * $vm * $vm) / (1.0 + $theta * $delta)}]
    return [expr {$i1 + $i2}]
}

# The replica's extra share of the swing: V(iin) - V(s) against V(iin) - V(t), slope less one.
proc mfit::kappa {vpair vreplica} {
    return [expr {[slope $vpair $vreplica] - 1.0}]
}

# E1 = V(s) - V(g1) at no voltage across the pair: the intercept of its line on V(iin) - V(t).
proc mfit::e1_zero {vpair e1} {
    return [lindex [line $vpair $e1] 1]
}

# The tap from its own nodes: V(t) - V(vout) = ra (Ipair + (V(ret) - V(t)) / rb) + c, with the
# replica's bias current in c. Returns {ra rb}.
proc mfit::tap_fit {vtap ipair vret} {
    set ones [lrepeat [llength $vtap] 1.0]
    lassign [lsq [list $ipair $vret $ones] $vtap] ra ratio c
    if {!($ra > 0 && $ratio > 0)} {
        wave::fail [format "the tap fits as ra %.4g Ohm, ra/rb %.4g: not two resistors" $ra $ratio]
    }
    return [list $ra [expr {$ra / $ratio}]]
}

namespace eval mfit {
    # fitted parameters of the pair, their starting values and bounds; k in uA/V^2
    variable pair_names {k vtp n theta nsub}
    variable pair_start {6.0 0.65 1.3 0.1 2.0}
    variable pair_low {0.01 0.0 1.0 0.0 0.5}
    variable pair_high {1000.0 3.0 3.0 2.0 10.0}
    variable pair_steps 100
}

# Relative residuals of the pair's model on the points, or "" when it cannot be evaluated.
proc mfit::pair_residuals {q fixed vsg v i} {
    variable pair_names
    set p $fixed
    foreach name $pair_names value $q {dict set p $name $value}
    dict set p k [expr {[dict get $p k] * 1e-6}]
    dict set p delta [expr {[dict get $fixed e1] - [dict get $p vtp]}]
    if {[dict get $p delta] <= 0} {return ""}
    set out {}
    foreach a $vsg b $v c $i {
        lappend out [expr {[pair_current $p $a $b] / $c - 1.0}]
    }
    return $out
}

# Fit k, vtp, n, theta and nsub to the pair's currents by Levenberg-Marquardt on relative errors,
# with delta = e1 - vtp. fixed: dict e1 kappa ut. Returns dict of the parameters, with rms and
# worst (relative), steps and converged.
proc mfit::pair_fit {vsg v i fixed} {
    variable pair_names
    variable pair_start
    variable pair_low
    variable pair_high
    variable pair_steps
    set npts [llength $i]
    if {$npts < 10 || [llength $v] != $npts || [llength $vsg] != $npts} {
        wave::fail "the pair fit needs ten or more points ([llength $vsg], [llength $v], $npts values)"
    }
    foreach x $v c $i {
        if {!($x > 0 && $c > 0)} {
            wave::fail [format "the pair's point %.4g V, %.4g A is not a forward one" $x $c]
        }
    }
    foreach key {e1 kappa ut} {
        if {![dict exists $fixed $key]} {
            wave::fail "the pair fit has no $key"
        }
    }

    # Levenberg-Marquardt; a parameter held at a bound is left out of the step
    set q $pair_start
    set r [pair_residuals $q $fixed $vsg $v $i]
    if {$r eq ""} {
        wave::fail "the pair fit cannot start: E1 [dict get $fixed e1] V lies under the starting threshold"
    }
    set cost [tcl::mathop::+ {*}[lmap e $r {expr {$e * $e}}]]
    set lambda 1e-3
    set converged 0
    set np [llength $q]
    for {set step 1} {$step <= $pair_steps} {incr step} {
        set jac {}
        for {set j 0} {$j < $np} {incr j} {
            set h [expr {1e-6 * max(abs([lindex $q $j]), 1e-3)}]
            set qh $q
            lset qh $j [expr {[lindex $q $j] + $h}]
            set rh [pair_residuals $qh $fixed $vsg $v $i]
            if {$rh eq ""} {
                set h [expr {-$h}]
                lset qh $j [expr {[lindex $q $j] + $h}]
                set rh [pair_residuals $qh $fixed $vsg $v $i]
            }
            lappend jac [lmap a $rh b $r {expr {($a - $b) / $h}}]
        }
        lassign [normal $jac $r] jtj grad
        set free {}
        for {set j 0} {$j < $np} {incr j} {
            set x [lindex $q $j]
            set g [lindex $grad $j]
            if {($x <= [lindex $pair_low $j] && $g > 0) || ($x >= [lindex $pair_high $j] && $g < 0)} continue
            lappend free $j
        }
        set accepted 0
        while {$lambda < 1e10} {
            set a {}
            set b {}
            foreach j $free {
                set row {}
                foreach l $free {
                    set e [lindex $jtj $j $l]
                    if {$j == $l} {set e [expr {$e * (1.0 + $lambda) + 1e-30}]}
                    lappend row $e
                }
                lappend a $row
                lappend b [expr {-[lindex $grad $j]}]
            }
            set trial $q
            if {[llength $free]} {
                foreach j $free d [solve $a $b] {
                    set x [expr {[lindex $q $j] + $d}]
                    set x [expr {min(max($x, [lindex $pair_low $j]), [lindex $pair_high $j])}]
                    lset trial $j $x
                }
            }
            set rt [pair_residuals $trial $fixed $vsg $v $i]
            if {$rt ne ""} {
                set ct [tcl::mathop::+ {*}[lmap e $rt {expr {$e * $e}}]]
                if {$ct < $cost} {
                    set gain [expr {($cost - $ct) / $cost}]
                    set q $trial
                    set r $rt
                    set cost $ct
                    set lambda [expr {max($lambda / 10.0, 1e-12)}]
                    set accepted 1
                    break
                }
            }
            set lambda [expr {$lambda * 10.0}]
        }
        if {!$accepted || $gain < 1e-9} {
            set converged 1
            break
        }
    }
    set out [dict create]
    foreach name $pair_names value $q {dict set out $name $value}
    dict set out k [expr {[dict get $out k] * 1e-6}]
    dict set out delta [expr {[dict get $fixed e1] - [dict get $out vtp]}]
    dict set out kappa [dict get $fixed kappa]
    dict set out rms [expr {sqrt($cost / $npts)}]
    dict set out worst [tcl::mathfunc::max {*}[lmap e $r {expr {abs($e)}}]]
    dict set out steps [expr {min($step, $pair_steps)}]
    dict set out converged $converged
    return $out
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
