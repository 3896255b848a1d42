# Model tuning curves over the grid

set runs [lindex $argv 0]
set output [lindex $argv 1]
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/model_pvt.tcl RUNS OUTPUT"
    exit 1
}

# read every run
set points {}
foreach dir [lsort [glob -nocomplain -type d -directory [file join $runs model] *]] {
    set curve [file join $dir zt_curve.txt]
    set key ""
    set rows {}
    set err "failed"
    if {[file isfile [file join $dir command.log]]} {
        set fd [open [file join $dir command.log] r]
        foreach line [split [read $fd] \n] {
            regexp {^zt_err_pct = (\S+)$} $line -> err
        }
        close $fd
    }
    if {[file isfile $curve]} {
        set fd [open $curve r]
        foreach line [split [read $fd] \n] {
            if {[regexp {^# (\S+) (\S+) (\S+)$} $line -> p v t]} {
                set key [list $p [format %.1f $v] [format %g $t]]
            } elseif {[llength $line] == 3 && [string is double -strict [lindex $line 0]]} {
                lappend rows $line
            }
        }
        close $fd
    }
    if {$key eq ""} {
        puts stderr "model_pvt: $dir holds no curve (the run refused or failed)"
        set name [file tail $dir]
        lappend failed $name
        continue
    }
    if {[dict exists $points $key]} {
        puts stderr "model_pvt: two runs at $key"
        exit 1
    }
    dict set points $key [list $err $rows]
}
if {[dict size $points] == 0} {
    puts stderr "model_pvt: no run under $runs"
    exit 1
}

# write the tables
set commit [string trim [exec git rev-parse --short HEAD]]
if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
    append commit " with local changes"
}
set out "# Model tuning curves over the PVT grid\n\n"
append out "Written by `tclsh tools/model_pvt.tcl` from `make model-pvt` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], commit $commit.\n"
append out "View: the extracted front end (transistors) and the Verilog-A model fitted at the same point.\n"
append out "Each cell is Zt in kOhm as transistors / model, the chord between 0.2 and 0.8 uA.\n\n"
append out "## zt_err_pct at each point (%)\n\n| process, supply | -20 C | 27 C | 70 C |\n|---|---|---|---|\n"
foreach p {tt ss ff} {
    foreach v {3.0 3.3 3.6} {
        append out "| $p, $v V |"
        foreach t {-20 27 70} {
            set k [list $p $v $t]
            append out " [expr {[dict exists $points $k] ? [lindex [dict get $points $k] 0] : "not run"}] |"
        }
        append out "\n"
    }
}
foreach p {tt ss ff} {
    foreach v {3.0 3.3 3.6} {
        append out "\n## $p, $v V\n\n| Vc (V) | -20 C | 27 C | 70 C |\n|---|---|---|---|\n"
        set n 0
        foreach t {-20 27 70} {
            set k [list $p $v $t]
            if {[dict exists $points $k]} {set n [expr {max($n, [llength [lindex [dict get $points $k] 1]])}]}
        }
        for {set i 0} {$i < $n} {incr i} {
            append out "| [format %.1f [expr {0.1 * $i}]] |"
            foreach t {-20 27 70} {
                set k [list $p $v $t]
                set cell "not run"
                if {[dict exists $points $k]} {
                    set row [lindex [dict get $points $k] 1 $i]
                    if {$row ne ""} {
                        set cell [format "%.1f / %.1f" [expr {[lindex $row 1] / 1e3}] [expr {[lindex $row 2] / 1e3}]]
                    }
                }
                append out " $cell |"
            }
            append out "\n"
        }
    }
}
set fd [open $output w]
puts -nonewline $fd $out
close $fd
puts "model_pvt: wrote $output ([dict size $points] points)"
