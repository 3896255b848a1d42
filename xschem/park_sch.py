# Park schematic
#
# Usage: python3 xschem/park_sch.py
# Types out xschem/park.sch: the devices, their notes and the wires, placed by hand below.

import os

HERE = os.path.dirname(os.path.abspath(__file__))

# Wire loads: name, value, net, note
WIRE_LOADS = [
    ("Cw1", "8f", "vdd", "vdd 40 um"), ("Cw2", "2f", "pd", "pd 10 um"),
    ("Cw3", "6f", "pdb", "pdb 30 um (to iref)"), ("Cw4", "4f", "vbn", "vbn 20 um"),
    ("Cw5", "2f", "d", "d 10 um"), ("Cw6", "4f", "pg", "pg 20 um (from iref)"),
    ("Cw7", "2f", "x1", "x1 10 um"), ("Cw8", "10f", "rdyb", "rdyb 50 um (to vcr)"),
    ("Cw9", "10f", "rdy", "rdy 50 um (to ota)"), ("Cw10", "6f", "vcm", "vcm 30 um"),
    ("Cw11", "4f", "iin", "iin 20 um"), ("Cw12", "4f", "vout", "vout 20 um"),
    ("Cw13", "4f", "vcmt", "vcmt 20 um"),
]

# Wires: x1 y1 x2 y2 net
WIRES = """
-800 -300 -560 -300 vdd
-560 -300 -320 -300 vdd
-320 -300 -160 -300 vdd
-160 -300 0 -300 vdd
0 -300 200 -300 vdd
200 -300 400 -300 vdd
400 -300 600 -300 vdd
-800 300 -560 300 vss
-560 300 -320 300 vss
-320 300 200 300 vss
200 300 400 300 vss
400 300 600 300 vss
600 300 720 300 vss
-560 -200 -560 -230 vdd
-560 -230 -560 -300 vdd
-320 -200 -320 -230 vdd
-320 -230 -320 -300 vdd
-160 -200 -160 -230 vdd
-160 -230 -160 -300 vdd
0 -200 0 -230 vdd
0 -230 0 -260 vdd
0 -260 0 -300 vdd
-40 -200 -40 -260 vdd
-40 -260 0 -260 vdd
200 -200 200 -230 vdd
200 -230 200 -300 vdd
400 -200 400 -230 vdd
400 -230 400 -300 vdd
600 -200 600 -230 vdd
600 -230 600 -300 vdd
-560 200 -560 230 vss
-560 230 -560 300 vss
-320 200 -320 230 vss
-320 230 -320 300 vss
200 200 200 230 vss
200 230 200 300 vss
400 200 400 230 vss
400 230 400 300 vss
600 200 600 230 vss
600 230 600 300 vss
720 160 720 300 vss
-800 0 -600 0 pd
-600 -200 -600 0 pd
-600 0 -600 200 pd
-560 -170 -560 -100 pdb
-560 -100 -560 170 pdb
-560 -100 -480 -100 pdb
-440 -200 -360 -200 pg
-440 200 -360 200 vbn
-320 -170 -320 0 d
-320 0 -320 170 d
-160 -170 -160 0 d
0 -170 0 0 d
-320 0 -160 0 d
-160 0 0 0 d
0 0 160 0 d
160 -200 160 0 d
160 0 160 200 d
200 -170 200 0 x1
200 0 200 170 x1
200 0 360 0 x1
360 -200 360 0 x1
360 0 360 200 x1
400 -170 400 -100 rdyb
400 -100 400 0 rdyb
400 0 400 170 rdyb
400 -100 480 -100 rdyb
400 0 560 0 rdyb
560 -200 560 0 rdyb
560 0 560 200 rdyb
600 -170 600 0 rdy
600 0 600 170 rdy
600 0 720 0 rdy
720 0 800 0 rdy
720 0 720 100 rdy
-800 640 200 640 vcm
200 640 200 670 vcm
400 640 400 670 vcmt
400 640 800 640 vcmt
200 730 200 820 iin
200 820 800 820 iin
400 730 400 780 vout
400 780 800 780 vout
"""

label_index = [65]


def label(x, y, net, flip=1):
    """One lab_pin; flip 1 puts the text right of the pin"""
    index = label_index[0]
    label_index[0] += 1
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index} sig_type=std_logic lab={net}}}\n"


def main():
    # Header, pins and devices with their notes, in the netlist's order
    text = """v {xschem version=3.4.6 file_version=1.2}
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
Typed out by xschem/park_sch.py.} -800 -650 0 0 0.22 0.22 {}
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
""" + label(-200, -200, "pdb", 0) + """T {Mpu: 1u/0.45u, holds d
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
""" + label(160, 700, "rdy", 0) + label(200, 700, "vdd") + """T {Msi: 12u/0.45u ng=2,
holds iin at vcm} -60 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 700 0 0 {name=Mso l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
""" + label(360, 700, "rdy", 0) + label(400, 700, "vdd") + """T {Mso: 12u/0.45u ng=2, holds vout at vcmt, the
buffer's output (Cf discharged): the buffer, not the
pin, carries the OTA's sink current until ready} 460 680 0 0 0.18 0.18 {}
"""

    # Wire loads in a row along the bottom
    x = -700
    for name, value, net, note in WIRE_LOADS:
        text += (f'C {{devices/capa.sym}} {x} 970 0 0 {{name={name} m=1 value={value} '
                 f'footprint=1206 device="wire load" lvs_ignore=open}}\n')
        text += label(x, 940, net) + label(x, 1000, "vss")
        note = note.replace(" (", "\n(")
        text += f"T {{{note}}} {x - 40} 1020 0 0 0.18 0.18 {{}}\n"
        x += 120
    text += "T {Wire loads (lvs_ignore=open)} -800 890 0 0 0.22 0.22 {}\n"

    # Wires and the names of the inner nets
    for line in WIRES.strip().splitlines():
        x1, y1, x2, y2, net = line.split()
        text += f"N {x1} {y1} {x2} {y2} {{lab={net}}}\n"
    text += "C {devices/lab_wire.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=d}\n"
    text += "C {devices/lab_wire.sym} 300 0 0 0 {name=l2 sig_type=std_logic lab=x1}\n"

    path = os.path.join(HERE, "park.sch")
    with open(path, "w") as out:
        out.write(text)
    print(f"park_sch: wrote {path}")


if __name__ == "__main__":
    main()
