v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -500 0 1 {name=p1 lab=iin}
C {devices/iopin.sym} 700 -520 0 0 {name=p2 lab=vout}
C {devices/ipin.sym} -800 -470 0 0 {name=p3 lab=vc}
C {devices/ipin.sym} -800 -40 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -800 -230 0 0 {name=p5 lab=rdyb}
C {devices/iopin.sym} -800 40 0 1 {name=p6 lab=vss}
C {devices/iopin.sym} -800 -280 0 1 {name=p7 lab=vcmt}
T {vcr: PMOS linear resistor with a resistive tap} -800 -760 0 0 0.4 0.4 {}
T {M1, M2 and the four Mr units share one W/L, each in its own n-well on iin. The pair sees the fraction
f = Rb/(Ra1 + Ra2 + Rb) = 0.46 of vout - vcmt at t; Mr sees 2.3 % more at s.
vcmt is the tap's return, a buffered copy of vcm.
Not ready (rdyb high): g1 held at vss and the Mr source open.} -800 -710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -470 0 0 {name=M2 w=6.5u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M2: triode under vc; 6.5u/40u sets K
so that Zt(Vc = 0) stays under 250 k
at ss, 3.0 V, 70 C; 260 um2 for 1/f noise} -680 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -470 0 1 {name=M1 w=6.5u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M1: behind E1 = s - g1; the W/L of M2
so that the square terms cancel} -300 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -200 0 0 {name=Mr1 w=6.5u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 160 -200 0 1 {name=l12 sig_type=std_logic lab=iin}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=Mr2 w=6.5u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l16 sig_type=std_logic lab=iin}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -200 0 0 {name=Mr3 w=6.5u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l20 sig_type=std_logic lab=iin}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -200 0 0 {name=Mr4 w=6.5u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l24 sig_type=std_logic lab=iin}
T {Mr1..Mr4: replica units, diodes, each its own instance (own mismatch draw);
the four share Ib; wells on iin give E1 the body term of M1} 140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -330 0 0 {name=Msw w=2u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l28 sig_type=std_logic lab=iin}
T {Msw: opens the replica while not ready;
2u/1u drops a few mV at Ib} 300 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -40 0 0 {name=Mrs w=4u l=40u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {Mrs: Ib from vbn, 4u/40u, about 0.4 uA at tt;
a small delta leaves M2 most of the conductance
at 500 k, so M2 stays in triode over the crest
at ff and -20 C; 160 um2 for matching and 1/f} 0 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -40 0 0 {name=Mcl w=1u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l34 sig_type=std_logic lab=rdyb}
T {Mcl: holds g1 at vss while not ready,
so Mr lifts g1 from below at release} 440 70 0 0 0.2 0.2 {}
C {devices/capa.sym} -700 250 0 0 {name=Cw1 value=8f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} -700 220 0 1 {name=l37 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -700 280 0 1 {name=l38 sig_type=std_logic lab=vss}
T {iin, about 40 um
to ota, park, cfb} -740 300 0 0 0.18 0.18 {}
C {devices/capa.sym} -560 250 0 0 {name=Cw2 value=8f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} -560 220 0 1 {name=l39 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -560 280 0 1 {name=l40 sig_type=std_logic lab=vss}
T {vout, about 40 um} -600 300 0 0 0.18 0.18 {}
C {devices/capa.sym} -420 250 0 0 {name=Cw3 value=4f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} -420 220 0 1 {name=l41 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -420 280 0 1 {name=l42 sig_type=std_logic lab=vss}
T {g1, about 20 um
across the Mr units} -460 300 0 0 0.18 0.18 {}
C {devices/capa.sym} -280 250 0 0 {name=Cw4 value=2f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} -280 220 0 1 {name=l43 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} -280 280 0 1 {name=l44 sig_type=std_logic lab=vss}
T {rs, about 10 um} -320 300 0 0 0.18 0.18 {}
C {devices/capa.sym} -140 250 0 0 {name=Cw5 value=4f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} -140 220 0 1 {name=l45 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -140 280 0 1 {name=l46 sig_type=std_logic lab=vss}
T {vc from its pin,
about 20 um} -180 300 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 250 0 0 {name=Cw6 value=2f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 0 220 0 1 {name=l47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 0 280 0 1 {name=l48 sig_type=std_logic lab=vss}
T {vbn, about 10 um} -40 300 0 0 0.18 0.18 {}
C {devices/capa.sym} 140 250 0 0 {name=Cw7 value=4f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 140 220 0 1 {name=l49 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 140 280 0 1 {name=l50 sig_type=std_logic lab=vss}
T {rdyb, about 20 um} 100 300 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 300 -490 0 0 {name=Ra1 w=4u l=62.06u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {Ra1: 21.1 k, vout to s; w = 4u for
low 1/f noise at the divider current} 380 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 -430 0 0 {name=Ra2 w=4u l=1.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {Ra2: 0.41 k, s to t; Mr sees 2.3 % more
swing than the pair, which matches M1's square
term to M2's at M2's overdrive} 20 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -480 -340 0 0 {name=Rb w=4u l=52.94u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {Rb: 18 k, t to vcmt; 40 k in all keeps
the OTA's extra sink under 15 uA
at the 0.6 V crest} -700 -390 0 0 0.2 0.2 {}
C {devices/capa.sym} 280 250 0 0 {name=Cw8 value=6f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 280 220 0 1 {name=l57 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 280 280 0 1 {name=l58 sig_type=std_logic lab=vss}
T {t, about 30 um, pair
drains to the divider} 240 300 0 0 0.18 0.18 {}
C {devices/capa.sym} 420 250 0 0 {name=Cw9 value=4f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 420 220 0 1 {name=l59 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 420 280 0 1 {name=l60 sig_type=std_logic lab=vss}
T {s, about 20 um} 380 300 0 0 0.18 0.18 {}
C {devices/capa.sym} 560 250 0 0 {name=Cw10 value=4f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 560 220 0 1 {name=l61 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 560 280 0 1 {name=l62 sig_type=std_logic lab=vss}
T {vcmt, about 20 um} 520 300 0 0 0.18 0.18 {}
T {Wire loads (lvs_ignore=open, left out of the LVS netlist)} -800 170 0 0 0.25 0.25 {}
N -800 -500 -380 -500 {lab=iin}
N -380 -500 -180 -500 {lab=iin}
N -380 -470 -380 -500 {lab=iin}
N -180 -470 -180 -500 {lab=iin}
N -800 -470 -420 -470 {lab=vc}
N -380 -440 -380 -400 {lab=t}
N -180 -440 -180 -400 {lab=t}
N -480 -400 -380 -400 {lab=t}
N -380 -400 -180 -400 {lab=t}
N -180 -400 60 -400 {lab=t}
N -480 -400 -480 -370 {lab=t}
N -480 -310 -480 -280 {lab=vcmt}
N -800 -280 -480 -280 {lab=vcmt}
N 60 -460 200 -460 {lab=s}
N 200 -460 300 -460 {lab=s}
N 300 -520 700 -520 {lab=vout}
N 200 -460 200 -360 {lab=s}
N 200 -300 200 -260 {lab=rs}
N 160 -260 640 -260 {lab=rs}
N 160 -260 160 -230 {lab=rs}
N 320 -260 320 -230 {lab=rs}
N 480 -260 480 -230 {lab=rs}
N 640 -260 640 -230 {lab=rs}
N 120 -200 120 -140 {lab=g1}
N 160 -170 160 -140 {lab=g1}
N 280 -200 280 -140 {lab=g1}
N 320 -170 320 -140 {lab=g1}
N 440 -200 440 -140 {lab=g1}
N 480 -170 480 -140 {lab=g1}
N 600 -200 600 -140 {lab=g1}
N 640 -170 640 -140 {lab=g1}
N -80 -140 640 -140 {lab=g1}
N -140 -470 -80 -470 {lab=g1}
N -80 -470 -80 -140 {lab=g1}
N -800 -230 100 -230 {lab=rdyb}
N 100 -230 100 -330 {lab=rdyb}
N 100 -330 160 -330 {lab=rdyb}
N 280 -70 280 -140 {lab=g1}
N 560 -70 560 -140 {lab=g1}
N -800 -40 240 -40 {lab=vbn}
N 280 -40 280 -10 {lab=vss}
N 280 -10 280 40 {lab=vss}
N 560 -40 560 -10 {lab=vss}
N 560 -10 560 40 {lab=vss}
N -800 40 560 40 {lab=vss}
C {devices/lab_wire.sym} -40 -400 0 0 {name=l1 sig_type=std_logic lab=t}
C {devices/lab_wire.sym} 20 -140 0 0 {name=l2 sig_type=std_logic lab=g1}
C {devices/lab_wire.sym} 580 -260 0 0 {name=l3 sig_type=std_logic lab=rs}
C {devices/lab_wire.sym} 150 -460 0 0 {name=l4 sig_type=std_logic lab=s}
