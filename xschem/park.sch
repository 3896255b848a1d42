v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -800 0 0 0 {name=p3 lab=pd}
C {devices/opin.sym} -480 -100 0 0 {name=p4 lab=pdb}
C {devices/ipin.sym} -440 200 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -440 -200 0 0 {name=p11 lab=pg}
C {devices/opin.sym} 800 0 0 0 {name=p6 lab=rdy}
C {devices/opin.sym} 480 -100 0 0 {name=p7 lab=rdyb}
C {devices/iopin.sym} -800 640 0 1 {name=p8 lab=vcm}
C {devices/iopin.sym} 800 640 0 0 {name=p12 lab=vcmt}
C {devices/iopin.sym} 800 820 0 0 {name=p9 lab=iin}
C {devices/iopin.sym} 800 780 0 0 {name=p10 lab=vout}
T {park: pd buffer, ready detector, park switches} -800 -700 0 0 0.4 0.4 {}
T {pd buffer (pdb), ready detector on copies of vbn and pg (rdy, rdyb), park switches holding iin at vcm and vout at vcmt while rdy is low.
Typed out by xschem/park_sch.tcl.} -800 -650 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -200 0 0 {name=Mi1p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Mi1p: 2u/0.45u, pd inverter,
drives 5 gates (about 15 fF)} -800 -480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 200 0 0 {name=Mi1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Mi1n: 1u/0.45u} -800 320 0 0 0.18 0.18 {}
T {Ready detector: Mk, a copy of vbn, pulls d down against Mq, a copy of pg at a third of Mk's current,
so the decision is a ratio of two copies of the reference and vdd does not enter it. While the start-up
kick pulls pg low, Mq wins and d stays high. While the reference is off both copies are off, and the
leakage of Mw and Mpu holds d high.} -640 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 200 0 0 {name=Mk l=16u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Mk: 3u/16u, 3/8 of the reference's diode M1
at its L: 0.71 uA at tt (0.38 at ss -20 C,
1.47 at ff 70 C)} -640 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 -200 0 0 {name=Mq l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Mq: 2u/16u, 1/8 of the reference's mirror
M3 at its L, a third of Mk. Once ready it
is all the detector draws: 0.26 uA at tt
(0.14 to 0.53)} -640 -480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -200 0 0 {name=Mpu l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -200 -200 0 0 {name=l65 sig_type=std_logic lab=pdb}
T {Mpu: 1u/0.45u, holds d
at vdd in power-down} -430 -400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -200 0 0 {name=Mw l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Mw: 10u/0.45u, gate on vdd: its leakage holds
d high while the reference is off, 19 to 94
times that of Mk at 27 and 70 C (Mpu's alone
is 2.5 to 14 times). Under 0.01 % of Mk's
current once the reference runs} -300 -480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -200 0 0 {name=Mi2p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Mi2p: 1u/0.45u,
first inverter on d} -60 -400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 200 0 0 {name=Mi2n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Mi2n: 4u/0.45u, four times Mi2p: the inverter
trips at 0.9 to 1.1 V, far under d while the
reference is off (over 2.3 V)} -100 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -200 0 0 {name=Mi3p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Mi3p: 2u/0.45u, rdyb
driver (vcr hold gates)} 60 -400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 200 0 0 {name=Mi3n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Mi3n: 1u/0.45u} 120 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -200 0 0 {name=Mi4p l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Mi4p: 0.5u/20u, weak rdy pull-up: with Cr, rdy rises
in 0.25 to 0.7 us, so the switches open slowly (release
step under 0.75 mV on 14 pF). One device: the node
between two in series would float while parked} 200 -480 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 720 130 0 0 {name=Cr model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
T {Cr: cmim 16u x 16u, 0.39 pF, sets the rdy ramp with Mi4p.
It is over ten times the gate capacitance that couples
rdyb into rdy, so rdyb's edges push rdy under 60 mV past
either rail. A pull-up slowed by its own gate alone
(0.5u/80u) pushed rdy 0.8 V above vdd, forward-biasing
its drain} 460 -420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 200 0 0 {name=Mi4n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Mi4n: 2u/0.45u, fast
pull-down: parks at once} 420 320 0 0 0.18 0.18 {}
T {Park switches: PMOS on while rdy is low; Vsg = vcm = VDD - 0.3 V.
12u/0.45u: 0.9 mV at 1.4 uA (slow), short L for small channel charge.} -640 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 700 0 0 {name=Msi l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 700 0 0 {name=l66 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 200 700 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {Msi: 12u/0.45u ng=2,
holds iin at vcm} -60 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 700 0 0 {name=Mso l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 700 0 0 {name=l68 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 400 700 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {Mso: 12u/0.45u ng=2, holds vout at vcmt, the
buffer's output (Cf discharged): the buffer, not the
pin, carries the OTA's sink current until ready} 460 680 0 0 0.18 0.18 {}
C {devices/capa.sym} -700 970 0 0 {name=Cw1 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -700 940 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 1000 0 1 {name=l71 sig_type=std_logic lab=vss}
T {vdd 40 um} -740 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} -580 970 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -580 940 0 1 {name=l72 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -580 1000 0 1 {name=l73 sig_type=std_logic lab=vss}
T {pd 10 um} -620 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} -460 970 0 0 {name=Cw3 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -460 940 0 1 {name=l74 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -460 1000 0 1 {name=l75 sig_type=std_logic lab=vss}
T {pdb 30 um
(to iref)} -500 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} -340 970 0 0 {name=Cw4 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -340 940 0 1 {name=l76 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -340 1000 0 1 {name=l77 sig_type=std_logic lab=vss}
T {vbn 20 um} -380 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} -220 970 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -220 940 0 1 {name=l78 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -220 1000 0 1 {name=l79 sig_type=std_logic lab=vss}
T {d 10 um} -260 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} -100 970 0 0 {name=Cw6 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} -100 940 0 1 {name=l80 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -100 1000 0 1 {name=l81 sig_type=std_logic lab=vss}
T {pg 20 um
(from iref)} -140 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} 20 970 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 20 940 0 1 {name=l82 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l83 sig_type=std_logic lab=vss}
T {x1 10 um} -20 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} 140 970 0 0 {name=Cw8 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 140 940 0 1 {name=l84 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 140 1000 0 1 {name=l85 sig_type=std_logic lab=vss}
T {rdyb 50 um
(to vcr)} 100 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} 260 970 0 0 {name=Cw9 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 260 940 0 1 {name=l86 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 260 1000 0 1 {name=l87 sig_type=std_logic lab=vss}
T {rdy 50 um
(to ota)} 220 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} 380 970 0 0 {name=Cw10 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 380 940 0 1 {name=l88 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l89 sig_type=std_logic lab=vss}
T {vcm 30 um} 340 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} 500 970 0 0 {name=Cw11 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 500 940 0 1 {name=l90 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l91 sig_type=std_logic lab=vss}
T {iin 20 um} 460 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} 620 970 0 0 {name=Cw12 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 620 940 0 1 {name=l92 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l93 sig_type=std_logic lab=vss}
T {vout 20 um} 580 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} 740 970 0 0 {name=Cw13 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 740 940 0 1 {name=l94 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l95 sig_type=std_logic lab=vss}
T {vcmt 20 um} 700 1020 0 0 0.18 0.18 {}
T {Wire loads (lvs_ignore=open)} -800 890 0 0 0.22 0.22 {}
N -800 -300 -560 -300 {lab=vdd}
N -560 -300 -320 -300 {lab=vdd}
N -320 -300 -160 -300 {lab=vdd}
N -160 -300 0 -300 {lab=vdd}
N 0 -300 200 -300 {lab=vdd}
N 200 -300 400 -300 {lab=vdd}
N 400 -300 600 -300 {lab=vdd}
N -800 300 -560 300 {lab=vss}
N -560 300 -320 300 {lab=vss}
N -320 300 200 300 {lab=vss}
N 200 300 400 300 {lab=vss}
N 400 300 600 300 {lab=vss}
N 600 300 720 300 {lab=vss}
N -560 -200 -560 -230 {lab=vdd}
N -560 -230 -560 -300 {lab=vdd}
N -320 -200 -320 -230 {lab=vdd}
N -320 -230 -320 -300 {lab=vdd}
N -160 -200 -160 -230 {lab=vdd}
N -160 -230 -160 -300 {lab=vdd}
N 0 -200 0 -230 {lab=vdd}
N 0 -230 0 -260 {lab=vdd}
N 0 -260 0 -300 {lab=vdd}
N -40 -200 -40 -260 {lab=vdd}
N -40 -260 0 -260 {lab=vdd}
N 200 -200 200 -230 {lab=vdd}
N 200 -230 200 -300 {lab=vdd}
N 400 -200 400 -230 {lab=vdd}
N 400 -230 400 -300 {lab=vdd}
N 600 -200 600 -230 {lab=vdd}
N 600 -230 600 -300 {lab=vdd}
N -560 200 -560 230 {lab=vss}
N -560 230 -560 300 {lab=vss}
N -320 200 -320 230 {lab=vss}
N -320 230 -320 300 {lab=vss}
N 200 200 200 230 {lab=vss}
N 200 230 200 300 {lab=vss}
N 400 200 400 230 {lab=vss}
N 400 230 400 300 {lab=vss}
N 600 200 600 230 {lab=vss}
N 600 230 600 300 {lab=vss}
N 720 160 720 300 {lab=vss}
N -800 0 -600 0 {lab=pd}
N -600 -200 -600 0 {lab=pd}
N -600 0 -600 200 {lab=pd}
N -560 -170 -560 -100 {lab=pdb}
N -560 -100 -560 170 {lab=pdb}
N -560 -100 -480 -100 {lab=pdb}
N -440 -200 -360 -200 {lab=pg}
N -440 200 -360 200 {lab=vbn}
N -320 -170 -320 0 {lab=d}
N -320 0 -320 170 {lab=d}
N -160 -170 -160 0 {lab=d}
N 0 -170 0 0 {lab=d}
N -320 0 -160 0 {lab=d}
N -160 0 0 0 {lab=d}
N 0 0 160 0 {lab=d}
N 160 -200 160 0 {lab=d}
N 160 0 160 200 {lab=d}
N 200 -170 200 0 {lab=x1}
N 200 0 200 170 {lab=x1}
N 200 0 360 0 {lab=x1}
N 360 -200 360 0 {lab=x1}
N 360 0 360 200 {lab=x1}
N 400 -170 400 -100 {lab=rdyb}
N 400 -100 400 0 {lab=rdyb}
N 400 0 400 170 {lab=rdyb}
N 400 -100 480 -100 {lab=rdyb}
N 400 0 560 0 {lab=rdyb}
N 560 -200 560 0 {lab=rdyb}
N 560 0 560 200 {lab=rdyb}
N 600 -170 600 0 {lab=rdy}
N 600 0 600 170 {lab=rdy}
N 600 0 720 0 {lab=rdy}
N 720 0 800 0 {lab=rdy}
N 720 0 720 100 {lab=rdy}
N -800 640 200 640 {lab=vcm}
N 200 640 200 670 {lab=vcm}
N 400 640 400 670 {lab=vcmt}
N 400 640 800 640 {lab=vcmt}
N 200 730 200 820 {lab=iin}
N 200 820 800 820 {lab=iin}
N 400 730 400 780 {lab=vout}
N 400 780 800 780 {lab=vout}
C {devices/lab_wire.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=d}
C {devices/lab_wire.sym} 300 0 0 0 {name=l2 sig_type=std_logic lab=x1}
