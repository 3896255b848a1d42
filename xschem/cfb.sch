v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -60 0 1 {name=p1 lab=iin}
C {devices/iopin.sym} 400 60 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} -600 260 0 1 {name=p3 lab=vss}
T {cfb: the fixed feedback capacitor Cf of the transimpedance loop, in parallel with the vcr pair} -600 -260 0 0 0.3 0.3 {}
T {Wake budget: 4.6 R Cf_eff with Cf_eff = 3.5 pF x 1.1 + M1 gate share;
phase margin from the noise-gain zero 1/(2 pi R Cf).} -600 -210 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} -380 0 0 0 {name=C1 model=cap_cmim w=24.05u l=24.05u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -210 0 0 0 {name=C2 model=cap_cmim w=24.05u l=24.05u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -40 0 0 0 {name=C3 model=cap_cmim w=24.05u l=24.05u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 130 0 0 0 {name=C4 model=cap_cmim w=24.05u l=24.05u m=1 spiceprefix=X}
T {Cf 3.5 pF at tt (3.85 wcs, 3.15 bcs) as four 24.05 um square MIM units, the largest the
generator draws; PLUS (top plate) on iin, the quiet node; bottom plate on vout} -460 90 0 0 0.18 0.18 {}
C {devices/capa.sym} -500 360 0 0 {name=Cw1 value=6f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} -500 330 0 1 {name=l3 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -500 390 0 1 {name=l4 sig_type=std_logic lab=vss}
T {iin, about 30 um} -540 410 0 0 0.18 0.18 {}
C {devices/capa.sym} -340 360 0 0 {name=Cw2 value=6f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} -340 330 0 1 {name=l5 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -340 390 0 1 {name=l6 sig_type=std_logic lab=vss}
T {vout, about 30 um} -380 410 0 0 0.18 0.18 {}
T {Wire loads (lvs_ignore=open)} -600 290 0 0 0.22 0.22 {}
N -600 -60 -380 -60 {lab=iin}
N -380 -60 -210 -60 {lab=iin}
N -210 -60 -40 -60 {lab=iin}
N -40 -60 130 -60 {lab=iin}
N -380 -60 -380 -30 {lab=iin}
N -210 -60 -210 -30 {lab=iin}
N -40 -60 -40 -30 {lab=iin}
N 130 -60 130 -30 {lab=iin}
N -380 30 -380 60 {lab=vout}
N -210 30 -210 60 {lab=vout}
N -40 30 -40 60 {lab=vout}
N 130 30 130 60 {lab=vout}
N -380 60 -210 60 {lab=vout}
N -210 60 -40 60 {lab=vout}
N -40 60 130 60 {lab=vout}
N 130 60 400 60 {lab=vout}
