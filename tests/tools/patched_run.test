# Patched run tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    tests cases synth.tcl]
source [file join $synth::root tools patched_run.tcl]
synth::begin patched_run

# A runs folder with one run log a bench.
proc runs_with {name logs} {
    set runs [file join [synth::case $name] spec]
    foreach {bench text} $logs {
        file mkdir [file join $runs $bench tt]
        synth::write_text [file join $runs $bench tt run.log] $text
    }
    return $runs
}

set refused "isup_ua = 11.4\niunit_ua = 1.9\nguard ready: rdy lies under 0.9 VDD: no figure\n"

test patched-1.1 {guard readings only, a guard named in every log: refused} -body {
    set runs [runs_with ok [list zt $refused loop $refused thd "guard search: no figure\n"]]
    set out "zt tt: isup_ua=11.368, iunit_ua=1.9063, iunit_design_ua=1.9058, rsample_kohm=65.2\n"
    append out "loop tt: isup_ua=11.368, iunit_ua=1.9063\n"
    append out "thd tt: the post of bench thd exited with 1: thd.tcl: no figure: thd.params: missing\n"
    patched::refusal_problems $out {zt loop thd} $runs
} -result {}

test patched-1.2 {a figure on the output line or in the log: not refused} -body {
    set runs [runs_with fig [list zt $refused psrr "${refused}psrr_db = 65.9\n"]]
    set out "zt tt: isup_ua=11.368, at_vc0_kohm=-1.0\npsrr tt: isup_ua=11.368\n"
    set p [patched::refusal_problems $out {zt psrr} $runs]
    list [llength $p] [string match {*printed the figure at_vc0_kohm=-1.0*} [lindex $p 0]] \
        [string match {*prints psrr_db*} [lindex $p 1]]
} -result {2 1 1}

test patched-1.3 {a crashed run, a bench missing from the output, a log with no guard} -body {
    set runs [runs_with crash [list func $refused wake "isup_ua = 30\n"]]
    set out "func tt: ngspice: doAnalyses: TRAN:  Timestep too small\nwake tt: isup_ua=30\n"
    set p [patched::refusal_problems $out {func wake noise} $runs]
    list [llength $p] [string match {func tt: the run failed*} [lindex $p 0]] \
        [string match {*names no guard*} [lindex $p 1]] \
        [string match {noise: no line*} [lindex $p 2]] [string match {noise: no run log*} [lindex $p 3]]
} -result {4 1 1 1 1}

synth::done
cleanupTests
