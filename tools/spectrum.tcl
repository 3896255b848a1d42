#!/usr/bin/env tclsh
# Long THD spectrum of the model

source [file join [file dirname [file dirname [file normalize [info script]]]] meas wave.tcl]

namespace eval spectrum {
    variable root [file normalize [file dirname [file dirname [info script]]]]
    variable osdi build/model/dalvane.osdi
    variable f0 1000
    variable settle 2          ;# periods before the window
    variable periods 64        ;# periods analysed
    variable tstep 0.5e-6      ;# s, also the largest step
    variable ipd_500k 0.6e-6   ;# A, the thd bench's offset and amplitude at 500 kOhm
    variable required {k vtp n theta nsub delta kappa ra rb cf}
}

proc spectrum::say {msg} {
    puts stderr "spectrum: $msg"
}

# The model bench's Vc for the target, from its command.log.
proc spectrum::vc_of {log target} {
    set name vc_${target}k_v
    set found {}
    set n 0
    foreach line [split [wave::slurp $log] \n] {
        incr n
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            lappend found [wave::number $value "$log line $n, $name"]
        }
    }
    if {[llength $found] == 0} {
        wave::fail "$log: no `$name` (the model bench gave no figure)"
    }
    if {[llength [lsort -unique -real $found]] > 1} {
        wave::fail "$log: $name printed with two values ([join $found {, }])"
    }
    return [lindex $found 0]
}

# The model's card from the bench's model.params, with any overrides.
proc spectrum::card {file overrides} {
    variable required
    set params [wave::read_params $file]
    foreach key $required {
        wave::param $params $key $file
    }
    foreach item $overrides {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $item -> key value]} {
            wave::fail "override `$item`: not NAME=VALUE"
        }
        dict set params $key [wave::number $value "override $key"]
    }
    set out ".model dalmod dalvane"
    dict for {key value} $params {
        append out "\n+ $key=$value"
    }
    return $out
}

# The deck: the model alone in the bench set-up, a sine of 0.6 Vpp at the output.
proc spectrum::deck {card vc target} {
    variable root
    variable osdi
    variable f0
    variable settle
    variable periods
    variable tstep
    variable ipd_500k
    set ipd [format %.6g [expr {$ipd_500k * 500.0 / $target}]]
    set tstop [format %.6g [expr {double($settle + $periods) / $f0}]]
    set out "* Long THD spectrum of the model at $target kOhm\n"
    append out ".include header.spice\n"
    append out ".include $root/benches/lib/setup.spice\n"
    append out "$card\n"
    append out "ndut vdd 0 iin vout vcm vc pd amb dalmod\n"
    append out "vambs ambs 0 0\n"
    append out "ipd vk iin dc $ipd sin($ipd $ipd $f0)\n"
    append out "vpds pds 0 0\n"
    append out ".control\n"
    append out "pre_osdi [file join $root $osdi]\n"
    append out "alter vcs dc = $vc\n"
    append out "tran $tstep $tstop 0 $tstep\n"
    append out "wrdata thd.txt v(vout)\n"
    append out ".endc\n.end\n"
    return $out
}

# Run the deck in its folder; any ngspice error voids the run.
proc spectrum::spice {dir} {
    say "running [file join $dir spectrum.sp]"
    set log [file join $dir spectrum.log]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b spectrum.sp >& spectrum.log} msg]
    cd $here
    if {$failed} {
        wave::fail "spectrum.sp: ngspice stopped ($msg); see $log"
    }
    foreach line [split [wave::slurp $log] \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|singular matrix|no convergence} $line]} {
            wave::fail "spectrum.sp: $line; see $log"
        }
    }
}

proc spectrum::measure {run target out overrides} {
    variable root
    variable osdi
    variable f0
    variable settle
    variable periods
    if {$target ni {250 375 500}} {
        wave::fail "target $target kOhm: expected 250, 375 or 500"
    }
    if {![file isdirectory $run]} {
        wave::fail "$run: no model bench run folder"
    }
    if {![file isfile [file join $root $osdi]]} {
        wave::fail "[file join $root $osdi]: missing; build it with `make model`"
    }
    set vc [vc_of [file join $run command.log] $target]
    set card [card [file join $run model.params] $overrides]
    wave::slurp [file join $run header.spice]

    # folder with the corner's header and init
    file delete -force $out
    file mkdir $out
    file copy [file join $run header.spice] [file join $out header.spice]
    set init [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] \
        [wave::slurp [file join $root tools spiceinit]]]
    wave::spill [file join $out .spiceinit] $init
    wave::spill [file join $out spectrum.sp] [deck $card $vc $target]

    # transient, then the harmonics over the last whole periods
    spice $out
    set t_end [format %.6g [expr {double($settle + $periods) / $f0}]]
    wave::spill [file join $out thd.params] "f0 = $f0\nperiods = $periods\nt_end = $t_end\n"
    say "harmonics of [file join $out thd.txt]"
    if {[catch {exec tclsh [file join $root meas thd.tcl] $out 2>@1} post]} {
        wave::spill [file join $out post.log] "$post\n"
        wave::fail "thd.tcl refused the spectrum: [lindex [split $post \n] end]"
    }
    wave::spill [file join $out post.log] "$post\n"
    set figures [list vc_v $vc zt_target_kohm $target]
    foreach line [split $post \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    return $figures
}

proc spectrum::main {argv} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh tools/spectrum.tcl MODEL_RUN TARGET_KOHM OUTDIR ?NAME=VALUE ...?"
        exit 2
    }
    set overrides [lassign $argv run target out]
    file mkdir $out
    file delete -force [file join $out figures.txt] [file join $out failed.txt]
    if {[catch {measure $run $target $out $overrides} figures]} {
        puts stderr "spectrum: no figure: $figures"
        file mkdir $out
        wave::spill [file join $out failed.txt] "$figures\n"
        exit 1
    }
    set text ""
    foreach {name value} $figures {append text "$name = $value\n"}
    wave::spill [file join $out figures.txt] $text
    puts -nonewline $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    spectrum::main $argv
}
