# Bench file formats and reporting

namespace eval wave {
    # A decimal number as ngspice prints it: 1.2345678900e-06, -3, .5, 4.
    variable numre {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc wave::fail {msg} {
    return -code error -errorcode {MEAS FAIL} $msg
}

# The run folder: the first argument, else $SIGNOFF_DIR.
proc wave::run_dir {argv} {
    if {[llength $argv] > 1} {
        fail "too many arguments: expected at most one run folder"
    }
    if {[llength $argv] == 1} {
        set dir [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        fail "no run folder: give it as the first argument or set SIGNOFF_DIR"
    }
    if {![file isdirectory $dir]} {
        fail "run folder $dir does not exist"
    }
    return $dir
}

# One field as a finite double; `where` names it in the message.
proc wave::number {tok where} {
    variable numre
    if {[regexp -nocase {^[-+]?nan} $tok]} {
        fail "$where: NaN ($tok)"
    }
    if {![regexp $numre $tok]} {
        fail "$where: not a number ($tok)"
    }
    set v [expr {double($tok)}]
    if {abs($v) > 1.7976931348623157e308} {
        fail "$where: not finite ($tok)"
    }
    return $v
}

# Write a text file whole
proc wave::spill {file text} {
    set fd [open $file w]
    puts -nonewline $fd $text
    close $fd
}

proc wave::slurp {file} {
    if {![file isfile $file]} {
        fail "$file: missing"
    }
    if {[catch {open $file r} fd]} {
        fail "$file: cannot be read ($fd)"
    }
    set data [read $fd]
    close $fd
    if {[string trim $data] eq ""} {
        fail "$file: empty"
    }
    return $data
}

# Parameters file -> dict key value (values as finite doubles). A key given twice is refused.
proc wave::read_params {file} {
    set params [dict create]
    set n 0
    foreach line [split [slurp $file] \n] {
        incr n
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key val]} {
            fail "$file line $n: not `key = value`: [string trim $line]"
        }
        if {[dict exists $params $key]} {
            fail "$file line $n: $key given twice"
        }
        dict set params $key [number $val "$file line $n, $key"]
    }
    return $params
}

# A required parameter; `test` is an expression on $v that the value must meet.
proc wave::param {params key file {test {1}} {what ""}} {
    if {![dict exists $params $key]} {
        fail "$file: no `$key`"
    }
    set v [dict get $params $key]
    if {![expr $test]} {
        fail "$file: $key = $v, $what"
    }
    return $v
}

# A table of numbers -> list of its columns. ncols: the exact count, or "even" (waveforms).
# A first line whose fields are all names (no number among them), as many as the data's columns,
# is a header and is skipped.
proc wave::read_table {file ncols} {
    variable numre
    set width -1
    set header {}
    set n 0
    foreach line [split [slurp $file] \n] {
        incr n
        set toks [regexp -all -inline {\S+} $line]
        if {[llength $toks] == 0} continue
        if {$width < 0} {
            # the first line with fields: a header, or the one that sets the column count
            set names 0
            foreach tok $toks {
                if {![regexp $numre $tok] && ![regexp -nocase {^[-+]?(nan|inf)} $tok]} {
                    incr names
                }
            }
            if {$names == [llength $toks] && [llength $header] == 0} {
                set header $toks
                continue
            }
            set width [llength $toks]
            if {$ncols eq "even"} {
                if {$width < 2 || $width % 2} {
                    fail "$file line $n: $width columns, expected pairs of time and value"
                }
            } elseif {$width != $ncols} {
                fail "$file line $n: $width columns, expected $ncols"
            }
            if {[llength $header] && [llength $header] != $width} {
                fail "$file: the header has [llength $header] names for $width columns"
            }
            for {set c 0} {$c < $width} {incr c} {set col($c) {}}
        }
        if {[llength $toks] != $width} {
            fail "$file line $n: [llength $toks] columns, expected $width"
        }
        set c 0
        foreach tok $toks {
            if {[regexp $numre $tok]} {
                set x [expr {double($tok)}]
                if {abs($x) > 1.7976931348623157e308} {
                    fail "$file line $n: not finite ($tok)"
                }
            } else {
                set x [number $tok "$file line $n"]
            }
            lappend col($c) $x
            incr c
        }
    }
    if {$width < 0} {
        fail "$file: no data"
    }
    set cols {}
    for {set c 0} {$c < $width} {incr c} {lappend cols $col($c)}
    return $cols
}

# A waveform -> {t v} of its first vector. Time may repeat (ngspice prints 9 digits) but never
# fall back.
proc wave::read_wave {file} {
    set cols [read_table $file even]
    set t [lindex $cols 0]
    set v [lindex $cols 1]
    set prev -Inf
    set n 0
    foreach x $t {
        incr n
        if {$x < $prev} {
            fail "$file: time falls back at data row $n ($prev then $x)"
        }
        set prev $x
    }
    return [list $t $v]
}

# Index of the last sample with t <= x (t sorted, x inside [first, last]).
proc wave::locate {t x} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} {set lo $mid} else {set hi $mid}
    }
    if {[lindex $t $hi] <= $x} {return $hi}
    return $lo
}

# Linear interpolation at one time x inside the record. Where time repeats, the later sample holds.
proc wave::value_at {t v x} {
    set i [locate $t $x]
    set last [expr {[llength $t] - 1}]
    if {$i >= $last} {return [lindex $v $last]}
    set t1 [lindex $t $i]
    set t2 [lindex $t [expr {$i + 1}]]
    set v1 [lindex $v $i]
    set v2 [lindex $v [expr {$i + 1}]]
    if {$t2 == $t1} {return $v2}
    return [expr {$v1 + ($v2 - $v1) * ($x - $t1) / ($t2 - $t1)}]
}

# n values on the uniform grid start + k*step (k = 0..n-1), by linear interpolation; the grid
# must lie inside the record.
proc wave::resample {t v start step n} {
    set out {}
    set last [expr {[llength $t] - 1}]
    set i [locate $t $start]
    set t1 [lindex $t $i]
    set t2 [lindex $t [expr {min($i + 1, $last)}]]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$start + $k * $step}]
        while {$i < $last - 1 && $t2 <= $x} {
            incr i
            set t1 $t2
            set t2 [lindex $t [expr {$i + 1}]]
        }
        if {$i >= $last || $t2 == $t1} {
            lappend out [lindex $v [expr {min($i + 1, $last)}]]
        } else {
            set v1 [lindex $v $i]
            set v2 [lindex $v [expr {$i + 1}]]
            lappend out [expr {$v1 + ($v2 - $v1) * ($x - $t1) / ($t2 - $t1)}]
        }
    }
    return $out
}

# Run a measurement: body returns a list {name value ...} of formatted figures. Figures are
# printed only when the body finishes; any error prints the reason to stderr and exits 1.
proc wave::main {name body} {
    if {[catch {uplevel #0 $body} figs opts]} {
        if {[lindex [dict get $opts -errorcode] 0] eq "MEAS"} {
            puts stderr "$name: no figure: $figs"
        } else {
            puts stderr "$name: no figure: script error: [dict get $opts -errorinfo]"
        }
        exit 1
    }
    foreach {key val} $figs {
        puts "$key = $val"
    }
    exit 0
}
