v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dalvane: the front end's top level} -600 -420 0 0 0.4 0.4 {}
T {A drawing for the documents. The source of the top cell is the hand-written spice/dalvane.spice;
make schem-png netlists this drawing and checks that it is the same circuit.} -600 -370 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -220 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 840 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -600 340 0 1 {name=p3 lab=iin}
C {devices/iopin.sym} 900 300 0 0 {name=p4 lab=vout}
C {devices/iopin.sym} -600 260 0 1 {name=p5 lab=vcm}
C {devices/ipin.sym} -600 -120 0 0 {name=p6 lab=vc}
C {devices/ipin.sym} -600 460 0 0 {name=p7 lab=pd}
C {park.sym} 0 620 0 0 {name=xpark}
T {power-down buffer, ready
detector, park switches} 130 720 0 0 0.2 0.2 {}
C {iref.sym} -300 600 0 0 {name=xiref}
T {beta-multiplier reference} -380 730 0 0 0.2 0.2 {}
C {ota.sym} 500 300 0 0 {name=xota}
T {two-stage OTA} 620 340 0 0 0.2 0.2 {}
T {buffer of vcm for the tap's return;
fb tied to out} 120 180 0 0 0.2 0.2 {}
C {vcr.sym} 500 0 0 0 {name=xvcr}
T {PMOS linear resistor with its tap} 620 30 0 0 0.2 0.2 {}
C {vcmb.sym} 60 60 0 0 {name=xvcmb}
C {devices/lab_pin.sym} -60 40 0 0 {name=l24 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -60 80 0 0 {name=l25 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 180 60 0 1 {name=l26 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 60 -40 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 160 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 60 190 0 1 {name=l29 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 100 160 0 1 {name=l30 sig_type=std_logic lab=vss}
C {cfb.sym} 500 -220 0 0 {name=xcf}
T {feedback capacitor, 3.5 pF} 600 -260 0 0 0.2 0.2 {}
N -600 340 360 340 {lab=iin}
N 360 340 400 340 {lab=iin}
N 360 340 360 0 {lab=iin}
N 360 0 360 -220 {lab=iin}
N 360 0 400 0 {lab=iin}
N 360 -220 420 -220 {lab=iin}
N 620 300 700 300 {lab=vout}
N 700 300 900 300 {lab=vout}
N 700 300 700 0 {lab=vout}
N 700 0 700 -220 {lab=vout}
N 600 0 700 0 {lab=vout}
N 580 -220 700 -220 {lab=vout}
N -600 260 400 260 {lab=vcm}
N -600 -120 460 -120 {lab=vc}
N 460 -120 460 -80 {lab=vc}
N -600 460 -150 460 {lab=pd}
N -150 460 -150 540 {lab=pd}
N -150 540 -100 540 {lab=pd}
N -450 460 -450 580 {lab=pd}
N -450 580 -400 580 {lab=pd}
N -200 580 -100 580 {lab=vbn}
N -200 620 -100 620 {lab=pg}
C {devices/lab_pin.sym} 100 540 0 1 {name=l15 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 100 580 0 1 {name=l16 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 100 620 0 1 {name=l17 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 100 660 0 1 {name=l18 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 100 700 0 1 {name=l19 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -100 660 0 0 {name=l20 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -100 700 0 0 {name=l23 sig_type=std_logic lab=vcmt}
C {devices/lab_wire.sym} -150 580 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_wire.sym} -150 620 0 0 {name=l22 sig_type=std_logic lab=pg}
N 500 -160 500 -140 {lab=vss}
C {devices/lab_pin.sym} 500 -140 0 1 {name=l2 sig_type=std_logic lab=vss}
N 540 -80 540 -110 {lab=vcmt}
C {devices/lab_pin.sym} 540 -110 0 1 {name=l1 sig_type=std_logic lab=vcmt}
N 460 80 460 100 {lab=vbn}
C {devices/lab_pin.sym} 460 100 0 0 {name=l3 sig_type=std_logic lab=vbn}
N 500 80 500 130 {lab=rdyb}
C {devices/lab_pin.sym} 500 130 0 1 {name=l4 sig_type=std_logic lab=rdyb}
N 540 80 540 100 {lab=vss}
C {devices/lab_pin.sym} 540 100 0 1 {name=l5 sig_type=std_logic lab=vss}
N 500 200 500 170 {lab=vdd}
C {devices/lab_pin.sym} 500 170 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 460 400 460 420 {lab=vbn}
C {devices/lab_pin.sym} 460 420 0 0 {name=l7 sig_type=std_logic lab=vbn}
N 500 400 500 450 {lab=vss}
C {devices/lab_pin.sym} 500 450 0 1 {name=l8 sig_type=std_logic lab=vss}
N 540 400 540 420 {lab=rdy}
C {devices/lab_pin.sym} 540 420 0 1 {name=l9 sig_type=std_logic lab=rdy}
N -300 520 -300 500 {lab=vdd}
C {devices/lab_pin.sym} -300 500 0 1 {name=l10 sig_type=std_logic lab=vdd}
N -300 680 -300 700 {lab=vss}
C {devices/lab_pin.sym} -300 700 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 620 0 0 {name=l12 sig_type=std_logic lab=pdb}
N 0 480 0 460 {lab=vdd}
C {devices/lab_pin.sym} 0 460 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 0 760 0 780 {lab=vss}
N -40 40 -60 40 {lab=vcm}
N -40 80 -60 80 {lab=vcmt}
N 160 60 180 60 {lab=vcmt}
N 60 -20 60 -40 {lab=vdd}
N 20 140 20 160 {lab=vbn}
N 60 140 60 190 {lab=pdb}
N 100 140 100 160 {lab=vss}
C {devices/lab_pin.sym} 0 780 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -600 560 0 0 {name=p8 lab=amb}
C {alc.sym} 900 640 0 0 {name=xalc}
T {ambient servo} 1000 820 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 480 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 800 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 700 0 1 {name=l33 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 800 540 0 0 {name=l34 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 800 580 0 0 {name=l35 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 620 0 0 {name=l36 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 800 660 0 0 {name=l37 sig_type=std_logic lab=amb}
C {devices/lab_pin.sym} 800 700 0 0 {name=l38 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 860 800 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 940 800 0 1 {name=l40 sig_type=std_logic lab=pg}
