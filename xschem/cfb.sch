v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=iin}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=vss}
T {cfb: the fixed feedback capacitor Cf of the transimpedance loop, in parallel with the vcr pair.} -600 -510 0 0 0.25 0.25 {}
T {Wake budget: 4.6 R Cf_eff with Cf_eff = 3.5 pF x 1.1 + M1 gate share; phase margin from the noise-gain zero 1/(2 pi R Cf).} -600 -485 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -480 0 0 0 {name=C1 model=cap_cmim w=24.05u l=24.05u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l10 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -480 30 0 1 {name=l11 sig_type=std_logic lab=vout}
C {sg13g2_pr/cap_cmim.sym} -360 0 0 0 {name=C2 model=cap_cmim w=24.05u l=24.05u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 -30 0 1 {name=l12 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -360 30 0 1 {name=l13 sig_type=std_logic lab=vout}
C {sg13g2_pr/cap_cmim.sym} -240 0 0 0 {name=C3 model=cap_cmim w=24.05u l=24.05u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -30 0 1 {name=l14 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -240 30 0 1 {name=l15 sig_type=std_logic lab=vout}
C {sg13g2_pr/cap_cmim.sym} -120 0 0 0 {name=C4 model=cap_cmim w=24.05u l=24.05u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 -30 0 1 {name=l16 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -120 30 0 1 {name=l17 sig_type=std_logic lab=vout}
T {Cf 3.5 pF at tt (3.85 wcs, 3.15 bcs) as four 24.05 um square MIM units, the largest the
generator draws; PLUS (top plate) on iin, the quiet node; bottom plate on vout} -540 60 0 0 0.18 0.18 {}
C {devices/capa.sym} 260 0 0 0 {name=Cw1 value=6f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l3 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 260 30 0 1 {name=l4 sig_type=std_logic lab=vss}
T {wire load: iin, about 30 um} 200 60 0 0 0.18 0.18 {}
C {devices/capa.sym} 520 0 0 0 {name=Cw2 value=6f footprint=1206 device="wire load" lvs_ignore=open m=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 520 30 0 1 {name=l6 sig_type=std_logic lab=vss}
T {wire load: vout, about 30 um} 460 60 0 0 0.18 0.18 {}
