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
C {lab_pin.sym} 0 -200 0 0 {name=l9 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 80 -200 0 0 {name=M1 L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {10/0.35: drain switch, open in PD.
L 0.35 because 0.15 leaks at ff_hot with Vgs = 0} 160 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 80 -80 0 0 {name=M2 L=0.9 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {40/0.9 nf 4 native follower: conducts at Vgs = 0,
hence the switch; L 0.9 is the top of its model bins} 250 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/0.15: holds
outp at vss in PD} -120 180 0 0 0.2 0.2 {}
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
N 100 130 100 400 {}
N 100 100 120 100 {}
N 120 100 120 400 {}
N 40 100 60 100 {}
C {lab_pin.sym} 40 100 0 0 {name=l3 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=M9 L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M1} 960 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 880 -80 0 0 {name=M10 L=0.9 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {as M2} 1050 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M3} 760 180 0 0 0.2 0.2 {}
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
N 900 130 900 400 {}
N 900 100 920 100 {}
N 920 100 920 400 {}
N 840 100 860 100 {}
C {lab_pin.sym} 840 100 0 0 {name=l7 lab=pd}
T {sink switches} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R1 W=1.41 L=84 model=res_high_po_1p41 spiceprefix=X mult=1}
T {1.41/84 res_high_po, 19.7 kohm: 45 uA at the 0.9 V output.
Its 4kT/R is a tenth of the channel noise of the
vbn mirror it replaces, at 5% of the follower's gain} 440 60 0 0 0.2 0.2 {}
N 400 0 400 70 {}
N 400 130 400 200 {}
N 380 100 360 100 {}
C {lab_pin.sym} 360 100 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=R2 W=1.41 L=84 model=res_high_po_1p41 spiceprefix=X mult=1}
T {as R1} 1240 60 0 0 0.2 0.2 {}
N 1200 0 1200 70 {}
N 1200 130 1200 200 {}
N 1180 100 1160 100 {}
C {lab_pin.sym} 1160 100 0 0 {name=l58 lab=vss}
N 400 200 780 200 {}
C {lab_wire.sym} 600 200 0 0 {name=l55 lab=sinkp}
N 780 200 780 230 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 0 {name=M17 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8/0.15: sinks off in PD,
a few mV at 50 uA} 800 300 0 0 0.2 0.2 {}
N 740 260 720 260 {}
C {lab_pin.sym} 720 260 0 0 {name=l10 lab=pdb}
N 780 290 780 320 {}
C {lab_pin.sym} 780 320 0 0 {name=l51 lab=vss}
N 780 260 800 260 {}
C {lab_pin.sym} 800 260 0 1 {name=l52 lab=vss}
N 1200 200 1580 200 {}
C {lab_wire.sym} 1400 200 0 0 {name=l56 lab=sinkn}
N 1580 200 1580 230 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 260 0 0 {name=M18 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M17} 1600 300 0 0 0.2 0.2 {}
N 1540 260 1520 260 {}
C {lab_pin.sym} 1520 260 0 0 {name=l11 lab=pdb}
N 1580 290 1580 320 {}
C {lab_pin.sym} 1580 320 0 0 {name=l53 lab=vss}
N 1580 260 1600 260 {}
C {lab_pin.sym} 1600 260 0 1 {name=l54 lab=vss}
T {output holds at vref, closed from PD falling until rdy} 1620 -400 0 0 0.3 0.3 {}
C {ipin.sym} 1600 -320 0 0 {name=p8 lab=pd}
N 1600 -320 1640 -320 {}
C {lab_pin.sym} 1640 -320 0 1 {name=l12 lab=pd}
C {ipin.sym} 1600 -280 0 0 {name=p9 lab=vref}
N 1600 -280 1640 -280 {}
C {lab_pin.sym} 1640 -280 0 1 {name=l13 lab=vref}
C {ipin.sym} 1600 -240 0 0 {name=p10 lab=rdy}
N 1600 -240 1640 -240 {}
C {lab_pin.sym} 1640 -240 0 1 {name=l14 lab=rdy}
C {ipin.sym} 1600 -200 0 0 {name=p11 lab=pdb}
N 1600 -200 1640 -200 {}
C {lab_pin.sym} 1640 -200 0 1 {name=l15 lab=pdb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -60 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -60 0 0 {name=M20 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt 2/0.15 and 4/0.35: outp to vref.
lvt, because a plain gate barely
conducts at 0.9 V at ss_cold} 1680 10 0 0 0.2 0.2 {}
N 1720 -90 1720 -110 {}
C {lab_pin.sym} 1720 -110 0 1 {name=l16 lab=vref}
N 1720 -30 1720 -10 {}
C {lab_pin.sym} 1720 -10 0 1 {name=l17 lab=outp}
N 1680 -60 1660 -60 {}
C {lab_pin.sym} 1660 -60 0 0 {name=l18 lab=hold}
N 1720 -60 1740 -60 {}
C {lab_pin.sym} 1740 -60 0 1 {name=l19 lab=vss}
N 1880 -90 1880 -110 {}
C {lab_pin.sym} 1880 -110 0 1 {name=l20 lab=vref}
N 1880 -30 1880 -10 {}
C {lab_pin.sym} 1880 -10 0 1 {name=l21 lab=outp}
N 1840 -60 1820 -60 {}
C {lab_pin.sym} 1820 -60 0 0 {name=l22 lab=holdb}
N 1880 -60 1900 -60 {}
C {lab_pin.sym} 1900 -60 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 140 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 140 0 0 {name=M22 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as M19 and M20, outn} 1680 210 0 0 0.2 0.2 {}
N 1720 110 1720 90 {}
C {lab_pin.sym} 1720 90 0 1 {name=l24 lab=vref}
N 1720 170 1720 190 {}
C {lab_pin.sym} 1720 190 0 1 {name=l25 lab=outn}
N 1680 140 1660 140 {}
C {lab_pin.sym} 1660 140 0 0 {name=l26 lab=hold}
N 1720 140 1740 140 {}
C {lab_pin.sym} 1740 140 0 1 {name=l27 lab=vss}
N 1880 110 1880 90 {}
C {lab_pin.sym} 1880 90 0 1 {name=l28 lab=vref}
N 1880 170 1880 190 {}
C {lab_pin.sym} 1880 190 0 1 {name=l29 lab=outn}
N 1840 140 1820 140 {}
C {lab_pin.sym} 1820 140 0 0 {name=l30 lab=holdb}
N 1880 140 1900 140 {}
C {lab_pin.sym} 1900 140 0 1 {name=l31 lab=vdd}
T {hold = NOR(pd, rdy)} 2060 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -180 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -40 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -40 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2120 -330 2120 -350 {}
C {lab_pin.sym} 2120 -350 0 1 {name=l32 lab=vdd}
N 2120 -300 2140 -300 {}
C {lab_pin.sym} 2140 -300 0 1 {name=l33 lab=vdd}
N 2080 -300 2060 -300 {}
C {lab_pin.sym} 2060 -300 0 0 {name=l34 lab=pd}
N 2120 -270 2120 -210 {}
C {lab_wire.sym} 2120 -240 0 0 {name=l35 lab=hold_mid}
N 2120 -180 2140 -180 {}
C {lab_pin.sym} 2140 -180 0 1 {name=l36 lab=vdd}
N 2080 -180 2060 -180 {}
C {lab_pin.sym} 2060 -180 0 0 {name=l37 lab=rdy}
N 2120 -150 2120 -110 {}
N 2120 -110 2120 -70 {}
N 2120 -110 2280 -110 {}
N 2280 -110 2280 -70 {}
C {lab_wire.sym} 2200 -110 0 0 {name=l38 lab=hold}
N 2080 -40 2060 -40 {}
C {lab_pin.sym} 2060 -40 0 0 {name=l39 lab=pd}
N 2240 -40 2220 -40 {}
C {lab_pin.sym} 2220 -40 0 0 {name=l40 lab=rdy}
N 2120 -10 2120 20 {}
C {lab_pin.sym} 2120 20 0 0 {name=l41 lab=vss}
N 2280 -10 2280 20 {}
C {lab_pin.sym} 2280 20 0 0 {name=l42 lab=vss}
N 2120 -40 2140 -40 {}
C {lab_pin.sym} 2140 -40 0 1 {name=l43 lab=vss}
N 2280 -40 2300 -40 {}
C {lab_pin.sym} 2300 -40 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -240 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -80 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holdb} 2540 -160 0 0 0.2 0.2 {}
N 2520 -270 2520 -290 {}
C {lab_pin.sym} 2520 -290 0 1 {name=l45 lab=vdd}
N 2520 -240 2540 -240 {}
C {lab_pin.sym} 2540 -240 0 1 {name=l46 lab=vdd}
N 2480 -240 2440 -240 {}
N 2440 -240 2440 -160 {}
N 2440 -160 2440 -80 {}
N 2440 -80 2480 -80 {}
N 2440 -160 2420 -160 {}
C {lab_pin.sym} 2420 -160 0 0 {name=l47 lab=hold}
N 2520 -210 2520 -110 {}
C {lab_wire.sym} 2520 -180 0 0 {name=l48 lab=holdb}
N 2520 -50 2520 -30 {}
C {lab_pin.sym} 2520 -30 0 0 {name=l49 lab=vss}
N 2520 -80 2540 -80 {}
C {lab_pin.sym} 2540 -80 0 1 {name=l50 lab=vss}
