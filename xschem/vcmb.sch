v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcmb: unity-gain buffer of vcm for the tap's return (sg13_hv)} -600 -340 0 0 0.4 0.4 {}
T {x1 = stage-1 output, d2 = mirror diode, z = Rz/Cc node; fb is tied to out in the top cell.
The output only sources: the tap's current leaves it toward vout.} -600 -290 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -80 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 480 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -600 120 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -600 200 0 0 {name=p4 lab=fb}
C {devices/opin.sym} 1300 290 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -600 340 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -600 -140 0 0 {name=p7 lab=pdb}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 200 0 0 {name=M1 l=12u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M1/M2 input pair, 160u/12u (16 fingers): 1920 um2
each for 1/f noise, which reaches vout as 1.22 times
the buffer's own (Ra/Rb); 0.95 uA each. M2 matched
to M1, separate instance (own mismatch draw)} -560 360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 200 0 0 {name=M2 l=12u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -100 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 0 0 1 {name=M3 l=20u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M3/M4 mirror load, 40u/20u: twice the OTA's L
halves the mirror's share of the input noise.
M4 matched to M3, separate instance} -560 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 0 0 0 {name=M4 l=20u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 340 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M5 tail: one 2u/4u reference unit,
1.9 uA at tt; a low gm1 keeps the
crossover under M6's output pole} 120 330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 60 0 0 {name=M6 l=2u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M6 output, 48u/2u: sources M7's 5.7 uA plus
the tap's current, up to 22 uA at the crest
(rhigh at bcs), and up to 40 uA while not ready,
when the park switch hangs vout on it; VSD 0.3 V} 1200 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 360 0 0 {name=M7 l=4u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M7 sink: 3 fingers of the 2u/4u unit, 5.7 uA
at tt: at dark, when the tap carries nothing,
gm6 sets the output pole against the input
pair's gate on fb; 1.9 uA gave 31 to 40 deg} 1200 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -20 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 240 -20 0 0 {name=l30 sig_type=std_logic lab=pdb}
T {M8 hold, 1u/0.5u: pdb low (power-down) pulls x1
to vdd, so M6 is off; the buffer runs as soon as
the reference does, ahead of rdy} 140 -190 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 400 130 0 0 {name=Rz w=1e-6 l=22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {Rz nulling resistor, 1u x 22u (~30 kOhm tt):
over 1/gm6 at M6's least current, so the
zero stays in the left half-plane} 560 80 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 230 0 0 {name=Cc1 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 590 230 0 0 {name=Cc2 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 230 0 0 {name=Cc3 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 930 230 0 0 {name=Cc4 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
T {Cc Miller, four 24u x 24u units (3.5 pF):
crossover 0.3 to 0.8 MHz; bottom plates
on the low-impedance out} 420 310 0 0 0.18 0.18 {}
C {devices/capa.sym} -500 640 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -500 610 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 670 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/capa.sym} -380 640 0 0 {name=Cw2 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -380 610 0 1 {name=l39 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -380 670 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} -260 640 0 0 {name=Cw3 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -260 610 0 1 {name=l41 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -260 670 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} -140 640 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -140 610 0 1 {name=l43 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -140 670 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} -20 640 0 0 {name=Cw5 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -20 610 0 1 {name=l45 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 670 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 100 640 0 0 {name=Cw6 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 100 610 0 1 {name=l47 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 100 670 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 220 640 0 0 {name=Cw7 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 220 610 0 1 {name=l49 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 220 670 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/capa.sym} 340 640 0 0 {name=Cw8 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 340 610 0 1 {name=l51 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 340 670 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/capa.sym} 460 640 0 0 {name=Cw9 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 460 610 0 1 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 670 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/capa.sym} 580 640 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 580 610 0 1 {name=l55 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 580 670 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Wire loads (lvs_ignore=open): 2 fF per 10 um of estimated route, at least 1 fF a net} -560 560 0 0 0.2 0.2 {}
N -600 -80 -100 -80 {lab=vdd}
N -100 -80 100 -80 {lab=vdd}
N 100 -80 280 -80 {lab=vdd}
N 280 -80 1100 -80 {lab=vdd}
N -100 -80 -100 -30 {lab=vdd}
N -100 0 -100 -30 {lab=vdd}
N 100 -80 100 -30 {lab=vdd}
N 100 0 100 -30 {lab=vdd}
N 280 -80 280 -50 {lab=vdd}
N 280 -20 280 -50 {lab=vdd}
N 1100 -80 1100 30 {lab=vdd}
N 1100 60 1100 30 {lab=vdd}
N -60 0 60 0 {lab=d2}
N -60 0 -60 80 {lab=d2}
N -60 80 -100 80 {lab=d2}
N -100 30 -100 80 {lab=d2}
N -100 80 -100 170 {lab=d2}
N 100 30 100 60 {lab=x1}
N 100 60 100 170 {lab=x1}
N 100 60 280 60 {lab=x1}
N 280 60 400 60 {lab=x1}
N 400 60 1060 60 {lab=x1}
N 280 10 280 60 {lab=x1}
N 400 60 400 100 {lab=x1}
N 400 160 400 200 {lab=z}
N 400 200 930 200 {lab=z}
N 420 260 420 290 {lab=out}
N 590 260 590 290 {lab=out}
N 760 260 760 290 {lab=out}
N 930 260 930 290 {lab=out}
N 420 290 1100 290 {lab=out}
N 1100 90 1100 290 {lab=out}
N 1100 290 1100 330 {lab=out}
N 1100 290 1300 290 {lab=out}
N -600 200 -140 200 {lab=fb}
N -600 120 20 120 {lab=vcm}
N 20 120 20 200 {lab=vcm}
N 20 200 60 200 {lab=vcm}
N -100 230 -100 280 {lab=tail}
N 100 230 100 280 {lab=tail}
N -100 280 0 280 {lab=tail}
N 0 280 100 280 {lab=tail}
N 0 280 0 310 {lab=tail}
N 0 340 0 370 {lab=vss}
N 0 370 0 480 {lab=vss}
N 1100 360 1100 390 {lab=vss}
N 1100 390 1100 480 {lab=vss}
N -600 480 0 480 {lab=vss}
N 0 480 1100 480 {lab=vss}
N -600 340 -80 340 {lab=vbn}
N -80 340 -40 340 {lab=vbn}
N -80 340 -80 440 {lab=vbn}
N -80 440 1040 440 {lab=vbn}
N 1040 440 1040 360 {lab=vbn}
N 1040 360 1060 360 {lab=vbn}
C {devices/lab_wire.sym} 800 60 0 0 {name=l1 sig_type=std_logic lab=x1}
C {devices/lab_wire.sym} 30 0 0 0 {name=l2 sig_type=std_logic lab=d2}
C {devices/lab_wire.sym} 60 280 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 500 200 0 0 {name=l5 sig_type=std_logic lab=z}
