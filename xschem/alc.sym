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
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 4 0 -160 0 -140 {}
T {vdd} -8 -136 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 140 0 160 {}
T {vss} -8 124 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=iin dir=inout}
L 4 80 60 100 60 {}
T {iin} 75 54 0 1 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vout dir=in}
L 4 -100 -100 -80 -100 {}
T {vout} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vcm dir=in}
L 4 -100 -60 -80 -60 {}
T {vcm} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vcmt dir=in}
L 4 -100 -20 -80 -20 {}
T {vcmt} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=amb dir=in}
L 4 -100 20 -80 20 {}
T {amb} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=rdyb dir=in}
L 4 -100 60 -80 60 {}
T {rdyb} -75 54 0 0 0.2 0.2 {}
B 5 -42.5 157.5 -37.5 162.5 {name=vbn dir=in}
L 4 -40 140 -40 160 {}
T {vbn} -48 124 0 0 0.2 0.2 {}
B 5 37.5 157.5 42.5 162.5 {name=pg dir=in}
L 4 40 140 40 160 {}
T {pg} 32 124 0 0 0.2 0.2 {}

T {@symname} -70 146 0 0 0.3 0.3 {}
T {@name} 86 -166 0 0 0.3 0.3 {}
