# Model fit tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    tests cases synth.tcl]
source [file join $synth::root meas model_fit.tcl]
synth::begin model

# The message of a refusal, or "accepted" when the call returns.
proc refusal {body} {
    if {[catch {uplevel 1 $body} msg opts]} {
        if {[lindex [dict get $opts -errorcode] 0] ne "MEAS"} {
            return "script error: $msg"
        }
        return $msg
    }
    return accepted
}

proc sweep_file {name text} {
    set file [file join [synth::case $name] sweep.txt]
    synth::write_text $file $text
    return $file
}

# A pair of the model's kind: parameters of the tt fit, at 27 C.
proc tt_pair {} {
    dict create k 6.5e-6 vtp 0.68 n 1.29 theta 0.126 nsub 2.17 delta 0.324 kappa 0.058 \
        ut [expr {$mfit::boltzmann_q * 300.15}]
}

# Forced sweeps in the bench's format, one file a level of vout under vcm, from a pair of the
# model's kind with M2 scaled by m2 (1 for a matched pair). The pair sees 0.45 of the level, the
# replica 1 + kappa times that, and E1 rises 0.49 V a volt across the pair.
proc forced_case {name p vdd {m2 1.0}} {
    set dir [synth::case $name]
    set vcm [expr {$vdd - 0.3}]
    set e1 [expr {[dict get $p vtp] + [dict get $p delta]}]
    set m1 [dict merge $p {vtp 100.0}]
    set files {}
    set index 0
    foreach level {0.05 0.15 0.3 0.45 0.6} {
        set file [file join $dir forced_$index.txt]
        set fd [open $file w]
        puts $fd " v-sweep vsg vp ip vrep e1 vtap vret iu v(xdut.rdy)"
        for {set j 0} {$j <= 33} {incr j} {
            set vc [expr {0.1 * $j}]
            set vsg [expr {$vcm - $vc}]
            set v [expr {0.45 * $level}]
            set both [mfit::pair_current $p $vsg $v]
            set alone [mfit::pair_current $m1 $vsg $v]
            set i [expr {$alone + $m2 * ($both - $alone)}]
            set vrep [expr {(1.0 + [dict get $p kappa]) * $v + 0.002}]
            set ve1 [expr {$e1 + 0.49 * $v}]
            set vtap [expr {22.5e3 * ($i + $v / 18.4e3) - 0.02}]
            puts $fd [format " %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e" \
                $vc $vsg $v $i $vrep $ve1 $vtap $v 1.83e-6 3.2999]
        }
        close $fd
        lappend files $file
        incr index
    }
    return $files
}

# The columns of forced sweeps, read as the bench reads them: dict of lists.
proc read_forced {files} {
    set out [dict create]
    foreach file $files {
        set cols [mfit::read_sweep $file 10 10]
        foreach name {vc vsg vp ip vrep e1 vtap vret iu rdy} col $cols {
            dict lappend out $name {*}$col
        }
    }
    return $out
}

# Fit a pair from its forced sweeps as the bench does.
proc fit_forced {files ut} {
    set d [read_forced $files]
    set fixed [dict create e1 [mfit::e1_zero [dict get $d vp] [dict get $d e1]] \
        kappa [mfit::kappa [dict get $d vp] [dict get $d vrep]] ut $ut]
    mfit::pair_fit [dict get $d vsg] [dict get $d vp] [dict get $d ip] $fixed
}

test model-1.1 {pair: far above threshold and with theta at 0, the two devices give K (Vov + delta) V + K n kappa V^2} -body {
    set p [dict merge [tt_pair] {theta 0.0}]
    set v 0.1
    set vsg 2.5
    set want [expr {6.5e-6 * (($vsg - 0.68 + 0.324) * $v + 1.29 * 0.058 * $v * $v)}]
    synth::near [mfit::pair_current $p $vsg $v] $want [expr {1e-6 * $want}]
} -result 1

test model-1.2 {pair: Req = 1 / [K (VSG,c - 2|Vtp| + E1)] at small V while M2 is in triode} -body {
    set p [dict merge [tt_pair] {theta 0.0}]
    set v 1e-6
    set e1 [expr {0.68 + 0.324}]
    set req [expr {$v / [mfit::pair_current $p 2.0 $v]}]
    synth::near $req [expr {1.0 / (6.5e-6 * (2.0 - 2 * 0.68 + $e1))}] 1.0
} -result 1

test model-1.3 {pair: with M2 far below threshold M1 remains, K (delta V + n/2 (1 + 2 kappa) V^2) / (1 + theta delta)} -body {
    set p [tt_pair]
    set v 0.2
    set want [expr {6.5e-6 * (0.324 * $v + 0.645 * 1.116 * $v * $v) / (1 + 0.126 * 0.324)}]
    synth::near [mfit::pair_current $p -0.3 $v] $want [expr {1e-6 * $want}]
} -result 1

test model-1.4 {pair: M2 holds its saturation current K Vov^2 / 2n beyond V = Vov / n} -body {
    set p [tt_pair]
    set m1 [dict merge $p {vtp 100.0}]
    set vov [expr {2.0 - 0.68}]
    set want [expr {6.5e-6 * $vov * $vov / (2 * 1.29) / (1 + 0.126 * $vov)}]
    set out {}
    foreach v {1.2 1.5} {
        set i2 [expr {[mfit::pair_current $p 2.0 $v] - [mfit::pair_current $m1 2.0 $v]}]
        lappend out [synth::near $i2 $want [expr {0.002 * $want}]]
    }
    set out
} -result {1 1}

test model-1.5 {pair: M1 with the pair reversed is held at its extreme, never a falling current} -body {
    set p [tt_pair]
    set a [mfit::pair_current $p -1.0 -0.3]
    set b [mfit::pair_current $p -1.0 -0.6]
    set c [mfit::pair_current $p -1.0 -0.1]
    list [expr {$a < 0}] [synth::near $a $b 1e-14] [expr {$c > $a}]
} -result {1 1 1}

test model-2.1 {replica: kappa is the slope of V(iin) - V(s) on V(iin) - V(t) less one; E1 at no voltage} -body {
    set v [synth::even 0.02 0.27 10]
    set rep [lmap x $v {expr {1.058 * $x + 0.002}}]
    set e1 [lmap x $v {expr {1.005 + 0.49 * $x}}]
    list [synth::near [mfit::kappa $v $rep] 0.058 1e-9] [synth::near [mfit::kappa $rep $v] [expr {1 / 1.058 - 1}] 1e-4] \
        [synth::near [mfit::e1_zero $v $e1] 1.005 1e-9]
} -result {1 1 1}

test model-2.2 {tap: ra and rb from the tap's voltages and the pair's current, with the replica's offset} -body {
    set ip {}
    set vret {}
    set vtap {}
    foreach x {0.02 0.05 0.1 0.15 0.2 0.25} {
        foreach g {2e-6 5e-6 10e-6} {
            set i [expr {$g * $x}]
            lappend ip $i
            lappend vret $x
            lappend vtap [expr {22.5e3 * ($i + $x / 18.4e3) - 0.02}]
        }
    }
    lassign [mfit::tap_fit $vtap $ip $vret] ra rb
    list [synth::near $ra 22.5e3 1e-3] [synth::near $rb 18.4e3 1e-3]
} -result {1 1}

test model-2.3 {tap: a current that moves only with the voltage, or a falling tap, is refused} -body {
    set x {0.02 0.05 0.1 0.2}
    set ip [lmap v $x {expr {$v / 2e5}}]
    set vtap [lmap v $x i $ip {expr {-22.5e3 * ($i + $v / 18.4e3) + 0.01 * $v * $v}}]
    set vret [lmap v $x {expr {$v + 0.3 * $v * $v}}]
    list [string match *singular* [refusal {mfit::tap_fit $x $ip $x}]] \
        [string match {*not two*} [refusal {mfit::tap_fit $vtap $ip $vret}]]
} -result {1 1}

test model-3.1 {pair fit: the tt pair's parameters from its forced sweeps, written as the bench writes them} -body {
    set p [tt_pair]
    set f [fit_forced [forced_case fit_tt $p 3.3] [dict get $p ut]]
    set out [dict get $f converged]
    foreach key {k vtp n theta nsub delta kappa} {
        lappend out [synth::near [dict get $f $key] [dict get $p $key] [expr {1e-4 * abs([dict get $p $key])}]]
    }
    lappend out [expr {[dict get $f rms] < 1e-6}]
} -result {1 1 1 1 1 1 1 1 1}

test model-3.2 {pair fit: a hot, fast pair with a negative kappa and no mobility term} -body {
    set p [dict create k 11.8e-6 vtp 0.58 n 1.46 theta 0.0 nsub 2.6 delta 0.51 kappa -0.04 \
        ut [expr {$mfit::boltzmann_q * 343.15}]]
    set f [fit_forced [forced_case fit_fast $p 3.6] [dict get $p ut]]
    set out {}
    foreach key {k vtp n nsub delta kappa} {
        lappend out [synth::near [dict get $f $key] [dict get $p $key] [expr {1e-3 * abs([dict get $p $key])}]]
    }
    lappend out [expr {[dict get $f theta] < 1e-4}]
} -result {1 1 1 1 1 1 1}

test model-3.3 {pair fit: M2 4.33 times as strong as M1 cannot be one K; the fit misses by over 10 %} -body {
    set p [tt_pair]
    set f [fit_forced [forced_case fit_wide $p 3.3 4.33] [dict get $p ut]]
    expr {[dict get $f rms] > 0.1}
} -result 1

test model-3.4 {pair fit: a reversed point, unequal columns, or no E1 are refused} -body {
    set fixed [dict create e1 1.0 kappa 0.05 ut 0.02585]
    set vsg [synth::even 0 3 11]
    set v [lrepeat 12 0.1]
    set i [lrepeat 12 1e-6]
    list [string match *forward* [refusal {mfit::pair_fit $vsg [lreplace $v 3 3 -0.1] $i $fixed}]] \
        [string match *ten* [refusal {mfit::pair_fit $vsg [lrange $v 1 end] $i $fixed}]] \
        [string match *e1* [refusal {mfit::pair_fit $vsg $v $i [dict remove $fixed e1]}]]
} -result {1 1 1}

test model-3.5 {pair fit: a forced sweep file cut short or garbled is refused} -body {
    set files [forced_case cut [tt_pair] 3.3]
    set fd [open [lindex $files 2] a]
    puts $fd " 3.4 -0.4 0.1"
    close $fd
    set other [forced_case garbled [tt_pair] 3.3]
    set fd [open [lindex $other 1]]
    set text [read $fd]
    close $fd
    synth::write_text [lindex $other 1] [regsub {e-0} $text {x-0}]
    list [string match *columns* [refusal {read_forced $files}]] \
        [string match *number* [refusal {read_forced $other}]] \
        [string match *missing* [refusal {read_forced [list [file join [synth::case none] forced_0.txt]]}]]
} -result {1 1 1}

test model-4.1 {linear solve and least squares: a known 3 x 3 system and an overdetermined line} -body {
    set x [mfit::solve {{2 1 -1} {-3 -1 2} {-2 1 2}} {8 -11 -3}]
    set c [mfit::lsq [list {1 2 3 4} {1 1 1 1}] {3.1 5.1 7.1 9.1}]
    list [lmap got $x want {2 3 -1} {synth::near $got $want 1e-12}] \
        [lmap got $c want {2 1.1} {synth::near $got $want 1e-12}] \
        [string match *singular* [refusal {mfit::solve {{1 2} {2 4}} {1 2}}]]
} -result {{1 1 1} {1 1} 1}

test model-5.1 {crossings of a known tuning line, 150 kOhm + 200 kOhm/V} -body {
    set vc [lmap k [lrange [synth::even 0 33 34] 0 end] {expr {0.1 * $k}}]
    set zt [lmap x $vc {expr {150e3 + 200e3 * $x}}]
    lmap got [mfit::crossings $vc $zt {250e3 375e3 500e3}] want {0.5 1.125 1.75} {synth::near $got $want 1e-9}
} -result {1 1 1}

test model-5.2 {crossings: the first upward crossing, not a later one} -body {
    set vc {0 0.1 0.2 0.3 0.4}
    set zt {200e3 300e3 200e3 200e3 400e3}
    synth::near [lindex [mfit::crossings $vc $zt {250e3}] 0] 0.05 1e-12
} -result 1

test model-5.3 {crossings: a curve that never reaches 500 kOhm, or a falling one, is refused} -body {
    list [string match *500* [refusal {mfit::crossings {0 1 2} {200e3 300e3 400e3} {250e3 500e3}}]] \
        [string match *never* [refusal {mfit::crossings {0 1 2} {600e3 400e3 200e3} {250e3}}]]
} -result {1 1}

# A bent tuning curve, Zt = 100 kOhm exp(Vc), searched from its 0.1 V grid
proc search_known {target} {
    set vc {}
    set zt {}
    for {set k 0} {$k <= 20} {incr k} {
        lappend vc [expr {$k * 0.1}]
        lappend zt [expr {100e3 * exp($k * 0.1)}]
    }
    set bracket [lindex [mfit::brackets $vc $zt [list $target]] 0]
    set v [mfit::next_vc $bracket $target]
    for {set step 1} {$step <= $mfit::search_steps} {incr step} {
        set z [expr {100e3 * exp($v)}]
        if {abs($z / $target - 1) <= $mfit::search_tol} break
        set bracket [mfit::narrow $bracket $v $z $target]
        set v [mfit::next_vc $bracket $target]
    }
    return [list $step [format %.4f $v]]
}

test model-5.5 {search: false position reaches each target of a bent curve within 0.5 %} -body {
    set out {}
    foreach target {250e3 375e3 500e3} {
        lassign [search_known $target] steps v
        lappend out [expr {abs($v - log($target / 100e3)) <= 0.005}] \
            [expr {$steps <= 4}]
    }
    set out
} -result {1 1 1 1 1 1}

test model-5.6 {search: a point under the target moves the lower end, one over it the upper} -body {
    list [mfit::narrow {1.0 200e3 1.1 300e3 0} 1.05 240e3 250e3] \
        [mfit::narrow {1.0 200e3 1.1 300e3 0} 1.05 260e3 250e3]
} -result {{1.05 240e3 1.1 300e3 1} {1.0 200e3 1.05 260e3 -1}}

test model-5.7 {search: an end kept twice has its distance to the target halved} -body {
    mfit::narrow {1.05 240e3 1.1 300e3 1} 1.06 245e3 250e3
} -result {1.06 245e3 1.1 275000.0 1}

test model-5.4 {Zt chord: the output at 0.2 uA over the output at 0.8 uA, never swapped} -body {
    set z [mfit::zt_chord {2.9 2.95} {2.6 2.65} 0.6e-6]
    list [synth::near [lindex $z 0] 500e3 1e-6] \
        [expr {[lindex [mfit::zt_chord {2.6} {2.9} 0.6e-6] 0] < 0}] \
        [string match *step* [refusal {mfit::zt_chord {1} {0} 0}]]
} -result {1 1 1}

test model-6.1 {pole: a single pole at 77 kHz read on 20 points a decade} -body {
    set f {}
    set m {}
    for {set k 0} {$k <= 100} {incr k} {
        set x [expr {100 * 10 ** ($k / 20.0)}]
        lappend f $x
        lappend m [expr {500e3 / sqrt(1 + ($x / 77e3) ** 2)}]
    }
    synth::near [mfit::pole $f $m] 77e3 [expr {0.005 * 77e3}]
} -result 1

test model-6.2 {pole: a flat response, or an empty run, is refused} -body {
    list [string match *never* [refusal {mfit::pole {100 1000 10000} {1 1 1}}]] \
        [string match *frequencies* [refusal {mfit::pole {} {}}]]
} -result {1 1}

test model-7.1 {comparison: the worst of four unequal errors, in both orders, wherever it lies} -body {
    lassign [mfit::compare {250e3 375e3 500e3 640e3} {252.5e3 375e3 485e3 646.4e3}] w1 e1
    lassign [mfit::compare {640e3 500e3 375e3 250e3} {646.4e3 485e3 375e3 252.5e3}] w2 e2
    lassign [mfit::compare {250e3 375e3 500e3 640e3} {250e3 376e3 501e3 620.8e3}] w3 e3
    list [synth::near $w1 3.0 1e-9] [synth::near $w2 3.0 1e-9] [synth::near [lindex $e1 0] 1.0 1e-9] \
        [synth::near [lindex $e1 3] 1.0 1e-9] [synth::near $w3 3.0 1e-9]
} -result {1 1 1 1 1}

test model-7.2 {comparison: the transistors' Zt is the reference, a model twice as high reads 100 %} -body {
    lassign [mfit::compare {250e3} {500e3}] w
    synth::near $w 100.0 1e-9
} -result 1

test model-7.3 {comparison: a zero reference or unequal counts are refused} -body {
    list [string match *positive* [refusal {mfit::compare {0} {1}}]] \
        [string match *compare* [refusal {mfit::compare {1 2} {1}}]]
} -result {1 1}

test model-7.4 {slope of a known line} -body {
    synth::near [mfit::slope {1e-6 2e-6 3e-6} {0.02 0.04 0.06}] 20e3 1e-6
} -result 1

test model-8.1 {guards: a front end in the right state passes} -body {
    set point {vdd 3.3 iunitd 1.9e-6 ratio 21.4}
    mfit::guards sweep $point {1.8e-6 1.85e-6} {40e-6 41e-6} {3.29 3.29} {1e-4 -2e-4}
} -result {}

test model-8.2 {guards: rdy low, a dead unit current, a supply off its ratio, iin off vcm} -body {
    set point {vdd 3.3 iunitd 1.9e-6 ratio 21.4}
    set out [mfit::guards sweep $point {1.8e-6 0.5e-6} {40e-6 200e-6} {3.29 1.2} {1e-4 0.03}]
    lmap line $out {lindex $line 1}
} -result {unit: supply: ready: regulation:}

test model-8.3 {guards: the forced sweeps skip supply and regulation, but not ready} -body {
    set point {vdd 3.0 iunitd 1.0e-6 ratio 21.4}
    set out [mfit::guards forced $point {1.0e-6} {} {2.5} {}]
    lmap line $out {lindex $line 1}
} -result {ready:}

test model-9.1 {sweep file: names, then columns, read as written} -body {
    set file [sweep_file ok "v-sweep v(vout) iu\n0 2.9 1e-6\n0.1 2.8 1.1e-6\n"]
    mfit::read_sweep $file 3
} -result {{0.0 0.1} {2.9 2.8} {1e-6 1.1e-6}}

test model-9.2 {sweep file: missing, empty, garbled, NaN, short or of the wrong width} -body {
    set dir [synth::case bad]
    list [string match *missing* [refusal {mfit::read_sweep [file join $dir none.txt] 3}]] \
        [string match *empty* [refusal {mfit::read_sweep [sweep_file empty ""] 3}]] \
        [string match *number* [refusal {mfit::read_sweep [sweep_file garbled "0 2.9 1e-6\n0.1 2.8x 1e-6\n"] 3}]] \
        [string match *NaN* [refusal {mfit::read_sweep [sweep_file nan "0 2.9 1e-6\n0.1 nan 1e-6\n"] 3}]] \
        [string match *needed* [refusal {mfit::read_sweep [sweep_file short "0 2.9 1e-6\n"] 3}]] \
        [string match *columns* [refusal {mfit::read_sweep [sweep_file wide "0 2.9 1e-6 4\n"] 3}]]
} -result {1 1 1 1 1 1}

# The defaults of the source, `parameter real NAME = VALUE`, as a dict.
proc va_defaults {file} {
    set fd [open $file]
    set text [read $fd]
    close $fd
    set out [dict create]
    foreach {-> name value} [regexp -all -inline -line {^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)} $text] {
        dict set out $name $value
    }
    return $out
}

test model-10.1 {the model's defaults are the tt fit in model/defaults.params, to 0.2 %} -body {
    set fit [wave::read_params [file join $synth::root model defaults.params]]
    set va [va_defaults [file join $synth::root model dalvane.va]]
    set off {}
    foreach key {k vtp n theta nsub delta kappa ra rb cf iactive} {
        if {![dict exists $fit $key] || ![dict exists $va $key]} {
            lappend off "$key missing"
        } elseif {abs([dict get $va $key] / [dict get $fit $key] - 1) > 0.002} {
            lappend off "$key [dict get $va $key] against [dict get $fit $key]"
        }
    }
    set off
} -result {}

test model-10.2 {model/defaults.params names the bench that wrote it} -body {
    set fd [open [file join $synth::root model defaults.params]]
    set first [gets $fd]
    close $fd
    string match {#*meas/model.tcl*} $first
} -result 1

synth::done
cleanupTests
