v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 230 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
L 4 -80 10 -60 10 {}
T {vdd} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
L 4 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=pd dir=in}
L 4 -80 50 -60 50 {}
T {pd} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=pdb dir=out}
L 4 -80 70 -60 70 {}
T {pdb} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vbn dir=in}
L 4 -80 90 -60 90 {}
T {vbn} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=pg dir=in}
L 4 -80 110 -60 110 {}
T {pg} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=rdy dir=out}
L 4 -80 130 -60 130 {}
T {rdy} -55 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=rdyb dir=out}
L 4 -80 150 -60 150 {}
T {rdyb} -55 144 0 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=vcm dir=inout}
L 4 -80 170 -60 170 {}
T {vcm} -55 164 0 0 0.2 0.2 {}
B 5 -82.5 187.5 -77.5 192.5 {name=iin dir=inout}
L 4 -80 190 -60 190 {}
T {iin} -55 184 0 0 0.2 0.2 {}
B 5 -82.5 207.5 -77.5 212.5 {name=vout dir=inout}
L 4 -80 210 -60 210 {}
T {vout} -55 204 0 0 0.2 0.2 {}
T {@symname} -40 235 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
