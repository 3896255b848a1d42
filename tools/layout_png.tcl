# Layout picture

set root [file dirname [file dirname [file normalize [info script]]]]

lassign $argv gds png width
if {$width eq ""} {
    set width 800
}
if {$gds eq "" || $png eq "" || [llength $argv] > 3 || ![string is integer -strict $width] || $width <= 0} {
    puts stderr "usage: tclsh tools/layout_png.tcl IN.gds OUT.png ?WIDTH?"
    exit 2
}
if {![file readable $gds]} {
    puts stderr "layout_png: no layout $gds"
    exit 1
}
set gds [file normalize $gds]
set png [file normalize $png]
set cell [file rootname [file tail $gds]]

# Tools and the kit
set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
set techdir [file join $pdk ihp-sg13g2 libs.tech magic]
if {[info exists env(MAGIC)] && $env(MAGIC) ne ""} {
    set magic $env(MAGIC)
} else {
    set magic [list magic -dnull -noconsole -rcfile [file join $techdir ihp-sg13g2.magicrc]]
}
if {[info exists env(CONVERT)] && $env(CONVERT) ne ""} {
    set convert $env(CONVERT)
} else {
    set convert convert
}

# Colours by the kit's display style names, lighter than the kit's KLayout colours because
# every layer is painted solid; a layer whose first style is not listed is left out
set colours {
    nwell           {205 232 220}
    ndiffusion      {140 222 140}
    pdiffusion      {170 215 120}
    ndiff_in_nwell  {120 200 150}
    pdiff_in_pwell  {150 195 110}
    ntransistor     {215 135 115}
    ptransistor     {215 135 115}
    polysilicon     {215 125 100}
    poly_resist     {230 160 110}
    metal1          {125 200 245}
    metal2          {175 175 205}
    metal3          {230 120 120}
    metal4          {175 220 120}
    metal5          {225 210 110}
    metal6          {240 215 170}
    metal7          {245 170 90}
}

set work [file join $root build layout_png $cell]
file delete -force $work
file mkdir $work
puts "layout_png: $gds, cell $cell, $width pixels wide"

# Write the colour map and the display styles of the plot, one style a colour
set cmap [file join $work plot.cmap]
set dstyle [file join $work plot.dstyle]
set cmapfd [open $cmap w]
set dstylefd [open $dstyle w]
set index 0
foreach {style rgb} $colours {
    puts $cmapfd $rgb
    puts $dstylefd "$index 1 $index 0 solid 0 - $style"
    incr index
}
close $cmapfd
close $dstylefd

# Read the kit's technology
set fd [open [file join $techdir ihp-sg13g2.tech]]
set tech [read $fd]
close $fd
if {![regexp {\nstyles\n(.*?)\nend\n} $tech - styles]} {
    puts stderr "layout_png: no styles section in the kit's technology"
    exit 1
}

# Draw each layer in its first display style, except those the kit leaves out of its plots
set hidden {}
foreach {- type} [regexp -all -inline -line {^\s*draw\s+(\S+)\s+no_color_at_all} $tech] {
    lappend hidden $type
}
set draws {}
foreach line [split $styles \n] {
    set line [string trim $line]
    if {$line eq "" || [string match #* $line] || [lindex $line 0] eq "styletype"} continue
    lassign $line type style
    if {[dict exists $colours $style] && [lsearch -exact $hidden $type] < 0} {
        lappend draws "     draw $type $style"
    }
}
if {$draws eq ""} {
    puts stderr "layout_png: no layer of the kit's technology has a colour"
    exit 1
}

# Copy the technology with this plot section in place of the kit's. Magic's null display loads
# no colour map, so the kit's plot section, which takes the display's colours, paints every
# layer white.
set start [string first "\nplot\n" $tech]
set end [string first "\nend\n" $tech $start]
if {$start < 0 || $end < 0} {
    puts stderr "layout_png: no plot section in the kit's technology"
    exit 1
}
set plot "\nplot\n  style pnm\n     color $cmap\n     dstyle $dstyle\n[join $draws \n]"
set tech [string replace $tech $start [expr {$end - 1}] $plot]
set tech [regsub -all -line {^include\s+(\S+)} $tech "include $techdir/\\1"]
set techfile [file join $work plot.tech]
set fd [open $techfile w]
puts -nonewline $fd $tech
close $fd
puts "layout_png: [llength $draws] layers in [dict size $colours] colours"

# Plot in Magic; Magic would exit 0 after a script error, so stop with 1 here
set pnm [file join $work $cell.pnm]
set script [file join $work plot.tcl]
set fd [open $script w]
foreach name {techfile gds cell pnm width} {
    puts $fd [list set $name [set $name]]
}
puts $fd {if {[catch {
    tech load $techfile -noprompt
    if {[tech filename] ne $techfile} {
        error "the plot technology did not load"
    }
    gds read $gds
    load $cell
    select top cell
    expand
    plot pnm $pnm $width
} message]} {
    puts stderr "layout_png: $message"
    exit 1
}}
puts $fd "quit -noprompt"
close $fd
set here [pwd]
cd $work
set log [file join $work magic.log]
set failed [catch {exec {*}$magic $script </dev/null >& $log} message]
cd $here
if {$failed || ![file exists $pnm] || [file size $pnm] == 0} {
    set fd [open $log]
    foreach line [split [read $fd] \n] {
        if {[string match "layout_png: *" $line] || [string match "Empty region*" $line]} {
            puts stderr $line
        }
    }
    close $fd
    puts stderr "layout_png: Magic wrote no picture of $cell, see $log"
    exit 1
}

# Convert to a small PNG with a palette. Magic rounds the width down by a pixel at some
# scales, so the picture is padded on the right to the width asked.
set fd [open $pnm rb]
gets $fd
lassign [gets $fd] plotted height
close $fd
file mkdir [file dirname $png]
if {[catch {exec {*}$convert $pnm -background white -gravity west -extent ${width}x$height \
        -strip -colors 64 +dither PNG8:$png 2>@1} message]} {
    puts stderr "layout_png: convert failed: $message"
    exit 1
}
file delete -force $work
puts "layout_png: wrote $png ($width x $height, [file size $png] bytes, $plotted pixels plotted)"
