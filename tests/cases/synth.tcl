# Synthetic test inputs

namespace eval synth {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable scratch ""
    variable seed 1
    variable pi [expr {acos(-1)}]
}

# A scratch folder for this test file; removed by synth::done.
proc synth::begin {name} {
    variable scratch
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set scratch [file join $base dalvane-$name-[pid]]
    file delete -force $scratch
    file mkdir $scratch
}

proc synth::done {} {
    variable scratch
    if {$scratch ne ""} {file delete -force $scratch}
}

# An empty case folder.
proc synth::case {name} {
    variable scratch
    set dir [file join $scratch $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# A fixed-seed generator (Park and Miller's minimal standard), uniform in (0, 1).
proc synth::seed {s} {
    variable seed
    set seed $s
}
proc synth::uniform {} {
    variable seed
    set seed [expr {($seed * 16807) % 2147483647}]
    return [expr {double($seed) / 2147483647}]
}

# Times from t1 to t2, steps drawn uniformly in (0.3, 1.7) h: the uneven grid of a simulator.
proc synth::grid {t1 t2 h} {
    set t {}
    set x $t1
    while {$x < $t2} {
        lappend t $x
        set x [expr {$x + $h * (0.3 + 1.4 * [uniform])}]
    }
    lappend t $t2
    return $t
}

# Evenly spaced times, n steps from t1 to t2.
proc synth::even {t1 t2 n} {
    set t {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend t [expr {$t1 + ($t2 - $t1) * $i / double($n)}]
    }
    return $t
}

# The values of the expression body (on the variable t) at each time.
proc synth::eval_at {times body} {
    set out {}
    foreach t $times {
        lappend out [expr $body]
    }
    return $out
}

# A waveform file as ngspice's wrdata writes one vector: " t  v " in %.8e.
proc synth::write_wave {file times values} {
    set fd [open $file w]
    foreach t $times v $values {
        puts $fd [format " %.8e  %.8e " $t $v]
    }
    close $fd
}

# Two-column table (fit.txt) in the same style.
proc synth::write_table {file xs ys} {
    write_wave $file $xs $ys
}

# A parameters file, key = value, values as ngspice's print writes them (%.6e).
proc synth::write_params {file pairs} {
    set fd [open $file w]
    foreach {k v} $pairs {
        if {[string is double -strict $v]} {
            puts $fd [format "%s = %.6e" $k $v]
        } else {
            puts $fd "$k = $v"
        }
    }
    close $fd
}

proc synth::write_text {file text} {
    set fd [open $file w]
    puts -nonewline $fd $text
    close $fd
}

# Run meas/SCRIPT from the project's root as signoff does. Returns a dict: code (exit status),
# out (stdout), err (stderr), figs (name -> value of every `name = number` line), bad (stdout
# lines of any other form).
proc synth::run {script args} {
    variable root
    variable scratch
    set errfile [file join $scratch stderr.txt]
    set here [pwd]
    cd $root
    set fd [open |[list [info nameofexecutable] [file join meas $script] {*}$args 2> $errfile] r]
    set out [read $fd]
    set code 0
    if {[catch {close $fd} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} {
            cd $here
            error $msg
        }
        set code [lindex $ec 2]
    }
    cd $here
    set efd [open $errfile r]
    set err [read $efd]
    close $efd
    set figs [dict create]
    set bad {}
    foreach line [split [string trimright $out \n] \n] {
        if {$line eq ""} continue
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> k v] && [string is double -strict $v]} {
            dict set figs $k $v
        } else {
            lappend bad $line
        }
    }
    return [dict create code $code out $out err $err figs $figs bad $bad]
}

# A run's result in short: "ok NAME=VALUE ..." for a clean success (exit 0, figure lines only,
# nothing on stderr), "refused" for a clean refusal (exit 1, nothing on stdout, a reason on
# stderr), else "BROKEN" with all that came out.
proc synth::verdict {r} {
    dict with r {
        if {$code == 0 && [llength $bad] == 0 && [dict size $figs] > 0 && $err eq ""} {
            return ok
        }
        if {$code == 1 && [string trim $out] eq "" && [string trim $err] ne ""} {
            return refused
        }
        return "BROKEN code=$code out=[list $out] err=[list $err]"
    }
}

# |a - b| <= tol, or a message saying by how much it missed.
proc synth::near {a b tol} {
    if {abs($a - $b) <= $tol} {return 1}
    return "$a against $b (tolerance $tol)"
}
