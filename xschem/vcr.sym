v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 150 {}
B 5 -102.5 7.5 -97.5 12.5 {name=iin dir=inout}
L 4 -100 10 -80 10 {}
T {iin} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vout dir=inout}
L 4 -100 30 -80 30 {}
T {vout} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vc dir=in}
L 4 -100 50 -80 50 {}
T {vc} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vbn dir=in}
L 4 -100 70 -80 70 {}
T {vbn} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=rdyb dir=in}
L 4 -100 90 -80 90 {}
T {rdyb} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vss dir=inout}
L 4 -100 110 -80 110 {}
T {vss} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vcm dir=inout}
L 4 -100 130 -80 130 {}
T {vcm} -75 124 0 0 0.2 0.2 {}
T {@symname} -40 160 0 0 0.3 0.3 {}
T {@name} -40 -30 0 0 0.3 0.3 {}
