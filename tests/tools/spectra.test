# Long THD spectra tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    tests cases synth.tcl]
synth::begin spectra
source [file join $synth::root tools spectra_config.tcl]
source [file join $synth::root tools spectrum.tcl]

proc thd_deck {} {
    set fd [open [file join $synth::root benches thd.sp] r]
    set text [read $fd]
    close $fd
    return $text
}

# Run a tool from the project's root; returns {exit code, stdout and stderr}.
proc tool {name args} {
    set here [pwd]
    cd $synth::root
    set fd [open |[list [info nameofexecutable] [file join tools $name] {*}$args 2>@1] r]
    set text [read $fd]
    set code 0
    if {[catch {close $fd} msg opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    cd $here
    return [list $code $text]
}

proc lines_matching {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# thd copies
test spectra-1.1 {250 kOhm: the target and twice the photocurrent, title with it} -body {
    set d [spectra::deck [thd_deck] 250]
    list [lines_matching $d {ztarget}] [lines_matching $d {^ipd }] [lindex [split $d \n] 0]
} -result {{{set ztarget = 250e3}} {{ipd vk iin dc 1.2u sin(1.2u 1.2u 1k)}} {* Harmonic distortion at 250 kOhm}}

test spectra-1.2 {375 kOhm: 0.8 uA; the rest of the deck as it was} -body {
    set a [split [thd_deck] \n]
    set b [split [spectra::deck [thd_deck] 375] \n]
    set diff {}
    foreach x $a y $b {
        if {$x ne $y} {lappend diff $y}
    }
    list [expr {[llength $a] == [llength $b]}] $diff
} -result {1 {{* Harmonic distortion at 375 kOhm} {ipd vk iin dc 0.8u sin(0.8u 0.8u 1k)} {set ztarget = 375e3}}}

test spectra-1.3 {a deck without the photocurrent line, or with two targets, stops the copy} -body {
    set d [thd_deck]
    set noipd [regsub -line {^ipd .*$} $d {* gone}]
    set two [regsub -line {^set ztarget = 500e3$} $d "set ztarget = 500e3\nset ztarget = 500e3"]
    list [catch {spectra::deck $noipd 250} m1] $m1 [catch {spectra::deck $two 250} m2] $m2
} -result {1 {benches/thd.sp: 0 lines set the photocurrent, expected exactly one} 1 {benches/thd.sp: 2 lines set the target, expected exactly one}}

test spectra-1.4 {the configuration includes the sign-off's and adds both copies with the THD post} -body {
    set c [spectra::config build/spectra/]
    list [lindex [split $c \n] 0] [regexp -all {\[\[bench\]\]} $c] \
        [lines_matching $c {^(name|deck|post) }]
} -result {{include = "signoff/dalvane.toml"} 2 {{name = "dalvane_spectra"} {name = "thd_250k"} {deck = "build/spectra/thd_250k.sp"} {post = "tclsh meas/thd.tcl"} {name = "thd_375k"} {deck = "build/spectra/thd_375k.sp"} {post = "tclsh meas/thd.tcl"}}}

# model spectrum
proc model_run {name log params} {
    set dir [synth::case $name]
    synth::write_text [file join $dir command.log] $log
    synth::write_text [file join $dir model.params] $params
    synth::write_text [file join $dir header.spice] "* tt\n.temp 27\n.param vdd=3.3\n"
    return $dir
}
set LOG "isup_ua = 42.15\nvc_250k_v = 0.9459\nvc_375k_v = 1.6023\nvc_500k_v = 1.8798\nzt_err_pct = 1.09\n"
set PARAMS "# Model parameters at tt\nk = 6.666e-6\nvtp = 0.681\nn = 1.287\ntheta = 0.1262\nnsub = 2.173\ndelta = 0.324\nkappa = 0.05827\nra = 22532.1\nrb = 18407.1\ncf = 4.2e-12\n"

test spectrum-1.1 {each target reads its own Vc} -body {
    set dir [model_run vc $LOG $PARAMS]
    lmap t {250 375 500} {spectrum::vc_of [file join $dir command.log] $t}
} -result {0.9459 1.6023 1.8798}

test spectrum-1.2 {no Vc, a garbled Vc, two Vc: refused} -body {
    set a [model_run novc "zt_err_pct = 1\n" $PARAMS]
    set b [model_run badvc "vc_250k_v = 0.9x\n" $PARAMS]
    set c [model_run twovc "vc_250k_v = 0.9\nvc_250k_v = 1.1\n" $PARAMS]
    lmap d [list $a $b $c] {
        list [catch {spectrum::vc_of [file join $d command.log] 250} m] [string range $m 0 [string first : $m]]
    }
} -match glob -result {{1 */command.log:} {1 */command.log*} {1 */command.log:}}

test spectrum-1.3 {the card carries every parameter; an override replaces its value} -body {
    set dir [model_run card $LOG $PARAMS]
    set c [spectrum::card [file join $dir model.params] {ra=1000 vsat=0.2}]
    lines_matching $c {^(\.model|\+ (k|kappa|ra|vsat)=)}
} -result {{.model dalmod dalvane} {+ k=6.666e-6} {+ kappa=0.05827} {+ ra=1000.0} {+ vsat=0.2}}

test spectrum-1.4 {a parameters file without the pair's K, or a bad override: refused} -body {
    set dir [model_run nok $LOG [regsub {\nk = 6.666e-6\n} $PARAMS "\n"]]
    set ok [model_run over $LOG $PARAMS]
    list [catch {spectrum::card [file join $dir model.params] {}} m1] [string match {*no `k`*} $m1] \
        [catch {spectrum::card [file join $ok model.params] {vsat}} m2] [string match {*NAME=VALUE*} $m2] \
        [catch {spectrum::card [file join $ok model.params] {vsat=abc}} m3] [string match {*not a number*} $m3]
} -result {1 1 1 1 1 1}

test spectrum-1.5 {the deck: photocurrent scaled to the target, 66 periods, the Vc on vcs} -body {
    set d250 [spectrum::deck ".model dalmod dalvane" 0.9459 250]
    set d500 [spectrum::deck ".model dalmod dalvane" 1.8798 500]
    list [lines_matching $d250 {^(ipd|alter|tran) }] [lines_matching $d500 {^ipd }]
} -result {{{ipd vk iin dc 1.2e-06 sin(1.2e-06 1.2e-06 1000)} {alter vcs dc = 0.9459} {tran 0.5e-6 0.066 0 0.5e-6}} {{ipd vk iin dc 6e-07 sin(6e-07 6e-07 1000)}}}

test spectrum-1.6 {the deck places the model on all eight pins and holds amb low through the set-up's resistor} -body {
    set d [spectrum::deck ".model dalmod dalvane" 1.8798 500]
    list [lines_matching $d {^ndut }] [lines_matching $d {^vambs }] [llength [lines_matching $d {^vambs }]]
} -result {{{ndut vdd 0 iin vout vcm vc pd amb dalmod}} {{vambs ambs 0 0}} 1}

test spectrum-2.1 {no model bench run: exit 1, failed.txt with the reason, no figures.txt} -body {
    set out [file join $synth::scratch out_norun]
    lassign [tool spectrum.tcl [file join $synth::scratch nowhere] 250 $out] code text
    list $code [file exists [file join $out figures.txt]] [file exists [file join $out failed.txt]] \
        [string match {*no model bench run folder*} $text]
} -result {1 0 1 1}

test spectrum-2.2 {a target that is not one of the three: exit 1} -body {
    set dir [model_run target $LOG $PARAMS]
    set out [file join $synth::scratch out_target]
    lassign [tool spectrum.tcl $dir 300 $out] code text
    list $code [file exists [file join $out failed.txt]] [string match {*expected 250, 375 or 500*} $text]
} -result {1 1 1}

# table
set HARM {h2_pct h3_pct h4_pct h5_pct h6_pct h7_pct h8_pct h9_pct h10_pct}

# A thd run folder as signoff sim leaves it.
proc thd_run {build bench corner log {post ""}} {
    set head [dict get {
        tt "* run at tt, 3.3 V, 27 C"
        slow "* run at ss, 3.0 V, -20 C, res wcs, cap wcs, hbt wcs"
        fast "* run at ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs"
    } $corner]
    set dir [file join $build runs spec $bench $corner]
    file mkdir $dir
    synth::write_text [file join $dir run.sp] "$head\n"
    synth::write_text [file join $dir run.log] $log
    if {$post ne ""} {synth::write_text [file join $dir post.log] $post}
}

# Figures with a THD of thd and harmonics base + k / 1000.
proc figures {vc thd base} {
    set out "thd_pct = $thd\n"
    foreach k {2 3 4 5 6 7 8 9 10} {append out "h${k}_pct = [expr {$base + $k / 1000.0}]\n"}
    return "${out}aperiodic_pct = 0.000001\n"
}

proc model_out {build name text {file figures.txt}} {
    set dir [file join $build model $name]
    file mkdir $dir
    synth::write_text [file join $dir $file] $text
}

# A whole build folder: every value set apart by corner and target.
proc full_build {name} {
    set build [synth::case $name]
    set n 0
    foreach corner {tt slow fast} {
        foreach {target bench} {250 thd_250k 375 thd_375k 500 thd} {
            incr n
            thd_run $build $bench $corner "zt_kohm = $target\nvc_v = 1.$n\n" [figures 0 0.$n 0.$n]
            model_out $build ${corner}_${target}k "vc_v = 2.$n\nzt_target_kohm = $target\n[figures 0 0.5$n 0.5$n]"
        }
    }
    model_out $build tt_500k_vsat0.2 "vc_v = 2.3\nzt_target_kohm = 500\n[figures 0 0.07 0.0]"
    return $build
}

proc table {build} {
    set out [file join $build spectra.md]
    file delete $out
    lassign [tool spectra_table.tcl $build $out] code text
    set doc ""
    if {[file exists $out]} {
        set fd [open $out r]
        set doc [read $fd]
        close $fd
    }
    return [list $code $text $doc]
}

# The cells of the first row that begins with these cells, under the heading.
proc row {doc heading first} {
    set in 0
    foreach line [split $doc \n] {
        if {[string match "## $heading" $line]} {
            set in 1
        } elseif {[string match "## *" $line]} {
            set in 0
        } elseif {$in && [string match "| [join $first { | }] |*" $line]} {
            return [lrange [lmap c [split $line |] {string trim $c}] [expr {[llength $first] + 1}] end-1]
        }
    }
    return "no row"
}

test spectra-table-1.1 {values land at their own corner and target} -body {
    set build [full_build full]
    lassign [table $build] code text doc
    list $code [row $doc THD {tt 250}] [row $doc THD {slow 375}] [row $doc THD {fast 500}]
} -result {0 {2.1 1.1 0.51 0.1} {2.5 1.5 0.55 0.5} {2.9 1.9 0.59 0.9}}

test spectra-table-1.2 {the harmonics 2..10 in order, model and transistors apart} -body {
    set build [full_build harm]
    lassign [table $build] code text doc
    list [row $doc "Harmonics of the model" {tt 375}] [row $doc "Harmonics of the transistors" {fast 250}]
} -result {{0.522 0.523 0.524 0.525 0.526 0.527 0.528 0.529 0.53} {0.702 0.703 0.704 0.705 0.706 0.707 0.708 0.709 0.71}}

test spectra-table-1.3 {the knee check beside the default; the header names the commit} -body {
    set build [full_build knee]
    lassign [table $build] code text doc
    list [row $doc "Output knee" 0.1] [row $doc "Output knee" 0.2] \
        [regexp {commit [0-9a-f]{7}} $doc] [string match "*## Failures\n\nNone*" $doc]
} -result {{0.53 0.532 0.533 0.534 0.535 0.536 0.537 0.538 0.539 0.54} {0.07 0.002 0.003 0.004 0.005 0.006 0.007 0.008 0.009 0.01} 1 1}

test spectra-table-2.1 {a failed spectrum, a refused thd run and a missing one: listed, exit 1} -body {
    set build [full_build fails]
    file delete [file join $build model slow_250k figures.txt]
    model_out $build slow_250k "thd.tcl refused the spectrum: aperiodic" failed.txt
    thd_run $build thd fast "guard search: Zt of 500e3 Ohm not reached: no figure\n"
    file delete [file join $build runs spec thd fast post.log]
    file delete -force [file join $build runs spec thd_375k tt]
    lassign [table $build] code text doc
    list $code [row $doc THD {slow 250}] [row $doc THD {fast 500}] [row $doc THD {tt 375}] \
        [llength [lines_matching $doc {^- }]]
} -result {1 {{failed: thd.tcl refused the spectrum: aperiodic} 1.4 {failed: thd.tcl refused the spectrum: aperiodic} 0.4} {2.9 {no figure (search)} 0.59 {no figure (search)}} {2.2 {not run} 0.52 {not run}} 3}

test spectra-table-2.2 {a garbled figure, a missing harmonic, a run at the wrong point: no table} -body {
    set a [full_build garbled]
    model_out $a tt_250k "vc_v = 2.1\n[regsub {h5_pct = \S+} [figures 0 0.5 0.5] {h5_pct = 0.5x}]"
    set b [full_build noh]
    model_out $b fast_375k "vc_v = 2.1\n[regsub {h9_pct = \S+\n} [figures 0 0.5 0.5] {}]"
    set c [full_build point]
    synth::write_text [file join $c runs spec thd slow run.sp] "* run at ss, 3.6 V, 70 C\n"
    lmap b [list $a $b $c] {
        lassign [table $b] code text doc
        list $code [string length $doc]
    }
} -result {{1 0} {1 0} {1 0}}

test spectra-table-2.3 {a model folder with both figures and a failure: no table} -body {
    set build [full_build both]
    model_out $build tt_500k "bad" failed.txt
    lassign [table $build] code text doc
    list $code [string match {*both figures.txt and failed.txt*} $text]
} -result {1 1}

synth::done
cleanupTests
