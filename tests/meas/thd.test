# Harmonic distortion tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    tests cases synth.tcl]
synth::begin thd

# A tone at f (Hz) with harmonics {k amplitude phase ...} relative to the fundamental's amplitude
# amp, on DC: its value at time t.
proc tone {t dc amp f harmonics} {
    set w [expr {2 * $synth::pi * $f}]
    set v [expr {sin($w * $t + 0.4)}]
    foreach {k a ph} $harmonics {
        set v [expr {$v + $a * sin($k * $w * $t + $ph)}]
    }
    return [expr {$dc + $amp * $v}]
}

# A case folder with thd.txt (the tone on an uneven grid from 0 to t_stop, mean step h) and
# thd.params.
proc thd_case {name f harmonics {t_stop 6e-3} {h 3.3e-6} {params {f0 1000 periods 4 t_end 6e-3}}} {
    set dir [synth::case $name]
    synth::seed 7
    set t [synth::grid 0 $t_stop $h]
    set v {}
    foreach x $t {lappend v [tone $x 1.65 0.3 $f $harmonics]}
    synth::write_wave [file join $dir thd.txt] $t $v
    synth::write_params [file join $dir thd.params] $params
    return $dir
}

proc thd_of {harmonics} {
    set s 0.0
    foreach {k a ph} $harmonics {
        if {$k >= 2 && $k <= 10} {set s [expr {$s + $a * $a}]}
    }
    return [expr {100 * sqrt($s)}]
}

# 1% second, 0.5% third, arbitrary phases, 1.65 V offset.
set H23 {2 0.01 1.1 3 0.005 -2.3}

test thd-1.1 {set second and third harmonics: thd, h2, h3 within 0.01 percentage points} -body {
    set r [synth::run thd.tcl [thd_case h23 1000 $::H23]]
    set figs [dict get $r figs]
    list [synth::verdict $r] \
        [synth::near [dict get $figs thd_pct] [thd_of $::H23] 0.01] \
        [synth::near [dict get $figs h2_pct] 1.0 0.01] \
        [synth::near [dict get $figs h3_pct] 0.5 0.01]
} -result {ok 1 1 1}

test thd-1.2 {harmonics up to the tenth count, the eleventh and thirteenth do not} -body {
    set h {2 0.004 0.3 5 0.002 2.0 7 0.001 -1.0 10 0.003 0.9 11 0.02 0.1 13 0.01 1.7}
    set r [synth::run thd.tcl [thd_case high 1000 $h]]
    list [synth::verdict $r] [synth::near [dict get $r figs thd_pct] [thd_of $h] 0.01]
} -result {ok 1}

test thd-1.3 {a pure tone reads near zero} -body {
    set r [synth::run thd.tcl [thd_case pure 1000 {}]]
    list [synth::verdict $r] [synth::near [dict get $r figs thd_pct] 0.0 0.01]
} -result {ok 1}

test thd-1.4 {the window is the last whole periods before t_end, not the record's end} -body {
    # Record to 7.3 ms; before 2 ms the tone has 5% second harmonic, after t_end = 6 ms 3% third:
    # only the window 2..6 ms gives the set 1% and 0.5%.
    set dir [synth::case window]
    synth::seed 11
    set t [synth::grid 0 7.3e-3 3.3e-6]
    set v {}
    foreach x $t {
        if {$x < 2e-3} {
            lappend v [tone $x 1.65 0.3 1000 {2 0.05 0.2}]
        } elseif {$x <= 6e-3} {
            lappend v [tone $x 1.65 0.3 1000 $::H23]
        } else {
            lappend v [tone $x 1.65 0.3 1000 {3 0.03 0.5}]
        }
    }
    synth::write_wave [file join $dir thd.txt] $t $v
    synth::write_params [file join $dir thd.params] {f0 1000 periods 4 t_end 6e-3}
    set r [synth::run thd.tcl $dir]
    list [synth::verdict $r] \
        [synth::near [dict get $r figs h2_pct] 1.0 0.01] \
        [synth::near [dict get $r figs h3_pct] 0.5 0.01]
} -result {ok 1 1}

test thd-1.5 {a dense record of 100000 lines} -body {
    set r [synth::run thd.tcl [thd_case dense 1000 $::H23 6e-3 6e-8]]
    list [synth::verdict $r] [synth::near [dict get $r figs thd_pct] [thd_of $::H23] 0.01]
} -result {ok 1}

test thd-1.6 {the run folder from SIGNOFF_DIR, and a header line of vector names} -setup {
    set dir [thd_case env 1000 $::H23]
    set fd [open [file join $dir thd.txt] r]
    set body [read $fd]
    close $fd
    synth::write_text [file join $dir thd.txt] " time v(vout) \n$body"
    set ::env(SIGNOFF_DIR) $dir
} -body {
    set r [synth::run thd.tcl]
    list [synth::verdict $r] [synth::near [dict get $r figs thd_pct] [thd_of $::H23] 0.01]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {ok 1}

test thd-1.7 {every harmonic 2..10 in its own figure, each set apart from its neighbours} -body {
    set h {2 0.009 0.3 3 0.0005 1.2 4 0.004 -0.7 5 0.002 2.0 6 0.0015 0.1 7 0.001 -1.0
        8 0.0007 2.9 9 0.0003 -2.2 10 0.003 0.9}
    set r [synth::run thd.tcl [thd_case every 1000 $h]]
    set figs [dict get $r figs]
    set got [list [synth::verdict $r]]
    foreach {k a ph} $h {
        lappend got [synth::near [dict get $figs h${k}_pct] [expr {100 * $a}] 0.002]
    }
    set got
} -result {ok 1 1 1 1 1 1 1 1 1}

test thd-1.8 {a long window: 64 periods of 66 at a 0.5 us step} -body {
    set h {2 0.0022 0.5 3 0.0002 -1.3 7 0.0001 0.8}
    set r [synth::run thd.tcl [thd_case long 1000 $h 66e-3 0.5e-6 {f0 1000 periods 64 t_end 66e-3}]]
    set figs [dict get $r figs]
    list [synth::verdict $r] \
        [synth::near [dict get $figs thd_pct] [thd_of $h] 0.001] \
        [synth::near [dict get $figs h2_pct] 0.22 0.001] \
        [synth::near [dict get $figs h7_pct] 0.01 0.001] \
        [synth::near [dict get $figs h4_pct] 0.0 0.001]
} -result {ok 1 1 1 1}

test thd-2.1 {a fundamental at 1.25 kHz against f0 = 1 kHz: refused} -body {
    synth::verdict [synth::run thd.tcl [thd_case f1250 1250 $::H23]]
} -result refused

test thd-2.2 {a fundamental 1% off f0: refused} -body {
    synth::verdict [synth::run thd.tcl [thd_case f1010 1010 $::H23]]
} -result refused

test thd-2.3 {a tone at 2 kHz, nothing at f0 = 1 kHz: A1 is zero, refused} -body {
    set r [synth::run thd.tcl [thd_case f2000 2000 {}]]
    list [synth::verdict $r] [string match {*no fundamental*} [dict get $r err]]
} -result {refused 1}

test thd-2.4 {a flat record: refused} -body {
    set dir [synth::case flat]
    set t [synth::even 0 6e-3 6000]
    synth::write_wave [file join $dir thd.txt] $t [lrepeat [llength $t] 1.65]
    synth::write_params [file join $dir thd.params] {f0 1000 periods 4 t_end 6e-3}
    synth::verdict [synth::run thd.tcl $dir]
} -result refused

test thd-3.1 {a record shorter than the window: refused} -body {
    synth::verdict [synth::run thd.tcl [thd_case short 1000 $::H23 3.5e-3 3.3e-6 \
        {f0 1000 periods 4 t_end 3.5e-3}]]
} -result refused

test thd-3.2 {t_end after the record's end: refused} -body {
    synth::verdict [synth::run thd.tcl [thd_case late 1000 $::H23 6e-3 3.3e-6 \
        {f0 1000 periods 4 t_end 6.1e-3}]]
} -result refused

test thd-3.3 {50 samples a period: refused} -body {
    set r [synth::run thd.tcl [thd_case sparse 1000 $::H23 6e-3 2e-5]]
    list [synth::verdict $r] [string match {*under 64*} [dict get $r err]]
} -result {refused 1}

test thd-3.4 {one period of the window thin, the others dense: refused} -body {
    set dir [synth::case thin]
    synth::seed 5
    set t [concat [synth::grid 0 3e-3 3.3e-6] [synth::even 3.04e-3 3.96e-3 40] \
        [synth::grid 4e-3 6e-3 3.3e-6]]
    set v {}
    foreach x $t {lappend v [tone $x 1.65 0.3 1000 $::H23]}
    synth::write_wave [file join $dir thd.txt] $t $v
    synth::write_params [file join $dir thd.params] {f0 1000 periods 4 t_end 6e-3}
    synth::verdict [synth::run thd.tcl $dir]
} -result refused

test thd-4.1 {no thd.txt: refused} -body {
    set dir [thd_case missing 1000 $::H23]
    file delete [file join $dir thd.txt]
    synth::verdict [synth::run thd.tcl $dir]
} -result refused

test thd-4.2 {no thd.params: refused} -body {
    set dir [thd_case noparams 1000 $::H23]
    file delete [file join $dir thd.params]
    synth::verdict [synth::run thd.tcl $dir]
} -result refused

test thd-4.3 {an empty thd.txt: refused} -body {
    set dir [thd_case empty 1000 $::H23]
    synth::write_text [file join $dir thd.txt] ""
    synth::verdict [synth::run thd.tcl $dir]
} -result refused

test thd-4.4 {a NaN inside the window: refused} -body {
    set dir [thd_case nan 1000 $::H23]
    set fd [open [file join $dir thd.txt] r]
    set lines [split [string trimright [read $fd] \n] \n]
    close $fd
    set i [expr {[llength $lines] * 3 / 4}]
    lset lines $i " [lindex [lindex $lines $i] 0]  nan "
    synth::write_text [file join $dir thd.txt] "[join $lines \n]\n"
    set r [synth::run thd.tcl $dir]
    list [synth::verdict $r] [string match {*NaN*} [dict get $r err]]
} -result {refused 1}

test thd-4.5 {a line that does not parse: refused} -body {
    set dir [thd_case garbled 1000 $::H23]
    set fd [open [file join $dir thd.txt] a]
    puts $fd " 6.00100000e-03  1.6e+00 extra"
    close $fd
    synth::verdict [synth::run thd.tcl $dir]
} -result refused

test thd-4.6 {periods not whole, and f0 missing: refused} -body {
    list [synth::verdict [synth::run thd.tcl [thd_case half 1000 $::H23 6e-3 3.3e-6 \
            {f0 1000 periods 3.5 t_end 6e-3}]]] \
        [synth::verdict [synth::run thd.tcl [thd_case nof0 1000 $::H23 6e-3 3.3e-6 \
            {periods 4 t_end 6e-3}]]]
} -result {refused refused}

test thd-4.7 {no run folder at all: refused} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    synth::verdict [synth::run thd.tcl]
} -cleanup {
    array set ::env $saved
} -result refused

synth::done
cleanupTests
