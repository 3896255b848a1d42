#!/usr/bin/env tclsh
# README results table

set root [file normalize [file dirname [file dirname [info script]]]]

# Arguments: ?VALUES_CSV? ?CONFIG.toml ...?, by default the sign-off's own
set csv [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff dalvane spec values.csv]}]
set configs [lrange $argv 1 end]
if {![llength $configs]} {
    set configs [list [file join $root signoff dalvane.limits.toml] [file join $root signoff dalvane.toml]]
}
if {![file readable $csv]} { puts stderr "results.tcl: no $csv (run signoff first)"; exit 1 }
foreach c $configs {
    if {![file readable $c]} { puts stderr "results.tcl: no $c"; exit 1 }
}

# the rows, in file order: name figure min max unit stretch
proc rows_of {file} {
    set rows {}
    set cur {}
    set f [open $file]
    foreach line [split [read $f] \n] {
        if {[regexp {^\[\[spec\]\]} $line]} {
            if {[dict size $cur]} { lappend rows $cur }
            set cur [dict create stretch 0]
        } elseif {[regexp {^\[} $line]} {
            if {[dict size $cur]} { lappend rows $cur }
            set cur {}
        } elseif {[dict size $cur] && [regexp {^(\w+)\s*=\s*(.*)$} $line -> k v]} {
            set v [string trim $v]
            if {[string index $v 0] eq "\""} { set v [string range $v 1 end-1] }
            if {$k eq "stretch"} { set v [expr {$v eq "true"}] }
            dict set cur $k $v
        }
    }
    if {[dict size $cur]} { lappend rows $cur }
    close $f
    return $rows
}
set rows {}
foreach c $configs { lappend rows {*}[rows_of $c] }

# Read the values; a line that is not row,where,number,unit,... is refused
set vals [dict create]
set f [open $csv]
gets $f
set n 1
while {[gets $f line] >= 0} {
    incr n
    if {[string trim $line] eq ""} continue
    lassign [split $line ,] row where value unit
    if {[llength [split $line ,]] < 4 || ![string is double -strict $value] || $where eq ""} {
        puts stderr "results.tcl: $csv line $n is not row,where,value,unit: $line"
        exit 1
    }
    set corner [lindex [split $where] 0]
    dict lappend vals $row $corner $value
}
close $f

# The margin of a value to the row's bounds: the smallest is the worst, negative is unmet
proc margin {r v} {
    set m Inf
    if {[dict exists $r max]} { set m [expr {min($m, [dict get $r max] - $v)}] }
    if {[dict exists $r min]} { set m [expr {min($m, $v - [dict get $r min])}] }
    return $m
}

puts "| row | limit | tt | slow | fast | state |"
puts "|---|---|---|---|---|---|"
foreach r $rows {
    set name [dict get $r name]
    set unit [dict get $r unit]
    if {[dict exists $r max] && [dict exists $r min]} {
        set lim "[dict get $r min] .. [dict get $r max]"
    } elseif {[dict exists $r max]} {
        set lim "<= [dict get $r max]"
    } else {
        set lim ">= [dict get $r min]"
    }
    set cells {}
    set state met
    if {![dict exists $vals $name]} { set state "no figure" }
    foreach c {tt slow fast} {
        set worst ""
        if {[dict exists $vals $name]} {
            foreach {cc v} [dict get $vals $name] {
                if {$cc ne $c} continue
                if {$worst eq "" || [margin $r $v] < [margin $r $worst]} { set worst $v }
            }
        }
        if {$worst eq ""} { lappend cells "" ; continue }
        lappend cells [format %.4g $worst]
        if {[margin $r $worst] < 0} { set state unmet }
    }
    if {[dict get $r stretch]} { set state "$state (stretch)" }
    puts "| $name | $lim $unit | [join $cells { | }] | $state |"
}
