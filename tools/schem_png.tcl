# Schematic picture
#
# Usage: tclsh tools/schem_png.tcl SCHEMATIC PNG WIDTH
# XSCHEM holds the batch xschem command (the Makefile's), CONVERT ImageMagick's convert, and
# SYMBOLS, if set, a folder of symbols to look up ahead of the kit's.

lassign $argv sch png width
if {$sch eq "" || $png eq "" || ![string is integer -strict $width]} {
    puts stderr "usage: tclsh tools/schem_png.tcl SCHEMATIC PNG WIDTH"
    exit 2
}
if {![file readable $sch]} { puts stderr "schem_png: no schematic $sch"; exit 1 }
foreach var {XSCHEM CONVERT} {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        puts stderr "schem_png: $var is not set"
        exit 1
    }
}

# Bounding box of the drawing from its instances, wires and texts
proc bbox {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach {- x y} [regexp -all -inline -line {^C \{[^\}]*\} (-?[\d.]+) (-?[\d.]+)} $text] {
        set x1 [expr {min($x1, $x - 60)}]; set x2 [expr {max($x2, $x + 130)}]
        set y1 [expr {min($y1, $y - 50)}]; set y2 [expr {max($y2, $y + 50)}]
    }
    foreach {- ax ay bx by} [regexp -all -inline -line {^N (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+)} $text] {
        set x1 [expr {min($x1, $ax, $bx)}]; set x2 [expr {max($x2, $ax, $bx)}]
        set y1 [expr {min($y1, $ay, $by)}]; set y2 [expr {max($y2, $ay, $by)}]
    }
    # A text runs right and down from its anchor, about 24 units a character and 50 a line at size 1.
    foreach {- body x y size} [regexp -all -inline {\nT \{([^\}]*)\} (-?[\d.]+) (-?[\d.]+) \d \d ([\d.]+)} $text] {
        set lines [split $body \n]
        set longest 0
        foreach line $lines { set longest [expr {max($longest, [string length $line])}] }
        set x1 [expr {min($x1, $x)}]; set x2 [expr {max($x2, $x + 24.0 * $size * $longest)}]
        set y1 [expr {min($y1, $y)}]; set y2 [expr {max($y2, $y + 50.0 * $size * [llength $lines])}]
    }
    if {$x1 > $x2} { error "schem_png: nothing drawn in $path" }
    return [list [expr {$x1 - 20}] [expr {$y1 - 20}] [expr {$x2 + 20}] [expr {$y2 + 20}]]
}

lassign [bbox $sch] x1 y1 x2 y2
set height [expr {int(round($width * ($y2 - $y1) / ($x2 - $x1)))}]
set work [file normalize [file rootname $png].work]
file delete -force $work
file mkdir $work
set svg [file join $work [file tail [file rootname $png]].svg]
puts "schem_png: $sch, area $x1 $y1 $x2 $y2, $width x $height"

# Write the SVG in the light colour scheme, with SYMBOLS (a folder) ahead in the library path
set setup {set dark_colorscheme 0}
if {[info exists ::env(SYMBOLS)] && $::env(SYMBOLS) ne ""} {
    append setup "; set XSCHEM_LIBRARY_PATH [file normalize $::env(SYMBOLS)]:\$XSCHEM_LIBRARY_PATH"
}
set cmd [concat $::env(XSCHEM) [list --tcl $setup \
    --command "xschem print svg $svg $width $height $x1 $y1 $x2 $y2" [file normalize $sch]]]
# The kit's xschemrc puts its netlist folder under $PWD, so xschem runs in the work folder.
set here [pwd]
set ::env(PWD) $work
cd $work
if {[catch {exec {*}$cmd </dev/null 2>@1} out]} {
    cd $here
    puts stderr "schem_png: xschem failed: $out"
    exit 1
}
cd $here
set ::env(PWD) $here
if {![file exists $svg] || [file size $svg] == 0} { puts stderr "schem_png: xschem wrote no $svg"; exit 1 }

# Leave out the kit's rhigh value formula, which the symbol prints in full beside each resistor
set fd [open $svg]
set drawing [read $fd]
close $fd
set dropped [regsub -all {<text[^>]*>R=expr_eng\([^<]*</text>\n?} $drawing {} drawing]

# Write each layer's style into its elements in place of the class, and draw each junction dot
# once: ImageMagick's own SVG reader stops with 'nested too deeply' after some hundred classed
# elements.
set styles {}
foreach {- layer body} [regexp -all -inline {\.l(\d+)\{([^\}]*)\}} $drawing] {
    dict set styles $layer [string trim [regsub -all {\s+} $body { }]]
}
set dots {}
set kept {}
foreach line [split $drawing \n] {
    if {[string match {<circle *} $line]} {
        if {[dict exists $dots $line]} continue
        dict set dots $line 1
    }
    if {[regexp {^(<[a-z]+) class="l(\d+)"(.*)$} $line - head layer rest] && [dict exists $styles $layer]} {
        set own ""
        regexp { style="([^"]*)"} $rest - own
        regsub { style="[^"]*"} $rest {} rest
        set line "$head style=\"[dict get $styles $layer] $own\"$rest"
    }
    lappend kept $line
}
set drawing [join $kept \n]
set fd [open $svg w]
puts -nonewline $fd $drawing
close $fd

# Convert to a small PNG with a palette
if {[catch {exec {*}$::env(CONVERT) -background white -flatten $svg -strip -colors 32 +dither PNG8:$png 2>@1} out]} {
    puts stderr "schem_png: convert failed: $out"
    exit 1
}
file delete -force $work
puts "schem_png: wrote $png ([file size $png] bytes), $dropped resistor formulas left out"
