# Harmonic distortion

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval thd {
    variable min_per_period 64    ;# simulator samples a period, at least
    variable grid_per_period 4096 ;# resampling grid, at least (more if the record is denser)
    variable harmonics 10
    variable aperiodic_max 1e-3   ;# rms of the non-repeating part / A1
}

proc thd::measure {dir} {
    variable min_per_period
    variable grid_per_period
    variable harmonics
    variable aperiodic_max

    set pfile [file join $dir thd.params]
    set wfile [file join $dir thd.txt]
    set params [wave::read_params $pfile]
    set f0 [wave::param $params f0 $pfile {$v > 0} "must be positive"]
    set periods [wave::param $params periods $pfile \
        {$v >= 1 && abs($v - round($v)) < 1e-9} "must be a whole number of periods, at least 1"]
    set periods [expr {int(round($periods))}]
    set t_end [wave::param $params t_end $pfile]
    lassign [wave::read_wave $wfile] t v

    # The window, whole periods. A t_end past the record's last sample by less than 1e-4 of a
    # period (rounding of the printed value) moves to that sample; more is outside the data.
    set period [expr {1.0 / $f0}]
    set t_first [lindex $t 0]
    set t_last [lindex $t end]
    if {$t_end > $t_last} {
        if {$t_end - $t_last > 1e-4 * $period} {
            wave::fail "window ends at t_end = $t_end s, after the record's end at $t_last s"
        }
        set t_end $t_last
    }
    set t_start [expr {$t_end - $periods * $period}]
    if {$t_start < $t_first} {
        wave::fail "window starts at $t_start s, before the record's start at $t_first s"
    }

    # Samples a period, before resampling.
    set counts [lrepeat $periods 0]
    foreach x $t {
        if {$x < $t_start || $x >= $t_end} continue
        set p [expr {int(($x - $t_start) / $period)}]
        if {$p >= $periods} {set p [expr {$periods - 1}]}
        lset counts $p [expr {[lindex $counts $p] + 1}]
    }
    set fewest [tcl::mathfunc::min {*}$counts]
    if {$fewest < $min_per_period} {
        wave::fail "a period of the window holds $fewest samples, under $min_per_period"
    }

    # Uniform grid over the window: n points a period, the window's end excluded.
    set n [tcl::mathfunc::max $grid_per_period {*}$counts]
    set m [expr {$periods * $n}]
    set y [wave::resample $t $v $t_start [expr {$period / $n}] $m]

    # Single-bin DFT at k f0: harmonic k turns k times a period, so the phase of grid point i is
    # 2 pi k i / n and one table of n angles serves every k.
    set w [expr {2.0 * acos(-1) / $n}]
    for {set i 0} {$i < $n} {incr i} {
        lappend ctab [expr {cos($w * $i)}]
        lappend stab [expr {sin($w * $i)}]
    }
    for {set k 1} {$k <= $harmonics} {incr k} {
        set re 0.0
        set im 0.0
        set i 0
        foreach yi $y {
            set j [expr {($k * $i) % $n}]
            set re [expr {$re + $yi * [lindex $ctab $j]}]
            set im [expr {$im + $yi * [lindex $stab $j]}]
            incr i
        }
        set a($k) [expr {2.0 * hypot($re, $im) / $m}]
    }

    # The part that does not repeat: each grid point against the mean of its phase over all
    # periods of the window. A steady tone at f0, with any harmonics, leaves nothing.
    for {set j 0} {$j < $n} {incr j} {
        set s 0.0
        for {set p 0} {$p < $periods} {incr p} {
            set s [expr {$s + [lindex $y [expr {$p * $n + $j}]]}]
        }
        lappend avg [expr {$s / $periods}]
    }
    set ss 0.0
    set i 0
    foreach yi $y {
        set d [expr {$yi - [lindex $avg [expr {$i % $n}]]}]
        set ss [expr {$ss + $d * $d}]
        incr i
    }
    set rms [expr {sqrt($ss / $m)}]

    # A1 is zero when it does not stand above the arithmetic's floor, nor above the aperiodic part.
    set span [expr {[tcl::mathfunc::max {*}$y] - [tcl::mathfunc::min {*}$y]}]
    if {$span == 0 || $a(1) <= 1e-9 * $span || $a(1) <= $rms} {
        wave::fail [format "no fundamental at f0 = %g Hz: A1 = %.3g V, peak-to-peak %.3g V,\
            aperiodic part %.3g V rms" $f0 $a(1) $span $rms]
    }
    set aperiodic [expr {$rms / $a(1)}]
    if {$aperiodic > $aperiodic_max} {
        wave::fail [format "the window does not repeat at f0 = %g Hz: its aperiodic part is\
            %.4f%% of A1 (at most %.4f%%)" $f0 [expr {100 * $aperiodic}] [expr {100 * $aperiodic_max}]]
    }

    set sum 0.0
    for {set k 2} {$k <= $harmonics} {incr k} {
        set sum [expr {$sum + $a($k) * $a($k)}]
    }
    set out [list thd_pct [format %.6f [expr {100.0 * sqrt($sum) / $a(1)}]]]
    for {set k 2} {$k <= $harmonics} {incr k} {
        lappend out h${k}_pct [format %.6f [expr {100.0 * $a($k) / $a(1)}]]
    }
    lappend out aperiodic_pct [format %.6f [expr {100.0 * $aperiodic}]]
    return $out
}

wave::main thd.tcl {thd::measure [wave::run_dir $argv]}
