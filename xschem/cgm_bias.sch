v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm loop, K = 4, with self-biased cascodes} -160 -520 0 0 0.3 0.3 {}
T {output branches} 840 -520 0 0 0.3 0.3 {}
T {start-up: kick = NOR(sense, pd)} 1640 -520 0 0 0.3 0.3 {}
T {power-down} 2540 -520 0 0 0.3 0.3 {}
T {wire loads, estimated} 3160 280 0 0 0.3 0.3 {}
N -200 -420 3800 -420 {}
N -200 500 3800 500 {}
C {iopin.sym} -200 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 500 0 1 {name=p2 lab=vss}
C {ipin.sym} 2500 -240 0 0 {name=p3 lab=pd}
C {opin.sym} 2700 -200 0 0 {name=p4 lab=pdb}
C {opin.sym} 1420 0 0 0 {name=p5 lab=vbn}
C {opin.sym} 1040 -100 0 0 {name=p6 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M4 L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {40/4: copy of M3 into M1} -160 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -180 0 1 {name=MC4 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {40/2: same gate and current as MC3,
so M4 sits at the Vds of M3} 80 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -60 0 0 {name=R_N W=2.85 L=210 model=res_high_po_2p85 spiceprefix=X mult=1}
T {2.85/210: ncas sits I R above loop_n,
about 0.2 V, tracking the mirror Vdsat} 80 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 60 0 1 {name=MC1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {8/1: cascode of M1} 80 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 180 0 0 {name=M1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {8/4 lvt: same type as the
gm_cell pair, L 4 for matching} -180 270 0 0 0.2 0.2 {}
N 20 -420 20 -330 {}
N 20 -300 40 -300 {}
N 40 -300 40 -420 {}
N 20 -270 20 -210 {}
C {lab_wire.sym} 20 -255 0 0 {name=l1 lab=p4}
N 20 -180 -40 -180 {}
N -40 -180 -40 -420 {}
N 20 -150 20 -120 {}
N 20 -120 20 -90 {}
N 20 -120 60 -120 {}
N 60 -120 60 60 {}
N 60 60 60 110 {}
N 0 -60 -60 -60 {}
C {lab_pin.sym} -60 -60 0 0 {name=l2 lab=vss}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 -20 0 {}
N -20 0 -20 180 {}
N -20 180 -20 240 {}
N 20 60 -40 60 {}
N -40 60 -40 500 {}
N 20 90 20 150 {}
C {lab_wire.sym} 20 120 0 0 {name=l3 lab=n1}
N 20 210 20 500 {}
N 20 180 40 180 {}
N 40 180 40 500 {}
N -20 -300 -20 -360 {}
N 60 -180 60 -240 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M3 L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {40/4: loop diode through MC3. L 4 helps
the cascodes keep the copies flat with vdd} 460 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -180 0 1 {name=MC3 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {40/2: wide for a low Vdsat, L 2 for output
resistance. Its Vds is tightest at ff_hot.} 480 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -60 0 0 {name=R_P W=2.85 L=210 model=res_high_po_2p85 spiceprefix=X mult=1}
T {2.85/210: pcas sits I R below loop_p} 480 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 60 0 1 {name=MC2 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {32/1: four times MC1 at the same current,
so M2 keeps its Vds on top of R_B} 480 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 180 0 0 {name=M2A L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 180 0 0 {name=M2B L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 180 0 0 {name=M2C L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 180 0 0 {name=M2D L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {4 x 8/4 lvt: K = 4, separate
instances so each draws its own mismatch} 560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 320 0 0 {name=R_B W=2.85 L=83.5 model=res_high_po_2p85 spiceprefix=X mult=1}
T {2.85/83.5: about 10 uA a branch at tt.
Same type as Rs, so Gm tracks 1/R.} 200 380 0 0 0.2 0.2 {}
N 420 -420 420 -330 {}
N 420 -300 440 -300 {}
N 440 -300 440 -420 {}
N 420 -270 420 -210 {}
C {lab_wire.sym} 420 -255 0 0 {name=l4 lab=p3}
N 420 -180 360 -180 {}
N 360 -180 360 -420 {}
N 420 -150 420 -120 {}
N 420 -120 420 -90 {}
N 420 -120 380 -120 {}
N 380 -120 380 -300 {}
N 380 -300 380 -360 {}
N 400 -60 360 -60 {}
C {lab_pin.sym} 360 -60 0 0 {name=l5 lab=vss}
N 420 -30 420 0 {}
N 420 0 420 30 {}
N 420 0 460 0 {}
N 460 0 460 -180 {}
N 460 -180 460 -240 {}
N 460 60 460 110 {}
N 420 60 360 60 {}
N 360 60 360 500 {}
N 400 320 400 500 {}
N 420 90 420 130 {}
N 420 130 420 150 {}
N 420 130 780 130 {}
N 540 130 540 150 {}
N 660 130 660 150 {}
N 780 130 780 150 {}
C {lab_wire.sym} 600 130 0 0 {name=l6 lab=n2}
N 420 210 420 260 {}
N 540 210 540 260 {}
N 660 210 660 260 {}
N 780 210 780 260 {}
N 420 260 780 260 {}
C {lab_wire.sym} 720 260 0 0 {name=l7 lab=rb_top}
N 420 260 420 290 {}
N 420 350 420 500 {}
N 420 180 440 180 {}
N 440 180 440 500 {}
N 540 180 560 180 {}
N 560 180 560 500 {}
N 660 180 680 180 {}
N 680 180 680 500 {}
N 780 180 800 180 {}
N 800 180 800 500 {}
N 380 180 380 240 {}
N 500 180 500 240 {}
N 620 180 620 240 {}
N 740 180 740 240 {}
N -20 -360 380 -360 {}
N 380 -360 1260 -360 {}
C {lab_wire.sym} 200 -360 0 0 {name=l8 lab=loop_p}
N 60 -240 460 -240 {}
N 460 -240 1340 -240 {}
C {lab_wire.sym} 700 -240 0 0 {name=l9 lab=pcas}
N 60 110 460 110 {}
N 460 110 940 110 {}
C {lab_wire.sym} 200 110 0 0 {name=l10 lab=ncas}
N -20 240 380 240 {}
N 380 240 500 240 {}
N 500 240 620 240 {}
N 620 240 740 240 {}
N 740 240 860 240 {}
C {lab_wire.sym} 200 240 0 0 {name=l11 lab=loop_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -300 0 0 {name=M8 L=3 W=90 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {90/3 diode: three units of MPT's 30/3, so vbp settles
with vbn after PD and stays stiff against
the CM amplifiers} 940 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 60 0 1 {name=MC7 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {24/1: three times MC1} 960 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 180 0 0 {name=M7 L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {24/4 lvt: three times M1,
feeds the vbp diode} 940 170 0 0 0.2 0.2 {}
N 900 -420 900 -330 {}
N 900 -300 920 -300 {}
N 920 -300 920 -420 {}
N 900 -270 900 -200 {}
N 900 -200 900 -100 {}
N 900 -100 900 30 {}
N 860 -300 860 -200 {}
N 860 -200 900 -200 {}
N 900 -100 1040 -100 {}
N 900 60 840 60 {}
N 840 60 840 500 {}
N 940 60 940 110 {}
N 900 90 900 150 {}
C {lab_wire.sym} 900 130 0 0 {name=l12 lab=n7}
N 900 210 900 500 {}
N 900 180 920 180 {}
N 920 180 920 500 {}
N 860 180 860 240 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -300 0 0 {name=M5 L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {40/4: copy of M3,
feeds the vbn diode} 1340 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -180 0 1 {name=MC5 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {40/2: as MC3} 1360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 180 0 0 {name=M6 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {6/1 diode: the vbn unit} 1340 170 0 0 0.2 0.2 {}
N 1300 -420 1300 -330 {}
N 1300 -300 1320 -300 {}
N 1320 -300 1320 -420 {}
N 1300 -270 1300 -210 {}
C {lab_wire.sym} 1300 -255 0 0 {name=l13 lab=p5}
N 1300 -180 1240 -180 {}
N 1240 -180 1240 -420 {}
N 1260 -300 1260 -360 {}
N 1340 -180 1340 -240 {}
N 1300 -150 1300 0 {}
N 1300 0 1300 100 {}
N 1300 100 1300 150 {}
N 1300 0 1420 0 {}
N 1300 100 1260 100 {}
N 1260 100 1260 180 {}
N 1300 210 1300 500 {}
N 1300 180 1320 180 {}
N 1320 180 1320 500 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -300 0 0 {name=M_det L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {40/2: two thirds of M8, ends the kick
once vbp carries current, before it overshoots} 1740 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -180 0 0 {name=M_leak1 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -60 0 0 {name=M_leak2 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 60 0 0 {name=M_leak3 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 180 0 0 {name=M_leak4 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/15 x 4 in series: hold sense low
while dead, 0.25 uA once alive.
One 0.42/20 gives NaN at ss and -40 C.} 1740 270 0 0 0.2 0.2 {}
N 1700 -420 1700 -330 {}
N 1700 -300 1720 -300 {}
N 1720 -300 1720 -420 {}
N 1660 -300 1620 -300 {}
C {lab_pin.sym} 1620 -300 0 0 {name=l14 lab=vbp}
N 1700 -270 1700 -240 {}
N 1700 -240 1700 -210 {}
N 1700 -150 1700 -90 {}
C {lab_wire.sym} 1700 -120 0 0 {name=l15 lab=leak1}
N 1700 -30 1700 30 {}
C {lab_wire.sym} 1700 0 0 0 {name=l16 lab=leak2}
N 1700 90 1700 150 {}
C {lab_wire.sym} 1700 120 0 0 {name=l17 lab=leak3}
N 1700 210 1700 500 {}
N 1660 -180 1660 -60 {}
N 1660 -60 1660 60 {}
N 1660 60 1660 180 {}
N 1660 -180 1620 -180 {}
C {lab_pin.sym} 1620 -180 0 0 {name=l18 lab=loop_p}
N 1700 -180 1720 -180 {}
N 1720 -180 1720 500 {}
N 1700 -60 1720 -60 {}
N 1700 60 1720 60 {}
N 1700 180 1720 180 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -300 0 0 {name=M_nor_p1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -180 0 0 {name=M_nor_p2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -60 0 0 {name=M_nor_n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -60 0 0 {name=M_nor_n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR, minimum length: 0.84/0.15 up, 0.42/0.15 down} 1940 60 0 0 0.2 0.2 {}
N 2000 -420 2000 -330 {}
N 2000 -300 2020 -300 {}
N 2000 -180 2020 -180 {}
N 2020 -180 2020 -420 {}
N 2000 -270 2000 -210 {}
C {lab_wire.sym} 2000 -240 0 0 {name=l19 lab=nor_mid}
N 2000 -150 2000 -120 {}
N 2000 -120 2000 -90 {}
N 2000 -120 2100 -120 {}
N 2100 -120 2100 -90 {}
N 2000 -30 2000 0 {}
N 2100 -30 2100 0 {}
N 2000 0 2100 0 {}
N 2000 0 2000 500 {}
N 2000 -60 2020 -60 {}
N 2020 -60 2020 500 {}
N 2100 -60 2120 -60 {}
N 2120 -60 2120 500 {}
N 1700 -240 1900 -240 {}
C {lab_wire.sym} 1800 -240 0 0 {name=l20 lab=sense}
N 1900 -240 1900 -180 {}
N 1900 -180 1960 -180 {}
N 1900 -180 1900 20 {}
N 1900 20 2060 20 {}
N 2060 20 2060 -60 {}
N 1940 -300 1960 -300 {}
C {lab_pin.sym} 1940 -300 0 0 {name=l21 lab=pd}
N 1940 -60 1960 -60 {}
C {lab_pin.sym} 1940 -60 0 0 {name=l22 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -60 0 0 {name=M_inj L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/6: the injector, a few uA into pcas.
Weak, so the wake peak stays under 2x live} 2340 -30 0 0 0.2 0.2 {}
N 2100 -120 2200 -120 {}
C {lab_wire.sym} 2150 -120 0 0 {name=l23 lab=kick}
N 2200 -120 2200 -60 {}
N 2200 -60 2260 -60 {}
N 2300 -90 2300 -150 {}
C {lab_pin.sym} 2300 -150 0 0 {name=l24 lab=pcas}
N 2300 -30 2300 500 {}
N 2300 -60 2320 -60 {}
N 2320 -60 2320 500 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -300 0 0 {name=M_inv_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -180 0 0 {name=M_inv_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/0.15 and 1/0.15: pd inverter,
drives a few gates} 2440 -120 0 0 0.2 0.2 {}
N 2600 -420 2600 -330 {}
N 2600 -300 2620 -300 {}
N 2620 -300 2620 -420 {}
N 2600 -270 2600 -240 {}
N 2600 -240 2600 -210 {}
N 2600 -150 2600 500 {}
N 2600 -180 2620 -180 {}
N 2620 -180 2620 500 {}
N 2560 -300 2560 -240 {}
N 2560 -240 2560 -180 {}
N 2500 -240 2560 -240 {}
N 2600 -240 2700 -240 {}
N 2700 -240 2700 -360 {}
N 2700 -360 2960 -360 {}
N 2760 -360 2760 -300 {}
N 2960 -360 2960 -300 {}
N 2700 -240 2700 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -300 0 0 {name=M_off_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1/0.15: loop_p to vdd in PD} 2740 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -300 0 0 {name=M_off_bp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/0.15: vbp to vdd in PD} 2940 -200 0 0 0.2 0.2 {}
N 2800 -420 2800 -330 {}
N 2800 -300 2820 -300 {}
N 2820 -300 2820 -420 {}
N 2800 -270 2800 -220 {}
C {lab_pin.sym} 2800 -220 0 0 {name=l25 lab=loop_p}
N 3000 -420 3000 -330 {}
N 3000 -300 3020 -300 {}
N 3020 -300 3020 -420 {}
N 3000 -270 3000 -220 {}
C {lab_pin.sym} 3000 -220 0 0 {name=l26 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 2780 60 0 0 {name=M_off_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15: loop_n to vss in PD} 2740 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 60 0 0 {name=M_off_bn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/0.15: vbn to vss in PD} 2940 200 0 0 0.2 0.2 {}
N 2800 30 2800 0 {}
C {lab_pin.sym} 2800 0 0 0 {name=l27 lab=loop_n}
N 3000 30 3000 0 {}
C {lab_pin.sym} 3000 0 0 0 {name=l28 lab=vbn}
N 2800 90 2800 500 {}
N 2800 60 2820 60 {}
N 2820 60 2820 500 {}
N 3000 90 3000 500 {}
N 3000 60 3020 60 {}
N 3020 60 3020 500 {}
N 2760 60 2760 120 {}
N 2960 60 2960 120 {}
N 2700 120 2960 120 {}
C {lab_pin.sym} 2700 120 0 0 {name=l29 lab=pd}
C {capa.sym} 3200 400 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 3200 370 0 0 {name=l30 lab=loop_n}
N 3200 430 3200 500 {}
C {capa.sym} 3300 400 0 0 {name=CW2 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 3300 370 0 0 {name=l31 lab=loop_p}
N 3300 430 3300 500 {}
C {capa.sym} 3400 400 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 3400 370 0 0 {name=l32 lab=rb_top}
N 3400 430 3400 500 {}
C {capa.sym} 3500 400 0 0 {name=CW4 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 3500 370 0 0 {name=l33 lab=sense}
N 3500 430 3500 500 {}
C {capa.sym} 3600 400 0 0 {name=CW5 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 3600 370 0 0 {name=l34 lab=kick}
N 3600 430 3600 500 {}
C {capa.sym} 3700 400 0 0 {name=CW6 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 3700 370 0 0 {name=l35 lab=pcas}
N 3700 430 3700 500 {}
C {capa.sym} 3800 400 0 0 {name=CW7 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 3800 370 0 0 {name=l36 lab=ncas}
N 3800 430 3800 500 {}
