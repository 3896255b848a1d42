v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alc: ambient servo (sg13_hv)} -800 -700 0 0 0.4 0.4 {}
T {Samples vout against vcmt less a pedestal while amb is high and the front end is ready,
integrates the error on h, and holds h, the gate of the sink on iin, while amb is low.
Typed out by xschem/alc_sch.tcl.} -800 -650 0 0 0.22 0.22 {}
C {devices/iopin.sym} -800 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -460 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -800 -420 0 0 {name=p3 lab=iin}
C {devices/ipin.sym} -800 -380 0 0 {name=p4 lab=vout}
C {devices/ipin.sym} -800 -340 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -800 -300 0 0 {name=p6 lab=vcmt}
C {devices/ipin.sym} -800 -260 0 0 {name=p7 lab=amb}
C {devices/ipin.sym} -800 -220 0 0 {name=p8 lab=rdyb}
C {devices/ipin.sym} -800 -180 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -800 -140 0 0 {name=p10 lab=pg}
T {amb buffer} -540 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -500 0 0 {name=Ma1p l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -470 0 1 {name=l11 sig_type=std_logic lab=ambb}
C {devices/lab_pin.sym} -520 -500 0 0 {name=l12 sig_type=std_logic lab=amb}
C {devices/lab_pin.sym} -480 -530 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -500 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {Ma1p: 1u/2u  long, so amb held mid-rail draws tens of uA at most} -440 -510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -400 0 0 {name=Ma1n l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -430 0 1 {name=l15 sig_type=std_logic lab=ambb}
C {devices/lab_pin.sym} -520 -400 0 0 {name=l16 sig_type=std_logic lab=amb}
C {devices/lab_pin.sym} -480 -370 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 -400 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -300 0 0 {name=Ma2p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -270 0 1 {name=l19 sig_type=std_logic lab=ax}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l20 sig_type=std_logic lab=ambb}
C {devices/lab_pin.sym} -480 -330 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -300 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {Ma2p: 2u/0.45u  ambi: amb while ready, low while parked or waking} -440 -310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -200 0 0 {name=Ma3p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l23 sig_type=std_logic lab=ambi}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l24 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} -480 -230 0 1 {name=l25 sig_type=std_logic lab=ax}
C {devices/lab_pin.sym} -480 -200 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -100 0 0 {name=Ma2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -130 0 1 {name=l27 sig_type=std_logic lab=ambi}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l28 sig_type=std_logic lab=ambb}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 0 0 0 {name=Ma3n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l31 sig_type=std_logic lab=ambi}
C {devices/lab_pin.sym} -520 0 0 0 {name=l32 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} -480 30 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 0 0 1 {name=l34 sig_type=std_logic lab=vss}
T {bias gates} 160 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -500 0 0 {name=Mv1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l35 sig_type=std_logic lab=vbne}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l36 sig_type=std_logic lab=ambi}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l38 sig_type=std_logic lab=vss}
T {Mv1: 1u/0.45u  vbne: vbn while amb is high and ready} 260 -510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -400 0 0 {name=Mv2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l39 sig_type=std_logic lab=vbne}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l40 sig_type=std_logic lab=ambb}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=Mv7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l43 sig_type=std_logic lab=vbne}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l44 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l46 sig_type=std_logic lab=vss}
T {Mv7: 1u/0.45u  and while parked or waking} 260 -310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=Mv3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l47 sig_type=std_logic lab=vbna}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l48 sig_type=std_logic lab=act}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l49 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l50 sig_type=std_logic lab=vss}
T {Mv3: 1u/0.45u  vbna, pga: the bias while acquiring} 260 -210 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=Mv4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l51 sig_type=std_logic lab=vbna}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l52 sig_type=std_logic lab=actb}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=Mv5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l55 sig_type=std_logic lab=pga}
C {devices/lab_pin.sym} 180 0 0 0 {name=l56 sig_type=std_logic lab=actb}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l57 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 0 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=Mv6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l59 sig_type=std_logic lab=pga}
C {devices/lab_pin.sym} 180 100 0 0 {name=l60 sig_type=std_logic lab=act}
C {devices/lab_pin.sym} 220 70 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 100 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {settle comparator} 860 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -500 0 0 {name=Mc1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l63 sig_type=std_logic lab=co}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l64 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l65 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l66 sig_type=std_logic lab=vss}
T {Mc1: 4u/4u  twice Mc2: co falls once vcmt is within about 25 mV of vcm} 960 -510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -400 0 0 {name=Mc2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l67 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l68 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l69 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=Mc3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l71 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l72 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=Mc4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l75 sig_type=std_logic lab=co}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l76 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=Mc5 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l79 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l80 sig_type=std_logic lab=vbne}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l82 sig_type=std_logic lab=vss}
T {Mc5: 1u/16u  tail, 0.24 uA at tt} 960 -110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=Mc7 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l83 sig_type=std_logic lab=co}
C {devices/lab_pin.sym} 880 0 0 0 {name=l84 sig_type=std_logic lab=ambi}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {Mc7: 1u/1u  pull-ups while ambi is low} 960 -10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=Mc8 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l87 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 880 100 0 0 {name=l88 sig_type=std_logic lab=ambi}
C {devices/lab_pin.sym} 920 70 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 100 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=Mc9 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l91 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 880 200 0 0 {name=l92 sig_type=std_logic lab=ambi}
C {devices/lab_pin.sym} 920 170 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 200 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=Ms1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 1 {name=l95 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 880 300 0 0 {name=l96 sig_type=std_logic lab=co}
C {devices/lab_pin.sym} 920 270 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 300 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {Ms1: 1u/1u  second stage: st high once settled} 960 290 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=Ms2 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l99 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 880 400 0 0 {name=l100 sig_type=std_logic lab=vbne}
C {devices/lab_pin.sym} 920 430 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 400 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=Ms4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l103 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 880 500 0 0 {name=l104 sig_type=std_logic lab=ambb}
C {devices/lab_pin.sym} 920 530 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l106 sig_type=std_logic lab=vss}
T {Ms4: 1u/1u  st low while amb is low} 960 490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=Ms5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l107 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 880 600 0 0 {name=l108 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 920 630 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 600 0 1 {name=l110 sig_type=std_logic lab=vss}
T {Ms5: 1u/1u  and while parked or waking} 960 590 0 0 0.16 0.16 {}
T {settled latch} 1560 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -500 0 0 {name=Ml1p l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l111 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l112 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {Ml1p: 0.5u/4u  weak cross-coupled pair, no stacked devices} 1660 -510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -400 0 0 {name=Ml1n l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l115 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l116 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=Ml2p l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l119 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l120 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=Ml2n l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l123 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l124 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=Ml3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l127 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l128 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l130 sig_type=std_logic lab=vss}
T {Ml3: 2u/0.45u  cleared while parked} 1660 -110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=Ml4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l131 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l132 sig_type=std_logic lab=ambb}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l134 sig_type=std_logic lab=vss}
T {Ml4: 2u/0.45u  and while amb is low} 1660 -10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=Ml5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l135 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l136 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l138 sig_type=std_logic lab=vss}
T {Ml5: 2u/0.45u  set once settled} 1660 90 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=Mt1p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l139 sig_type=std_logic lab=actb}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l140 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {Mt1p: 2u/0.45u  act = q} 1660 190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=Mt1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l143 sig_type=std_logic lab=actb}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l144 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=Mt2p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l147 sig_type=std_logic lab=act}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l148 sig_type=std_logic lab=actb}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 500 0 0 {name=Mt2n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l151 sig_type=std_logic lab=act}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l152 sig_type=std_logic lab=actb}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l154 sig_type=std_logic lab=vss}
T {preset pulse} 2260 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -500 0 0 {name=Mw1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -470 0 1 {name=l155 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 2280 -500 0 0 {name=l156 sig_type=std_logic lab=pga}
C {devices/lab_pin.sym} 2320 -530 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -500 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {Mw1: 0.5u/20u  47 nA into Ct: pre lasts about 4 us at tt} 2360 -510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -400 0 0 {name=Mw3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l159 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l160 sig_type=std_logic lab=actb}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 -300 0 0 {name=Ct model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -330 0 1 {name=l163 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l164 sig_type=std_logic lab=vss}
T {Ct: 10u/10u  0.15 pF} 2360 -310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -200 0 0 {name=Mw4p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l165 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l166 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l167 sig_type=std_logic lab=act}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {Mw4p: 2u/0.45u  inverter fed from act: pre only while act} 2360 -210 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -100 0 0 {name=Mw4n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l169 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l170 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=Mw5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l173 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l174 sig_type=std_logic lab=actb}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 100 0 0 {name=Mw6p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l177 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l178 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 200 0 0 {name=Mw6n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l181 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l182 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l184 sig_type=std_logic lab=vss}
T {pedestal} 2960 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 3000 -500 0 0 {name=Rped w=1e-6 l=309e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 -530 0 1 {name=l185 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 3000 -470 0 1 {name=l186 sig_type=std_logic lab=vtgt}
T {Rped: 1u/309u  420 kOhm: 0.24 uA of Mp1 sets the target about 0.1 V under vcmt at tt} 3060 -510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -400 0 0 {name=Mp1 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l187 sig_type=std_logic lab=vtgt}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l188 sig_type=std_logic lab=vbna}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l190 sig_type=std_logic lab=vss}
T {transconductor} 3660 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -500 0 0 {name=Mg1 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 -530 0 1 {name=l191 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3680 -500 0 0 {name=l192 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 3720 -470 0 1 {name=l193 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 3720 -500 0 1 {name=l194 sig_type=std_logic lab=vss}
T {Mg1: 10u/4u  pair on vout and the target} 3760 -510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -400 0 0 {name=Mg2 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 -430 0 1 {name=l195 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3680 -400 0 0 {name=l196 sig_type=std_logic lab=vtgt}
C {devices/lab_pin.sym} 3720 -370 0 1 {name=l197 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 3720 -400 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3700 -300 0 0 {name=Rd w=1e-6 l=900e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3700 -330 0 1 {name=l199 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 3700 -270 0 1 {name=l200 sig_type=std_logic lab=sa2}
T {Rd: 1u/900u  1.2 MOhm degeneration: gm about 0.7 uS at tt} 3760 -310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -200 0 0 {name=Mt1 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 -230 0 1 {name=l201 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 3680 -200 0 0 {name=l202 sig_type=std_logic lab=vbna}
C {devices/lab_pin.sym} 3720 -170 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 -200 0 1 {name=l204 sig_type=std_logic lab=vss}
T {Mt1: 1u/8u  tails, 0.47 uA each at tt} 3760 -210 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -100 0 0 {name=Mt2 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 -130 0 1 {name=l205 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 3680 -100 0 0 {name=l206 sig_type=std_logic lab=vbna}
C {devices/lab_pin.sym} 3720 -70 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 -100 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 0 0 0 {name=Mt1u l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l209 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l210 sig_type=std_logic lab=act}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {Mt1u: 1u/1u  hold the pair off while idle} 3760 -10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 100 0 0 {name=Mt2u l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 130 0 1 {name=l213 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l214 sig_type=std_logic lab=act}
C {devices/lab_pin.sym} 3720 70 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 100 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 200 0 0 {name=Mg3 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 230 0 1 {name=l217 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3680 200 0 0 {name=l218 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3720 170 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 200 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {Mg3: 20u/4u  wide loads: weak inversion, so Mi12 keeps its ratio at 0.3 V} 3760 190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 300 0 0 {name=Mg4 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 330 0 1 {name=l221 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3680 300 0 0 {name=l222 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3720 270 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 300 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 400 0 0 {name=Mg3o l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 430 0 1 {name=l225 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3680 400 0 0 {name=l226 sig_type=std_logic lab=act}
C {devices/lab_pin.sym} 3720 370 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 400 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 500 0 0 {name=Mg4o l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 530 0 1 {name=l229 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3680 500 0 0 {name=l230 sig_type=std_logic lab=act}
C {devices/lab_pin.sym} 3720 470 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 500 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 600 0 0 {name=Mo5 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 630 0 1 {name=l233 sig_type=std_logic lab=ho}
C {devices/lab_pin.sym} 3680 600 0 0 {name=l234 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3720 570 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 600 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {Mo5: 20u/4u  integrator output into h} 3760 590 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 700 0 0 {name=Mo6 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 730 0 1 {name=l237 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3680 700 0 0 {name=l238 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3720 670 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 700 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 800 0 0 {name=Mo7 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 770 0 1 {name=l241 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3680 800 0 0 {name=l242 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3720 830 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 800 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 900 0 0 {name=Mo8 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 870 0 1 {name=l245 sig_type=std_logic lab=ho}
C {devices/lab_pin.sym} 3680 900 0 0 {name=l246 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3720 930 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 900 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1000 0 0 {name=Mo7o l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 970 0 1 {name=l249 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3680 1000 0 0 {name=l250 sig_type=std_logic lab=actb}
C {devices/lab_pin.sym} 3720 1030 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 1000 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1100 0 0 {name=Mo9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 1070 0 1 {name=l253 sig_type=std_logic lab=ho}
C {devices/lab_pin.sym} 3680 1100 0 0 {name=l254 sig_type=std_logic lab=actb}
C {devices/lab_pin.sym} 3720 1130 0 1 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 1100 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 1200 0 0 {name=Mi9 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 1230 0 1 {name=l257 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3680 1200 0 0 {name=l258 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3720 1170 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 1200 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {Mi9: 20u/4u  proportional output into iin, 3.5 times the integrator's} 3760 1190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1300 0 0 {name=Mi10 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 1270 0 1 {name=l261 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3680 1300 0 0 {name=l262 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3720 1330 0 1 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 1300 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1400 0 0 {name=Mi11 l=8u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 1370 0 1 {name=l265 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 3680 1400 0 0 {name=l266 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3720 1430 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 1400 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 1500 0 0 {name=Mi12 l=4u w=77u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 1530 0 1 {name=l269 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 3680 1500 0 0 {name=l270 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3720 1470 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 1500 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {Mi12: 77u/4u  a tenth over 3.5 times Mg3: evens out its 0.3 V of Vsd} 3760 1490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1600 0 0 {name=Mi10o l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 1570 0 1 {name=l273 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3680 1600 0 0 {name=l274 sig_type=std_logic lab=actb}
C {devices/lab_pin.sym} 3720 1630 0 1 {name=l275 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 1600 0 1 {name=l276 sig_type=std_logic lab=vss}
T {boost} 4360 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -500 0 0 {name=Mx1 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -470 0 1 {name=l277 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 4380 -500 0 0 {name=l278 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 4420 -530 0 1 {name=l279 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 4420 -500 0 1 {name=l280 sig_type=std_logic lab=vcmt}
T {Mx1: 20u/2u  Mx2 passes a tenth of 95 nA while iin sits at vcm,} 4460 -510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -400 0 0 {name=Mx3 l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -430 0 1 {name=l281 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 4380 -400 0 0 {name=l282 sig_type=std_logic lab=vbna}
C {devices/lab_pin.sym} 4420 -370 0 1 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4420 -400 0 1 {name=l284 sig_type=std_logic lab=vss}
T {Mx3: 1u/40u  and the excess photocurrent once the main loop saturates} 4460 -410 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -300 0 0 {name=Mx4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -270 0 1 {name=l285 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 4380 -300 0 0 {name=l286 sig_type=std_logic lab=act}
C {devices/lab_pin.sym} 4420 -330 0 1 {name=l287 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4420 -300 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -200 0 0 {name=Mx2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -170 0 1 {name=l289 sig_type=std_logic lab=ho}
C {devices/lab_pin.sym} 4380 -200 0 0 {name=l290 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 4420 -230 0 1 {name=l291 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 4420 -200 0 1 {name=l292 sig_type=std_logic lab=iin}
T {preset} 5060 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -500 0 0 {name=Mr1 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -470 0 1 {name=l293 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 5080 -500 0 0 {name=l294 sig_type=std_logic lab=pga}
C {devices/lab_pin.sym} 5120 -530 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5120 -500 0 1 {name=l296 sig_type=std_logic lab=vdd}
T {Mr1: 1u/8u  0.24 uA through a sink replica} 5160 -510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -400 0 0 {name=Mr3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -430 0 1 {name=l297 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 5080 -400 0 0 {name=l298 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 5120 -370 0 1 {name=l299 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 5120 -400 0 1 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -300 0 0 {name=Mr4 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -330 0 1 {name=l301 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 5080 -300 0 0 {name=l302 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 5120 -270 0 1 {name=l303 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5120 -300 0 1 {name=l304 sig_type=std_logic lab=vss}
T {Mr4: 10u/2u  replica: the sink at about 0.5 uA} 5160 -310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -200 0 0 {name=Mr5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -230 0 1 {name=l305 sig_type=std_logic lab=gf}
C {devices/lab_pin.sym} 5080 -200 0 0 {name=l306 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 5120 -170 0 1 {name=l307 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 5120 -200 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -100 0 0 {name=Mr6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -130 0 1 {name=l309 sig_type=std_logic lab=gf}
C {devices/lab_pin.sym} 5080 -100 0 0 {name=l310 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 5120 -70 0 1 {name=l311 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5120 -100 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 0 0 0 {name=Mr7 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l314 sig_type=std_logic lab=gf}
C {devices/lab_pin.sym} 5120 30 0 1 {name=l315 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 5120 0 0 1 {name=l316 sig_type=std_logic lab=vss}
T {Mr7: 10u/1u  follower: lifts h to the replica's gate during pre} 5160 -10 0 0 0.16 0.16 {}
T {hold} 5760 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 -500 0 0 {name=Mh1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 -530 0 1 {name=l317 sig_type=std_logic lab=ho}
C {devices/lab_pin.sym} 5780 -500 0 0 {name=l318 sig_type=std_logic lab=act}
C {devices/lab_pin.sym} 5820 -470 0 1 {name=l319 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 5820 -500 0 1 {name=l320 sig_type=std_logic lab=vss}
T {Mh1: 1u/2u  hold switch} 5860 -510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -400 0 0 {name=Mh2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 -370 0 1 {name=l321 sig_type=std_logic lab=ho}
C {devices/lab_pin.sym} 5780 -400 0 0 {name=l322 sig_type=std_logic lab=actb}
C {devices/lab_pin.sym} 5820 -430 0 1 {name=l323 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 5820 -400 0 1 {name=l324 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 -300 0 0 {name=Mcl l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 -330 0 1 {name=l325 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 5780 -300 0 0 {name=l326 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 5820 -270 0 1 {name=l327 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5820 -300 0 1 {name=l328 sig_type=std_logic lab=vss}
T {Mcl: 1u/2u  clear until the first acquisition of a frame} 5860 -310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -200 0 0 {name=Mu1p l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 -170 0 1 {name=l329 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 5780 -200 0 0 {name=l330 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 5820 -230 0 1 {name=l331 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5820 -200 0 1 {name=l332 sig_type=std_logic lab=vdd}
T {Mu1p: 0.5u/4u  used: set by act, cleared while parked} 5860 -210 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 -100 0 0 {name=Mu1n l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 -130 0 1 {name=l333 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 5780 -100 0 0 {name=l334 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 5820 -70 0 1 {name=l335 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5820 -100 0 1 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 0 0 0 {name=Mu2p l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 30 0 1 {name=l337 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l338 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 5820 -30 0 1 {name=l339 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5820 0 0 1 {name=l340 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 100 0 0 {name=Mu2n l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 70 0 1 {name=l341 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 5780 100 0 0 {name=l342 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 5820 130 0 1 {name=l343 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5820 100 0 1 {name=l344 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 200 0 0 {name=Mu3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 170 0 1 {name=l345 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 5780 200 0 0 {name=l346 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 5820 230 0 1 {name=l347 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5820 200 0 1 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 300 0 0 {name=Mu4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 270 0 1 {name=l349 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 5780 300 0 0 {name=l350 sig_type=std_logic lab=act}
C {devices/lab_pin.sym} 5820 330 0 1 {name=l351 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5820 300 0 1 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5800 400 0 0 {name=Ch1 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5800 370 0 1 {name=l353 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 5800 430 0 1 {name=l354 sig_type=std_logic lab=vss}
T {Ch1: 32u/32u  4 x 1.5 pF; the sink's gate adds about 9 pF} 5860 390 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 5800 500 0 0 {name=Ch2 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5800 470 0 1 {name=l355 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 5800 530 0 1 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5800 600 0 0 {name=Ch3 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5800 570 0 1 {name=l357 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 5800 630 0 1 {name=l358 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5800 700 0 0 {name=Ch4 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5800 670 0 1 {name=l359 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 5800 730 0 1 {name=l360 sig_type=std_logic lab=vss}
T {sink} 6460 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 -500 0 0 {name=Msk l=40u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6520 -530 0 1 {name=l361 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 6480 -500 0 0 {name=l362 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 6520 -470 0 1 {name=l363 sig_type=std_logic lab=sk}
C {devices/lab_pin.sym} 6520 -500 0 1 {name=l364 sig_type=std_logic lab=vss}
T {Msk: 160u/40u  6400 um2 of gate for its 1/f noise} 6560 -510 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 6500 -400 0 0 {name=Rs w=12e-6 l=397e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6500 -430 0 1 {name=l365 sig_type=std_logic lab=sk}
C {devices/lab_pin.sym} 6500 -370 0 1 {name=l366 sig_type=std_logic lab=vss}
T {Rs: 12u/397u  45 kOhm, wide for its 1/f noise at 20 uA} 6560 -410 0 0 0.16 0.16 {}
C {devices/capa.sym} -500 1200 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -500 1170 0 1 {name=l367 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 1230 0 1 {name=l368 sig_type=std_logic lab=vss}
C {devices/capa.sym} -380 1200 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -380 1170 0 1 {name=l369 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 1230 0 1 {name=l370 sig_type=std_logic lab=vss}
C {devices/capa.sym} -260 1200 0 0 {name=Cw3 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -260 1170 0 1 {name=l371 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -260 1230 0 1 {name=l372 sig_type=std_logic lab=vss}
C {devices/capa.sym} -140 1200 0 0 {name=Cw4 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -140 1170 0 1 {name=l373 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -140 1230 0 1 {name=l374 sig_type=std_logic lab=vss}
C {devices/capa.sym} -20 1200 0 0 {name=Cw5 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -20 1170 0 1 {name=l375 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 1230 0 1 {name=l376 sig_type=std_logic lab=vss}
C {devices/capa.sym} 100 1200 0 0 {name=Cw6 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 100 1170 0 1 {name=l377 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 100 1230 0 1 {name=l378 sig_type=std_logic lab=vss}
C {devices/capa.sym} 220 1200 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l379 sig_type=std_logic lab=amb}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l380 sig_type=std_logic lab=vss}
C {devices/capa.sym} 340 1200 0 0 {name=Cw8 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l381 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l382 sig_type=std_logic lab=vss}
C {devices/capa.sym} 460 1200 0 0 {name=Cw9 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l383 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l384 sig_type=std_logic lab=vss}
C {devices/capa.sym} 580 1200 0 0 {name=Cw10 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 580 1170 0 1 {name=l385 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 580 1230 0 1 {name=l386 sig_type=std_logic lab=vss}
C {devices/capa.sym} 700 1200 0 0 {name=Cw11 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 700 1170 0 1 {name=l387 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l388 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 1200 0 0 {name=Cw12 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l389 sig_type=std_logic lab=ho}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l390 sig_type=std_logic lab=vss}
C {devices/capa.sym} 940 1200 0 0 {name=Cw13 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 940 1170 0 1 {name=l391 sig_type=std_logic lab=act}
C {devices/lab_pin.sym} 940 1230 0 1 {name=l392 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1060 1200 0 0 {name=Cw14 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l393 sig_type=std_logic lab=actb}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l394 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1180 1200 0 0 {name=Cw15 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1180 1170 0 1 {name=l395 sig_type=std_logic lab=vbna}
C {devices/lab_pin.sym} 1180 1230 0 1 {name=l396 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 1200 0 0 {name=Cw16 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l397 sig_type=std_logic lab=pga}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l398 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1420 1200 0 0 {name=Cw17 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l399 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l400 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1540 1200 0 0 {name=Cw18 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1540 1170 0 1 {name=l401 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1540 1230 0 1 {name=l402 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1660 1200 0 0 {name=Cw19 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1660 1170 0 1 {name=l403 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 1660 1230 0 1 {name=l404 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1780 1200 0 0 {name=Cw20 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1780 1170 0 1 {name=l405 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 1780 1230 0 1 {name=l406 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1900 1200 0 0 {name=Cw21 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1900 1170 0 1 {name=l407 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1900 1230 0 1 {name=l408 sig_type=std_logic lab=vss}
