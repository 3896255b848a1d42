# Park schematic

set here [file dirname [file normalize [info script]]]

# Ports: symbol, x, y, flip, instance, net
set ports {
    iopin -800 -300 1 p1 vdd
    iopin -800 300 1 p2 vss
    ipin -800 0 0 p3 pd
    opin -480 -100 0 p4 pdb
    ipin -440 200 0 p5 vbn
    ipin -440 -200 0 p11 pg
    opin 800 0 0 p6 rdy
    opin 480 -100 0 p7 rdyb
    iopin -800 640 1 p8 vcm
    iopin 800 640 0 p12 vcmt
    iopin 800 820 0 p9 iin
    iopin 800 780 0 p10 vout
}

# Devices in the netlist's order: name, kind, place, size (w l ng), labels (x y net flip), note (x y lines)
set devices {
    Mi1p p {-580 -200} {2u 0.45u 1} {} {-800 -480
        {Mi1p: 2u/0.45u, pd inverter,}
        {drives 5 gates (about 15 fF)}}
    Mi1n n {-580 200} {1u 0.45u 1} {} {-800 320
        {Mi1n: 1u/0.45u}}
    Mk n {-340 200} {3u 16u 1} {} {-640 320
        {Mk: 3u/16u, 3/8 of the reference's diode M1}
        {at its L: 0.71 uA at tt (0.38 at ss -20 C,}
        {1.47 at ff 70 C)}}
    Mq p {-340 -200} {2u 16u 1} {} {-640 -480
        {Mq: 2u/16u, 1/8 of the reference's mirror}
        {M3 at its L, a third of Mk. Once ready it}
        {is all the detector draws: 0.26 uA at tt}
        {(0.14 to 0.53)}}
    Mpu p {-180 -200} {1u 0.45u 1} {{-200 -200 pdb 0}} {-430 -400
        {Mpu: 1u/0.45u, holds d}
        {at vdd in power-down}}
    Mw p {-20 -200} {10u 0.45u 2} {} {-300 -480
        {Mw: 10u/0.45u, gate on vdd: its leakage holds}
        {d high while the reference is off, 19 to 94}
        {times that of Mk at 27 and 70 C (Mpu's alone}
        {is 2.5 to 14 times). Under 0.01 % of Mk's}
        {current once the reference runs}}
    Mi2p p {180 -200} {1u 0.45u 1} {} {-60 -400
        {Mi2p: 1u/0.45u,}
        {first inverter on d}}
    Mi2n n {180 200} {4u 0.45u 1} {} {-100 320
        {Mi2n: 4u/0.45u, four times Mi2p: the inverter}
        {trips at 0.9 to 1.1 V, far under d while the}
        {reference is off (over 2.3 V)}}
    Mi3p p {380 -200} {2u 0.45u 1} {} {60 -400
        {Mi3p: 2u/0.45u, rdyb}
        {driver (vcr hold gates)}}
    Mi3n n {380 200} {1u 0.45u 1} {} {120 320
        {Mi3n: 1u/0.45u}}
    Mi4p p {580 -200} {0.5u 20u 1} {} {200 -480
        {Mi4p: 0.5u/20u, weak rdy pull-up: with Cr, rdy rises}
        {in 0.25 to 0.7 us, so the switches open slowly (release}
        {step under 0.75 mV on 14 pF). One device: the node}
        {between two in series would float while parked}}
    Cr c {720 130} {16u 16u} {} {460 -420
        {Cr: cmim 16u x 16u, 0.39 pF, sets the rdy ramp with Mi4p.}
        {It is over ten times the gate capacitance that couples}
        {rdyb into rdy, so rdyb's edges push rdy under 60 mV past}
        {either rail. A pull-up slowed by its own gate alone}
        {(0.5u/80u) pushed rdy 0.8 V above vdd, forward-biasing}
        {its drain}}
    Mi4n n {580 200} {2u 0.45u 1} {} {420 320
        {Mi4n: 2u/0.45u, fast}
        {pull-down: parks at once}}
    Msi p {180 700} {12u 0.45u 2} {{160 700 rdy 0} {200 700 vdd 1}} {-60 740
        {Msi: 12u/0.45u ng=2,}
        {holds iin at vcm}}
    Mso p {380 700} {12u 0.45u 2} {{360 700 rdy 0} {400 700 vdd 1}} {460 680
        {Mso: 12u/0.45u ng=2, holds vout at vcmt, the}
        {buffer's output (Cf discharged): the buffer, not the}
        {pin, carries the OTA's sink current until ready}}
}

# Group notes, each placed ahead of the device named
set groups {
    Mk {-640 400
        {Ready detector: Mk, a copy of vbn, pulls d down against Mq, a copy of pg at a third of Mk's current,}
        {so the decision is a ratio of two copies of the reference and vdd does not enter it. While the start-up}
        {kick pulls pg low, Mq wins and d stays high. While the reference is off both copies are off, and the}
        {leakage of Mw and Mpu holds d high.}}
    Msi {-640 560
        {Park switches: PMOS on while rdy is low; Vsg = vcm = VDD - 0.3 V.}
        {12u/0.45u: 0.9 mV at 1.4 uA (slow), short L for small channel charge.}}
}

# Wire loads: name, value, net, note
set loads {
    Cw1 8f vdd {vdd 40 um}  Cw2 2f pd {pd 10 um}
    Cw3 6f pdb {pdb 30 um (to iref)}  Cw4 4f vbn {vbn 20 um}
    Cw5 2f d {d 10 um}  Cw6 4f pg {pg 20 um (from iref)}
    Cw7 2f x1 {x1 10 um}  Cw8 10f rdyb {rdyb 50 um (to vcr)}
    Cw9 10f rdy {rdy 50 um (to ota)}  Cw10 6f vcm {vcm 30 um}
    Cw11 4f iin {iin 20 um}  Cw12 4f vout {vout 20 um}
    Cw13 4f vcmt {vcmt 20 um}
}

# Wires: x1 y1 x2 y2 net
set wires {
    -800 -300 -560 -300 vdd
    -560 -300 -320 -300 vdd
    -320 -300 -160 -300 vdd
    -160 -300 0 -300 vdd
    0 -300 200 -300 vdd
    200 -300 400 -300 vdd
    400 -300 600 -300 vdd
    -800 300 -560 300 vss
    -560 300 -320 300 vss
    -320 300 200 300 vss
    200 300 400 300 vss
    400 300 600 300 vss
    600 300 720 300 vss
    -560 -200 -560 -230 vdd
    -560 -230 -560 -300 vdd
    -320 -200 -320 -230 vdd
    -320 -230 -320 -300 vdd
    -160 -200 -160 -230 vdd
    -160 -230 -160 -300 vdd
    0 -200 0 -230 vdd
    0 -230 0 -260 vdd
    0 -260 0 -300 vdd
    -40 -200 -40 -260 vdd
    -40 -260 0 -260 vdd
    200 -200 200 -230 vdd
    200 -230 200 -300 vdd
    400 -200 400 -230 vdd
    400 -230 400 -300 vdd
    600 -200 600 -230 vdd
    600 -230 600 -300 vdd
    -560 200 -560 230 vss
    -560 230 -560 300 vss
    -320 200 -320 230 vss
    -320 230 -320 300 vss
    200 200 200 230 vss
    200 230 200 300 vss
    400 200 400 230 vss
    400 230 400 300 vss
    600 200 600 230 vss
    600 230 600 300 vss
    720 160 720 300 vss
    -800 0 -600 0 pd
    -600 -200 -600 0 pd
    -600 0 -600 200 pd
    -560 -170 -560 -100 pdb
    -560 -100 -560 170 pdb
    -560 -100 -480 -100 pdb
    -440 -200 -360 -200 pg
    -440 200 -360 200 vbn
    -320 -170 -320 0 d
    -320 0 -320 170 d
    -160 -170 -160 0 d
    0 -170 0 0 d
    -320 0 -160 0 d
    -160 0 0 0 d
    0 0 160 0 d
    160 -200 160 0 d
    160 0 160 200 d
    200 -170 200 0 x1
    200 0 200 170 x1
    200 0 360 0 x1
    360 -200 360 0 x1
    360 0 360 200 x1
    400 -170 400 -100 rdyb
    400 -100 400 0 rdyb
    400 0 400 170 rdyb
    400 -100 480 -100 rdyb
    400 0 560 0 rdyb
    560 -200 560 0 rdyb
    560 0 560 200 rdyb
    600 -170 600 0 rdy
    600 0 600 170 rdy
    600 0 720 0 rdy
    720 0 800 0 rdy
    720 0 720 100 rdy
    -800 640 200 640 vcm
    200 640 200 670 vcm
    400 640 400 670 vcmt
    400 640 800 640 vcmt
    200 730 200 820 iin
    200 820 800 820 iin
    400 730 400 780 vout
    400 780 800 780 vout
}

# Inner net names: x, y, instance, net
set names {-100 0 l1 d  300 0 l2 x1}

# Write one lab_pin, numbered from l65 on
set label_index 64
proc label {fd x y net flip} {
    global label_index
    incr label_index
    puts $fd "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$label_index sig_type=std_logic lab=$net}"
}

# Write one note in the small text
proc note {fd note} {
    lassign $note x y
    puts $fd "T {[join [lrange $note 2 end] \n]} $x $y 0 0 0.18 0.18 {}"
}

set path [file join $here park.sch]
set fd [open $path w]
puts $fd "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"

# Ports
foreach {symbol x y flip instance net} $ports {
    puts $fd "C {devices/$symbol.sym} $x $y 0 $flip {name=$instance lab=$net}"
}

# Title
puts $fd "T {park: pd buffer, ready detector, park switches} -800 -700 0 0 0.4 0.4 {}"
puts $fd "T {pd buffer (pdb), ready detector on copies of vbn and pg (rdy, rdyb), park switches holding iin at vcm and vout at vcmt while rdy is low.\nTyped out by xschem/park_sch.tcl.} -800 -650 0 0 0.22 0.22 {}"

# Devices with their labels and notes
foreach {name kind place size labels note} $devices {
    if {[dict exists $groups $name]} {
        note $fd [dict get $groups $name]
    }
    lassign $place x y
    lassign $size w l ng
    if {$kind eq "c"} {
        set symbol sg13g2_pr/cap_cmim.sym
        set attributes "name=$name model=cap_cmim w=$w l=$l m=1 spiceprefix=X"
    } else {
        set symbol sg13g2_pr/sg13_hv_${kind}mos.sym
        set attributes "name=$name l=$l w=$w ng=$ng m=1 model=sg13_hv_${kind}mos spiceprefix=X"
    }
    puts $fd "C {$symbol} $x $y 0 0 {$attributes}"
    foreach pin $labels {
        label $fd {*}$pin
    }
    note $fd $note
}

# Wire loads in a row along the bottom, left out of the LVS netlist
set x -700
foreach {name value net text} $loads {
    puts $fd "C {devices/capa.sym} $x 970 0 0 {name=$name m=1 value=$value footprint=1206 device=\"wire load\" lvs_ignore=open}"
    label $fd $x 940 $net 1
    label $fd $x 1000 vss 1
    note $fd [list [expr {$x - 40}] 1020 {*}[split [string map {" (" "\n("} $text] \n]]
    incr x 120
}
puts $fd "T {Wire loads (lvs_ignore=open)} -800 890 0 0 0.22 0.22 {}"

# Wires and inner net names
foreach {x1 y1 x2 y2 net} $wires {
    puts $fd "N $x1 $y1 $x2 $y2 {lab=$net}"
}
foreach {x y instance net} $names {
    puts $fd "C {devices/lab_wire.sym} $x $y 0 0 {name=$instance sig_type=std_logic lab=$net}"
}
close $fd
puts "park_sch: wrote [expr {[llength $devices] / 6}] devices, [expr {[llength $loads] / 4}] wire loads and [expr {[llength $wires] / 5}] wires to $path"
