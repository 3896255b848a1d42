v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="xschem/symbols.tcl"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 -140 0 -120 {}
T {vdd} -8 -116 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {vss} -8 104 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=pd dir=in}
L 4 -100 -80 -80 -80 {}
T {pd} -75 -86 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=pdb dir=out}
L 4 80 -80 100 -80 {}
T {pdb} 75 -86 0 1 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vbn dir=in}
L 4 -100 -40 -80 -40 {}
T {vbn} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pg dir=in}
L 4 -100 0 -80 0 {}
T {pg} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=rdy dir=out}
L 4 80 -40 100 -40 {}
T {rdy} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=rdyb dir=out}
L 4 80 0 100 0 {}
T {rdyb} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcm dir=inout}
L 4 -100 40 -80 40 {}
T {vcm} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcmt dir=inout}
L 4 -100 80 -80 80 {}
T {vcmt} -75 74 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=iin dir=inout}
L 4 80 40 100 40 {}
T {iin} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vout dir=inout}
L 4 80 80 100 80 {}
T {vout} 75 74 0 1 0.2 0.2 {}

T {@symname} -70 126 0 0 0.3 0.3 {}
T {@name} 86 -146 0 0 0.3 0.3 {}
