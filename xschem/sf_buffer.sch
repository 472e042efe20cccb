v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inp side} 20 -400 0 0 0.3 0.3 {}
T {inn side} 820 -400 0 0 0.3 0.3 {}
N 0 -300 1500 -300 {}
N 0 400 1500 400 {}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 400 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -80 0 0 {name=p3 lab=inp}
C {ipin.sym} 800 -80 0 0 {name=p4 lab=inn}
C {opin.sym} 700 0 0 0 {name=p5 lab=outp}
C {opin.sym} 1500 0 0 0 {name=p6 lab=outn}
C {ipin.sym} 160 160 0 0 {name=p7 lab=vbn}
C {ipin.sym} 0 -200 0 0 {name=p8 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 80 -200 0 0 {name=M1 L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {10/0.35: drain switch, open in PD. L 0.35
because 0.15 leaks at ff_hot with Vgs = 0} 160 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 80 -80 0 0 {name=M2 L=0.9 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {40/0.9 nf 4 native follower: conducts at Vgs = 0,
hence the switch; L 0.9 is the top of its model bins} 250 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/0.15: holds
outp at vss in PD} -120 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M5 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M7 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M8 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 x 6/1: vbn units, 50 uA for the 1 pF load} 220 250 0 0 0.2 0.2 {}
N 100 -300 100 -230 {}
N 100 -200 120 -200 {}
N 120 -200 120 -300 {}
N 0 -200 60 -200 {}
N 100 -170 100 -150 {}
N 100 -150 100 -110 {}
C {lab_wire.sym} 100 -130 0 0 {name=l1 lab=dp}
N 100 -150 180 -150 {}
C {capa.sym} 180 -120 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 180 -90 0 0 {name=l2 lab=vss}
N 0 -80 60 -80 {}
N 100 -80 140 -80 {}
N 140 -80 140 400 {}
N 100 -50 100 0 {}
N 100 0 100 70 {}
N 100 0 700 0 {}
N 220 0 220 70 {}
N 320 0 320 70 {}
N 420 0 420 70 {}
N 520 0 520 70 {}
N 620 0 620 70 {}
N 100 130 100 400 {}
N 100 100 120 100 {}
N 120 100 120 400 {}
N 40 100 60 100 {}
C {lab_pin.sym} 40 100 0 0 {name=l3 lab=pd}
N 220 130 220 400 {}
N 320 130 320 400 {}
N 420 130 420 400 {}
N 520 130 520 400 {}
N 620 130 620 400 {}
N 220 100 240 100 {}
N 240 100 240 400 {}
N 320 100 340 100 {}
N 340 100 340 400 {}
N 420 100 440 100 {}
N 440 100 440 400 {}
N 520 100 540 100 {}
N 540 100 540 400 {}
N 620 100 640 100 {}
N 640 100 640 400 {}
N 180 100 180 160 {}
N 280 100 280 160 {}
N 380 100 380 160 {}
N 480 100 480 160 {}
N 580 100 580 160 {}
N 160 160 580 160 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=M9 L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M1} 960 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 880 -80 0 0 {name=M10 L=0.9 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {as M2} 1050 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M3} 760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M12 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M13 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M14 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M15 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M16 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M4 to M8} 1020 250 0 0 0.2 0.2 {}
N 900 -300 900 -230 {}
N 900 -200 920 -200 {}
N 920 -200 920 -300 {}
N 840 -200 860 -200 {}
C {lab_pin.sym} 840 -200 0 0 {name=l4 lab=pd}
N 900 -170 900 -150 {}
N 900 -150 900 -110 {}
C {lab_wire.sym} 900 -130 0 0 {name=l5 lab=dn}
N 900 -150 980 -150 {}
C {capa.sym} 980 -120 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 980 -90 0 0 {name=l6 lab=vss}
N 800 -80 860 -80 {}
N 900 -80 940 -80 {}
N 940 -80 940 400 {}
N 900 -50 900 0 {}
N 900 0 900 70 {}
N 900 0 1500 0 {}
N 1020 0 1020 70 {}
N 1120 0 1120 70 {}
N 1220 0 1220 70 {}
N 1320 0 1320 70 {}
N 1420 0 1420 70 {}
N 900 130 900 400 {}
N 900 100 920 100 {}
N 920 100 920 400 {}
N 840 100 860 100 {}
C {lab_pin.sym} 840 100 0 0 {name=l7 lab=pd}
N 1020 130 1020 400 {}
N 1120 130 1120 400 {}
N 1220 130 1220 400 {}
N 1320 130 1320 400 {}
N 1420 130 1420 400 {}
N 1020 100 1040 100 {}
N 1040 100 1040 400 {}
N 1120 100 1140 100 {}
N 1140 100 1140 400 {}
N 1220 100 1240 100 {}
N 1240 100 1240 400 {}
N 1320 100 1340 100 {}
N 1340 100 1340 400 {}
N 1420 100 1440 100 {}
N 1440 100 1440 400 {}
N 980 100 980 160 {}
N 1080 100 1080 160 {}
N 1180 100 1180 160 {}
N 1280 100 1280 160 {}
N 1380 100 1380 160 {}
N 960 160 1380 160 {}
C {lab_pin.sym} 960 160 0 0 {name=l8 lab=vbn}
