# Model servo tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    tests cases synth.tcl]
source [file join $synth::root meas model_fit.tcl]
synth::begin model_servo

# about 500 kOhm with the defaults
set vc 1.92
set vcm 3.0
set idark 1e-9
set params [wave::read_params [file join $synth::root model defaults.params]]
dict set params ut [expr {$mfit::boltzmann_q * 300.15}]
set osdi [file join $synth::root build model dalvane.osdi]

proc say {msg} {
    puts "model_servo: $msg"
    flush stdout
}

# The frame: amb high from 20 to 120 us, a 0.5 uA step from 140 to 180 us, parked from 200 to 220 us.
proc deck {title ipd amb} {
    global params osdi vc
    set card ".model dalmod dalvane"
    dict for {key value} $params {
        if {$key ne "ut"} {append card "\n+ $key=$value"}
    }
    set out "* $title\n"
    append out ".include header.spice\n"
    append out ".include [file join $synth::root benches lib setup.spice]\n"
    append out "$card\nndut vdd 0 iin vout vcm vc pd amb dalmod\n"
    append out "ipd vk iin dc $ipd\n"
    append out "istep vk iin dc 0 pulse(0 0.5u 140u 10n 10n 40u 1)\n"
    append out "vpds pds 0 dc 0 pulse(0 {vdd} 200u 10n 10n 20u 1)\n"
    if {$amb} {
        append out "vambs ambs 0 dc 0 pulse(0 {vdd} 20u 10n 10n 100u 1)\n"
    } else {
        append out "vambs ambs 0 0\n"
    }
    append out ".control\npre_osdi $osdi\nalter vcs dc = $vc\n"
    foreach i {0.2u 0.8u} tag {lo hi} {
        append out "alter ipd dc = $i\nop\nlet v = v(vout)\necho \"vout_$tag = \$&v\" >> dc.txt\n"
    }
    append out "alter ipd dc = $ipd\ntran 0.1u 260u 0 0.1u\nwrdata tran.txt v(vout) v(ndut#h)\n"
    append out ".endc\n.end\n"
    return $out
}

# Run one deck in its own folder: the DC chord, and vout and h (uA) over time.
proc run {name ipd amb} {
    set dir [synth::case $name]
    set pdk [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set init [string map [list {$PDK_ROOT} $pdk] [wave::slurp [file join $synth::root tools spiceinit]]]
    synth::write_text [file join $dir .spiceinit] $init
    # Include the kit's resistors only: the set-up's sample resistor is rhigh.
    synth::write_text [file join $dir header.spice] \
        "* tt\n.lib $pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ\n.param vdd=3.3\n.temp 27\n"
    synth::write_text [file join $dir $name.sp] [deck "Model servo: $name" $ipd $amb]
    say "running $name.sp"
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $name.sp >& $name.log} msg]
    cd $here
    set log [wave::slurp [file join $dir $name.log]]
    if {$failed} {
        error "$name.sp: ngspice stopped ($msg)"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|singular matrix|no convergence} $line]} {
            error "$name.sp: $line"
        }
    }
    set dc [wave::read_params [file join $dir dc.txt]]
    lassign [wave::read_table [file join $dir tran.txt] 4] t vout - h
    return [dict create dc $dc t $t vout $vout h $h]
}

# Each run once, on first use: its ambient photocurrent and whether amb is raised.
set runs {quiet {1u 0} frame {1u 1} overload {40u 1}}
proc result {name} {
    global results runs
    if {![info exists results($name)]} {
        set results($name) [run $name {*}[dict get $runs $name]]
    }
    return $results($name)
}

proc at {name x what} {
    set r [result $name]
    wave::value_at [dict get $r t] [dict get $r $what] $x
}

proc zt_of {name} {
    set dc [dict get [result $name] dc]
    expr {([dict get $dc vout_lo] - [dict get $dc vout_hi]) / 0.6e-6}
}

# Vout of the model without its servo, from its equations: iin at vcm less the OTA's error.
proc vout_known {itot} {
    global params vc vcm
    set iin $vcm
    for {set pass 0} {$pass < 4} {incr pass} {
        set lo 0.0
        set hi 2.0
        for {set k 0} {$k < 100} {incr k} {
            set v [expr {0.5 * ($lo + $hi)}]
            if {[mfit::pair_current $params [expr {$iin - $vc}] $v] < $itot} {
                set lo $v
            } else {
                set hi $v
            }
        }
        set vout [expr {$iin - $v - [dict get $params ra] * ($itot + $v / [dict get $params rb])}]
        set iin [expr {$vcm + ($vcm - $vout) / 1e5}]
    }
    return $vout
}

test servo-1.1 {ngspice and openvaf are on PATH, and make model builds the model} -body {
    say "building the model"
    set missing {}
    foreach tool {ngspice openvaf} {
        if {[auto_execok $tool] eq ""} {lappend missing $tool}
    }
    set here [pwd]
    cd $synth::root
    set made [catch {exec make model 2>@1} msg]
    cd $here
    list $missing $made [file isfile $osdi]
} -result {{} 0 1}

test servo-2.1 {the chord Zt at 1.92 V is the equations' own, about 500 kOhm} -body {
    set want [expr {([vout_known [expr {0.2e-6 + $idark}]] - [vout_known [expr {0.8e-6 + $idark}]]) / 0.6e-6}]
    list [synth::near [zt_of quiet] $want [expr {1e-3 * $want}]] [expr {abs($want - 500e3) < 20e3}]
} -result {1 1}

test servo-2.2 {amb never raised: the sink stays under 1 pA and vout is the model's without servo} -body {
    set out [expr {max(abs([tcl::mathfunc::max {*}[dict get [result quiet] h]]), \
        abs([tcl::mathfunc::min {*}[dict get [result quiet] h]])) < 1e-6}]
    foreach x {19e-6 119e-6 139e-6 179e-6 258e-6} i {1e-6 1e-6 1e-6 1.5e-6 1e-6} {
        lappend out [synth::near [at quiet $x vout] [vout_known [expr {$i + $idark}]] 1e-4]
    }
    set out
} -result {1 1 1 1 1 1}

test servo-3.1 {amb raised: vout settles to vcm - vped within 2 mV before amb falls} -body {
    list [synth::near [at frame 19e-6 vout] [at quiet 19e-6 vout] 1e-6] \
        [synth::near [at frame 119e-6 vout] [expr {$vcm - 0.1}] 2e-3] \
        [synth::near [at frame 119e-6 h] [expr {1e6 * (1e-6 + $idark) - 0.1e6 / [zt_of quiet]}] 0.02]
} -result {1 1 1}

test servo-3.2 {acquisition: the tail's time constant is the slow root of the two loops, about 8 us} -body {
    set e1 [expr {$vcm - 0.1 - [at frame 30e-6 vout]}]
    set e2 [expr {$vcm - 0.1 - [at frame 46e-6 vout]}]
    set tau [expr {16e-6 / log($e1 / $e2)}]
    set zt [zt_of quiet]
    set tf [expr {$zt * [dict get $params cf]}]
    set b [expr {1.0 + 2e-6 * $zt}]
    set c [expr {0.43 * $zt}]
    set root [expr {($b - sqrt($b * $b - 4.0 * $tf * $c)) / (2.0 * $tf)}]
    list [synth::near $tau [expr {1.0 / $root}] [expr {0.1 / $root}]] [expr {abs($tau - 8e-6) < 1.5e-6}]
} -result {1 1}

test servo-3.3 {held: a 0.5 uA step reads 0.5 uA x Zt within 1 %, the sink drifts under 1 nA} -body {
    set step [expr {[at frame 139.9e-6 vout] - [at frame 179.9e-6 vout]}]
    list [synth::near $step [expr {0.5e-6 * [zt_of quiet]}] [expr {0.005e-6 * [zt_of quiet]}]] \
        [synth::near [at frame 195e-6 h] [at frame 121e-6 h] 1e-3]
} -result {1 1}

test servo-4.1 {power-down clears the sink: after the wake vout reads as if amb was never raised} -body {
    list [expr {abs([at frame 219e-6 h]) < 1e-6}] [synth::near [at frame 258e-6 vout] [at quiet 258e-6 vout] 1e-4]
} -result {1 1}

test servo-4.2 {40 uA of ambient: the sink stops at 30 uA, and is cleared in power-down} -body {
    list [synth::near [at overload 115e-6 h] 30.0 0.03] [expr {abs([at overload 219e-6 h]) < 1e-6}]
} -result {1 1}

synth::done
cleanupTests
