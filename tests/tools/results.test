# Results table tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    tests cases synth.tcl]
synth::begin results

# Rows of every kind: a lone max, a lone min, a window, a stretch row
set config {[[spec]]
name = "span"
figure = "zt.at_vc0_kohm"
max = 250
unit = "kOhm"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "pedestal"
figure = "alc.pedestal_mv"
min = -200
max = -30
unit = "mV"

[[spec]]
name = "typical"
figure = "thd.thd_pct"
max = 0.3
stretch = true
unit = "%"
}

# Run the tool on a values file; returns {exit code, output}.
proc results_run {name values} {
    set dir [synth::case $name]
    synth::write_text [file join $dir config.toml] $::config
    synth::write_text [file join $dir values.csv] "row,where,value,unit,netlist\n$values"
    set tool [file join $synth::root tools results.tcl]
    set fd [open |[list [info nameofexecutable] $tool [file join $dir values.csv] \
        [file join $dir config.toml] 2>@1] r]
    set text [read $fd]
    set code 0
    if {[catch {close $fd} msg opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    return [list $code $text]
}

# The cells of one row: limit, tt, slow, fast, state
proc cells {text name} {
    foreach line [split $text \n] {
        if {[string match "| $name |*" $line]} {
            return [lrange [lmap c [split $line |] {string trim $c}] 2 end-1]
        }
    }
    return "no row"
}

test results-1.1 {a lone max takes the largest value, a lone min the smallest, in either order} -body {
    lassign [results_run order1 "span,tt,177.3,kOhm,x\nspan,tt,206.9,kOhm,x\nmargin,slow,80.2,deg,x\nmargin,slow,61.1,deg,x\n"] c1 t1
    lassign [results_run order2 "span,tt,206.9,kOhm,x\nspan,tt,177.3,kOhm,x\nmargin,slow,61.1,deg,x\nmargin,slow,80.2,deg,x\n"] c2 t2
    list $c1 [cells $t1 span] [cells $t1 margin] $c2 [cells $t2 span] [cells $t2 margin]
} -result {0 {{<= 250 kOhm} 206.9 {} {} met} {{>= 55 deg} {} 61.1 {} met} 0 {{<= 250 kOhm} 206.9 {} {} met} {{>= 55 deg} {} 61.1 {} met}}

test results-1.2 {a window takes the value nearest either bound, and one outside it is unmet} -body {
    lassign [results_run window1 "pedestal,tt,-45.1,mV,x\npedestal,tt,-230.7,mV,x\npedestal,tt,-124.7,mV,x\n"] c1 t1
    lassign [results_run window2 "pedestal,tt,-124.7,mV,x\npedestal,tt,-45.1,mV,x\npedestal,fast,-157.1,mV,x\npedestal,fast,-40.0,mV,x\n"] c2 t2
    list $c1 [cells $t1 pedestal] $c2 [cells $t2 pedestal]
} -result {0 {{-200 .. -30 mV} -230.7 {} {} unmet} 0 {{-200 .. -30 mV} -45.1 {} -40 met}}

test results-1.3 {corners stay apart; a crossing's point counts for its process} -body {
    lassign [results_run corners "span,tt,177.3,kOhm,x\nspan,slow,191.8,kOhm,x\nspan,fast temp=70 vdd=3.0,251.2,kOhm,x\nspan,fast,163.6,kOhm,x\n"] c t
    list $c [cells $t span]
} -result {0 {{<= 250 kOhm} 177.3 191.8 251.2 unmet}}

test results-1.4 {a row with no value says so; a stretch row is marked} -body {
    lassign [results_run missing "span,tt,177.3,kOhm,x\ntypical,tt,0.151,%,x\n"] c t
    list $c [cells $t margin] [cells $t typical]
} -result {0 {{>= 55 deg} {} {} {} {no figure}} {{<= 0.3 %} 0.151 {} {} {met (stretch)}}}

test results-2.1 {a garbled value, a short line or a missing file is refused} -body {
    set a [lindex [results_run garbled "span,tt,1x7.3,kOhm,x\n"] 0]
    set b [lindex [results_run short "span,tt\n"] 0]
    set tool [file join $synth::root tools results.tcl]
    set c [catch {exec [info nameofexecutable] $tool [file join $synth::scratch nothing.csv] 2>@1}]
    list $a $b $c
} -result {1 1 1}

synth::done
cleanupTests
