#!/usr/bin/env tclsh
# Corner header for scratch decks

set corners {
    tt   {tt typ typ typ 3.3 27}
    slow {ss wcs wcs wcs 3.0 -20}
    fast {ff bcs bcs bcs 3.6 70}
}
if {[llength $argv] != 1 || ![dict exists $corners [lindex $argv 0]]} {
    puts stderr "usage: corner.tcl tt|slow|fast"; exit 2
}
lassign [dict get $corners [lindex $argv 0]] mos res cap hbt vdd temp
set m [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
puts "* corner [lindex $argv 0]: $mos, $vdd V, $temp C, res $res, cap $cap"
puts ".lib $m/cornerMOSlv.lib mos_$mos"
puts ".lib $m/cornerMOShv.lib mos_$mos"
puts ".lib $m/cornerRES.lib res_$res"
puts ".lib $m/cornerCAP.lib cap_$cap"
puts ".lib $m/cornerHBT.lib hbt_$hbt"
puts ".lib $m/cornerDIO.lib dio_$mos"
puts ".temp $temp"
puts ".param vdd=$vdd"
