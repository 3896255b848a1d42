# Wake-up settling time

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval settle {
    variable min_step 1e-3   ;# V
}

proc settle::measure {dir {stem wake}} {
    variable min_step

    set pfile [file join $dir $stem.params]
    set wfile [file join $dir $stem.txt]
    set params [wave::read_params $pfile]
    set t0 [wave::param $params t0 $pfile]
    set v_final [wave::param $params v_final $pfile]
    set v_start [wave::param $params v_start $pfile]
    set tol_pct [wave::param $params tol_pct $pfile {$v > 0 && $v < 100} "must lie in (0, 100)"]
    set tail_us [wave::param $params tail_us $pfile {$v > 0} "must be positive"]
    set tail_pct [wave::param $params tail_pct $pfile {$v > 0 && $v < 100} "must lie in (0, 100)"]
    lassign [wave::read_wave $wfile] t v

    # An optional t_end closes the record early
    if {[dict exists $params t_end]} {
        set t_end [wave::param $params t_end $pfile]
        if {$t_end <= $t0 || $t_end > [lindex $t end]} {
            wave::fail "t_end = $t_end s lies outside ($t0 .. [lindex $t end] s)"
        }
        set k [wave::locate $t $t_end]
        set t [lrange $t 0 $k]
        set v [lrange $v 0 $k]
    }

    set step [expr {abs($v_start - $v_final)}]
    if {$step < $min_step} {
        wave::fail [format "step |v_start - v_final| = %.3g V, under 1 mV" $step]
    }
    set band [expr {$tol_pct / 100.0 * $step}]
    set tail_band [expr {$tail_pct / 100.0 * $step}]
    set tail [expr {$tail_us * 1e-6}]

    set t_first [lindex $t 0]
    set t_last [lindex $t end]
    if {$t0 < $t_first || $t0 >= $t_last} {
        wave::fail "t0 = $t0 s lies outside the record ($t_first .. $t_last s)"
    }

    # The last sample from t0 on that lies outside the band.
    set last_out -1
    set i 0
    foreach ti $t vi $v {
        if {$ti >= $t0 && abs($vi - $v_final) > $band} {
            set last_out $i
        }
        incr i
    }
    set n [llength $t]
    if {$last_out == $n - 1} {
        wave::fail [format "the record ends outside the band: vout - v_final = %.4g V at %g s,\
            band %.4g V" [expr {[lindex $v end] - $v_final}] $t_last $band]
    }
    if {$last_out >= 0} {
        # exit from the band between the last sample outside and the next (inside)
        set ta [lindex $t $last_out]
        set ea [expr {[lindex $v $last_out] - $v_final}]
        set tb [lindex $t [expr {$last_out + 1}]]
        set eb [expr {[lindex $v [expr {$last_out + 1}]] - $v_final}]
    } else {
        # no sample from t0 on lies outside: the exit, if any, lies between t0 and the next sample
        set ta $t0
        set ea [expr {[wave::value_at $t $v $t0] - $v_final}]
        set j [wave::locate $t $t0]
        while {[lindex $t $j] <= $t0} {incr j}
        set tb [lindex $t $j]
        set eb [expr {[lindex $v $j] - $v_final}]
    }
    if {abs($ea) <= $band} {
        # inside the band at t0 and never outside after it
        set t_cross $t0
    } elseif {$tb == $ta} {
        set t_cross $tb
    } else {
        # along the straight segment, e reaches the band edge on the side where it starts
        set edge [expr {$ea > 0 ? $band : -$band}]
        set t_cross [expr {$ta + ($tb - $ta) * ($ea - $edge) / ($ea - $eb)}]
    }

    if {$t_last - $t_cross < $tail} {
        wave::fail [format "the record ends %.3f us after the band's exit at %.3f us from t0, under\
            tail_us = %g" [expr {($t_last - $t_cross) * 1e6}] [expr {($t_cross - $t0) * 1e6}] $tail_us]
    }

    # The tail: every sample of the last tail_us within tail_pct of the step from v_final.
    set count 0
    set worst 0.0
    foreach ti $t vi $v {
        if {$ti < $t_last - $tail} continue
        incr count
        set worst [expr {max($worst, abs($vi - $v_final))}]
    }
    if {$count < 2} {
        wave::fail "the last $tail_us us of the record hold $count sample"
    }
    if {$worst > $tail_band} {
        wave::fail [format "over the last %g us vout strays %.4f%% of the step from v_final (at most\
            %g%%): not settled" $tail_us [expr {100 * $worst / $step}] $tail_pct]
    }

    # Name the figures: t_us for the wake, NAME_us for another stem
    set prefix [expr {$stem eq "wake" ? "t" : $stem}]
    set final [expr {$stem eq "wake" ? "final_err_pct" : "${stem}_final_err_pct"}]
    return [list \
        ${prefix}_us [format %.6f [expr {($t_cross - $t0) * 1e6}]] \
        $final [format %.6f [expr {100.0 * abs([lindex $v end] - $v_final) / $step}]]]
}

# Split an optional -stem NAME (the files NAME.params and NAME.txt, wake by default)
proc settle::args {argv} {
    set stem wake
    if {[lindex $argv 0] eq "-stem"} {
        if {[llength $argv] < 2 || ![regexp {^[a-z]+$} [lindex $argv 1]]} {
            wave::fail "-stem wants a name of lower-case letters"
        }
        set stem [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    return [list [wave::run_dir $argv] $stem]
}

wave::main settle.tcl {settle::measure {*}[settle::args $argv]}
