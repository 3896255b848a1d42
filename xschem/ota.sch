v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: two-stage Miller OTA, NMOS input (sg13_hv), for the Dalvane TIA. x1 = stage-1 output, d2 = mirror diode, z = Rz/Cc node.} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -140 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -600 -110 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -600 -80 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -600 -50 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -600 -20 0 0 {name=p7 lab=rdy}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M1 l=12u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l1 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 530 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 500 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M1/M2 input pair, 160u/12u (16 fingers): 1920 um2
each, because the tap multiplies the OTA's 1/f noise by
1/f = 2.2 at the input; 4 uA at gm/ID ~17} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 500 0 0 {name=M2 l=12u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=l5 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 680 500 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 530 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 500 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M2: matched to M1, separate instance (own
mismatch draw)} 760 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=M3 l=10u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l9 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 680 100 0 0 {name=l10 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 720 70 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {M3/M4 mirror load, 40u/10u: long L keeps its 1/f
(scaled by gm3/gm1 ~0.4) small; I*L/W = 1 uA, as
M6, so VSG3 = VSG6} 760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M4 l=10u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l13 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 70 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {M4: matched to M3, separate instance} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 900 0 0 {name=M5 l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 370 870 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 330 900 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 370 930 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 370 900 0 1 {name=l20 sig_type=std_logic lab=vss}
T {M5 tail: 4 fingers of the 2u/4u reference unit,
8 uA} 410 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 100 0 0 {name=M6 l=2u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l22 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {M6 output, 80u/2u: 40 uA at the I*L/W of M3, so
VSG6 = VSG3 (small systematic offset);
vout reaches VCM (VSD 0.3 V)} 2160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 900 0 0 {name=M7 l=4u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l28 sig_type=std_logic lab=vss}
T {M7 sink: 20 fingers of the 2u/4u unit, 40 uA at tt,
22 uA at slow: also sinks the tap divider's current,
up to 15 uA at the 0.6 V crest} 2160 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 100 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 130 0 1 {name=l29 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -720 100 0 0 {name=l30 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} -680 70 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -680 100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {M8 hold, 1u/0.5u: rdy low pulls x1 to vdd (M6
off, stage 1 still biased); off when rdy is high} -640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 300 0 0 {name=Rz w=1e-6 l=22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l33 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l34 sig_type=std_logic lab=z}
T {Rz nulling resistor, 1u x 22u (~30 kOhm tt): 5x
1/gm6, left-half-plane zero near 2 MHz holds PM
>= 60 deg at the fast corner (low rhigh, low
gm6)} 1460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 600 0 0 {name=Cc1 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l60 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l61 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=Cc2 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l62 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l63 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=Cc3 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l64 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l65 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=Cc4 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l66 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l67 sig_type=std_logic lab=out}
T {Cc Miller, four 24u x 24u units (3.5 pF; the MIM
generator stops at 30u): GBW = gm1/(2 pi Cc) ~3 MHz
(>= 2.5 at slow); slew 8 uA/Cc ~2 V/us; bottom
plates on the low-impedance out} 1460 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 1200 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2800 1170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2800 1230 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2880 1200 0 0 {name=Cw2 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2880 1170 0 1 {name=l39 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2880 1230 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2960 1200 0 0 {name=Cw3 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2960 1170 0 1 {name=l41 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2960 1230 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3040 1200 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 3040 1170 0 1 {name=l43 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3040 1230 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3120 1200 0 0 {name=Cw5 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 3120 1170 0 1 {name=l45 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3120 1230 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3200 1200 0 0 {name=Cw6 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 3200 1170 0 1 {name=l47 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 3200 1230 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3280 1200 0 0 {name=Cw7 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 3280 1170 0 1 {name=l49 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 3280 1230 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3360 1200 0 0 {name=Cw8 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 3360 1170 0 1 {name=l51 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3360 1230 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3440 1200 0 0 {name=Cw9 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 3440 1170 0 1 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3440 1230 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3520 1200 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 3520 1170 0 1 {name=l55 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 3520 1230 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Wire loads (lvs_ignore=open): 2 fF per 10 um of estimated route, at least 1 fF a net} 2800 1280 0 0 0.2 0.2 {}
