v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=pd}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=pdb}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 -450 0 0 {name=p11 lab=pg}
C {devices/opin.sym} -400 -420 0 0 {name=p6 lab=rdy}
C {devices/opin.sym} -400 -390 0 0 {name=p7 lab=rdyb}
C {devices/iopin.sym} -400 -360 0 0 {name=p8 lab=vcm}
C {devices/iopin.sym} -400 -330 0 0 {name=p9 lab=iin}
C {devices/iopin.sym} -400 -300 0 0 {name=p10 lab=vout}
T {park: pd buffer (pdb), ready detector on copies of vbn and pg (rdy, rdyb), park switches holding iin and vout at vcm while rdy is low.} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=Mi1p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Mi1p: 2u/0.45u, pd inverter, drives 5 gates (about 15 fF)} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=Mi1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Mi1n: 1u/0.45u} 40 -120 0 0 0.2 0.2 {}
T {Ready detector: Mk, a copy of vbn, pulls d down against Mq, a copy of pg at a third of Mk's current, so the decision is a ratio of two copies of the reference and vdd does not enter it. While the start-up kick pulls pg low, Mq wins and d stays high. While the reference is off both copies are off, and the leakage of Mw and Mpu holds d high.} -400 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=Mk l=16u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Mk: 3u/16u, 3/8 of the reference's diode M1 at its L: 0.71 uA at tt (0.38 at ss -20 C, 1.47 at ff 70 C)} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=Mq l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 1 {name=l17 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 380 400 0 0 {name=l18 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 370 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {Mq: 2u/16u, 1/8 of the reference's mirror M3 at its L, a third of Mk. Once ready it is all the detector draws: 0.26 uA at tt (0.14 to 0.53)} 440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=Mpu l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 1 {name=l25 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 780 400 0 0 {name=l26 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 820 370 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {Mpu: 1u/0.45u, holds d at vdd in power-down} 840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=Mw l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l13 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 780 600 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 570 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 600 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {Mw: 10u/0.45u, gate on vdd: its leakage holds d high while the reference is off, 19 to 94 times that of Mk at 27 and 70 C (Mpu's alone is 2.5 to 14 times). Under 0.01 % of Mk's current once the reference runs} 840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=Mi2p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l29 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {Mi2p: 1u/0.45u, first inverter on d} 1240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=Mi2n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l33 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l34 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Mi2n: 4u/0.45u, four times Mi2p: the inverter trips at 0.9 to 1.1 V, far under d while the reference is off (over 2.3 V)} 1240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=Mi3p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l37 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l38 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {Mi3p: 2u/0.45u, rdyb driver (vcr hold gates)} 1640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 500 0 0 {name=Mi3n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l41 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l42 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Mi3n: 1u/0.45u} 1640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 100 0 0 {name=Mi4p l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l45 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l46 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {Mi4p: 0.5u/20u, weak rdy pull-up: with Cr, rdy rises in 0.25 to 0.7 us, so the switches open slowly (release step under 0.75 mV on 14 pF). One device: the node between two in series would float while parked} 2040 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=Cr model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 1 {name=l49 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2400 330 0 1 {name=l50 sig_type=std_logic lab=vss}
T {Cr: cmim 16u x 16u, 0.39 pF, sets the rdy ramp with Mi4p. It is over ten times the gate capacitance that couples rdyb into rdy, so rdyb's edges push rdy under 60 mV past either rail. A pull-up slowed by its own gate alone (0.5u/80u) pushed rdy 0.8 V above vdd, forward-biasing its drain} 2440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 500 0 0 {name=Mi4n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l53 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l54 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Mi4n: 2u/0.45u, fast pull-down: parks at once} 2040 480 0 0 0.2 0.2 {}
T {Park switches: PMOS on while rdy is low; Vsg = vcm = VDD - 0.3 V. 12u/0.45u: 0.9 mV at 1.4 uA (slow), short L for small channel charge.} -400 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=Msi l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l57 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l58 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 20 970 0 1 {name=l59 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {Msi: 12u/0.45u ng=2, holds iin at vcm} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=Mso l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l61 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l62 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 420 970 0 1 {name=l63 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {Mso: 12u/0.45u ng=2, holds vout at vcm (Cf discharged)} 440 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -600 0 0 {name=Cw1 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1200 -630 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -570 0 1 {name=l66 sig_type=std_logic lab=vss}
T {vdd 40 um} 1220 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 -600 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l67 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l68 sig_type=std_logic lab=vss}
T {pd 10 um} 1340 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 -600 0 0 {name=Cw3 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1440 -630 0 1 {name=l69 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1440 -570 0 1 {name=l70 sig_type=std_logic lab=vss}
T {pdb 30 um (to iref)} 1460 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 -600 0 0 {name=Cw4 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1560 -630 0 1 {name=l71 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1560 -570 0 1 {name=l72 sig_type=std_logic lab=vss}
T {vbn 20 um} 1580 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 -600 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1680 -630 0 1 {name=l73 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1680 -570 0 1 {name=l74 sig_type=std_logic lab=vss}
T {d 10 um} 1700 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -600 0 0 {name=Cw6 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1800 -630 0 1 {name=l75 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1800 -570 0 1 {name=l76 sig_type=std_logic lab=vss}
T {pg 20 um (from iref)} 1820 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2040 -600 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2040 -630 0 1 {name=l79 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2040 -570 0 1 {name=l80 sig_type=std_logic lab=vss}
T {x1 10 um} 2060 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2160 -600 0 0 {name=Cw8 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2160 -630 0 1 {name=l81 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 2160 -570 0 1 {name=l82 sig_type=std_logic lab=vss}
T {rdyb 50 um (to vcr)} 2180 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2280 -600 0 0 {name=Cw9 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2280 -630 0 1 {name=l83 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2280 -570 0 1 {name=l84 sig_type=std_logic lab=vss}
T {rdy 50 um (to ota)} 2300 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 -600 0 0 {name=Cw10 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2520 -630 0 1 {name=l87 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2520 -570 0 1 {name=l88 sig_type=std_logic lab=vss}
T {vcm 30 um} 2540 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2640 -600 0 0 {name=Cw11 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2640 -630 0 1 {name=l89 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 2640 -570 0 1 {name=l90 sig_type=std_logic lab=vss}
T {iin 20 um} 2660 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2760 -600 0 0 {name=Cw12 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2760 -630 0 1 {name=l91 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2760 -570 0 1 {name=l92 sig_type=std_logic lab=vss}
T {vout 20 um} 2780 -610 0 0 0.2 0.2 {}
