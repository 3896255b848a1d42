#!/usr/bin/env tclsh
# Long THD spectra table

source [file join [file dirname [file normalize [info script]]] pvt.tcl]

namespace eval spectra {
    variable root [file normalize [file dirname [file dirname [info script]]]]
    variable corners {
        tt   {tt 3.3 27}
        slow {ss 3.0 -20}
        fast {ff 3.6 70}
    }
    variable benches {250 thd_250k 375 thd_375k 500 thd}
    variable harmonics {h2_pct h3_pct h4_pct h5_pct h6_pct h7_pct h8_pct h9_pct h10_pct}
    variable knee {tt 500 0.2}    ;# corner, kOhm and vsat of the knee check
}

proc spectra::fail {msg} {
    return -code error -errorcode {SPECTRA FAIL} $msg
}

proc spectra::figure_names {} {
    variable harmonics
    return [list zt_kohm vc_v thd_pct {*}$harmonics aperiodic_pct]
}

# One thd run of signoff sim: {state text values}, state ok, refused, failed or missing.
proc spectra::transistors {runs bench corner} {
    variable corners
    set dir [file join $runs spec $bench $corner]
    if {![file isdirectory $dir]} {
        return [list missing "not run" {}]
    }
    set point [pvt::point_of $dir]
    set want [dict get $corners $corner]
    if {[lindex $point 0] ne [lindex $want 0] || [lindex $point 1] != [lindex $want 1]
            || [lindex $point 2] != [lindex $want 2]} {
        fail "$dir: run at [join $point {, }], not at the corner $corner ([join $want {, }])"
    }
    set run [pvt::read_run $dir [figure_names]]
    if {[dict get $run failed] ne ""} {
        return [list failed "failed ([dict get $run failed])" {}]
    }
    set values [dict get $run values]
    if {![dict exists $values thd_pct]} {
        set tags [dict get $run tags]
        set text "no figure"
        if {[llength $tags]} {append text " ([join $tags {, }])"}
        return [list refused $text {}]
    }
    return [list ok "" $values]
}

# One model spectrum of tools/spectrum.tcl: {state text values}.
proc spectra::model {dir} {
    variable harmonics
    set good [file join $dir figures.txt]
    set bad [file join $dir failed.txt]
    if {[file isfile $good] && [file isfile $bad]} {
        fail "$dir: both figures.txt and failed.txt"
    }
    if {[file isfile $bad]} {
        set reason [string trim [pvt::slurp $bad]]
        return [list failed "failed: $reason" {}]
    }
    if {![file isfile $good]} {
        return [list missing "not run" {}]
    }
    set values [dict create]
    set n 0
    foreach line [split [pvt::slurp $good] \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            fail "$good line $n: not `name = value`: $line"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            fail "$good line $n: $name is not a number: $value"
        }
        if {[dict exists $values $name]} {
            fail "$good line $n: $name given twice"
        }
        dict set values $name $value
    }
    foreach name [list vc_v thd_pct {*}$harmonics aperiodic_pct] {
        if {![dict exists $values $name]} {
            fail "$good: no $name"
        }
    }
    return [list ok "" $values]
}

proc spectra::pct {value} {
    if {$value == 0} {return 0}
    return [format %.3g $value]
}

proc spectra::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} id]} {
        fail "no git commit for $root: $id"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        fail "git status failed: $changes"
    }
    set local {}
    foreach line [split $changes \n] {
        set path [string range $line 3 end]
        if {$path ne "" && $path ne "doc/spectra.md"} {
            lappend local $path
        }
    }
    if {[llength $local]} {
        return "$id with local changes to [join $local {, }]"
    }
    return $id
}

# The model's default vsat, from its source.
proc spectra::vsat_default {} {
    variable root
    set file [file join $root model dalvane.va]
    if {![regexp -line {^\s*parameter real vsat = ([0-9.eE+-]+)} [pvt::slurp $file] -> vsat]} {
        fail "$file: no default for vsat"
    }
    return $vsat
}

proc spectra::elapsed {seconds} {
    set m [expr {$seconds / 60}]
    set s [expr {$seconds % 60}]
    return [expr {$m > 0 ? "$m min $s s" : "$s s"}]
}

# The document and the list of what failed.
proc spectra::document {build timing} {
    variable corners
    variable benches
    variable harmonics
    variable knee
    set runs [file join $build runs]
    set problems {}

    # read every run
    foreach corner [dict keys $corners] {
        foreach {target bench} $benches {
            set tr($corner,$target) [transistors $runs $bench $corner]
            set mo($corner,$target) [model [file join $build model ${corner}_${target}k]]
            foreach {what r} [list "transistors ($bench)" $tr($corner,$target) \
                    model $mo($corner,$target)] {
                if {[lindex $r 0] ne "ok"} {
                    lappend problems "$corner, $target kOhm, $what: [lindex $r 1]"
                }
            }
        }
    }
    lassign $knee kcorner ktarget kvsat
    set kdir [file join $build model ${kcorner}_${ktarget}k_vsat$kvsat]
    set kn [model $kdir]
    if {[lindex $kn 0] ne "ok"} {
        lappend problems "$kcorner, $ktarget kOhm, model with vsat = $kvsat V: [lindex $kn 1]"
    }

    set text "# Long THD spectra of the model\n\n"
    append text "This file is generated by `make spectra` (`tclsh tools/spectra_table.tcl`) from the\
        runs in `$build`, on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], commit [commit]$timing.\
        Do not edit it; run `make spectra` again.\n\n"
    append text "The model figures come from the Verilog-A model (`model/dalvane.va`) alone, with the\
        parameters that the command bench `model` fitted on the extracted front end at the same\
        corner and at the Vc that the same bench found for each Zt. The model sits in the bench\
        set-up of `benches/lib/setup.spice` with Ipd = I0 + I0 sin(2 pi 1 kHz t) and\
        I0 = 0.6 uA x 500 kOhm / Zt, so that the output swings 0.6 Vpp at every Zt. Its transient\
        (`tools/spectrum.tcl`, steps of at most 0.5 us) settles for 2 periods, and `meas/thd.tcl`\
        takes the harmonics over the next 64. The transistor figures come from the extracted front\
        end: the thd bench (`benches/thd.sp`, 500 kOhm) and its copies at 250 and 375 kOhm with the\
        same scaled photocurrent, each with its own Vc search, 2 periods to settle and 4 analysed.\
        The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -20 C, rhigh and MIM at wcs) and fast\
        (ff, 3.6 V, 70 C, at bcs). The same run of `signoff sim` also runs the thd bench at the\
        crossings of its row thd_crossings, which this table leaves out.\n\n"

    # THD beside the transistors
    append text "## THD\n\n"
    append text "| corner | Zt (kOhm) | Vc, model bench (V) | Vc, thd bench (V) | model THD (%) | transistors THD (%) |\n"
    append text "|---|---|---|---|---|---|\n"
    foreach corner [dict keys $corners] {
        foreach {target bench} $benches {
            lassign $tr($corner,$target) ts tt tv
            lassign $mo($corner,$target) ms mt mv
            set row [list $corner $target]
            if {$ms eq "ok"} {
                lappend row [format %.4g [dict get $mv vc_v]]
            } else {
                lappend row $mt
            }
            if {$ts ne "ok"} {
                lappend row $tt
            } elseif {[dict exists $tv vc_v]} {
                lappend row [format %.4g [dict get $tv vc_v]]
            } else {
                lappend row "not printed"
            }
            lappend row [if {$ms eq "ok"} {pct [dict get $mv thd_pct]} else {set mt}]
            lappend row [if {$ts eq "ok"} {pct [dict get $tv thd_pct]} else {set tt}]
            append text "| [join $row { | }] |\n"
        }
    }

    # harmonics
    foreach {title which periods} {
        "Harmonics of the model" mo 64
        "Harmonics of the transistors" tr 4
    } {
        append text "\n## $title\n\n"
        append text "Each harmonic in % of the fundamental, over $periods periods.\n\n"
        append text "| corner | Zt (kOhm) | [join [lmap h $harmonics {string map {_pct ""} $h}] { | }] |\n"
        append text "|---|---|[string repeat ---| [llength $harmonics]]\n"
        foreach corner [dict keys $corners] {
            foreach {target bench} $benches {
                lassign [set ${which}($corner,$target)] state note values
                set row [list $corner $target]
                foreach h $harmonics {
                    if {$state ne "ok"} {
                        lappend row $note
                    } elseif {[dict exists $values $h]} {
                        lappend row [pct [dict get $values $h]]
                    } else {
                        lappend row "not printed"
                    }
                }
                append text "| [join $row { | }] |\n"
            }
        }
    }

    # output knee
    set vsat [vsat_default]
    append text "\n## Output knee\n\n"
    append text "The model limits its output to vsat from either rail with a smooth knee, and with\
        vsat = $vsat V (its default) the upper end lies at VDD - $vsat V. The output's crest lies at\
        vcm, VDD - 0.3 V, in every bench. The same spectrum at $kcorner and $ktarget kOhm with\
        vsat = $kvsat V on the model's card shows how much of the harmonics the knee makes.\n\n"
    append text "| vsat (V) | THD (%) | [join [lmap h $harmonics {string map {_pct ""} $h}] { | }] |\n"
    append text "|---|---|[string repeat ---| [llength $harmonics]]\n"
    foreach {v r} [list $vsat $mo($kcorner,$ktarget) $kvsat $kn] {
        lassign $r state note values
        set row [list $v]
        foreach h [list thd_pct {*}$harmonics] {
            lappend row [if {$state eq "ok"} {pct [dict get $values $h]} else {set note}]
        }
        append text "| [join $row { | }] |\n"
    }

    # failures
    append text "\n## Failures\n\n"
    if {[llength $problems] == 0} {
        append text "None: every spectrum and every thd run of this table gave its figures.\n"
    } else {
        foreach p $problems {append text "- $p\n"}
    }
    return [list $text $problems]
}

proc spectra::main {argv} {
    set usage "usage: tclsh tools/spectra_table.tcl BUILD OUTPUT ?--started EPOCH --jobs N?"
    if {[llength $argv] != 2 && [llength $argv] != 6} {
        puts stderr $usage
        exit 2
    }
    lassign $argv build output
    set timing ""
    if {[llength $argv] == 6} {
        set opts [lrange $argv 2 end]
        if {![dict exists $opts --started] || ![dict exists $opts --jobs]
                || ![string is integer -strict [dict get $opts --started]]
                || ![string is integer -strict [dict get $opts --jobs]]} {
            puts stderr $usage
            exit 2
        }
        set seconds [expr {[clock seconds] - [dict get $opts --started]}]
        set timing " ([elapsed $seconds] of wall time with [dict get $opts --jobs] jobs,\
            the netlists, layout and model already built)"
    }
    if {[catch {
        if {![file isdirectory $build]} {
            fail "no run folder $build"
        }
        puts "spectra_table: reading $build"
        lassign [document $build $timing] text problems
    } msg opts]} {
        if {[lindex [dict get $opts -errorcode] 0] in {SPECTRA PVT}} {
            puts stderr "spectra_table: no table: $msg"
        } else {
            puts stderr "spectra_table: no table: script error: [dict get $opts -errorinfo]"
        }
        exit 1
    }
    set fd [open $output w]
    puts -nonewline $fd $text
    close $fd
    puts "spectra_table: wrote $output"
    if {[llength $problems]} {
        foreach p $problems {puts stderr "spectra_table: $p"}
        puts stderr "spectra_table: [llength $problems] runs gave no figure"
        exit 1
    }
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    spectra::main $argv
}
