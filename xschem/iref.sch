v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=pdb}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=pg}
T {iref: self-biased beta multiplier, about 1.9 uA a branch at tt (slow 0.54x, fast 2.08x: rhigh corner and TC). M1 (the vbn diode, W/L of the 2u/4u unit) and M2a..d (4 units, rhigh R1 in their source) set I by (1 - 1/sqrt(4)) = Vgs1 - Vgs2 = I R; M3 M4 mirror. vbn = gate of the NMOS unit that users copy; pg, the mirror gate, goes to park's ready detector.} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=32u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M1: 16u/32u, the vbn diode: the W/L of the 2u/4u unit that users copy (1.9 uA a unit at tt), 64x its area because its 1/f noise reaches E1 through Mrs} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2a l=32u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M2a: 16u/32u, one of 4 units (ratio 4, separate instances), M1's size} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M2b l=32u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {M2b: 16u/32u unit} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M2c l=32u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {M2c: 16u/32u unit} 740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M2d l=32u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l17 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 30 0 1 {name=l19 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {M2d: 16u/32u unit} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 200 0 0 {name=R1 w=1u l=44u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 170 0 1 {name=l21 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 300 230 0 1 {name=l22 sig_type=std_logic lab=vss}
T {R1: rhigh 1u x 44u, about 61 kOhm: 1.9 uA a unit at tt (slow 1.03, fast 3.96 uA: I goes about as R^-1.6)} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M3 l=32u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l23 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l24 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {M3: 32u/32u diode, VSG about 1.0 V at 1.9 uA; 1024 um2 for 1/f noise} 340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M4 l=32u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l27 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l28 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {M4: 32u/32u, matches M3} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=Mpn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l31 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l32 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 330 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l34 sig_type=std_logic lab=vss}
T {Mpn: 1u/0.45u, pd pulls vbn to vss} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=Mpp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l35 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l36 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {Mpp: 1u/0.45u, pdb low pulls pg to vdd} 640 -320 0 0 0.2 0.2 {}
T {Start-up: st preset to vdd in power-down (Mpre) and lifted by Cst on a supply ramp; while st is high Ms pulls pg low. Once vbn rises, Md (a vbn unit) drains st to vss: Ms off, no static current.} -400 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=Ms l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l39 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 700 0 0 {name=l40 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 20 730 0 1 {name=l41 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 20 700 0 1 {name=l42 sig_type=std_logic lab=vss}
T {Ms: 0.5u/20u, start-up injector: about 3 uA into pg while st is high (kick of 2.3x final at tt)} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=Me l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l43 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} -20 900 0 0 {name=l44 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 930 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l46 sig_type=std_logic lab=vss}
T {Me: 1u/0.45u, opens the injector in power-down (no fight with Mpp)} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=Mpre l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 730 0 1 {name=l47 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 380 700 0 0 {name=l48 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 420 670 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 700 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {Mpre: 1u/0.45u, presets st to vdd in power-down} 440 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=Md l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l51 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 380 900 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 930 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 900 0 1 {name=l54 sig_type=std_logic lab=vss}
T {Md: 2u/4u vbn unit, clears st once the loop runs} 440 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=Cst model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l55 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 800 830 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {Cst: cmim 6u x 6u (about 55 fF, over twice the Ms gate and st parasitics): st follows a 1 us..1 ms supply ramp} 840 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -600 0 0 {name=Cw1 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1200 -630 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -570 0 1 {name=l58 sig_type=std_logic lab=vss}
T {vdd 40 um} 1220 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 -600 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l59 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l60 sig_type=std_logic lab=vss}
T {pd 10 um} 1340 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 -600 0 0 {name=Cw3 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1440 -630 0 1 {name=l61 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1440 -570 0 1 {name=l62 sig_type=std_logic lab=vss}
T {pdb 20 um} 1460 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 -600 0 0 {name=Cw4 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1560 -630 0 1 {name=l63 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1560 -570 0 1 {name=l64 sig_type=std_logic lab=vss}
T {vbn 40 um} 1580 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 -600 0 0 {name=Cw5 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1680 -630 0 1 {name=l65 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1680 -570 0 1 {name=l66 sig_type=std_logic lab=vss}
T {pg 30 um} 1700 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -600 0 0 {name=Cw6 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1800 -630 0 1 {name=l67 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1800 -570 0 1 {name=l68 sig_type=std_logic lab=vss}
T {ns 20 um} 1820 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 -600 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1920 -630 0 1 {name=l69 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1920 -570 0 1 {name=l70 sig_type=std_logic lab=vss}
T {st 10 um} 1940 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2040 -600 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2040 -630 0 1 {name=l71 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 2040 -570 0 1 {name=l72 sig_type=std_logic lab=vss}
T {sx 2 um} 2060 -610 0 0 0.2 0.2 {}
