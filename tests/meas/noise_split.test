# Noise split tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    tests cases synth.tcl]
synth::begin noise_split

# A case folder: noise_contrib.txt from NAME VALUE pairs (onoise_total first), noise.params.
proc ns_case {name total devs {zt 500e3}} {
    set dir [synth::case $name]
    set text "onoise_total = $total\n"
    foreach {n v} $devs {append text "onoise_total_$n = $v\n"}
    synth::write_text [file join $dir noise_contrib.txt] $text
    synth::write_params [file join $dir noise.params] [list zt_ohm $zt]
    return $dir
}

# Two vcr devices of 3 and 4 uV (5 uV together), an iref rhigh of 12 uV, with their own parts
# (which must not count twice); 13 uV in all; at 500 kOhm: vcr 10 pA, iref 24 pA, all 26 pA.
set devs {
    n.xdut.xvcr.xm1.nsg13_hv_pmos 3e-6
    n.xdut.xvcr.xm1.nsg13_hv_pmos_flicker 2.9e-6
    n.xdut.xvcr.xm2.nsg13_hv_pmos 4e-6
    n.xdut.xvcr.xm2.nsg13_hv_pmos_idid 1e-6
    n.xdut.xiref.xr1.nr1 12e-6
    {n.xdut.xiref.xr1.nr1_body 1/f noise} 11e-6
}

test noise_split-1.1 {blocks, rhigh and the whole add up as root sums of squares} -body {
    set r [synth::run noise_split.tcl [ns_case sums 13e-6 $devs]]
    set f [dict get $r figs]
    list [synth::verdict $r] [dict get $f split_vcr_pa] [dict get $f split_iref_pa] \
        [dict get $f rhigh_pa] [dict get $f rss_pa]
} -result {ok 10.0000 24.0000 24.0000 26.0000}

test noise_split-1.2 {the largest devices, named by block and instance, largest first} -body {
    set r [synth::run noise_split.tcl [ns_case top 13e-6 $devs]]
    lrange [dict get $r figs] end-5 end
} -result {dev_iref_xr1_pa 24.0000 dev_vcr_xm2_pa 8.0000 dev_vcr_xm1_pa 6.0000}

test noise_split-1.3 {a bench resistor outside the front end counts as bench} -body {
    set r [synth::run noise_split.tcl [ns_case bench 5e-6 {rcm 3e-6 n.xdut.xota.xm1.nsg13_hv_nmos 4e-6}]]
    set f [dict get $r figs]
    list [dict get $f split_bench_pa] [dict get $f split_ota_pa] [dict get $f rhigh_pa]
} -result {6.0000 8.0000 0.0000}

test noise_split-2.1 {devices that do not add up to onoise_total: refused} -body {
    set r [synth::run noise_split.tcl [ns_case short 20e-6 $devs]]
    list [synth::verdict $r] [string match {*add up*} [dict get $r err]]
} -result {refused 1}

test noise_split-2.2 {no contribution file, no params, zt of zero, an unparsable line: refused} -body {
    set out {}
    set d [synth::case bad]
    synth::write_params [file join $d noise.params] {zt_ohm 500e3}
    lappend out [synth::verdict [synth::run noise_split.tcl $d]]
    set d [ns_case noparams 13e-6 $devs]
    file delete [file join $d noise.params]
    lappend out [synth::verdict [synth::run noise_split.tcl $d]]
    lappend out [synth::verdict [synth::run noise_split.tcl [ns_case zero 13e-6 $devs 0]]]
    set d [ns_case garbled 13e-6 $devs]
    synth::write_text [file join $d noise_contrib.txt] "onoise_total = 1e-6\nonoise_total_rcm 1e-6\n"
    lappend out [synth::verdict [synth::run noise_split.tcl $d]]
} -result {refused refused refused refused}

test noise_split-2.3 {no onoise_total, or no device line: refused} -body {
    set out {}
    set d [synth::case nototal]
    synth::write_text [file join $d noise_contrib.txt] "onoise_total_rcm = 1e-6\n"
    synth::write_params [file join $d noise.params] {zt_ohm 500e3}
    lappend out [synth::verdict [synth::run noise_split.tcl $d]]
    set d [synth::case nodev]
    synth::write_text [file join $d noise_contrib.txt] "onoise_total = 1e-6\ninoise_total = 2e-12\n"
    synth::write_params [file join $d noise.params] {zt_ohm 500e3}
    lappend out [synth::verdict [synth::run noise_split.tcl $d]]
} -result {refused refused}

synth::done
cleanupTests
