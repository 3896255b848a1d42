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

# A pair of the model's kind, I = V / R (1 + a2 V), at the voltages v.
proc pair {v r a2 {c 0.0}} {
    lmap x $v {expr {$c + $x / $r * (1.0 + $a2 * $x)}}
}

proc sweep_file {name text} {
    set file [file join [synth::case $name] sweep.txt]
    synth::write_text $file $text
    return $file
}

test model-1.1 {square fit: the residual square term and conductance of a known pair} -body {
    set v [synth::even 0.02 0.27 12]
    set f [mfit::square_fit $v [pair $v 215e3 0.05 3e-12]]
    list [synth::near [dict get $f a2] 0.05 1e-9] [synth::near [dict get $f g] [expr {1 / 215e3}] 1e-15] \
        [synth::near [dict get $f c] 3e-12 1e-18]
} -result {1 1 1}

test model-1.2 {square fit: a negative square term keeps its sign} -body {
    set v [synth::even 0.02 0.27 12]
    set f [mfit::square_fit $v [pair $v 100e3 -0.08]]
    synth::near [dict get $f a2] -0.08 1e-9
} -result 1

test model-1.3 {square fit: three points, or no spread, are refused} -body {
    list [string match *four* [refusal {mfit::square_fit {0.1 0.2 0.3} {1e-6 2e-6 3e-6}}]] \
        [string match *singular* [refusal {mfit::square_fit {0.1 0.1 0.1 0.1} {1e-6 1e-6 1e-6 1e-6}}]]
} -result {1 1}

test model-1.4 {square fit: a falling current is no resistor} -body {
    set v [synth::even 0.02 0.27 8]
    string match *positive* [refusal {mfit::square_fit $v [lmap x $v {expr {-$x / 1e5}}]}]
} -result 1

test model-2.1 {Req table: the chord with the square term taken out gives R at every grid point} -body {
    set r {80e3 120e3 300e3}
    set v1 {0.03 0.045 0.05}
    set v2 {0.15 0.18 0.2}
    set i1 {}
    set i2 {}
    foreach ri $r a $v1 b $v2 {
        lappend i1 [pair $a $ri 0.04]
        lappend i2 [pair $b $ri 0.04]
    }
    set t [mfit::req_table $v1 $i1 $v2 $i2 0.04]
    lmap got $t want $r {synth::near $got $want 1e-6}
} -result {1 1 1}

test model-2.2 {Req table: without the square term the chord reads low by 1 + a2 (V1 + V2)} -body {
    set t [mfit::req_table {0.05} [list [pair 0.05 200e3 0.04]] {0.2} [list [pair 0.2 200e3 0.04]] 0.0]
    synth::near [lindex $t 0] [expr {200e3 / (1 + 0.04 * 0.25)}] 1e-6
} -result 1

test model-2.3 {Req table: swapped forced points, or sweeps of unequal length, are refused} -body {
    list [string match *rise* [refusal {mfit::req_table {0.2} {1e-6} {0.05} {0.25e-6} 0.0}]] \
        [string match *points* [refusal {mfit::req_table {0.05 0.05} {1e-7 1e-7} {0.2} {1e-6} 0.0}]]
} -result {1 1}

test model-2.4 {full table: held at its last value up to 3.6 V; a grid off 0.1 V steps is refused} -body {
    set vc [lmap k {0 1 2 3} {expr {0.1 * $k}}]
    set t [mfit::full_table $vc {1 2 3 4}]
    list [llength $t] [lindex $t 3] [lindex $t end] \
        [string match *grid* [refusal {mfit::full_table {0 0.1 0.25} {1 2 3}}]]
} -result {37 4 4 1}

test model-3.1 {crossings of a known tuning line, 150 kOhm + 200 kOhm/V} -body {
    set vc [lmap k [lrange [synth::even 0 33 34] 0 end] {expr {0.1 * $k}}]
    set zt [lmap x $vc {expr {150e3 + 200e3 * $x}}]
    lmap got [mfit::crossings $vc $zt {250e3 375e3 500e3}] want {0.5 1.125 1.75} {synth::near $got $want 1e-9}
} -result {1 1 1}

test model-3.2 {crossings: the first upward crossing, not a later one} -body {
    set vc {0 0.1 0.2 0.3 0.4}
    set zt {200e3 300e3 200e3 200e3 400e3}
    synth::near [lindex [mfit::crossings $vc $zt {250e3}] 0] 0.05 1e-12
} -result 1

test model-3.3 {crossings: a curve that never reaches 500 kOhm, or a falling one, is refused} -body {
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

test model-3.5 {search: false position reaches each target of a bent curve within 0.5 %} -body {
    set out {}
    foreach target {250e3 375e3 500e3} {
        lassign [search_known $target] steps v
        lappend out [expr {abs($v - log($target / 100e3)) <= 0.005}] \
            [expr {$steps <= 4}]
    }
    set out
} -result {1 1 1 1 1 1}

test model-3.6 {search: a point under the target moves the lower end, one over it the upper} -body {
    list [mfit::narrow {1.0 200e3 1.1 300e3 0} 1.05 240e3 250e3] \
        [mfit::narrow {1.0 200e3 1.1 300e3 0} 1.05 260e3 250e3]
} -result {{1.05 240e3 1.1 300e3 1} {1.0 200e3 1.05 260e3 -1}}

test model-3.7 {search: an end kept twice has its distance to the target halved} -body {
    mfit::narrow {1.05 240e3 1.1 300e3 1} 1.06 245e3 250e3
} -result {1.06 245e3 1.1 275000.0 1}

test model-3.4 {Zt chord: the output at 0.2 uA over the output at 0.8 uA, never swapped} -body {
    set z [mfit::zt_chord {2.9 2.95} {2.6 2.65} 0.6e-6]
    list [synth::near [lindex $z 0] 500e3 1e-6] \
        [expr {[lindex [mfit::zt_chord {2.6} {2.9} 0.6e-6] 0] < 0}] \
        [string match *step* [refusal {mfit::zt_chord {1} {0} 0}]]
} -result {1 1 1}

test model-4.1 {pole: a single pole at 77 kHz read on 20 points a decade} -body {
    set f {}
    set m {}
    for {set k 0} {$k <= 100} {incr k} {
        set x [expr {100 * 10 ** ($k / 20.0)}]
        lappend f $x
        lappend m [expr {500e3 / sqrt(1 + ($x / 77e3) ** 2)}]
    }
    synth::near [mfit::pole $f $m] 77e3 [expr {0.005 * 77e3}]
} -result 1

test model-4.2 {pole: a flat response, or an empty run, is refused} -body {
    list [string match *never* [refusal {mfit::pole {100 1000 10000} {1 1 1}}]] \
        [string match *frequencies* [refusal {mfit::pole {} {}}]]
} -result {1 1}

test model-5.1 {comparison: the worst of unequal errors, in both orders} -body {
    lassign [mfit::compare {250e3 375e3 500e3} {252.5e3 375e3 485e3}] w1 e1
    lassign [mfit::compare {500e3 375e3 250e3} {485e3 375e3 252.5e3}] w2 e2
    list [synth::near $w1 3.0 1e-9] [synth::near $w2 3.0 1e-9] [synth::near [lindex $e1 0] 1.0 1e-9]
} -result {1 1 1}

test model-5.2 {comparison: the transistors' Zt is the reference, a model twice as high reads 100 %} -body {
    lassign [mfit::compare {250e3} {500e3}] w
    synth::near $w 100.0 1e-9
} -result 1

test model-5.3 {comparison: a zero reference or unequal counts are refused} -body {
    list [string match *positive* [refusal {mfit::compare {0} {1}}]] \
        [string match *compare* [refusal {mfit::compare {1 2} {1}}]]
} -result {1 1}

test model-6.1 {network Zt: Req + ra + Req (ra + rs) / rb} -body {
    synth::near [mfit::zt_network 200e3 22e3 18e3 1e3] [expr {200e3 + 22e3 + 200e3 * 23e3 / 18e3}] 1e-6
} -result 1

test model-6.2 {slope of a known line} -body {
    synth::near [mfit::slope {1e-6 2e-6 3e-6} {0.02 0.04 0.06}] 20e3 1e-6
} -result 1

test model-7.1 {guards: a front end in the right state passes} -body {
    set point {vdd 3.3 iunitd 1.9e-6 ratio 21.4}
    mfit::guards sweep $point {1.8e-6 1.85e-6} {40e-6 41e-6} {3.29 3.29} {1e-4 -2e-4}
} -result {}

test model-7.2 {guards: rdy low, a dead unit current, a supply off its ratio, iin off vcm} -body {
    set point {vdd 3.3 iunitd 1.9e-6 ratio 21.4}
    set out [mfit::guards sweep $point {1.8e-6 0.5e-6} {40e-6 200e-6} {3.29 1.2} {1e-4 0.03}]
    lmap line $out {lindex $line 1}
} -result {unit: supply: ready: regulation:}

test model-7.3 {guards: the forced sweeps skip supply and regulation, but not ready} -body {
    set point {vdd 3.0 iunitd 1.0e-6 ratio 21.4}
    set out [mfit::guards forced $point {1.0e-6} {} {2.5} {}]
    lmap line $out {lindex $line 1}
} -result {ready:}

test model-8.1 {sweep file: names, then columns, read as written} -body {
    set file [sweep_file ok "v-sweep v(vout) iu\n0 2.9 1e-6\n0.1 2.8 1.1e-6\n"]
    mfit::read_sweep $file 3
} -result {{0.0 0.1} {2.9 2.8} {1e-6 1.1e-6}}

test model-8.2 {sweep file: missing, empty, garbled, NaN, short or of the wrong width} -body {
    set dir [synth::case bad]
    list [string match *missing* [refusal {mfit::read_sweep [file join $dir none.txt] 3}]] \
        [string match *empty* [refusal {mfit::read_sweep [sweep_file empty ""] 3}]] \
        [string match *number* [refusal {mfit::read_sweep [sweep_file garbled "0 2.9 1e-6\n0.1 2.8x 1e-6\n"] 3}]] \
        [string match *NaN* [refusal {mfit::read_sweep [sweep_file nan "0 2.9 1e-6\n0.1 nan 1e-6\n"] 3}]] \
        [string match *needed* [refusal {mfit::read_sweep [sweep_file short "0 2.9 1e-6\n"] 3}]] \
        [string match *columns* [refusal {mfit::read_sweep [sweep_file wide "0 2.9 1e-6 4\n"] 3}]]
} -result {1 1 1 1 1 1}

synth::done
cleanupTests
