# Model Req table

set points 37   ;# 0 V to 3.6 V in 0.1 V steps
set here [file dirname [file normalize [info script]]]

# defaults from a parameters file of the bench, else 200 kOhm
set default [dict create]
if {[llength $argv] == 1} {
    set fd [open [lindex $argv 0] r]
    foreach line [split [read $fd] \n] {
        if {[regexp {^\s*((?:req|sq)_[0-9]+)\s*=\s*(\S+)\s*$} $line -> key val]} {
            dict set default $key $val
        }
    }
    close $fd
} elseif {[llength $argv] > 1} {
    puts stderr "usage: tclsh model/req_table.tcl ?PARAMS_FILE?"
    exit 1
}

# parameters: Req and the square term on the grid
set out "// Req and square term of the pair on the Vc grid, typed out by model/req_table.tcl\n"
for {set k 0} {$k < $points} {incr k} {
    set name [format req_%02d $k]
    set val 200e3
    if {[dict exists $default $name]} {
        set val [format %.6g [dict get $default $name]]
    }
    append out [format "parameter real %s = %s from (0:inf); // Ohm, Vc = %.1f V\n" \
        $name $val [expr {0.1 * $k}]]
}
for {set k 0} {$k < $points} {incr k} {
    set name [format sq_%02d $k]
    set val 0.04
    if {[dict exists $default $name]} {
        set val [format %.6g [dict get $default $name]]
    }
    append out [format "parameter real %s = %s; // 1/V, Vc = %.1f V\n" $name $val [expr {0.1 * $k}]]
}
set fd [open [file join $here req_params.vams] w]
puts -nonewline $fd $out
close $fd

# selection
set out "// Req and square term on both sides of Vc, typed out by model/req_table.tcl\n"
append out "case (k)\n"
for {set k 0} {$k < $points - 1} {incr k} {
    set j [expr {$k + 1}]
    append out [format "    %d: begin r_lo = req_%02d; r_hi = req_%02d; a_lo = sq_%02d; a_hi = sq_%02d; end\n" \
        $k $k $j $k $j]
}
set j [expr {$points - 1}]
set k [expr {$points - 2}]
append out [format "    default: begin r_lo = req_%02d; r_hi = req_%02d; a_lo = sq_%02d; a_hi = sq_%02d; end\n" \
    $k $j $k $j]
append out "endcase\n"
set fd [open [file join $here req_select.vams] w]
puts -nonewline $fd $out
close $fd
puts "req_table: wrote req_params.vams and req_select.vams ($points points)"
