#!/usr/bin/env tclsh
# Recorded run on a patched copy

namespace eval patched {
    variable guard_readings {isup_ua iunit_ua iunit_design_ua rsample_kohm}
}

# Problems with a refusal: every run of each bench must print no figure but the guard readings,
# and its log must name the guard that refused it.
proc patched::refusal_problems {output benches runs} {
    variable guard_readings
    set problems {}
    foreach bench $benches {
        set seen 0
        foreach line [split $output \n] {
            if {![regexp "^$bench (\[^:\]+): ?(.*)\$" $line -> where rest]} continue
            incr seen
            if {[regexp {^ngspice:} $rest]} {
                lappend problems "$bench $where: the run failed: $rest"
                continue
            }
            if {[regexp {^the post of bench} $rest]} continue
            foreach item [split $rest ,] {
                set item [string trim $item]
                if {$item eq ""} continue
                if {![regexp {^(\w+)=} $item -> name]} {
                    lappend problems "$bench $where: unreadable: $item"
                } elseif {$name ni $guard_readings} {
                    lappend problems "$bench $where: printed the figure $item"
                }
            }
        }
        if {$seen == 0} {
            lappend problems "$bench: no line in the output of signoff sim"
        }
        set logs [glob -nocomplain -directory [file join $runs $bench] -type f */run.log]
        if {[llength $logs] == 0} {
            lappend problems "$bench: no run log under [file join $runs $bench]"
        }
        foreach log $logs {
            set fd [open $log]
            set text [read $fd]
            close $fd
            if {![regexp -line {^guard \w+:} $text]} {
                lappend problems "$bench: $log names no guard"
            }
            foreach {-> name} [regexp -all -inline -line {^\s*(\w+)\s*=\s*\S+\s*$} $text] {
                if {$name ni $guard_readings} {
                    lappend problems "$bench: $log prints $name"
                }
            }
        }
    }
    return $problems
}

proc patched::main {argv} {
    set refused 0
    set view {}
    while {[string match --* [lindex $argv end]]} {
        switch -- [lindex $argv end] {
            --refused { set refused 1 }
            --schematic { set view --schematic }
            default { puts stderr "patched_run: unknown option [lindex $argv end]"; exit 2 }
        }
        set argv [lrange $argv 0 end-1]
    }
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tools/patched_run.tcl PATCH BENCH\[,BENCH...\] CORNER ?--schematic? ?--refused?"
        exit 2
    }
    lassign $argv patch benches corner
    set benches [split $benches ,]
    set root [file normalize [file dirname [file dirname [info script]]]]
    set patch [file normalize $patch]
    if {![file readable $patch]} {
        puts stderr "patched_run: no patch $patch"
        exit 2
    }

    # copy the tracked files
    set copy [file join $root build patched [file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy
    cd $root
    foreach f [split [string trim [exec git ls-files]] \n] {
        file mkdir [file join $copy [file dirname $f]]
        file copy -force $f [file join $copy $f]
    }

    # patch and build the copy
    cd $copy
    if {[catch {exec patch -p1 -i $patch} msg]} {
        puts stderr "patched_run: $msg"
        exit 1
    }
    puts "patched_run: [file tail $patch] applied in $copy"
    if {[catch {exec make netlists lvs-netlists layout build/lvs/dalvane.spice 2>@1} msg]} {
        puts stderr "patched_run: make: $msg"
        exit 1
    }

    # run the benches
    puts "patched_run: running [join $benches {, }] at $corner"
    flush stdout
    set rc [catch {exec signoff sim signoff/dalvane.toml {*}$benches --corner $corner --samples 0 {*}$view \
        -j 2 --out build/sim 2>@1} out]
    puts $out

    # A bench that prints no figure, or a row that fails, is the expected outcome and is reported
    # as printed; a sign-off that did not run at all is an error.
    if {![string match "*Not a sign-off.*" $out]} {
        puts stderr "patched_run: signoff sim did not run the benches"
        exit 1
    }
    if {$refused} {
        set problems [refusal_problems $out $benches [file join $copy build sim spec]]
        if {[llength $problems]} {
            foreach p $problems {
                puts stderr "patched_run: not refused: $p"
            }
            exit 1
        }
        puts "patched_run: every run of [join $benches {, }] printed no figure and named its guard"
    }
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    patched::main $argv
}
