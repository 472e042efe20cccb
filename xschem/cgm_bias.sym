v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 60 60 60 {}
L 4 -60 -40 -60 60 {}
L 4 60 -40 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vdd dir=inout}
L 4 -80 -20 -60 -20 {}
T {vdd} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
T {vss} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pd dir=in}
L 4 -80 20 -60 20 {}
T {pd} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=pdb dir=out}
L 4 80 -20 60 -20 {}
T {pdb} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbn dir=out}
L 4 80 0 60 0 {}
T {vbn} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vbp dir=out}
L 4 80 20 60 20 {}
T {vbp} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=rdy dir=out}
L 4 80 40 60 40 {}
T {rdy} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=rdyb dir=out}
L 4 80 60 60 60 {}
T {rdyb} 55 54 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd_timer dir=inout}
L 4 -80 40 -60 40 {}
T {vdd_timer} -55 34 0 0 0.15 0.15 {}
T {@symname} -40 -60 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
