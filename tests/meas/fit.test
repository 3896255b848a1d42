# Line fit tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    tests cases synth.tcl]
synth::begin fit

# A case folder with fit.txt: vout = a - zt ipd + residual, one line a point.
proc fit_case {name ipd zt {res {}} {a 3.0}} {
    set dir [synth::case $name]
    if {[llength $res] == 0} {set res [lrepeat [llength $ipd] 0.0]}
    set v {}
    foreach x $ipd r $res {lappend v [expr {$a - $zt * $x + $r}]}
    synth::write_table [file join $dir fit.txt] $ipd $v
    return $dir
}

# Residuals that the least-squares line leaves as they are: u less its projection on {1, ipd},
# scaled to a largest magnitude of peak.
proc orthogonal {ipd u peak} {
    set n [llength $ipd]
    set mx [expr {[tcl::mathop::+ {*}$ipd] / $n}]
    set mu [expr {[tcl::mathop::+ {*}$u] / $n}]
    set sxx 0.0
    set sxu 0.0
    foreach x $ipd y $u {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxu [expr {$sxu + ($x - $mx) * ($y - $mu)}]
    }
    set r {}
    foreach x $ipd y $u {
        lappend r [expr {$y - $mu - $sxu / $sxx * ($x - $mx)}]
    }
    set big [tcl::mathfunc::max {*}[lmap e $r {expr {abs($e)}}]]
    return [lmap e $r {expr {$e * $peak / $big}}]
}

test fit-1.1 {four even steps, residuals +c -c -c +c: err_pct = c / full scale} -body {
    # ipd 0.2..1.4 uA, Zt = 400 kOhm: full scale 0.48 V; c = 2.4 mV gives 0.5%
    set c 2.4e-3
    set r [synth::run fit.tcl [fit_case even4 {0.2e-6 0.6e-6 1.0e-6 1.4e-6} 400e3 \
        [list $c -$c -$c $c]]]
    set figs [dict get $r figs]
    list [synth::verdict $r] [synth::near [dict get $figs err_pct] 0.5 1e-6] \
        [synth::near [dict get $figs zt_kohm] 400 1e-3] [dict get $figs points]
} -result {ok 1 1 4}

test fit-1.2 {the func bench's pattern with repeats, residuals set orthogonal to the line} -body {
    set ipd {0.2e-6 1.0e-6 0.6e-6 1.4e-6 0.2e-6 1.0e-6}
    set res [orthogonal $ipd {0.3 -1.0 0.7 0.2 -0.4 0.9} 1.5e-3]
    # Zt = 275 kOhm: full scale 0.33 V; worst residual 1.5 mV
    set r [synth::run fit.tcl [fit_case func $ipd 275e3 $res 2.95]]
    set figs [dict get $r figs]
    list [synth::verdict $r] [synth::near [dict get $figs err_pct] [expr {100 * 1.5e-3 / 0.33}] 1e-5] \
        [synth::near [dict get $figs zt_kohm] 275 1e-3] [dict get $figs points]
} -result {ok 1 1 6}

test fit-1.3 {an exact line reads zero} -body {
    set r [synth::run fit.tcl [fit_case exact {0.2e-6 0.5e-6 0.9e-6} 500e3]]
    list [synth::verdict $r] [synth::near [dict get $r figs err_pct] 0.0 1e-6]
} -result {ok 1}

test fit-2.1 {Zt of 50 kOhm and of 2 MOhm, and a rising output: err_pct = 100} -body {
    set out {}
    foreach {name zt} {low 50e3 high 2e6 wrongsign -400e3} {
        set r [synth::run fit.tcl [fit_case $name {0.2e-6 0.6e-6 1.0e-6 1.4e-6} $zt]]
        lappend out [synth::verdict $r] [dict get $r figs err_pct] \
            [synth::near [dict get $r figs zt_kohm] [expr {$zt / 1e3}] 1e-3]
    }
    set out
} -result {ok 100.000000 1 ok 100.000000 1 ok 100.000000 1}

test fit-2.2 {Zt just inside the window at both ends is scored by its residuals} -body {
    set out {}
    foreach {name zt} {in_low 101e3 in_high 990e3} {
        set r [synth::run fit.tcl [fit_case $name {0.2e-6 0.6e-6 1.0e-6 1.4e-6} $zt]]
        lappend out [synth::verdict $r] [synth::near [dict get $r figs err_pct] 0.0 1e-6]
    }
    set out
} -result {ok 1 ok 1}

test fit-3.1 {two points: refused} -body {
    synth::verdict [synth::run fit.tcl [fit_case two {0.2e-6 1.0e-6} 400e3]]
} -result refused

test fit-3.2 {every point at the same ipd: refused} -body {
    set r [synth::run fit.tcl [fit_case same {1e-6 1e-6 1e-6 1e-6 1e-6} 400e3 \
        {0 1e-3 -1e-3 2e-3 0}]]
    list [synth::verdict $r] [string match {*same ipd*} [dict get $r err]]
} -result {refused 1}

test fit-3.3 {no fit.txt, an empty one, a NaN, three columns: refused} -body {
    set out {}
    set d [synth::case none]
    lappend out [synth::verdict [synth::run fit.tcl $d]]
    synth::write_text [file join $d fit.txt] "\n"
    lappend out [synth::verdict [synth::run fit.tcl $d]]
    synth::write_text [file join $d fit.txt] " 2e-7  2.9 \n 6e-7  NaN \n 1e-6  2.6 \n"
    lappend out [synth::verdict [synth::run fit.tcl $d]]
    synth::write_text [file join $d fit.txt] " 2e-7  2.9  1 \n 6e-7  2.7  1 \n 1e-6  2.6  1 \n"
    lappend out [synth::verdict [synth::run fit.tcl $d]]
} -result {refused refused refused refused}

synth::done
cleanupTests
