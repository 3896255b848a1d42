# Layout rule tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases layout]
set script [file join $root meas layout_rules.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout_rules.[pid]]
file mkdir $work
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Draw a case in Magic and write its GDS
set draw [file join $work draw.tcl]
set f [open $draw w]
puts $f {source $env(CASE); gds write $env(OUT); quit -noprompt}
close $f
proc draw {name} {
    set out [file join $::work $name.gds]
    puts "layout_rules.test: drawing $name"
    exec env CASE=[file join $::cases $name.tcl] OUT=$out \
        magic -dnull -noconsole -rcfile $::magicrc $::draw </dev/null >/dev/null 2>@1
    if {![file exists $out]} { error "Magic wrote no GDS for $name" }
    return $out
}

# Run the script; return its exit code and figures
proc measure {gds} {
    set code [catch {exec tclsh $::script $gds 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} { set status 99 }
    }
    set figures [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-0-9.]+)} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} { return missing }
    return [dict get $figures $name]
}

# Latch-up distance
test lub-1 {N+ active 17 um from a tie passes, distance measured} -body {
    set r [measure [draw lub_near]]
    list [dict get $r status] [format %.1f [figure $r lu_b_max_um]]
} -result {0 17.0}

test lub-2 {N+ active 27 um from a tie fails} -body {
    set r [measure [draw lub_far]]
    list [dict get $r status] [format %.1f [figure $r lu_b_max_um]]
} -result {1 27.0}

test lub-3 {the farther of two regions is the figure, far one drawn first} -body {
    set r [measure [draw lub_two_far_first]]
    list [dict get $r status] [format %.1f [figure $r lu_b_max_um]]
} -result {1 25.0}

test lub-4 {the farther of two regions is the figure, far one drawn last} -body {
    set r [measure [draw lub_two_far_last]]
    list [dict get $r status] [format %.1f [figure $r lu_b_max_um]]
} -result {1 25.0}

# Wide-line spacing
test wide-1 {Metal2 1 um wide with 0.20 um beside it fails} -body {
    set r [measure [draw m2_wide_close]]
    list [dict get $r status] [figure $r wide_space_violations_metal2] [figure $r wide_space_margin_metal2_um]
} -result {1 1 -0.040}

test wide-2 {Metal2 1 um wide with 0.30 um beside it passes} -body {
    set r [measure [draw m2_wide_clear]]
    list [dict get $r status] [figure $r wide_space_violations_metal2] [figure $r wide_space_margin_metal2_um]
} -result {0 0 0.060}

test wide-3 {narrow Metal2 lines fall under no wide-line rule} -body {
    set r [measure [draw m2_narrow_close]]
    list [dict get $r status] [figure $r wide_space_violations_metal2] [figure $r wide_space_margin_metal2_um]
} -result {0 0 missing}

test wide-4 {Metal1 12 um wide needs 0.6 um over a 12 um run} -body {
    set r [measure [draw m1_huge_close]]
    list [dict get $r status] [figure $r wide_space_violations_metal1] [figure $r wide_space_margin_metal1_um]
} -result {1 1 -0.100}

test wide-5 {Metal1 12 um wide with 0.65 um beside it passes} -body {
    set r [measure [draw m1_huge_clear]]
    list [dict get $r status] [figure $r wide_space_violations_metal1] [figure $r wide_space_margin_metal1_um]
} -result {0 0 0.050}

test wide-6 {TopMetal2 6 um wide over 60 um with 4 um beside it fails} -body {
    set r [measure [draw tm2_close]]
    list [dict get $r status] [figure $r wide_space_violations_topmetal2] [figure $r wide_space_margin_topmetal2_um]
} -result {1 1 -1.000}

test wide-7 {TopMetal2 6 um wide over 60 um with 5.5 um beside it passes} -body {
    set r [measure [draw tm2_clear]]
    list [dict get $r status] [figure $r wide_space_violations_topmetal2] [figure $r wide_space_margin_topmetal2_um]
} -result {0 0 0.500}

test wide-8 {one shape split into strips by a jog is not spaced against itself} -body {
    set r [measure [draw m1_joined]]
    list [dict get $r status] [figure $r wide_space_violations_metal1]
} -result {0 0}

# Bad input
test input-1 {a missing file fails} -body {
    dict get [measure [file join $work none.gds]] status
} -result 2

test input-2 {a truncated GDS fails} -body {
    set gds [draw lub_near]
    set f [open $gds rb]
    set data [read $f]
    close $f
    set cut [file join $work cut.gds]
    set f [open $cut wb]
    puts -nonewline $f [string range $data 0 [expr {[string length $data] / 2}]]
    close $f
    dict get [measure $cut] status
} -result 2

test input-3 {a file that is not GDS fails} -body {
    set bad [file join $work text.gds]
    set f [open $bad w]
    puts $f "this is not a layout"
    close $f
    dict get [measure $bad] status
} -result 2

file delete -force $work
cleanupTests
