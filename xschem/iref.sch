v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -700 0 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -700 -200 0 0 {name=p4 lab=pdb}
C {devices/opin.sym} 750 200 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} 950 -120 0 0 {name=p6 lab=pg}
T {iref: self-biased beta multiplier} -700 -760 0 0 0.4 0.4 {}
T {About 1.9 uA a branch at tt (slow 0.54x, fast 2.08x: rhigh corner and TC). M1 (the vbn diode, W/L of the 2u/4u unit)
and M2a..d (4 units, rhigh R1 in their source) set I by (1 - 1/sqrt(4)) = Vgs1 - Vgs2 = I R; M3 M4 mirror.
vbn = gate of the NMOS unit that users copy; pg, the mirror gate, goes to park's ready detector.} -700 -710 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 0 0 1 {name=M1 l=32u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M1: 16u/32u, the vbn diode: the W/L of
the 2u/4u unit that users copy (1.9 uA a
unit at tt), 64x its area because its 1/f
noise reaches E1 through Mrs} -480 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 0 0 0 {name=M2a l=32u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M2a..M2d: 16u/32u, M1's size; 4 units
(ratio 4), separate instances} -160 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2b l=32u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 0 {name=M2c l=32u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 460 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=M2d l=32u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 640 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 800 140 0 0 {name=R1 w=1u l=44u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {R1: rhigh 1u x 44u, about 61 kOhm: 1.9 uA
a unit at tt (slow 1.03, fast 3.96 uA:
I goes about as R^-1.6)} 560 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -300 0 0 {name=M3 l=32u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M3: 32u/32u diode, VSG about 1.0 V
at 1.9 uA; 1024 um2 for 1/f noise} -60 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -300 0 1 {name=M4 l=32u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M4: 32u/32u, matches M3} -330 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 0 0 0 {name=Mpn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Mpn: 1u/0.45u,
pd pulls vbn to vss} -680 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -300 0 0 {name=Mpp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l36 sig_type=std_logic lab=pdb}
T {Mpp: 1u/0.45u, pdb low
pulls pg to vdd} 700 -520 0 0 0.18 0.18 {}
T {Start-up: st preset to vdd in power-down (Mpre) and lifted by Cst on a supply ramp;
while st is high Ms pulls pg low. Once vbn rises, Md (a vbn unit) drains st to vss:
Ms off, no static current.} 940 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -100 0 0 {name=Ms l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -130 0 1 {name=l39 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1360 -100 0 1 {name=l42 sig_type=std_logic lab=vss}
T {Ms: 0.5u/20u, start-up injector: about
3 uA into pg while st is high (kick of
2.3x final at tt)} 1180 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 0 0 0 {name=Me l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l44 sig_type=std_logic lab=pdb}
T {Me: 1u/0.45u, opens the injector in
power-down (no fight with Mpp)} 1180 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -300 0 0 {name=Mpre l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l48 sig_type=std_logic lab=pdb}
T {Mpre: 1u/0.45u, presets
st to vdd in power-down} 980 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=Md l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l52 sig_type=std_logic lab=vbn}
T {Md: 2u/4u vbn unit, clears
st once the loop runs} 940 320 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1240 -300 2 0 {name=Cst model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {Cst: cmim 6u x 6u (about 55 fF, over
twice the Ms gate and st parasitics):
st follows a 1 us..1 ms supply ramp} 1180 -520 0 0 0.18 0.18 {}
C {devices/capa.sym} -600 640 0 0 {name=Cw1 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -600 610 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -600 670 0 1 {name=l58 sig_type=std_logic lab=vss}
T {vdd 40 um} -640 690 0 0 0.18 0.18 {}
C {devices/capa.sym} -480 640 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -480 610 0 1 {name=l59 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -480 670 0 1 {name=l60 sig_type=std_logic lab=vss}
T {pd 10 um} -520 690 0 0 0.18 0.18 {}
C {devices/capa.sym} -360 640 0 0 {name=Cw3 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -360 610 0 1 {name=l61 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -360 670 0 1 {name=l62 sig_type=std_logic lab=vss}
T {pdb 20 um} -400 690 0 0 0.18 0.18 {}
C {devices/capa.sym} -240 640 0 0 {name=Cw4 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -240 610 0 1 {name=l63 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -240 670 0 1 {name=l64 sig_type=std_logic lab=vss}
T {vbn 40 um} -280 690 0 0 0.18 0.18 {}
C {devices/capa.sym} -120 640 0 0 {name=Cw5 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -120 610 0 1 {name=l65 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -120 670 0 1 {name=l66 sig_type=std_logic lab=vss}
T {pg 30 um} -160 690 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 640 0 0 {name=Cw6 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 0 610 0 1 {name=l67 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 0 670 0 1 {name=l68 sig_type=std_logic lab=vss}
T {ns 20 um} -40 690 0 0 0.18 0.18 {}
C {devices/capa.sym} 120 640 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 120 610 0 1 {name=l69 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 120 670 0 1 {name=l70 sig_type=std_logic lab=vss}
T {st 10 um} 80 690 0 0 0.18 0.18 {}
C {devices/capa.sym} 240 640 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 240 610 0 1 {name=l71 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 240 670 0 1 {name=l72 sig_type=std_logic lab=vss}
T {sx 2 um} 200 690 0 0 0.18 0.18 {}
T {Wire loads (lvs_ignore=open)} -640 560 0 0 0.22 0.22 {}
N -700 -400 -200 -400 {lab=vdd}
N -200 -400 100 -400 {lab=vdd}
N 100 -400 800 -400 {lab=vdd}
N 800 -400 1100 -400 {lab=vdd}
N 1100 -400 1240 -400 {lab=vdd}
N -200 -300 -200 -330 {lab=vdd}
N -200 -330 -200 -400 {lab=vdd}
N 100 -300 100 -330 {lab=vdd}
N 100 -330 100 -400 {lab=vdd}
N 800 -300 800 -330 {lab=vdd}
N 800 -330 800 -400 {lab=vdd}
N 1100 -300 1100 -330 {lab=vdd}
N 1100 -330 1100 -400 {lab=vdd}
N 1240 -330 1240 -400 {lab=vdd}
N -700 300 -400 300 {lab=vss}
N -400 300 -200 300 {lab=vss}
N -200 300 800 300 {lab=vss}
N 800 300 1100 300 {lab=vss}
N 1100 300 1360 300 {lab=vss}
N -400 0 -400 30 {lab=vss}
N -400 30 -400 300 {lab=vss}
N -200 0 -200 30 {lab=vss}
N -200 30 -200 300 {lab=vss}
N 800 170 800 300 {lab=vss}
N 1100 0 1100 30 {lab=vss}
N 1100 30 1100 300 {lab=vss}
N 1360 0 1360 30 {lab=vss}
N 1360 30 1360 300 {lab=vss}
N -160 -300 60 -300 {lab=pg}
N 20 -300 20 -200 {lab=pg}
N 20 -200 100 -200 {lab=pg}
N 100 -270 100 -200 {lab=pg}
N 100 -200 100 -120 {lab=pg}
N 100 -120 100 -30 {lab=pg}
N 100 -120 280 -120 {lab=pg}
N 280 -120 460 -120 {lab=pg}
N 460 -120 640 -120 {lab=pg}
N 640 -120 800 -120 {lab=pg}
N 800 -120 950 -120 {lab=pg}
N 280 -30 280 -120 {lab=pg}
N 460 -30 460 -120 {lab=pg}
N 640 -30 640 -120 {lab=pg}
N 800 -270 800 -120 {lab=pg}
N -200 -270 -200 -150 {lab=vbn}
N -200 -150 -200 -100 {lab=vbn}
N -200 -100 -200 -30 {lab=vbn}
N -400 -30 -400 -150 {lab=vbn}
N -400 -150 -200 -150 {lab=vbn}
N -160 0 -140 0 {lab=vbn}
N -140 0 -120 0 {lab=vbn}
N -120 0 60 0 {lab=vbn}
N -120 0 -120 -100 {lab=vbn}
N -120 -100 -200 -100 {lab=vbn}
N -140 0 -140 200 {lab=vbn}
N -140 200 750 200 {lab=vbn}
N -700 0 -440 0 {lab=pd}
N 100 30 100 80 {lab=ns}
N 280 30 280 80 {lab=ns}
N 460 30 460 80 {lab=ns}
N 640 30 640 80 {lab=ns}
N 100 80 800 80 {lab=ns}
N 800 80 800 110 {lab=ns}
N 1100 -270 1100 -230 {lab=st}
N 1100 -230 1100 -100 {lab=st}
N 1100 -100 1100 -30 {lab=st}
N 1240 -270 1240 -230 {lab=st}
N 1240 -230 1100 -230 {lab=st}
N 1100 -100 1320 -100 {lab=st}
N 1360 -70 1360 -30 {lab=sx}
C {devices/lab_wire.sym} 720 80 0 0 {name=l1 sig_type=std_logic lab=ns}
C {devices/lab_wire.sym} 1220 -100 0 0 {name=l2 sig_type=std_logic lab=st}
C {devices/lab_wire.sym} 1360 -50 0 0 {name=l3 sig_type=std_logic lab=sx}
