# Settling time tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    tests cases synth.tcl]
synth::begin settle

# The wake bench's frame: enable at t0 = 20 us, record to t0 + 60 us, parked at v_start, final
# value v_final; uneven steps of about 20 ns.
set T0 20e-6
set STOP 80e-6
set VSTART 3.0
set VFINAL 2.5

proc params {{over {}}} {
    set p [dict create t0 $::T0 v_final $::VFINAL v_start $::VSTART tol_pct 1 tail_us 5 \
        tail_pct 0.5]
    return [dict merge $p $over]
}

# A case folder: vout = v_start before t0 + delay, then v_final + step * (body), where body is an
# expression on x, the time since t0 + delay; params may override keys.
proc wake_case {name body {delay 0} {over {}} {h 20e-9} {seed 3}} {
    set dir [synth::case $name]
    synth::seed $seed
    set t [synth::grid 0 $::STOP $h]
    set step [expr {$::VSTART - $::VFINAL}]
    set v {}
    foreach tt $t {
        set x [expr {$tt - $::T0 - $delay}]
        if {$x < 0} {
            lappend v $::VSTART
        } else {
            set e [expr $body]
            lappend v [expr {$::VFINAL + $step * $e}]
        }
    }
    synth::write_wave [file join $dir wake.txt] $t $v
    synth::write_params [file join $dir wake.params] [params $over]
    return $dir
}

# The last root of f(x) = |e(x)| - band on [0, xmax], e given as an expression on x: a fine scan
# from the end, then bisection.
proc last_exit {body band xmax} {
    set n 200000
    set dx [expr {$xmax / $n}]
    for {set i $n} {$i > 0} {incr i -1} {
        set x [expr {$i * $dx}]
        if {abs([expr $body]) > $band} break
    }
    set lo [expr {$i * $dx}]
    set hi [expr {$lo + $dx}]
    for {set k 0} {$k < 60} {incr k} {
        set x [expr {($lo + $hi) / 2}]
        if {abs([expr $body]) > $band} {set lo $x} else {set hi $x}
    }
    return $lo
}

set TAU 2e-6
set LN100 [expr {log(100)}]

test settle-1.1 {an exponential from t0: t_us = tau ln 100} -body {
    set r [synth::run settle.tcl [wake_case exp {exp(-$x / 2e-6)}]]
    list [synth::verdict $r] [synth::near [dict get $r figs t_us] [expr {2 * $::LN100}] 0.005] \
        [synth::near [dict get $r figs final_err_pct] [expr {100 * exp(-60.0 / 2)}] 1e-4]
} -result {ok 1 1}

test settle-1.2 {an exponential from a set start 3 us after t0: t_us = 3 + tau ln 100} -body {
    set r [synth::run settle.tcl [wake_case late {exp(-$x / 2e-6)} 3e-6]]
    list [synth::verdict $r] [synth::near [dict get $r figs t_us] [expr {3 + 2 * $::LN100}] 0.005]
} -result {ok 1}

test settle-1.3 {a rising step (v_start under v_final) reads the same} -body {
    set dir [wake_case rise {exp(-$x / 2e-6)} 0 {}]
    # mirror the record about v_final, and v_start with it
    set fd [open [file join $dir wake.txt] r]
    set t {}
    set v {}
    foreach line [split [string trim [read $fd]] \n] {
        lassign $line a b
        lappend t $a
        lappend v [expr {2 * $::VFINAL - $b}]
    }
    close $fd
    synth::write_wave [file join $dir wake.txt] $t $v
    synth::write_params [file join $dir wake.params] [params [list v_start [expr {2 * $::VFINAL - $::VSTART}]]]
    set r [synth::run settle.tcl $dir]
    list [synth::verdict $r] [synth::near [dict get $r figs t_us] [expr {2 * $::LN100}] 0.005]
} -result {ok 1}

test settle-1.4 {early ringing through v_final, then the exponential: the last exit counts} -body {
    # the ringing term drives e below zero and back in the first 1.5 us, crossing the band twice,
    # and is 6e-6 of the step by the exit at tau ln 100
    set body {exp(-$x / 2e-6) + 3.0 * exp(-$x / 0.7e-6) * sin(2 * $::synth::pi * $x / 1e-6)}
    set lowest 1.0
    for {set i 0} {$i < 2000} {incr i} {
        set x [expr {$i * 1e-9}]
        set lowest [expr {min($lowest, [expr $body])}]
    }
    set exact [last_exit $body 0.01 40e-6]
    set r [synth::run settle.tcl [wake_case ring1 $body 1e-6]]
    list [expr {$lowest < -0.1}] [synth::near [expr {$exact * 1e6}] [expr {2 * $::LN100}] 0.002] \
        [synth::verdict $r] [synth::near [dict get $r figs t_us] [expr {1 + $exact * 1e6}] 0.005]
} -result {1 1 ok 1}

test settle-1.5 {an underdamped response: the exit on the last lobe that leaves the band} -body {
    set body {exp(-$x / 3e-6) * cos(2 * $::synth::pi * $x / 2.5e-6)}
    set exact [last_exit $body 0.01 40e-6]
    set r [synth::run settle.tcl [wake_case ring2 $body]]
    list [synth::verdict $r] [synth::near [dict get $r figs t_us] [expr {$exact * 1e6}] 0.005]
} -result {ok 1}

test settle-1.6 {a noisy record, noise uniform within 0.2% of the step: the exit between its bounds} -body {
    set dir [wake_case noisy {exp(-$x / 2e-6)}]
    synth::seed 99
    set fd [open [file join $dir wake.txt] r]
    set t {}
    set v {}
    foreach line [split [string trim [read $fd]] \n] {
        lassign $line a b
        lappend t $a
        lappend v [expr {$b + 0.5 * 0.002 * (2 * [synth::uniform] - 1)}]
    }
    close $fd
    synth::write_wave [file join $dir wake.txt] $t $v
    set r [synth::run settle.tcl $dir]
    set t_us [dict get $r figs t_us]
    # |e| > 1% can only be seen while the clean exponential exceeds 0.8%, and is always seen
    # while it exceeds 1.2%
    set lo [expr {2 * log(1 / 0.012)}]
    set hi [expr {2 * log(1 / 0.008)}]
    list [synth::verdict $r] [expr {$t_us >= $lo && $t_us <= $hi}] \
        [expr {[dict get $r figs final_err_pct] <= 0.2}]
} -result {ok 1 1}

test settle-1.7 {inside the band at t0 and never out after it: t_us = 0} -body {
    # the output never moved: parked at v_final though v_start says 0.5 V above
    set dir [synth::case inside]
    set t [synth::grid 0 $::STOP 20e-9]
    synth::write_wave [file join $dir wake.txt] $t [lrepeat [llength $t] [expr {$::VFINAL + 0.002}]]
    synth::write_params [file join $dir wake.params] [params]
    set r [synth::run settle.tcl $dir]
    list [synth::verdict $r] [dict get $r figs t_us]
} -result {ok 0.000000}

test settle-1.8 {outside at t0, inside at every sample after it: the exit is interpolated from t0} -body {
    # samples at t0 - 10 ns (the full step) and t0 + 10 ns (v_final): at t0 the record reads half
    # the step, and the straight segment crosses the 1% band 9.8 ns after t0
    set dir [synth::case jump]
    set t [concat [synth::even 0 [expr {$::T0 - 10e-9}] 100] \
        [synth::even [expr {$::T0 + 10e-9}] $::STOP 1000]]
    set v {}
    foreach x $t {lappend v [expr {$x < $::T0 ? $::VSTART : $::VFINAL}]}
    synth::write_wave [file join $dir wake.txt] $t $v
    synth::write_params [file join $dir wake.params] [params]
    set r [synth::run settle.tcl $dir]
    list [synth::verdict $r] [synth::near [dict get $r figs t_us] 0.0098 1e-6]
} -result {ok 1}

test settle-2.1 {a creeping tail, 0.8% of the step at the end: refused} -body {
    # inside the 1% band from about 10 us, but still moving: the last 5 us lie beyond 0.5%
    set body {exp(-$x / 2e-6) + 0.008 * $x / 60e-6}
    set r [synth::run settle.tcl [wake_case creep $body]]
    list [synth::verdict $r] [string match {*not settled*} [dict get $r err]]
} -result {refused 1}

test settle-2.2 {a creep that stays within 0.4% over the tail: accepted} -body {
    set body {exp(-$x / 2e-6) + 0.004 * $x / 60e-6}
    set exact [last_exit $body 0.01 60e-6]
    set r [synth::run settle.tcl [wake_case creep4 $body]]
    list [synth::verdict $r] [synth::near [dict get $r figs t_us] [expr {$exact * 1e6}] 0.005] \
        [synth::near [dict get $r figs final_err_pct] 0.4 1e-4]
} -result {ok 1 1}

test settle-2.3 {an output that settles 3% away from v_final: refused} -body {
    synth::verdict [synth::run settle.tcl [wake_case elsewhere {0.03 + 0.97 * exp(-$x / 2e-6)}]]
} -result refused

test settle-2.4 {an output too slow to enter the band before the record ends: refused} -body {
    synth::verdict [synth::run settle.tcl [wake_case slow {exp(-$x / 15e-6)}]]
} -result refused

test settle-2.5 {the band's exit 2.9 us before the record's end, under tail_us: refused} -body {
    set r [synth::run settle.tcl [wake_case late_exit {exp(-$x / 12.4e-6)}]]
    list [synth::verdict $r] [string match {*after the band's exit*} [dict get $r err]]
} -result {refused 1}

test settle-2.6 {a step under 1 mV: refused} -body {
    synth::verdict [synth::run settle.tcl [wake_case tiny {exp(-$x / 2e-6)} 0 \
        [list v_start [expr {$::VFINAL + 0.0008}]]]]
} -result refused

test settle-2.7 {t0 after the record's end: refused} -body {
    synth::verdict [synth::run settle.tcl [wake_case t0late {exp(-$x / 2e-6)} 0 {t0 90e-6}]]
} -result refused

test settle-2.8 {a sparse tail of one sample: refused} -body {
    set dir [synth::case sparse]
    set t [concat [synth::even 0 70e-6 3500] [list $::STOP]]
    set v {}
    foreach x $t {
        lappend v [expr {$x < $::T0 ? $::VSTART : $::VFINAL + 0.5 * exp(-($x - $::T0) / 2e-6)}]
    }
    synth::write_wave [file join $dir wake.txt] $t $v
    synth::write_params [file join $dir wake.params] [params]
    synth::verdict [synth::run settle.tcl $dir]
} -result refused

test settle-3.1 {no wake.txt, no wake.params: refused} -body {
    set a [wake_case nowave {exp(-$x / 2e-6)}]
    file delete [file join $a wake.txt]
    set b [wake_case noparams {exp(-$x / 2e-6)}]
    file delete [file join $b wake.params]
    list [synth::verdict [synth::run settle.tcl $a]] [synth::verdict [synth::run settle.tcl $b]]
} -result {refused refused}

test settle-3.2 {a NaN in the record: refused} -body {
    set dir [wake_case nan {exp(-$x / 2e-6)}]
    set fd [open [file join $dir wake.txt] a]
    puts $fd " 8.00100000e-05  -nan "
    close $fd
    set r [synth::run settle.tcl $dir]
    list [synth::verdict $r] [string match {*NaN*} [dict get $r err]]
} -result {refused 1}

test settle-3.3 {a missing key and an unparsed parameters line: refused} -body {
    set a [wake_case nokey {exp(-$x / 2e-6)}]
    synth::write_params [file join $a wake.params] [dict remove [params] v_final]
    set b [wake_case badline {exp(-$x / 2e-6)}]
    set fd [open [file join $b wake.params] a]
    puts $fd "tail_us: 5"
    close $fd
    list [synth::verdict [synth::run settle.tcl $a]] [synth::verdict [synth::run settle.tcl $b]]
} -result {refused refused}

test settle-4.1 {-stem acquire reads acquire.txt and .params and prints acquire_us; without it refused} -body {
    set dir [wake_case stem {exp(-$x / 2e-6)}]
    file rename [file join $dir wake.txt] [file join $dir acquire.txt]
    file rename [file join $dir wake.params] [file join $dir acquire.params]
    set r [synth::run settle.tcl -stem acquire $dir]
    list [synth::verdict $r] [synth::near [dict get $r figs acquire_us] [expr {2 * $::LN100}] 0.005] \
        [dict exists $r figs t_us] [dict exists $r figs acquire_final_err_pct] \
        [synth::verdict [synth::run settle.tcl $dir]]
} -result {ok 1 0 1 refused}

test settle-4.2 {a -stem with no name or with a path in it: refused} -body {
    set dir [wake_case stembad {exp(-$x / 2e-6)}]
    list [synth::verdict [synth::run settle.tcl -stem]] \
        [synth::verdict [synth::run settle.tcl -stem ../wake $dir]]
} -result {refused refused}

test settle-4.3 {t_end closes the record before a later jump: t_us = tau ln 100; without it refused} -body {
    set dir [wake_case jump {$x < 50e-6 ? exp(-$x / 2e-6) : 0.2}]
    set p [params]
    synth::write_params [file join $dir wake.params] [dict merge $p [list t_end 65e-6]]
    set r [synth::run settle.tcl $dir]
    set a [list [synth::verdict $r] [synth::near [dict get $r figs t_us] [expr {2 * $::LN100}] 0.005]]
    synth::write_params [file join $dir wake.params] $p
    lappend a [synth::verdict [synth::run settle.tcl $dir]]
} -result {ok 1 refused}

test settle-4.4 {t_end before t0 or past the record: refused} -body {
    set a [wake_case early {exp(-$x / 2e-6)}]
    synth::write_params [file join $a wake.params] [params [list t_end 10e-6]]
    set b [wake_case past {exp(-$x / 2e-6)}]
    synth::write_params [file join $b wake.params] [params [list t_end 90e-6]]
    list [synth::verdict [synth::run settle.tcl $a]] [synth::verdict [synth::run settle.tcl $b]]
} -result {refused refused}

synth::done
cleanupTests
