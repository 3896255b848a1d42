#!/usr/bin/env tclsh
# README results table

set root [file normalize [file dirname [file dirname [info script]]]]
set csv [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff dalvane spec values.csv]}]
if {![file readable $csv]} { puts stderr "results.tcl: no $csv (run signoff first)"; exit 1 }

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
set rows [concat [rows_of [file join $root signoff dalvane.limits.toml]] \
                 [rows_of [file join $root signoff dalvane.toml]]]

set vals [dict create]
set f [open $csv]
gets $f
while {[gets $f line] >= 0} {
    lassign [split $line ,] row where value unit
    set corner [lindex [split $where] 0]
    dict lappend vals $row $corner $value
}
close $f

puts "| row | limit | tt | slow | fast | state |"
puts "|---|---|---|---|---|---|"
foreach r $rows {
    set name [dict get $r name]
    set unit [dict get $r unit]
    set lim [expr {[dict exists $r max] ? "<= [dict get $r max]" : ">= [dict get $r min]"}]
    set cells {}
    set state met
    if {![dict exists $vals $name]} { set state "no figure" }
    foreach c {tt slow fast} {
        set worst ""
        if {[dict exists $vals $name]} {
            foreach {cc v} [dict get $vals $name] {
                if {$cc ne $c} continue
                if {$worst eq "" || ([dict exists $r max] ? $v > $worst : $v < $worst)} { set worst $v }
            }
        }
        if {$worst eq ""} { lappend cells "" ; continue }
        lappend cells [format %.4g $worst]
        if {[dict exists $r max] && $worst > [dict get $r max]} { set state unmet }
        if {[dict exists $r min] && $worst < [dict get $r min]} { set state unmet }
    }
    if {[dict get $r stretch]} { set state "$state (stretch)" }
    puts "| $name | $lim $unit | [join $cells { | }] | $state |"
}
