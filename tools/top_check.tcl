# Top drawing against the top cell
#
# Usage: tclsh tools/top_check.tcl DRAWN.spice DRAWN_CELL SOURCE.spice SOURCE_CELL

lassign $argv drawn drawn_cell source source_cell
if {$source_cell eq ""} {
    puts stderr "usage: tclsh tools/top_check.tcl DRAWN.spice DRAWN_CELL SOURCE.spice SOURCE_CELL"
    exit 2
}

# Ports and instance lines of one subcircuit, continuation lines joined, comments dropped
proc subckt {path cell} {
    if {![file readable $path]} { error "no netlist $path" }
    set fd [open $path]
    set lines {}
    foreach line [split [read $fd] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $fd
    set ports {}
    set instances {}
    set inside 0
    set found 0
    foreach line $lines {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
            set found 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} { set inside 0; continue }
        if {[string index [lindex $words 0] 0] ne "x"} { error "$path: $cell holds a line that is no instance: $line" }
        dict set instances [lindex $words 0] [lrange $words 1 end]
    }
    if {!$found} { error "$path: no subcircuit $cell" }
    return [list $ports $instances]
}

if {[catch {
    lassign [subckt $drawn $drawn_cell] drawn_ports drawn_instances
    lassign [subckt $source $source_cell] source_ports source_instances
} msg]} {
    puts stderr "top_check: $msg"
    exit 1
}

# Same ports in the same order, same instances on the same nets
set problems {}
if {$drawn_ports ne $source_ports} {
    lappend problems "ports: drawn {$drawn_ports}, source {$source_ports}"
}
foreach name [lsort -unique [concat [dict keys $drawn_instances] [dict keys $source_instances]]] {
    if {![dict exists $drawn_instances $name]} { lappend problems "$name: not drawn"; continue }
    if {![dict exists $source_instances $name]} { lappend problems "$name: drawn, not in the source"; continue }
    set a [dict get $drawn_instances $name]
    set b [dict get $source_instances $name]
    if {$a ne $b} { lappend problems "$name: drawn {$a}, source {$b}" }
}
if {[llength $problems]} {
    foreach problem $problems { puts stderr "top_check: $problem" }
    puts "top_check: $drawn_cell differs from $source_cell in [llength $problems] places"
    exit 1
}
puts "top_check: $drawn_cell is the same circuit as $source_cell ([llength $source_ports] ports, [dict size $source_instances] instances)"
