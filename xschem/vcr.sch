v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=iin}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vout}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=vc}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=rdyb}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=vss}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=vcm}
T {vcr: PMOS linear resistor with a resistive tap} -600 -535 0 0 0.25 0.25 {}
T {M1, M2 and the four Mr units share one W/L, each in its own n-well on iin. The pair sees the fraction f = Rb/(Ra1 + Ra2 + Rb) = 0.45 of vout - vcm at t; Mr sees 5 % more at s.} -600 -510 0 0 0.25 0.25 {}
T {Not ready (rdyb high): g1 held at vss and the Mr source open.} -600 -485 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M2 w=6u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=iin}
T {M2: triode under vc; 6u/40u sets K so that Zt(Vc = 0) stays under 250 k at ss, 3.0 V, 70 C; 240 um2 for 1/f noise} -60 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M1 w=6u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=iin}
T {M1: behind E1 = s - g1; the W/L of M2 so that the square terms cancel} 200 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=Mr1 w=6u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=iin}
T {Mr1: replica unit, diode; well on iin gives E1 the body term of M1} 460 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=Mr2 w=6u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 800 30 0 1 {name=l13 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=iin}
T {Mr2: own instance, own mismatch draw} 720 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=Mr3 w=6u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l19 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=iin}
T {Mr3} 980 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=Mr4 w=6u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=iin}
T {Mr4: four units share Ib} 1240 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=Msw w=2u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=iin}
T {Msw: opens the replica while not ready; 2u/1u drops a few mV at Ib} -60 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 260 0 0 {name=Mrs w=5u l=20u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 280 230 0 1 {name=l29 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 240 260 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 290 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Mrs: Ib from vbn, 5u/20u, about 1 uA at tt; follows the reference (0.54x slow, 2.1x fast)} 200 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=Mcl w=1u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 540 230 0 1 {name=l33 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 500 260 0 0 {name=l34 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 540 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Mcl: holds g1 at vss while not ready, so Mr lifts g1 from below at release} 460 320 0 0 0.18 0.18 {}
C {devices/capa.sym} 780 260 0 0 {name=Cw1 value=8f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 780 230 0 1 {name=l37 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 780 290 0 1 {name=l38 sig_type=std_logic lab=vss}
T {wire load: iin, about 40 um to ota, park, cfb} 720 320 0 0 0.18 0.18 {}
C {devices/capa.sym} 1040 260 0 0 {name=Cw2 value=8f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l39 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l40 sig_type=std_logic lab=vss}
T {wire load: vout, about 40 um} 980 320 0 0 0.18 0.18 {}
C {devices/capa.sym} 1300 260 0 0 {name=Cw3 value=4f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l41 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l42 sig_type=std_logic lab=vss}
T {wire load: g1, about 20 um across the Mr units} 1240 320 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 520 0 0 {name=Cw4 value=2f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 0 490 0 1 {name=l43 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 0 550 0 1 {name=l44 sig_type=std_logic lab=vss}
T {wire load: rs, about 10 um} -60 580 0 0 0.18 0.18 {}
C {devices/capa.sym} 260 520 0 0 {name=Cw5 value=4f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 260 490 0 1 {name=l45 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 260 550 0 1 {name=l46 sig_type=std_logic lab=vss}
T {wire load: vc from its pin, about 20 um} 200 580 0 0 0.18 0.18 {}
C {devices/capa.sym} 520 520 0 0 {name=Cw6 value=2f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 520 490 0 1 {name=l47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 520 550 0 1 {name=l48 sig_type=std_logic lab=vss}
T {wire load: vbn, about 10 um} 460 580 0 0 0.18 0.18 {}
C {devices/capa.sym} 780 520 0 0 {name=Cw7 value=4f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 780 490 0 1 {name=l49 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 780 550 0 1 {name=l50 sig_type=std_logic lab=vss}
T {wire load: rdyb, about 20 um} 720 580 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=Ra1 w=4u l=62.06u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 750 0 1 {name=l51 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 810 0 1 {name=l52 sig_type=std_logic lab=s}
T {Ra1: 21.1 k, vout to s; w = 4u for low 1/f noise at the divider current} -60 840 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 260 780 0 0 {name=Ra2 w=4u l=2.647u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 750 0 1 {name=l53 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 260 810 0 1 {name=l54 sig_type=std_logic lab=t}
T {Ra2: 0.9 k, s to t; Mr sees 5 % more swing than the pair, which matches M1's square term to M2's at M2's overdrive} 200 840 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 520 780 0 0 {name=Rb w=4u l=52.94u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 750 0 1 {name=l55 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 520 810 0 1 {name=l56 sig_type=std_logic lab=vcm}
T {Rb: 18 k, t to vcm; 40 k in all keeps the OTA's extra sink under 15 uA at the 0.6 V crest} 460 840 0 0 0.18 0.18 {}
C {devices/capa.sym} 1040 520 0 0 {name=Cw8 value=6f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l57 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l58 sig_type=std_logic lab=vss}
T {wire load: t, about 30 um, pair drains to the divider} 980 580 0 0 0.18 0.18 {}
C {devices/capa.sym} 1300 520 0 0 {name=Cw9 value=4f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l59 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l60 sig_type=std_logic lab=vss}
T {wire load: s, about 20 um} 1240 580 0 0 0.18 0.18 {}
C {devices/capa.sym} 780 780 0 0 {name=Cw10 value=4f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 780 750 0 1 {name=l61 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 780 810 0 1 {name=l62 sig_type=std_logic lab=vss}
T {wire load: vcm, about 20 um} 720 840 0 0 0.18 0.18 {}
