# Test suite

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here -type f */*.test]]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no test files under $here"
    exit 1
}

set total 0
set failed 0
set broken {}
foreach file $files {
    set name [file join [file tail [file dirname $file]] [file tail $file]]
    puts "== $name"
    flush stdout
    set fd [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    set summary ""
    while {[gets $fd line] >= 0} {
        puts $line
        if {[regexp {:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $line \
                -> t p s f]} {
            set summary [list $t $p $s $f]
        }
    }
    flush stdout
    set exited [catch {close $fd} msg]
    if {$summary eq ""} {
        lappend broken "$name: no tcltest summary[expr {$exited ? " ($msg)" : ""}]"
        continue
    }
    lassign $summary t p s f
    incr total $t
    incr failed $f
    if {$exited} {
        lappend broken "$name: exited with an error ($msg)"
    } elseif {$t == 0} {
        lappend broken "$name: ran no test"
    }
}

puts "\nall.tcl: [llength $files] files, $total tests, $failed failed"
foreach line $broken {
    puts "all.tcl: $line"
}
exit [expr {$failed > 0 || [llength $broken] > 0}]
