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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 180 0 0 {name=M1 L=1 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {30/1 lvt nf 4: one half of a gm_cell side,
at that side's current density, so the loop
holds the gm of the pair itself} -180 270 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 180 0 0 {name=M2A L=1 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 180 0 0 {name=M2B L=1 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 180 0 0 {name=M2C L=1 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 180 0 0 {name=M2D L=1 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {4 x 30/1 lvt: K = 4, separate
instances so each draws its own mismatch} 560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 320 0 0 {name=R_B W=2.85 L=39 model=res_high_po_2p85 spiceprefix=X mult=1}
T {2.85/39: 11.3 uA a branch at tt, for a pair gm Rs
of 3.1 to 3.4 per half over the corners. Same type
as Rs, so Gm tracks 1/R.} 200 380 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 180 0 0 {name=M7 L=1 W=90 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {90/1 lvt: three times M1, feeds the vbp
diode. Each gm_cell side then gets 2 I(M1),
two M1 devices at M1's density} 940 170 0 0 0.2 0.2 {}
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
T {ready: rdy = settled, alive and not pd} 3940 -520 0 0 0.3 0.3 {}
C {iopin.sym} 3900 -420 0 1 {name=p7 lab=vdd_timer}
C {opin.sym} 5600 200 0 0 {name=p8 lab=rdy}
N 5540 200 5600 200 {}
C {lab_pin.sym} 5540 200 0 0 {name=l37 lab=rdy}
C {opin.sym} 5600 280 0 0 {name=p9 lab=rdyb}
N 5540 280 5600 280 {}
C {lab_pin.sym} 5540 280 0 0 {name=l38 lab=rdyb}
N 3900 -420 3960 -420 {}
C {lab_pin.sym} 3960 -420 0 1 {name=l39 lab=vdd_timer}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -300 0 0 {name=M_nand_p1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4560 -300 0 0 {name=M_nand_p2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -100 0 0 {name=M_nand_n1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4400 60 0 0 {name=M_nand_n2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rst = NAND(sense, pdb): rdy held low
in PD and until the start-up detector fires} 4340 160 0 0 0.2 0.2 {}
N 4420 -330 4420 -360 {}
C {lab_pin.sym} 4420 -360 0 1 {name=l48 lab=vdd_timer}
N 4420 -300 4440 -300 {}
N 4440 -300 4440 -360 {}
N 4420 -360 4440 -360 {}
N 4440 -360 4580 -360 {}
N 4580 -360 4580 -330 {}
N 4580 -300 4600 -300 {}
N 4600 -300 4600 -360 {}
N 4580 -360 4600 -360 {}
N 4380 -300 4360 -300 {}
C {lab_pin.sym} 4360 -300 0 0 {name=l49 lab=sense}
N 4540 -300 4520 -300 {}
C {lab_pin.sym} 4520 -300 0 0 {name=l50 lab=pdb}
N 4420 -270 4420 -200 {}
N 4420 -200 4420 -130 {}
N 4420 -200 4580 -200 {}
N 4580 -200 4580 -270 {}
C {lab_wire.sym} 4500 -200 0 0 {name=l51 lab=rst}
N 4380 -100 4360 -100 {}
C {lab_pin.sym} 4360 -100 0 0 {name=l52 lab=sense}
N 4420 -70 4420 30 {}
C {lab_wire.sym} 4420 -20 0 0 {name=l53 lab=nand_mid}
N 4380 60 4360 60 {}
C {lab_pin.sym} 4360 60 0 0 {name=l54 lab=pdb}
N 4420 90 4420 120 {}
C {lab_pin.sym} 4420 120 0 0 {name=l55 lab=vss}
N 4420 -100 4460 -100 {}
N 4420 60 4460 60 {}
N 4460 -100 4460 60 {}
N 4460 60 4460 120 {}
N 4460 120 4420 120 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -300 0 0 {name=M_rdy_p1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -180 0 0 {name=M_rdy_p2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -40 0 0 {name=M_rdy_n1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5160 -40 0 0 {name=M_rdy_n2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rdy = NOR(pending, pd): falls with pd
itself, not through the detector} 4940 60 0 0 0.2 0.2 {}
N 5020 -330 5020 -360 {}
C {lab_pin.sym} 5020 -360 0 1 {name=l60 lab=vdd_timer}
N 5020 -300 5040 -300 {}
N 5040 -300 5040 -360 {}
N 5040 -360 5020 -360 {}
N 4980 -300 4960 -300 {}
C {lab_pin.sym} 4960 -300 0 0 {name=l61 lab=pending}
N 5020 -270 5020 -210 {}
C {lab_wire.sym} 5020 -240 0 0 {name=l62 lab=rdy_mid}
N 5020 -180 5060 -180 {}
C {lab_pin.sym} 5060 -180 0 1 {name=l63 lab=vdd_timer}
N 4980 -180 4960 -180 {}
C {lab_pin.sym} 4960 -180 0 0 {name=l64 lab=pd}
N 5020 -150 5020 -100 {}
N 5020 -100 5020 -70 {}
N 5020 -100 5180 -100 {}
N 5180 -100 5180 -70 {}
C {lab_wire.sym} 5100 -100 0 0 {name=l65 lab=rdy}
N 4980 -40 4960 -40 {}
C {lab_pin.sym} 4960 -40 0 0 {name=l66 lab=pending}
N 5140 -40 5120 -40 {}
C {lab_pin.sym} 5120 -40 0 0 {name=l67 lab=pd}
N 5020 -10 5020 20 {}
C {lab_pin.sym} 5020 20 0 0 {name=l68 lab=vss}
N 5180 -10 5180 20 {}
C {lab_pin.sym} 5180 20 0 0 {name=l69 lab=vss}
N 5020 -40 5040 -40 {}
N 5040 -40 5040 20 {}
N 5040 20 5020 20 {}
N 5180 -40 5200 -40 {}
N 5200 -40 5200 20 {}
N 5200 20 5180 20 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -300 0 0 {name=M_rdyb_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -100 0 0 {name=M_rdyb_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rdyb for the hold gates} 5340 0 0 0 0.2 0.2 {}
N 5420 -330 5420 -360 {}
C {lab_pin.sym} 5420 -360 0 1 {name=l70 lab=vdd_timer}
N 5420 -300 5440 -300 {}
N 5440 -300 5440 -360 {}
N 5440 -360 5420 -360 {}
N 5380 -300 5340 -300 {}
N 5340 -300 5340 -200 {}
N 5340 -200 5340 -100 {}
N 5340 -100 5380 -100 {}
N 5340 -200 5300 -200 {}
C {lab_pin.sym} 5300 -200 0 0 {name=l71 lab=rdy}
N 5420 -270 5420 -130 {}
C {lab_wire.sym} 5420 -200 0 0 {name=l72 lab=rdyb}
N 5420 -70 5420 -40 {}
C {lab_pin.sym} 5420 -40 0 0 {name=l73 lab=vss}
N 5420 -100 5460 -100 {}
N 5460 -100 5460 -40 {}
N 5460 -40 5420 -40 {}
C {capa.sym} 3900 400 0 0 {name=CW8 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 3900 370 0 0 {name=l74 lab=rdy}
N 3900 430 3900 500 {}
C {capa.sym} 4000 400 0 0 {name=CW9 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 4000 370 0 0 {name=l75 lab=rdyb}
N 4000 430 4000 500 {}
N 3800 500 4000 500 {}
T {settled-current detector: the M1 law against the M2 law at loop_n, with a watchdog} 5800 -720 0 0 0.3 0.3 {}
N 5880 -600 9300 -600 {}
C {lab_pin.sym} 5880 -600 0 0 {name=l101 lab=vdd_timer}
N 5880 400 9300 400 {}
C {lab_pin.sym} 5880 400 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 -500 0 0 {name=M_rp L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {20/4: the replica's own diode, long for
matching, still following loop_n in a few 10 ns} 6110 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 -380 0 0 {name=M_rpc L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {10/1: cascode on pcas, as MC3} 6110 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 -120 0 0 {name=M_rbc L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {16/1: half of MC2} 6110 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 20 0 0 {name=M_rb L=1 W=60 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {60/1: two M2 units, the M2 law
at half the current} 6110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6020 180 0 0 {name=R_rb1 W=2.85 L=39 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 6020 300 0 0 {name=R_rb2 W=2.85 L=39 model=res_high_po_2p85 spiceprefix=X mult=1}
T {2 x 2.85/39 in series: twice R_B
at half the current, so rb_s sits at rb_top} 6140 230 0 0 0.2 0.2 {}
N 6020 -600 6020 -530 {}
N 6020 -500 6040 -500 {}
N 6040 -500 6040 -600 {}
N 6020 -470 6020 -410 {}
N 6020 -380 6040 -380 {}
N 6040 -380 6040 -500 {}
N 6020 -350 6020 -260 {}
N 6020 -260 6020 -150 {}
N 6020 -260 6080 -260 {}
N 6080 -260 6160 -260 {}
C {lab_wire.sym} 6140 -260 0 0 {name=l103 lab=rep_p}
N 6080 -260 6080 -440 {}
N 6020 -120 6040 -120 {}
N 6040 -120 6040 20 {}
N 6020 -90 6020 -10 {}
N 6020 20 6040 20 {}
N 6040 20 6040 400 {}
N 6020 50 6020 150 {}
C {lab_wire.sym} 6020 130 0 0 {name=l105 lab=rb_s}
N 6020 210 6020 270 {}
N 6020 330 6020 400 {}
N 6000 180 5960 180 {}
N 5960 180 5960 300 {}
N 6000 300 5960 300 {}
N 5960 300 5960 400 {}
N 5980 -500 5980 -440 {}
N 5980 -440 6080 -440 {}
N 6080 -440 6460 -440 {}
N 6460 -440 6940 -440 {}
C {lab_pin.sym} 5900 -320 0 0 {name=l106 lab=pcas}
N 5900 -320 5980 -320 {}
N 5980 -380 5980 -320 {}
N 5980 -320 6460 -320 {}
N 6460 -320 6940 -320 {}
C {lab_pin.sym} 5900 -160 0 0 {name=l107 lab=ncas}
N 5900 -160 5980 -160 {}
N 5980 -120 5980 -160 {}
N 5980 -160 6460 -160 {}
N 6460 -160 6940 -160 {}
C {lab_pin.sym} 5900 80 0 0 {name=l108 lab=loop_n}
N 5900 80 5980 80 {}
N 5980 20 5980 80 {}
N 5980 80 6460 80 {}
N 6460 80 6940 80 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6480 -500 0 0 {name=M_lop L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6480 -380 0 0 {name=M_lopc L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {twice M_rp and M_rpc: the comparators run at full scale} 6590 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6480 -120 0 0 {name=M_lonc L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {8/1: as MC1} 6590 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6480 20 0 0 {name=M_lon L=1 W=31.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {31.8/1: M1 plus 6%, so that mismatch
cannot hold below high at the fixed point.
below falls once loop_n is within
a few % of its fixed point from below} 6590 -10 0 0 0.2 0.2 {}
N 6460 -500 6460 -440 {}
N 6460 -380 6460 -320 {}
N 6460 -120 6460 -160 {}
N 6460 20 6460 80 {}
N 6500 -600 6500 -530 {}
N 6500 -500 6520 -500 {}
N 6520 -500 6520 -600 {}
N 6500 -470 6500 -410 {}
N 6500 -380 6520 -380 {}
N 6520 -380 6520 -500 {}
N 6500 -350 6500 -220 {}
N 6500 -220 6500 -150 {}
N 6500 -120 6520 -120 {}
N 6520 -120 6520 20 {}
N 6500 -90 6500 -10 {}
N 6500 20 6520 20 {}
N 6520 20 6520 400 {}
N 6500 50 6500 400 {}
N 6500 -220 7100 -220 {}
C {lab_wire.sym} 6660 -220 0 0 {name=l109 lab=below}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6960 -500 0 0 {name=M_hip L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6960 -380 0 0 {name=M_hipc L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6960 -120 0 0 {name=M_hinc L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6960 20 0 0 {name=M_hin L=1 W=28.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {28.8/1: M1 less 4%. notabove falls
while loop_n is more than about 2% above
its fixed point. A sample whose mismatch
shuts the band waits for the watchdog} 7120 -10 0 0 0.2 0.2 {}
N 6940 -500 6940 -440 {}
N 6940 -380 6940 -320 {}
N 6940 -120 6940 -160 {}
N 6940 20 6940 80 {}
N 6980 -600 6980 -530 {}
N 6980 -500 7000 -500 {}
N 7000 -500 7000 -600 {}
N 6980 -470 6980 -410 {}
N 6980 -380 7000 -380 {}
N 7000 -380 7000 -500 {}
N 6980 -350 6980 -260 {}
N 6980 -260 6980 -150 {}
N 6980 -120 7000 -120 {}
N 7000 -120 7000 20 {}
N 6980 -90 6980 -10 {}
N 6980 20 7000 20 {}
N 7000 20 7000 400 {}
N 6980 50 6980 400 {}
N 6980 -260 7300 -260 {}
C {lab_wire.sym} 7200 -260 0 0 {name=l110 lab=notabove}
N 7300 -260 7300 -450 {}
N 7100 -220 7420 -220 {}
N 7420 -380 7420 -220 {}
N 7420 -220 7420 -120 {}
N 7420 -380 7520 -380 {}
N 7420 -120 7520 -120 {}
T {settled = NOR(below, rst), slow to rise} 7650 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7540 -380 0 0 {name=M_setp1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7540 -260 0 0 {name=M_setp2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7540 -120 0 0 {name=M_setn1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7760 -120 0 0 {name=M_setn2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 7560 -600 7560 -530 {}
N 7520 -500 7480 -500 {}
C {lab_pin.sym} 7480 -500 0 0 {name=l111 lab=loop_p}
N 7560 -500 7580 -500 {}
N 7580 -500 7580 -600 {}
N 7560 -470 7560 -410 {}
N 7560 -380 7580 -380 {}
N 7580 -380 7580 -500 {}
N 7560 -350 7560 -290 {}
N 7520 -260 7480 -260 {}
C {lab_pin.sym} 7480 -260 0 0 {name=l112 lab=rst}
N 7560 -260 7580 -260 {}
N 7580 -260 7580 -380 {}
N 7560 -230 7560 -190 {}
N 7560 -190 7560 -150 {}
N 7560 -190 7780 -190 {}
N 7780 -190 7900 -190 {}
C {lab_wire.sym} 7680 -190 0 0 {name=l113 lab=settled}
N 7780 -190 7780 -150 {}
N 7900 -190 7900 -150 {}
N 7560 -90 7560 400 {}
N 7560 -120 7580 -120 {}
N 7580 -120 7580 400 {}
N 7740 -120 7700 -120 {}
C {lab_pin.sym} 7700 -120 0 0 {name=l114 lab=rst}
N 7780 -90 7780 400 {}
N 7780 -120 7800 -120 {}
N 7800 -120 7800 400 {}
N 7900 -90 7900 400 {}
C {sky130_fd_pr/pfet_01v8.sym} 8140 -500 0 0 {name=M_penp1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 8300 -500 0 0 {name=M_penp2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8300 -300 0 0 {name=M_penn1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8300 -180 0 0 {name=M_penn2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pending = NOT((settled AND notabove) OR wd OR (rdy AND sense)):
low inside the band or once the watchdog runs out, then held low
by rdy itself until PD. sense keeps the hold from latching at
power-up, before the start-up detector has fired} 8380 -40 0 0 0.2 0.2 {}
N 7900 -190 8060 -190 {}
N 8060 -190 8060 -300 {}
N 8060 -300 8060 -500 {}
N 8060 -500 8120 -500 {}
N 8060 -300 8280 -300 {}
N 8160 -560 8160 -530 {}
N 8160 -500 8180 -500 {}
N 8180 -500 8180 -600 {}
N 8160 -470 8160 -420 {}
N 8320 -560 8320 -530 {}
N 8320 -500 8340 -500 {}
N 8340 -500 8340 -600 {}
N 8320 -470 8320 -420 {}
N 8160 -420 8320 -420 {}
N 8320 -420 8320 -330 {}
C {lab_wire.sym} 8320 -370 0 0 {name=l115 lab=pending}
N 8320 -300 8340 -300 {}
N 8340 -300 8340 -180 {}
N 8320 -270 8320 -210 {}
N 8320 -180 8340 -180 {}
N 8340 -180 8340 400 {}
N 8320 -150 8320 400 {}
N 7300 -450 8100 -450 {}
N 8100 -450 8240 -450 {}
N 8240 -450 8240 -500 {}
N 8240 -500 8280 -500 {}
N 8100 -450 8100 -180 {}
N 8100 -180 8280 -180 {}
N 8100 -180 8100 -150 {}
N 8100 -90 8100 400 {}
C {capa.sym} 6160 -230 0 0 {name=CW10 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 6160 -200 0 1 {name=l104 lab=vss}
C {capa.sym} 7100 -190 0 0 {name=CW11 m=1 value=3f footprint=1206 device="wire load"}
N 7100 -160 7100 400 {}
C {capa.sym} 8100 -120 0 0 {name=CW12 m=1 value=3f footprint=1206 device="wire load"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7540 -500 0 0 {name=M_dwell L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4/4 on loop_p: a tenth of M3, so settled rises
about 0.1 us after below falls, longer than the
loop takes to cross the band on its way up} 7600 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7900 -120 0 0 {name=C_dwell W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {8/8 MIM, about 0.13 pF} 7920 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8220 -710 0 0 {name=M_penp3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 8160 -560 8320 -560 {}
N 8240 -620 8240 -560 {}
N 8240 -740 8240 -760 {}
C {lab_pin.sym} 8240 -760 0 1 {name=l130 lab=vdd_timer}
N 8240 -710 8260 -710 {}
C {lab_pin.sym} 8260 -710 0 1 {name=l139 lab=vdd_timer}
N 8200 -710 8180 -710 {}
C {lab_pin.sym} 8180 -710 0 0 {name=l140 lab=wd}
C {sky130_fd_pr/pfet_01v8.sym} 8220 -650 0 0 {name=M_penp4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 8240 -650 8260 -650 {}
C {lab_pin.sym} 8260 -650 0 1 {name=l131 lab=vdd_timer}
N 8200 -650 8180 -650 {}
C {lab_pin.sym} 8180 -650 0 0 {name=l132 lab=rdy}
C {sky130_fd_pr/nfet_01v8.sym} 8460 -240 0 0 {name=M_penn3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 8320 -400 8480 -400 {}
N 8480 -400 8480 -270 {}
N 8480 -210 8480 400 {}
N 8480 -240 8500 -240 {}
N 8500 -240 8500 400 {}
N 8440 -240 8420 -240 {}
C {lab_pin.sym} 8420 -240 0 0 {name=l133 lab=wd}
C {sky130_fd_pr/nfet_01v8.sym} 8560 -240 0 0 {name=M_penn4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 8480 -400 8580 -400 {}
N 8580 -400 8580 -270 {}
C {sky130_fd_pr/nfet_01v8.sym} 8560 -180 0 0 {name=M_penn5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 8580 -150 8580 400 {}
N 8580 -180 8600 -180 {}
N 8540 -180 8520 -180 {}
C {lab_pin.sym} 8520 -180 0 0 {name=l142 lab=sense}
C {sky130_fd_pr/pfet_01v8.sym} 8400 -650 0 0 {name=M_penp5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 8240 -680 8420 -680 {}
N 8240 -620 8420 -620 {}
N 8420 -650 8440 -650 {}
C {lab_pin.sym} 8440 -650 0 1 {name=l143 lab=vdd_timer}
N 8380 -650 8360 -650 {}
C {lab_pin.sym} 8360 -650 0 0 {name=l144 lab=sense}
N 8580 -240 8600 -240 {}
N 8600 -240 8600 400 {}
N 8540 -240 8530 -240 {}
N 8530 -240 8530 -320 {}
C {lab_pin.sym} 8530 -320 0 0 {name=l141 lab=rdy}
T {watchdog} 8620 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8640 -500 0 0 {name=M_wd L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4/4 on loop_p into 22 x 22 um:
wd rises 0.75 to 1.2 us after the
start-up detector fires, later than
the slowest start-up} 8700 -560 0 0 0.2 0.2 {}
N 8660 -600 8660 -530 {}
N 8660 -500 8680 -500 {}
N 8680 -500 8680 -600 {}
N 8620 -500 8600 -500 {}
C {lab_pin.sym} 8600 -500 0 0 {name=l134 lab=loop_p}
N 8660 -470 8660 -300 {}
C {lab_wire.sym} 8720 -300 0 0 {name=l135 lab=ramp_wd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8660 -120 0 0 {name=C_wd W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 8660 -300 8660 -150 {}
N 8660 -90 8660 400 {}
C {sky130_fd_pr/nfet_01v8.sym} 8780 -120 0 0 {name=M_wdr L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset by rst} 8830 -60 0 0 0.2 0.2 {}
N 8660 -300 8800 -300 {}
N 8800 -300 8800 -150 {}
N 8800 -90 8800 400 {}
N 8800 -120 8820 -120 {}
N 8820 -120 8820 400 {}
N 8760 -120 8740 -120 {}
C {lab_pin.sym} 8740 -120 0 0 {name=l136 lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 8940 -420 0 0 {name=M_wdi1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8940 -240 0 0 {name=M_wdi1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 8960 -600 8960 -450 {}
N 8960 -420 8980 -420 {}
N 8980 -420 8980 -600 {}
N 8960 -390 8960 -270 {}
N 8960 -210 8960 400 {}
N 8960 -240 8980 -240 {}
N 8980 -240 8980 400 {}
N 8920 -420 8880 -420 {}
N 8880 -420 8880 -240 {}
N 8880 -240 8920 -240 {}
N 8800 -300 8880 -300 {}
C {lab_wire.sym} 9020 -330 0 0 {name=l137 lab=wdb}
C {sky130_fd_pr/pfet_01v8.sym} 9140 -420 0 0 {name=M_wdi2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9140 -240 0 0 {name=M_wdi2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 9160 -600 9160 -450 {}
N 9160 -420 9180 -420 {}
N 9180 -420 9180 -600 {}
N 9160 -390 9160 -270 {}
N 9160 -210 9160 400 {}
N 9160 -240 9180 -240 {}
N 9180 -240 9180 400 {}
N 9120 -420 9080 -420 {}
N 9080 -420 9080 -240 {}
N 9080 -240 9120 -240 {}
N 8960 -330 9080 -330 {}
N 9160 -330 9260 -330 {}
C {lab_pin.sym} 9260 -330 0 1 {name=l138 lab=wd}
