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
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=iin dir=inout}
L 4 -80 0 -60 0 {}
T {iin} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vout dir=inout}
L 4 60 0 80 0 {}
T {vout} 55 -6 0 1 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} -8 24 0 0 0.2 0.2 {}
L 4 -60 0 -5 0 {}
L 4 5 0 60 0 {}
L 4 -5 -20 -5 20 {}
L 4 5 -20 5 20 {}
T {@symname} -50 46 0 0 0.3 0.3 {}
T {@name} 66 -66 0 0 0.3 0.3 {}
