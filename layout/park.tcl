# park layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc draw_park {} {
    lay::start park

    # iin and vout stay on Metal2, straight from the switches to the top edge
    rows::reset {iin vout}

    # Rows and channel
    set yN 2.2
    set yTop 28.5
    rows::channel 9.5 1.0 {pd pdb vbn pg rdyb rdy vcm vcmt d x1}
    rows::rails 0 [expr {$yN - 0.2}] [expr {$yTop + 0.2}] [expr {$yTop + 2.2}]

    # Cr at the left end, its top plate taken down beside it below the channel
    rows::mim cr 1.0 $yN 16 16 rdy vss 5.0
    set x0 24.5

    # NMOS row: pd inverter, detector sink, rdy chain
    set x $x0
    set x [rows::nmos mi1n $x $yN 1 0.45 pdb pd vss]
    # Mk, the detector's copy of vbn
    set x [rows::nmos mk $x $yN 3 16 d vbn vss]
    set x [rows::nmos mi2n $x $yN 4 0.45 x1 d vss]
    set x [rows::nmos mi3n $x $yN 1 0.45 rdyb x1 vss]
    set x [rows::nmos mi4n $x $yN 2 0.45 rdy rdyb vss]
    set xNend $x

    # PMOS row, shifted so that no riser meets one of another net
    set x [expr {$x0 + 0.9}]
    set x [rows::pmos mi1p $x $yTop 2 0.45 pdb pd vdd]
    # Mq, the detector's copy of pg, a third of Mk's current
    set x [rows::pmos mq $x $yTop 2 16 d pg vdd]
    set x [rows::pmos mpu $x $yTop 1 0.45 d pdb vdd]
    # Mw as two 5u units, gate on vdd: its leakage holds d high
    set x [rows::pmos mwa $x $yTop 5 0.45 d vdd vdd]
    set x [rows::pmos mwb $x $yTop 5 0.45 d vdd vdd]
    set x [rows::pmos mi2p $x $yTop 1 0.45 x1 d vdd]
    set x [rows::pmos mi3p $x $yTop 2 0.45 rdyb x1 vdd]
    set x [rows::pmos mi4p $x $yTop 0.5 20 rdy rdyb vdd]

    # Park switches as two 6u units each, drains facing so that iin and vout each leave
    # from one gap
    set x [rows::pmos msia $x $yTop 6 0.45 vcm rdy iin]
    set x [rows::pmos msib $x $yTop 6 0.45 iin rdy vcm]
    set x [rows::pmos msoa $x $yTop 6 0.45 vcmt rdy vout]
    set x [rows::pmos msob $x $yTop 6 0.45 vout rdy vcmt]

    # Ports
    rows::ports_down {pd pdb vbn pg rdyb rdy vcm vcmt} [expr {$xNend + 1.0}]
    rows::port_up iin
    rows::port_up vout
    rows::finish
    rows::supply_ports 4.0
}
