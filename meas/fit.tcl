# Straight-line fit of the func bench

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval fit {
    variable zt_min 100e3   ;# Ohm
    variable zt_max 1e6
    variable min_points 3
}

proc fit::measure {dir} {
    variable zt_min
    variable zt_max
    variable min_points

    set file [file join $dir fit.txt]
    lassign [wave::read_table $file 2] x y
    set n [llength $x]
    if {$n < $min_points} {
        wave::fail "$file: $n points, at least $min_points needed"
    }
    set span [expr {[tcl::mathfunc::max {*}$x] - [tcl::mathfunc::min {*}$x]}]
    if {$span <= 0} {
        wave::fail "$file: every point has the same ipd ([lindex $x 0] A): no span"
    }

    # Least squares on centred sums.
    set mx [expr {[tcl::mathop::+ {*}$x] / $n}]
    set my [expr {[tcl::mathop::+ {*}$y] / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach xi $x yi $y {
        set sxx [expr {$sxx + ($xi - $mx) * ($xi - $mx)}]
        set sxy [expr {$sxy + ($xi - $mx) * ($yi - $my)}]
    }
    set slope [expr {$sxy / $sxx}]
    set zt [expr {-$slope}]
    set a [expr {$my - $slope * $mx}]

    if {$zt < $zt_min || $zt > $zt_max} {
        set err 100.0
    } else {
        set worst 0.0
        foreach xi $x yi $y {
            set worst [expr {max($worst, abs($yi - ($a + $slope * $xi)))}]
        }
        set err [expr {100.0 * $worst / ($zt * $span)}]
    }
    return [list \
        err_pct [format %.6f $err] \
        zt_kohm [format %.4f [expr {$zt / 1e3}]] \
        points $n]
}

wave::main fit.tcl {fit::measure [wave::run_dir $argv]}
