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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} -8 -56 0 0 0.2 0.2 {}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
L 4 40 60 40 80 {}
T {vss} 32 44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vcm dir=in}
L 4 -100 -20 -80 -20 {}
T {vcm} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=fb dir=in}
L 4 -100 20 -80 20 {}
T {fb} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vbn dir=in}
L 4 -40 60 -40 80 {}
T {vbn} -48 44 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=pdb dir=in}
L 4 0 60 0 80 {}
T {pdb} -8 44 0 0 0.2 0.2 {}

T {@symname} -70 66 0 0 0.3 0.3 {}
T {@name} 86 -86 0 0 0.3 0.3 {}
