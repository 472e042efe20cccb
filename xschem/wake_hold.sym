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
L 4 -60 90 60 90 {}
L 4 -60 -70 -60 90 {}
L 4 60 -70 60 90 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
L 4 -80 -50 -60 -50 {}
T {vdd} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
L 4 -80 -30 -60 -30 {}
T {vss} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=pd dir=in}
L 4 -80 -10 -60 -10 {}
T {pd} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=rdy dir=in}
L 4 -80 10 -60 10 {}
T {rdy} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vbn dir=in}
L 4 -80 30 -60 30 {}
T {vbn} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vref dir=in}
L 4 -80 50 -60 50 {}
T {vref} -55 44 0 0 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=vcopy dir=out}
L 4 80 -50 60 -50 {}
T {vcopy} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vnode2 dir=out}
L 4 80 -30 60 -30 {}
T {vnode2} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=cmc1 dir=inout}
L 4 80 -10 60 -10 {}
T {cmc1} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=cmc2 dir=inout}
L 4 80 10 60 10 {}
T {cmc2} 55 4 0 1 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 95 0 0 0.2 0.2 {}
