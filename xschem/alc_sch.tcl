# Ambient servo schematic
#
# Usage: tclsh xschem/alc_sch.tcl
# Types out xschem/alc.sch: every device with a label on each pin, its note beside it, and the
# wire loads. The rows below are the circuit; the script only places them.

set here [file dirname [file normalize [info script]]]

# Ports in symbol order: name, direction
set ports {
    vdd inout  vss inout  iin inout  vout in  vcm in  vcmt in  amb in
    rdyb in  vbn in  pg in
}

# Devices by group: name, kind, pins (n/p: d g s b; r: p m; c: top bottom), size, note
set groups {
    {amb buffer} {
        Ma1p p {ambb amb vdd vdd} {1u 2u 1} {long, so amb held mid-rail draws tens of uA at most}
        Ma1n n {ambb amb vss vss} {0.5u 2u 1} {}
        Ma2p p {ax ambb vdd vdd} {2u 0.45u 1} {ambi: amb while ready, low while parked or waking}
        Ma3p p {ambi rdyb ax vdd} {2u 0.45u 1} {}
        Ma2n n {ambi ambb vss vss} {1u 0.45u 1} {}
        Ma3n n {ambi rdyb vss vss} {1u 0.45u 1} {}
    }
    {bias gates} {
        Mv1 n {vbne ambi vbn vss} {1u 0.45u 1} {vbne: vbn while amb is high and ready}
        Mv2 n {vbne ambb vss vss} {1u 0.45u 1} {}
        Mv7 n {vbne rdyb vss vss} {1u 0.45u 1} {and while parked or waking}
        Mv3 n {vbna act vbn vss} {1u 0.45u 1} {vbna, pga: the bias while acquiring}
        Mv4 n {vbna actb vss vss} {1u 0.45u 1} {}
        Mv5 p {pga actb pg vdd} {2u 0.45u 1} {}
        Mv6 p {pga act vdd vdd} {1u 0.45u 1} {}
    }
    {settle comparator} {
        Mc1 n {co vcmt ct vss} {4u 4u 1} {twice Mc2: co falls once vcmt is within about 25 mV of vcm}
        Mc2 n {cd vcm ct vss} {2u 4u 1} {}
        Mc3 p {cd cd vdd vdd} {2u 4u 1} {}
        Mc4 p {co cd vdd vdd} {2u 4u 1} {}
        Mc5 n {ct vbne vss vss} {1u 16u 1} {tail, 0.24 uA at tt}
        Mc7 p {co ambi vdd vdd} {1u 1u 1} {pull-ups while ambi is low}
        Mc8 p {cd ambi vdd vdd} {1u 1u 1} {}
        Mc9 p {ct ambi vdd vdd} {1u 1u 1} {}
        Ms1 p {st co vdd vdd} {1u 1u 1} {second stage: st high once settled}
        Ms2 n {st vbne vss vss} {1u 16u 1} {}
        Ms4 n {st ambb vss vss} {1u 1u 1} {st low while amb is low}
        Ms5 n {st rdyb vss vss} {1u 1u 1} {and while parked or waking}
    }
    {settled latch} {
        Ml1p p {q qb vdd vdd} {0.5u 4u 1} {weak cross-coupled pair, no stacked devices}
        Ml1n n {q qb vss vss} {0.5u 4u 1} {}
        Ml2p p {qb q vdd vdd} {0.5u 4u 1} {}
        Ml2n n {qb q vss vss} {0.5u 4u 1} {}
        Ml3 n {q rdyb vss vss} {2u 0.45u 1} {cleared while parked}
        Ml4 n {q ambb vss vss} {2u 0.45u 1} {and while amb is low}
        Ml5 n {qb st vss vss} {2u 0.45u 1} {set once settled}
        Mt1p p {actb q vdd vdd} {2u 0.45u 1} {act = q}
        Mt1n n {actb q vss vss} {1u 0.45u 1} {}
        Mt2p p {act actb vdd vdd} {4u 0.45u 1} {}
        Mt2n n {act actb vss vss} {2u 0.45u 1} {}
    }
    {preset pulse} {
        Mw1 p {td pga vdd vdd} {0.5u 20u 1} {47 nA into Ct: pre lasts about 4 us at tt}
        Mw3 n {td actb vss vss} {1u 1u 1} {}
        Ct c {td vss} {10u 10u} {0.15 pF}
        Mw4p p {pre td act vdd} {2u 0.45u 1} {inverter fed from act: pre only while act}
        Mw4n n {pre td vss vss} {1u 0.45u 1} {}
        Mw5 n {pre actb vss vss} {1u 0.45u 1} {}
        Mw6p p {preb pre vdd vdd} {2u 0.45u 1} {}
        Mw6n n {preb pre vss vss} {1u 0.45u 1} {}
    }
    {pedestal} {
        Rped r {vcmt vtgt} {1u 309u} {420 kOhm: 0.24 uA of Mp1 sets the target about 0.1 V under vcmt at tt}
        Mp1 n {vtgt vbna vss vss} {1u 16u 1} {}
    }
    {transconductor} {
        Mg1 n {d1 vout sa1 vss} {10u 4u 1} {pair on vout and the target}
        Mg2 n {d2 vtgt sa2 vss} {10u 4u 1} {}
        Rd r {sa1 sa2} {1u 900u} {1.2 MOhm degeneration: gm about 0.7 uS at tt}
        Mt1 n {sa1 vbna vss vss} {1u 8u 1} {tails, 0.47 uA each at tt}
        Mt2 n {sa2 vbna vss vss} {1u 8u 1} {}
        Mt1u p {sa1 act vdd vdd} {1u 1u 1} {hold the pair off while idle}
        Mt2u p {sa2 act vdd vdd} {1u 1u 1} {}
        Mg3 p {d1 d1 vdd vdd} {20u 4u 1} {wide loads: weak inversion, so Mi12 keeps its ratio at 0.3 V}
        Mg4 p {d2 d2 vdd vdd} {20u 4u 1} {}
        Mg3o p {d1 act vdd vdd} {1u 1u 1} {}
        Mg4o p {d2 act vdd vdd} {1u 1u 1} {}
        Mo5 p {ho d2 vdd vdd} {20u 4u 1} {integrator output into h}
        Mo6 p {n1 d1 vdd vdd} {20u 4u 1} {}
        Mo7 n {n1 n1 vss vss} {2u 4u 1} {}
        Mo8 n {ho n1 vss vss} {2u 4u 1} {}
        Mo7o n {n1 actb vss vss} {1u 1u 1} {}
        Mo9 n {ho actb vss vss} {1u 1u 1} {}
        Mi9 p {n2 d2 vdd vdd} {20u 4u 1} {proportional output into iin, 3.5 times the integrator's}
        Mi10 n {n2 n2 vss vss} {2u 8u 1} {}
        Mi11 n {iin n2 vss vss} {7u 8u 1} {}
        Mi12 p {iin d1 vdd vdd} {77u 4u 1} {a tenth over 3.5 times Mg3: evens out its 0.3 V of Vsd}
        Mi10o n {n2 actb vss vss} {1u 1u 1} {}
    }
    {boost} {
        Mx1 p {gc gc vcmt vcmt} {20u 2u 1} {Mx2 passes a tenth of 95 nA while iin sits at vcm,}
        Mx3 n {gc vbna vss vss} {1u 40u 1} {and the excess photocurrent once the main loop saturates}
        Mx4 p {gc act vdd vdd} {1u 0.45u 1} {}
        Mx2 p {ho gc iin iin} {2u 2u 1} {}
    }
    {preset} {
        Mr1 p {rb pga vdd vdd} {1u 8u 1} {0.24 uA through a sink replica}
        Mr3 n {rb rb rr vss} {10u 1u 1} {}
        Mr4 n {rr rr vss vss} {10u 2u 1} {replica: the sink at about 0.5 uA}
        Mr5 n {gf pre rb vss} {1u 0.45u 1} {}
        Mr6 n {gf preb vss vss} {1u 1u 1} {}
        Mr7 n {vdd gf h vss} {10u 1u 1} {follower: lifts h to the replica's gate during pre}
    }
    {hold} {
        Mh1 n {ho act h vss} {1u 2u 1} {hold switch}
        Mh2 p {ho actb h vdd} {1u 2u 1} {}
        Mcl n {h ub vss vss} {1u 2u 1} {clear until the first acquisition of a frame}
        Mu1p p {u ub vdd vdd} {0.5u 4u 1} {used: set by act, cleared while parked}
        Mu1n n {u ub vss vss} {0.5u 4u 1} {}
        Mu2p p {ub u vdd vdd} {0.5u 4u 1} {}
        Mu2n n {ub u vss vss} {0.5u 4u 1} {}
        Mu3 n {u rdyb vss vss} {2u 0.45u 1} {}
        Mu4 n {ub act vss vss} {2u 0.45u 1} {}
        Ch1 c {h vss} {32u 32u} {4 x 1.5 pF; the sink's gate adds about 9 pF}
        Ch2 c {h vss} {32u 32u} {}
        Ch3 c {h vss} {32u 32u} {}
        Ch4 c {h vss} {32u 32u} {}
    }
    {sink} {
        Msk n {iin h sk vss} {160u 40u 16} {6400 um2 of gate for its 1/f noise}
        Rs r {sk vss} {12u 397u} {45 kOhm, wide for its 1/f noise at 20 uA}
    }
}

# Wire loads: net, value
set loads {
    vdd 20f vss 20f iin 8f vout 4f vcm 4f vcmt 6f amb 2f rdyb 4f vbn 4f pg 4f
    h 8f ho 4f act 6f actb 6f vbna 4f pga 4f d1 4f d2 4f sa1 2f sa2 2f gc 2f
}

# Pin offsets of the kit's symbols
set offsets {
    n {d {20 -30} g {-20 0} s {20 30} b {20 0}}
    p {s {20 -30} g {-20 0} d {20 30} b {20 0}}
    r {p {0 -30} m {0 30}}
    c {p {0 -30} m {0 30}}
}
set pinorder {n {d g s b} p {d g s b} r {p m} c {p m}}

set fd [open [file join $here alc.sch] w]
puts $fd "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
puts $fd "T {alc: ambient servo (sg13_hv)} -800 -700 0 0 0.4 0.4 {}"
puts $fd "T {Samples vout against vcmt less a pedestal while amb is high and the front end is ready,\nintegrates the error on h, and holds h, the gate of the sink on iin, while amb is low.\nTyped out by xschem/alc_sch.tcl.} -800 -650 0 0 0.22 0.22 {}"

# Ports
set label 0
set y -500
foreach {name dir} $ports {
    set sym [expr {$dir eq "in" ? "devices/ipin.sym" : "devices/iopin.sym"}]
    incr label
    puts $fd "C {$sym} -800 $y 0 0 {name=p$label lab=$name}"
    incr y 40
}

# Devices, one column a group
set x -500
set count 0
foreach {title rows} $groups {
    set y -500
    puts $fd "T {$title} [expr {$x - 40}] [expr {$y - 80}] 0 0 0.3 0.3 {}"
    foreach {name kind pins size note} $rows {
        lassign $size w l ng
        switch $kind {
            n { set sym sg13g2_pr/sg13_hv_nmos.sym
                set attr "name=$name l=$l w=$w ng=$ng m=1 model=sg13_hv_nmos spiceprefix=X" }
            p { set sym sg13g2_pr/sg13_hv_pmos.sym
                set attr "name=$name l=$l w=$w ng=$ng m=1 model=sg13_hv_pmos spiceprefix=X" }
            r { set sym sg13g2_pr/rhigh.sym
                set attr "name=$name w=[string map {u e-6} $w] l=[string map {u e-6} $l] model=rhigh body=vss spiceprefix=X b=0 m=1" }
            c { set sym sg13g2_pr/cap_cmim.sym
                set attr "name=$name model=cap_cmim w=[string map {u e-6} $w] l=[string map {u e-6} $l] m=1 spiceprefix=X" }
        }
        puts $fd "C {$sym} $x $y 0 0 {$attr}"
        foreach pin [dict get $pinorder $kind] net $pins {
            lassign [dict get $offsets $kind $pin] dx dy
            set flip [expr {$dx < 0 ? 0 : 1}]
            incr label
            puts $fd "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l$label sig_type=std_logic lab=$net}"
        }
        if {$note ne ""} {
            puts $fd "T {$name: [lindex $size 0]/[lindex $size 1]  $note} [expr {$x + 60}] [expr {$y - 10}] 0 0 0.16 0.16 {}"
        }
        incr count
        incr y 100
    }
    incr x 700
}

# Wire loads, left out of the LVS netlist
set x -500
set index 0
foreach {net value} $loads {
    incr index
    puts $fd "C {devices/capa.sym} $x 1200 0 0 {name=Cw$index m=1 value=$value footprint=1206 device=\"wire load\" lvs_ignore=open}"
    incr label
    puts $fd "C {devices/lab_pin.sym} $x 1170 0 1 {name=l$label sig_type=std_logic lab=$net}"
    incr label
    puts $fd "C {devices/lab_pin.sym} $x 1230 0 1 {name=l$label sig_type=std_logic lab=vss}"
    incr x 120
}
close $fd
puts "alc_sch: wrote $count devices and $index wire loads to [file join $here alc.sch]"
