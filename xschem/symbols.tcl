# Leaf symbols
#
# Usage: tclsh xschem/symbols.tcl
# Pins are listed in port order, which the netlists keep; each goes on its side of the box
# (l, r, t, b), inputs on the left, outputs on the right, vdd on top and vss below.

# Write one symbol
proc sym {path box pins {extra {}}} {
    set fd [open $path w]
    puts $fd "v {xschem version=3.4.6 file_version=1.2}"
    puts $fd "G {}"
    puts $fd "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\ngenerator=\"xschem/symbols.tcl\"\n}"
    puts $fd "V {}\nS {}\nE {}"
    lassign $box x1 y1 x2 y2
    puts $fd "L 4 $x1 $y1 $x2 $y1 {}"
    puts $fd "L 4 $x2 $y1 $x2 $y2 {}"
    puts $fd "L 4 $x2 $y2 $x1 $y2 {}"
    puts $fd "L 4 $x1 $y2 $x1 $y1 {}"
    foreach {pin dir side x y} $pins {
        puts $fd "B 5 [expr {$x-2.5}] [expr {$y-2.5}] [expr {$x+2.5}] [expr {$y+2.5}] {name=$pin dir=$dir}"
        switch $side {
            l { puts $fd "L 4 $x $y $x1 $y {}"; puts $fd "T {$pin} [expr {$x1+5}] [expr {$y-6}] 0 0 0.2 0.2 {}" }
            r { puts $fd "L 4 $x2 $y $x $y {}"; puts $fd "T {$pin} [expr {$x2-5}] [expr {$y-6}] 0 1 0.2 0.2 {}" }
            t { puts $fd "L 4 $x $y $x $y1 {}"; puts $fd "T {$pin} [expr {$x-8}] [expr {$y1+4}] 0 0 0.2 0.2 {}" }
            b { puts $fd "L 4 $x $y2 $x $y {}"; puts $fd "T {$pin} [expr {$x-8}] [expr {$y2-16}] 0 0 0.2 0.2 {}" }
        }
    }
    puts $fd $extra
    puts $fd "T {@symname} [expr {$x1+10}] [expr {$y2+6}] 0 0 0.3 0.3 {}"
    puts $fd "T {@name} [expr {$x2+6}] [expr {$y1-26}] 0 0 0.3 0.3 {}"
    close $fd
}

# The boxed leaves (ota keeps its own drawn triangle)
set d [file dirname [file normalize [info script]]]
sym $d/vcr.sym {-80 -60 80 60} {iin inout l -100 0  vout inout r 100 0  vc in t -40 -80  vbn in b -40 80  rdyb in b 0 80  vss inout b 40 80  vcmt inout t 40 -80}
sym $d/cfb.sym {-60 -40 60 40} {iin inout l -80 0  vout inout r 80 0  vss inout b 0 60} "L 4 -60 0 -5 0 {}\nL 4 5 0 60 0 {}\nL 4 -5 -20 -5 20 {}\nL 4 5 -20 5 20 {}"
sym $d/iref.sym {-80 -60 80 60} {vdd inout t 0 -80  vss inout b 0 80  pd in l -100 -20  pdb in l -100 20  vbn out r 100 -20  pg out r 100 20}
sym $d/park.sym {-80 -120 80 120} {vdd inout t 0 -140  vss inout b 0 140  pd in l -100 -80  pdb out r 100 -80  vbn in l -100 -40  pg in l -100 0  rdy out r 100 -40  rdyb out r 100 0  vcm inout l -100 40  vcmt inout l -100 80  iin inout r 100 40  vout inout r 100 80}
sym $d/vcmb.sym {-80 -60 80 60} {vdd inout t 0 -80  vss inout b 40 80  vcm in l -100 -20  fb in l -100 20  out out r 100 0  vbn in b -40 80  pdb in b 0 80}
sym $d/alc.sym {-80 -140 80 140} {vdd inout t 0 -160  vss inout b 0 160  iin inout r 100 60  vout in l -100 -100  vcm in l -100 -60  vcmt in l -100 -20  amb in l -100 20  rdyb in l -100 60  vbn in b -40 160  pg in b 40 160}
puts "symbols: wrote vcr, cfb, iref, park, vcmb and alc in $d"
