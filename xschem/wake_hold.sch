v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable: en = NOR(pd, rdy)} -40 -780 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -660 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 -560 0 0 {name=p4 lab=rdy}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=vref}
C {opin.sym} -300 -440 0 0 {name=p7 lab=vcopy}
C {opin.sym} -300 -400 0 0 {name=p8 lab=vnode2}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MNP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -620 0 0 {name=MNP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -520 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -520 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -620 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -520 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum logic; enb = NOT en} 380 -700 0 0 0.2 0.2 {}
N 20 -730 20 -750 {}
C {lab_pin.sym} 20 -750 0 1 {name=l1 lab=vdd}
N 20 -700 40 -700 {}
C {lab_pin.sym} 40 -700 0 1 {name=l2 lab=vdd}
N -20 -700 -40 -700 {}
C {lab_pin.sym} -40 -700 0 0 {name=l3 lab=pd}
N 20 -670 20 -650 {}
C {lab_wire.sym} 20 -660 0 0 {name=l4 lab=nmid}
N 20 -620 40 -620 {}
C {lab_pin.sym} 40 -620 0 1 {name=l5 lab=vdd}
N -20 -620 -40 -620 {}
C {lab_pin.sym} -40 -620 0 0 {name=l6 lab=rdy}
N 20 -590 20 -570 {}
N 20 -570 20 -550 {}
N 20 -570 140 -570 {}
N 140 -570 140 -550 {}
N 140 -570 240 -570 {}
C {lab_wire.sym} 80 -570 0 0 {name=l7 lab=en}
N 20 -490 20 -470 {}
C {lab_pin.sym} 20 -470 0 0 {name=l8 lab=vss}
N 20 -520 40 -520 {}
C {lab_pin.sym} 40 -520 0 1 {name=l9 lab=vss}
N -20 -520 -40 -520 {}
C {lab_pin.sym} -40 -520 0 0 {name=l10 lab=pd}
N 140 -490 140 -470 {}
C {lab_pin.sym} 140 -470 0 0 {name=l11 lab=vss}
N 140 -520 160 -520 {}
C {lab_pin.sym} 160 -520 0 1 {name=l12 lab=vss}
N 100 -520 80 -520 {}
C {lab_pin.sym} 80 -520 0 0 {name=l13 lab=rdy}
N 240 -570 240 -520 {}
N 240 -620 240 -570 {}
N 240 -620 280 -620 {}
N 240 -520 280 -520 {}
N 320 -650 320 -670 {}
C {lab_pin.sym} 320 -670 0 1 {name=l14 lab=vdd}
N 320 -620 340 -620 {}
C {lab_pin.sym} 340 -620 0 1 {name=l15 lab=vdd}
N 320 -590 320 -570 {}
N 320 -570 320 -550 {}
N 320 -570 400 -570 {}
C {lab_pin.sym} 400 -570 0 1 {name=l16 lab=enb}
N 320 -490 320 -470 {}
C {lab_pin.sym} 320 -470 0 0 {name=l17 lab=vss}
N 320 -520 340 -520 {}
C {lab_pin.sym} 340 -520 0 1 {name=l18 lab=vss}
T {own bias, live as soon as PD falls} -40 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MBS L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/0.35 switch: L 0.35
for low leakage at ff_hot} 80 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 20 -180 0 0 {name=RB L=243 model=res_high_po_0p69 spiceprefix=X mult=1}
T {about 120 kohm: 10 uA at tt, 6 to 14 uA over the corners.
vbn comes up only with the reference, too late for the hold} 80 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MBD L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 -60 0 0 {name=MBO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/1 diode; MBO holds nb at vss
in PD and after rdy} 220 -40 0 0 0.2 0.2 {}
N 20 -310 20 -330 {}
C {lab_pin.sym} 20 -330 0 1 {name=l19 lab=vdd}
N 20 -280 40 -280 {}
C {lab_pin.sym} 40 -280 0 1 {name=l20 lab=vdd}
N -20 -280 -40 -280 {}
C {lab_pin.sym} -40 -280 0 0 {name=l21 lab=enb}
N 20 -250 20 -210 {}
C {lab_wire.sym} 20 -230 0 0 {name=l22 lab=rtop}
N 0 -180 -20 -180 {}
C {lab_pin.sym} -20 -180 0 0 {name=l23 lab=vss}
N 20 -150 20 -110 {}
N 20 -110 20 -90 {}
N -40 -110 20 -110 {}
N -40 -110 -40 -60 {}
N -40 -60 -20 -60 {}
N 20 -110 180 -110 {}
N 180 -110 180 -90 {}
C {lab_wire.sym} 100 -110 0 0 {name=l24 lab=nb}
N 20 -30 20 -10 {}
C {lab_pin.sym} 20 -10 0 0 {name=l25 lab=vss}
N 20 -60 40 -60 {}
C {lab_pin.sym} 40 -60 0 1 {name=l26 lab=vss}
N 180 -30 180 -10 {}
C {lab_pin.sym} 180 -10 0 0 {name=l27 lab=vss}
N 180 -60 200 -60 {}
C {lab_pin.sym} 200 -60 0 1 {name=l28 lab=vss}
N 140 -60 120 -60 {}
C {lab_pin.sym} 120 -60 0 0 {name=l29 lab=enb}
T {vcopy: copy of vref for node 1 and the outputs} 480 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -300 0 0 {name=MPO1 L=1 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=MPA1 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MPB1 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -300 0 0 {name=MPM1 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -100 0 0 {name=MA1 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=MB1 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MT1 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MNO1 L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNM1 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -440 0 0 {name=MUA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -440 0 0 {name=MUB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 140 0 0 {name=MUM1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {60/1 and 30/1: five times the 12/1
and 6/1 diodes, up to 300 uA each way.
L 1, because at L 0.5 the mirrors' Vds
mismatch put vcopy 13 mV under vref} 340 -250 0 0 0.2 0.2 {}
T {lvt 10/0.5 pair: headroom at 0.9 V
in; tail 12/1, 60 uA at tt} 700 90 0 0 0.2 0.2 {}
T {pull-ups and pull-down hold
the mirrors off in PD and after rdy} 960 -500 0 0 0.2 0.2 {}
N 580 -330 580 -350 {}
C {lab_pin.sym} 580 -350 0 1 {name=l30 lab=vdd}
N 580 -300 600 -300 {}
C {lab_pin.sym} 600 -300 0 1 {name=l31 lab=vdd}
N 720 -330 720 -350 {}
C {lab_pin.sym} 720 -350 0 1 {name=l32 lab=vdd}
N 720 -300 740 -300 {}
C {lab_pin.sym} 740 -300 0 1 {name=l33 lab=vdd}
N 920 -330 920 -350 {}
C {lab_pin.sym} 920 -350 0 1 {name=l34 lab=vdd}
N 920 -300 940 -300 {}
C {lab_pin.sym} 940 -300 0 1 {name=l35 lab=vdd}
N 1060 -330 1060 -350 {}
C {lab_pin.sym} 1060 -350 0 1 {name=l36 lab=vdd}
N 1060 -300 1080 -300 {}
C {lab_pin.sym} 1080 -300 0 1 {name=l37 lab=vdd}
N 540 -300 540 -240 {}
N 540 -240 720 -240 {}
N 680 -300 660 -300 {}
N 660 -300 660 -240 {}
N 720 -270 720 -240 {}
N 720 -240 720 -130 {}
C {lab_wire.sym} 620 -240 0 0 {name=l38 lab=dp1}
N 720 -410 720 -390 {}
C {lab_pin.sym} 720 -390 0 1 {name=l39 lab=dp1}
N 720 -470 720 -490 {}
C {lab_pin.sym} 720 -490 0 1 {name=l40 lab=vdd}
N 720 -440 740 -440 {}
C {lab_pin.sym} 740 -440 0 1 {name=l41 lab=vdd}
N 680 -440 660 -440 {}
C {lab_pin.sym} 660 -440 0 0 {name=l42 lab=en}
N 920 -270 920 -240 {}
N 920 -240 920 -130 {}
N 880 -300 860 -300 {}
N 860 -300 860 -240 {}
N 860 -240 920 -240 {}
N 920 -240 1000 -240 {}
N 1020 -300 1000 -300 {}
N 1000 -300 1000 -240 {}
C {lab_wire.sym} 960 -240 0 0 {name=l43 lab=dm1}
N 920 -410 920 -390 {}
C {lab_pin.sym} 920 -390 0 1 {name=l44 lab=dm1}
N 920 -470 920 -490 {}
C {lab_pin.sym} 920 -490 0 1 {name=l45 lab=vdd}
N 920 -440 940 -440 {}
C {lab_pin.sym} 940 -440 0 1 {name=l46 lab=vdd}
N 880 -440 860 -440 {}
C {lab_pin.sym} 860 -440 0 0 {name=l47 lab=en}
N 580 -270 580 -150 {}
N 580 -150 580 -30 {}
N 580 -150 500 -150 {}
C {lab_pin.sym} 500 -150 0 0 {name=l48 lab=vcopy}
N 580 30 580 50 {}
C {lab_pin.sym} 580 50 0 0 {name=l49 lab=vss}
N 580 0 600 0 {}
C {lab_pin.sym} 600 0 0 1 {name=l50 lab=vss}
N 540 0 520 0 {}
C {lab_pin.sym} 520 0 0 0 {name=l51 lab=mn1}
N 680 -100 660 -100 {}
C {lab_pin.sym} 660 -100 0 0 {name=l52 lab=vref}
N 720 -100 740 -100 {}
C {lab_pin.sym} 740 -100 0 1 {name=l53 lab=vss}
N 880 -100 860 -100 {}
C {lab_pin.sym} 860 -100 0 0 {name=l54 lab=vcopy}
N 920 -100 940 -100 {}
C {lab_pin.sym} 940 -100 0 1 {name=l55 lab=vss}
N 720 -70 720 -20 {}
N 720 -20 820 -20 {}
N 820 -20 920 -20 {}
N 920 -20 920 -70 {}
N 820 -20 820 10 {}
C {lab_wire.sym} 770 -20 0 0 {name=l56 lab=t1}
N 780 40 760 40 {}
C {lab_pin.sym} 760 40 0 0 {name=l57 lab=nb}
N 820 70 820 90 {}
C {lab_pin.sym} 820 90 0 0 {name=l58 lab=vss}
N 820 40 840 40 {}
C {lab_pin.sym} 840 40 0 1 {name=l59 lab=vss}
N 1060 -270 1060 -60 {}
N 1060 -60 1060 -30 {}
N 1020 0 1000 0 {}
N 1000 0 1000 -60 {}
N 1000 -60 1060 -60 {}
C {lab_wire.sym} 1060 -160 0 0 {name=l60 lab=mn1}
N 1060 30 1060 50 {}
C {lab_pin.sym} 1060 50 0 0 {name=l61 lab=vss}
N 1060 0 1080 0 {}
C {lab_pin.sym} 1080 0 0 1 {name=l62 lab=vss}
N 1060 110 1060 90 {}
C {lab_pin.sym} 1060 90 0 1 {name=l63 lab=mn1}
N 1020 140 1000 140 {}
C {lab_pin.sym} 1000 140 0 0 {name=l64 lab=enb}
N 1060 170 1060 190 {}
C {lab_pin.sym} 1060 190 0 0 {name=l65 lab=vss}
N 1060 140 1080 140 {}
C {lab_pin.sym} 1080 140 0 1 {name=l66 lab=vss}
T {vnode2: node 2 one native Vgs above vref} 1480 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -300 0 0 {name=MPO2 L=1 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=MPA2 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -300 0 0 {name=MPB2 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -300 0 0 {name=MPM2 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -100 0 0 {name=MA2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -100 0 0 {name=MB2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 40 0 0 {name=MT2 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNO2 L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 0 0 0 {name=MNM2 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -440 0 0 {name=MUA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -440 0 0 {name=MUB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 140 0 0 {name=MUM2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as the vcopy amplifier; its
inverting input is the replica's source} 1340 -250 0 0 0.2 0.2 {}
N 1580 -330 1580 -350 {}
C {lab_pin.sym} 1580 -350 0 1 {name=l70 lab=vdd}
N 1580 -300 1600 -300 {}
C {lab_pin.sym} 1600 -300 0 1 {name=l71 lab=vdd}
N 1720 -330 1720 -350 {}
C {lab_pin.sym} 1720 -350 0 1 {name=l72 lab=vdd}
N 1720 -300 1740 -300 {}
C {lab_pin.sym} 1740 -300 0 1 {name=l73 lab=vdd}
N 1920 -330 1920 -350 {}
C {lab_pin.sym} 1920 -350 0 1 {name=l74 lab=vdd}
N 1920 -300 1940 -300 {}
C {lab_pin.sym} 1940 -300 0 1 {name=l75 lab=vdd}
N 2060 -330 2060 -350 {}
C {lab_pin.sym} 2060 -350 0 1 {name=l76 lab=vdd}
N 2060 -300 2080 -300 {}
C {lab_pin.sym} 2080 -300 0 1 {name=l77 lab=vdd}
N 1540 -300 1540 -240 {}
N 1540 -240 1720 -240 {}
N 1680 -300 1660 -300 {}
N 1660 -300 1660 -240 {}
N 1720 -270 1720 -240 {}
N 1720 -240 1720 -130 {}
C {lab_wire.sym} 1620 -240 0 0 {name=l78 lab=dp2}
N 1720 -410 1720 -390 {}
C {lab_pin.sym} 1720 -390 0 1 {name=l79 lab=dp2}
N 1720 -470 1720 -490 {}
C {lab_pin.sym} 1720 -490 0 1 {name=l80 lab=vdd}
N 1720 -440 1740 -440 {}
C {lab_pin.sym} 1740 -440 0 1 {name=l81 lab=vdd}
N 1680 -440 1660 -440 {}
C {lab_pin.sym} 1660 -440 0 0 {name=l82 lab=en}
N 1920 -270 1920 -240 {}
N 1920 -240 1920 -130 {}
N 1880 -300 1860 -300 {}
N 1860 -300 1860 -240 {}
N 1860 -240 1920 -240 {}
N 1920 -240 2000 -240 {}
N 2020 -300 2000 -300 {}
N 2000 -300 2000 -240 {}
C {lab_wire.sym} 1960 -240 0 0 {name=l83 lab=dm2}
N 1920 -410 1920 -390 {}
C {lab_pin.sym} 1920 -390 0 1 {name=l84 lab=dm2}
N 1920 -470 1920 -490 {}
C {lab_pin.sym} 1920 -490 0 1 {name=l85 lab=vdd}
N 1920 -440 1940 -440 {}
C {lab_pin.sym} 1940 -440 0 1 {name=l86 lab=vdd}
N 1880 -440 1860 -440 {}
C {lab_pin.sym} 1860 -440 0 0 {name=l87 lab=en}
N 1580 -270 1580 -150 {}
N 1580 -150 1580 -30 {}
N 1580 -150 1500 -150 {}
C {lab_pin.sym} 1500 -150 0 0 {name=l88 lab=vnode2}
N 1580 30 1580 50 {}
C {lab_pin.sym} 1580 50 0 0 {name=l89 lab=vss}
N 1580 0 1600 0 {}
C {lab_pin.sym} 1600 0 0 1 {name=l90 lab=vss}
N 1540 0 1520 0 {}
C {lab_pin.sym} 1520 0 0 0 {name=l91 lab=mn2}
N 1680 -100 1660 -100 {}
C {lab_pin.sym} 1660 -100 0 0 {name=l92 lab=vref}
N 1720 -100 1740 -100 {}
C {lab_pin.sym} 1740 -100 0 1 {name=l93 lab=vss}
N 1880 -100 1860 -100 {}
C {lab_pin.sym} 1860 -100 0 0 {name=l94 lab=vrs}
N 1920 -100 1940 -100 {}
C {lab_pin.sym} 1940 -100 0 1 {name=l95 lab=vss}
N 1720 -70 1720 -20 {}
N 1720 -20 1820 -20 {}
N 1820 -20 1920 -20 {}
N 1920 -20 1920 -70 {}
N 1820 -20 1820 10 {}
C {lab_wire.sym} 1770 -20 0 0 {name=l96 lab=t2}
N 1780 40 1760 40 {}
C {lab_pin.sym} 1760 40 0 0 {name=l97 lab=nb}
N 1820 70 1820 90 {}
C {lab_pin.sym} 1820 90 0 0 {name=l98 lab=vss}
N 1820 40 1840 40 {}
C {lab_pin.sym} 1840 40 0 1 {name=l99 lab=vss}
N 2060 -270 2060 -60 {}
N 2060 -60 2060 -30 {}
N 2020 0 2000 0 {}
N 2000 0 2000 -60 {}
N 2000 -60 2060 -60 {}
C {lab_wire.sym} 2060 -160 0 0 {name=l100 lab=mn2}
N 2060 30 2060 50 {}
C {lab_pin.sym} 2060 50 0 0 {name=l101 lab=vss}
N 2060 0 2080 0 {}
C {lab_pin.sym} 2080 0 0 1 {name=l102 lab=vss}
N 2060 110 2060 90 {}
C {lab_pin.sym} 2060 90 0 1 {name=l103 lab=mn2}
N 2020 140 2000 140 {}
C {lab_pin.sym} 2000 140 0 0 {name=l104 lab=enb}
N 2060 170 2060 190 {}
C {lab_pin.sym} 2060 190 0 0 {name=l105 lab=vss}
N 2060 140 2080 140 {}
C {lab_pin.sym} 2080 140 0 1 {name=l106 lab=vss}
T {replica of sf_buffer's follower} 2620 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=MRS L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drain switch: the native
conducts at Vgs = 0} 2780 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2700 -180 0 0 {name=MR L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {8/0.9 native at the follower's length
and density: 9 uA in 8 um against
45 uA in 40 um, body at vss as there} 2780 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2720 -60 0 0 {name=RRK W=1.41 L=420 model=res_high_po_1p41 spiceprefix=X mult=1}
T {1.41/420: five times the follower's
1.41/84 sink for a fifth of its width,
so the density holds at every corner,
with no wait for vbn} 2620 0 0 0 0.2 0.2 {}
N 2720 -330 2720 -350 {}
C {lab_pin.sym} 2720 -350 0 1 {name=l110 lab=vdd}
N 2720 -300 2740 -300 {}
C {lab_pin.sym} 2740 -300 0 1 {name=l111 lab=vdd}
N 2680 -300 2660 -300 {}
C {lab_pin.sym} 2660 -300 0 0 {name=l112 lab=enb}
N 2720 -270 2720 -210 {}
C {lab_wire.sym} 2720 -240 0 0 {name=l113 lab=vdr}
N 2680 -180 2660 -180 {}
C {lab_pin.sym} 2660 -180 0 0 {name=l114 lab=vnode2}
N 2720 -180 2740 -180 {}
C {lab_pin.sym} 2740 -180 0 1 {name=l115 lab=vss}
N 2720 -150 2720 -120 {}
N 2720 -120 2720 -90 {}
N 2720 -120 2780 -120 {}
C {lab_pin.sym} 2780 -120 0 1 {name=l116 lab=vrs}
N 2700 -60 2660 -60 {}
C {lab_pin.sym} 2660 -60 0 0 {name=l117 lab=vss}
N 2720 -30 2720 -10 {}
C {lab_pin.sym} 2720 -10 0 0 {name=l118 lab=vss}
T {park vcopy at vref and vnode2 at vss in PD} 3000 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3020 -60 0 0 {name=MKC L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -60 0 0 {name=MKN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {lvt 1/0.5: node 1 parked at vss turned gm_in's pair
on, and its channel charge came out of the inputs on the
wake (20 uA over 20 ns). 0.42/1 on vnode2: weak, so a
late PD edge cannot yank node 2} 2960 0 0 0 0.2 0.2 {}
N 3040 -90 3040 -110 {}
C {lab_pin.sym} 3040 -110 0 1 {name=l130 lab=vcopy}
N 3000 -60 2980 -60 {}
C {lab_pin.sym} 2980 -60 0 0 {name=l131 lab=pd}
N 3040 -30 3040 -10 {}
C {lab_pin.sym} 3040 -10 0 0 {name=l132 lab=vref}
N 3040 -60 3060 -60 {}
C {lab_pin.sym} 3060 -60 0 1 {name=l133 lab=vss}
N 3180 -90 3180 -110 {}
C {lab_pin.sym} 3180 -110 0 1 {name=l134 lab=vnode2}
N 3140 -60 3120 -60 {}
C {lab_pin.sym} 3120 -60 0 0 {name=l135 lab=pd}
N 3180 -30 3180 -10 {}
C {lab_pin.sym} 3180 -10 0 0 {name=l136 lab=vss}
N 3180 -60 3200 -60 {}
C {lab_pin.sym} 3200 -60 0 1 {name=l137 lab=vss}
T {cmc1 and cmc2 at their working levels} 3400 -560 0 0 0.3 0.3 {}
T {each a copy of cmfb_amp's vbc replica,
12/2 lvt diode on a 1.5/1 vbn sink, made
twelve times wider at the same density:
about 30 uA, so the amplifier's 11 uA
output moves the level by 10 to 20 mV} 3400 -500 0 0 0.2 0.2 {}
C {iopin.sym} -400 -360 0 1 {name=p9 lab=cmc1}
C {iopin.sym} -400 -320 0 1 {name=p10 lab=cmc2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -300 0 0 {name=MHD1 L=2 W=144 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -180 0 0 {name=MHS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -60 0 0 {name=MHK1 L=1 W=18 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 -180 0 0 {name=MHN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -60 0 0 {name=MHP1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {drain switch: no current
in PD or after rdy} 3560 -230 0 0 0.2 0.2 {}
T {18/1: twelve 1.5/1 units} 3560 -20 0 0 0.2 0.2 {}
T {gate pair onto cmc: 2/0.15 and 4/0.35
lvt, about 1 kohm from 0.86 to 1.55 V.
They add a few fF to the gates' 1 pF
on the load side} 3780 -140 0 0 0.2 0.2 {}
N 3520 -330 3520 -350 {}
C {lab_pin.sym} 3520 -350 0 1 {name=l140 lab=vdd}
N 3520 -300 3540 -300 {}
C {lab_pin.sym} 3540 -300 0 1 {name=l141 lab=vdd}
N 3480 -300 3460 -300 {}
C {lab_pin.sym} 3460 -300 0 0 {name=l142 lab=vh1}
N 3520 -270 3520 -210 {}
C {lab_wire.sym} 3520 -240 0 0 {name=l143 lab=vh1}
N 3480 -180 3460 -180 {}
C {lab_pin.sym} 3460 -180 0 0 {name=l144 lab=en}
N 3520 -180 3540 -180 {}
C {lab_pin.sym} 3540 -180 0 1 {name=l145 lab=vss}
N 3520 -150 3520 -90 {}
C {lab_wire.sym} 3520 -120 0 0 {name=l146 lab=hk1}
N 3480 -60 3460 -60 {}
C {lab_pin.sym} 3460 -60 0 0 {name=l147 lab=vbn}
N 3520 -60 3540 -60 {}
C {lab_pin.sym} 3540 -60 0 1 {name=l148 lab=vss}
N 3520 -30 3520 -10 {}
C {lab_pin.sym} 3520 -10 0 0 {name=l149 lab=vss}
N 3720 -210 3720 -230 {}
C {lab_pin.sym} 3720 -230 0 1 {name=l150 lab=cmc1}
N 3680 -180 3660 -180 {}
C {lab_pin.sym} 3660 -180 0 0 {name=l151 lab=en}
N 3720 -180 3740 -180 {}
C {lab_pin.sym} 3740 -180 0 1 {name=l152 lab=vss}
N 3720 -150 3720 -130 {}
C {lab_pin.sym} 3720 -130 0 1 {name=l153 lab=vh1}
N 3720 -90 3720 -110 {}
C {lab_pin.sym} 3720 -110 0 1 {name=l154 lab=cmc1}
N 3680 -60 3660 -60 {}
C {lab_pin.sym} 3660 -60 0 0 {name=l155 lab=enb}
N 3720 -60 3740 -60 {}
C {lab_pin.sym} 3740 -60 0 1 {name=l156 lab=vdd}
N 3720 -30 3720 -10 {}
C {lab_pin.sym} 3720 -10 0 1 {name=l157 lab=vh1}
T {the same for cmc2} 4100 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 -300 0 0 {name=MHD2 L=2 W=144 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -180 0 0 {name=MHS2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -60 0 0 {name=MHK2 L=1 W=18 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 -180 0 0 {name=MHN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 -60 0 0 {name=MHP2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4120 -330 4120 -350 {}
C {lab_pin.sym} 4120 -350 0 1 {name=l160 lab=vdd}
N 4120 -300 4140 -300 {}
C {lab_pin.sym} 4140 -300 0 1 {name=l161 lab=vdd}
N 4080 -300 4060 -300 {}
C {lab_pin.sym} 4060 -300 0 0 {name=l162 lab=vh2}
N 4120 -270 4120 -210 {}
C {lab_wire.sym} 4120 -240 0 0 {name=l163 lab=vh2}
N 4080 -180 4060 -180 {}
C {lab_pin.sym} 4060 -180 0 0 {name=l164 lab=en}
N 4120 -180 4140 -180 {}
C {lab_pin.sym} 4140 -180 0 1 {name=l165 lab=vss}
N 4120 -150 4120 -90 {}
C {lab_wire.sym} 4120 -120 0 0 {name=l166 lab=hk2}
N 4080 -60 4060 -60 {}
C {lab_pin.sym} 4060 -60 0 0 {name=l167 lab=vbn}
N 4120 -60 4140 -60 {}
C {lab_pin.sym} 4140 -60 0 1 {name=l168 lab=vss}
N 4120 -30 4120 -10 {}
C {lab_pin.sym} 4120 -10 0 0 {name=l169 lab=vss}
N 4320 -210 4320 -230 {}
C {lab_pin.sym} 4320 -230 0 1 {name=l170 lab=cmc2}
N 4280 -180 4260 -180 {}
C {lab_pin.sym} 4260 -180 0 0 {name=l171 lab=en}
N 4320 -180 4340 -180 {}
C {lab_pin.sym} 4340 -180 0 1 {name=l172 lab=vss}
N 4320 -150 4320 -130 {}
C {lab_pin.sym} 4320 -130 0 1 {name=l173 lab=vh2}
N 4320 -90 4320 -110 {}
C {lab_pin.sym} 4320 -110 0 1 {name=l174 lab=cmc2}
N 4280 -60 4260 -60 {}
C {lab_pin.sym} 4260 -60 0 0 {name=l175 lab=enb}
N 4320 -60 4340 -60 {}
C {lab_pin.sym} 4340 -60 0 1 {name=l176 lab=vdd}
N 4320 -30 4320 -10 {}
C {lab_pin.sym} 4320 -10 0 1 {name=l177 lab=vh2}
