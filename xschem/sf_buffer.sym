v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 130 60 130 {}
L 4 -60 -70 -60 130 {}
L 4 60 -70 60 130 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
L 4 -80 -50 -60 -50 {}
T {vdd} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
L 4 -80 -30 -60 -30 {}
T {vss} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inp dir=in}
L 4 -80 -10 -60 -10 {}
T {inp} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=inn dir=in}
L 4 -80 10 -60 10 {}
T {inn} -55 4 0 0 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=outp dir=out}
L 4 80 -50 60 -50 {}
T {outp} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=outn dir=out}
L 4 80 -30 60 -30 {}
T {outn} 55 -36 0 1 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=pd dir=in}
L 4 -80 50 -60 50 {}
T {pd} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vref dir=in}
L 4 -80 70 -60 70 {}
T {vref} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=rdy dir=in}
L 4 -80 90 -60 90 {}
T {rdy} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=pdb dir=in}
L 4 -80 110 -60 110 {}
T {pdb} -55 104 0 0 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 135 0 0 0.2 0.2 {}
