# rhigh marker layers

# Read one GDS record
proc rec_read {chan} {
    set head [read $chan 4]
    if {[string length $head] < 4} { error "truncated GDS record header" }
    binary scan $head Sucu length type
    if {$length < 4} { error "bad GDS record length $length" }
    set body [read $chan [expr {$length - 4}]]
    if {[string length $body] != $length - 4} { error "truncated GDS record body" }
    return [list $type $head $body]
}

proc layer_of {element} {
    foreach rec $element {
        lassign $rec type head body
        if {$type == 0x0D} { binary scan $body Su layer; return $layer }
    }
    return -1
}

proc datatype_of {element} {
    foreach rec $element {
        lassign $rec type head body
        if {$type == 0x0E} { binary scan $body Su dt; return $dt }
    }
    return -1
}

proc relayer {element layer} {
    set out {}
    foreach rec $element {
        lassign $rec type head body
        if {$type == 0x0D} { set body [binary format Su $layer] }
        if {$type == 0x0E} { set body [binary format Su 0] }
        lappend out [list $type $head $body]
    }
    return $out
}

proc emit {chan element} {
    foreach rec $element {
        lassign $rec type head body
        puts -nonewline $chan $head$body
    }
}

lassign $argv in_path out_path
if {$in_path eq "" || $out_path eq ""} {
    puts stderr "usage: tclsh rhigh_marks.tcl IN.gds OUT.gds"
    exit 2
}

set in [open $in_path rb]
set out [open $out_path.tmp wb]

# Copy records; Magic leaves EXTBlock and nSD out of its rhigh cells, so copy each SalBlock
# boundary of an rhigh cell to EXTBlock and each pSD boundary to nSD, as the kit's cell draws them
set structure ""
set added 0
set ended 0
while {!$ended} {
    set rec [rec_read $in]
    lassign $rec type head body
    if {$type == 0x06} { set structure [string trimright $body "\0"] }
    if {$type == 0x08} {
        set element [list $rec]
        while 1 {
            set r [rec_read $in]
            lappend element $r
            if {[lindex $r 0] == 0x11} break
        }
        emit $out $element
        if {[string match rhigh_* $structure] && [datatype_of $element] == 0} {
            switch -- [layer_of $element] {
                28 { emit $out [relayer $element 111]; incr added }
                14 { emit $out [relayer $element 7]; incr added }
            }
        }
        continue
    }
    puts -nonewline $out $head$body
    if {$type == 0x04} { set ended 1 }
}
close $in
close $out
file rename -force $out_path.tmp $out_path
puts "rhigh_marks: $added shapes added to $out_path"
