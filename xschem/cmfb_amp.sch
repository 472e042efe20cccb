v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_amp: folded CM sense amplifier, cmc follows the sensed CM} -560 -700 0 0 0.4 0.4 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -540 0 0 {name=p7 lab=vbn}
C {ipin.sym} -800 -510 0 0 {name=p8 lab=vbp}
C {ipin.sym} -800 -480 0 0 {name=p9 lab=pd}
C {ipin.sym} -800 -450 0 0 {name=p10 lab=pdb}
T {pd is not used: every branch is fed from vbn or vbp, which the bias cell clamps in PD} -800 -420 0 0 0.2 0.2 {}
T {folding sources} -120 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MPX L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbq}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
T {20/1: 2 MQ, 10 uA. L = 1 for a low Vdsat, so MCY keeps 50 mV at ff_hot} 60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MPY L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l5 lab=vdd}
T {20/1, matched to MPX: a vbq source at DC,} 1060 -340 0 0 0.2 0.2 {}
T {a diode on cmc above the zero} 1060 -320 0 0 0.2 0.2 {}
T {local source bias} -120 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -600 0 0 {name=MQ L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 120 -600 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 80 -600 0 0 {name=l61 lab=vbq}
C {lab_pin.sym} 120 -570 0 1 {name=l62 lab=vbq}
T {10/1 diode at 5 uA: RZ returns here,} 160 -650 0 0 0.2 0.2 {}
T {so the zero network never loads vbp} 160 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -480 0 0 {name=MQN L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -510 0 1 {name=l63 lab=vbq}
C {lab_pin.sym} 80 -480 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 120 -480 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 120 -450 0 1 {name=l66 lab=vss}
T {3/1: half a vbn unit} 160 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MPDQ L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 480 -600 0 0 {name=l68 lab=pdb}
C {lab_pin.sym} 520 -600 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 520 -570 0 1 {name=l70 lab=vbq}
T {vbq to vdd in PD, as cmc,} 560 -620 0 0 0.2 0.2 {}
T {so CZ wakes with no charge} 560 -600 0 0 0.2 0.2 {}
T {DC gain setting} 860 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -460 0 0 {name=MPXB L=2 W=27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -490 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 880 -460 0 0 {name=l72 lab=vbc}
C {lab_pin.sym} 920 -460 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 920 -430 0 1 {name=l74 lab=fx}
T {27/2 on vbc: the reference for MPYB} 600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -460 0 0 {name=MPYB L=2 W=27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -490 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1180 -460 0 0 {name=l76 lab=cmc}
C {lab_pin.sym} 1220 -460 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1220 -430 0 1 {name=l78 lab=fy}
T {27/2 on cmc: a diode through MCY that holds the DC gain near 2.8,} 1000 -660 0 0 0.2 0.2 {}
T {so a saturating kick winds up little. Balances at cmc = vbc} 1000 -640 0 0 0.2 0.2 {}
T {cmc replica} 1900 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -600 0 0 {name=MCB L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 2020 -600 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1980 -600 0 0 {name=l82 lab=vbc}
C {lab_pin.sym} 2020 -570 0 1 {name=l83 lab=vbc}
T {12/2 diode near the current density of gm_cell's cmc loads:} 2060 -650 0 0 0.2 0.2 {}
T {with the DC gain under 3, cmc must balance where the loads need it} 2060 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -480 0 0 {name=MCBN L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -510 0 1 {name=l84 lab=vbc}
C {lab_pin.sym} 1980 -480 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 2020 -480 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2020 -450 0 1 {name=l87 lab=vss}
T {1.5/1: quarter vbn unit} 2060 -490 0 0 0.2 0.2 {}
T {cascodes} -120 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=MCX L=0.7 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 20 -180 0 1 {name=l7 lab=vdd}
T {30/0.7 at 5 uA: low Vdsat, L of its bias diode} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -180 0 0 {name=MCY L=0.7 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -180 0 0 {name=l8 lab=vcp}
C {lab_pin.sym} 1020 -180 0 1 {name=l9 lab=vdd}
T {30/0.7, as MCX} 1060 -200 0 0 0.2 0.2 {}
N 20 -270 20 -240 {lab=fx}
N 20 -240 20 -210 {lab=fx}
N 20 -240 320 -240 {lab=fx}
N 320 -240 920 -240 {lab=fx}
N 320 -240 320 70 {lab=fx}
N 920 -240 920 70 {lab=fx}
N 1020 -270 1020 -240 {lab=fy}
N 1020 -240 1020 -210 {lab=fy}
N 520 70 520 -40 {lab=fy}
N 720 70 720 -40 {lab=fy}
N 520 -40 720 -40 {lab=fy}
N 720 -40 960 -40 {lab=fy}
N 960 -40 960 -240 {lab=fy}
N 960 -240 1020 -240 {lab=fy}
T {sense pairs: senp and senn against vref} 260 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MSA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 100 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=MRA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 100 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=MRB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MSB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 100 0 1 {name=l13 lab=vss}
T {4/1 lvt at 5.5 uA: cmc gains about 2.8 over the sensed CM} 260 -130 0 0 0.2 0.2 {}
T {at DC and 1.1 above the zero} 260 -110 0 0 0.2 0.2 {}
C {ipin.sym} 240 100 0 0 {name=p3 lab=senp}
N 240 100 280 100 {lab=senp}
C {ipin.sym} 850 100 0 0 {name=p4 lab=senn}
N 850 100 880 100 {lab=senn}
N 480 100 460 100 {lab=vref}
N 460 100 460 190 {lab=vref}
N 460 190 560 190 {lab=vref}
N 560 190 660 190 {lab=vref}
N 660 190 660 100 {lab=vref}
N 660 100 680 100 {lab=vref}
N 560 190 560 220 {lab=vref}
C {ipin.sym} 560 220 0 0 {name=p5 lab=vref}
N 320 130 420 130 {lab=tail_a}
N 420 130 520 130 {lab=tail_a}
N 420 130 420 230 {lab=tail_a}
N 720 130 820 130 {lab=tail_b}
N 820 130 920 130 {lab=tail_b}
N 820 130 820 230 {lab=tail_b}
T {tails} 360 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MTA L=1 W=6.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 260 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 420 260 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 290 0 1 {name=l16 lab=vss}
T {6.5/1 at 11 uA: pulls cmc back fast enough} 460 270 0 0 0.2 0.2 {}
T {that a saturating kick does not overshoot} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MTB L=1 W=6.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 260 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 820 260 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 820 290 0 1 {name=l19 lab=vss}
T {6.5/1, as MTA} 860 270 0 0 0.2 0.2 {}
T {output mirror} -120 70 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNCX L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l20 lab=vcn}
C {lab_pin.sym} 20 150 0 1 {name=l21 lab=vss}
T {4/1 cascode} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNBX L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=vss}
T {8/2 at 5 uA: Vdsat 0.1 V, wide-swing mirror} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MNCY L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l24 lab=vcn}
C {lab_pin.sym} 1020 150 0 1 {name=l25 lab=vss}
T {4/1, as MNCX} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MNBY L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 300 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1020 330 0 1 {name=l27 lab=vss}
T {8/2, as MNBX} 1060 290 0 0 0.2 0.2 {}
N 20 -150 20 0 {lab=xm}
N 20 0 20 120 {lab=xm}
N 20 180 20 270 {lab=nx}
N 20 0 -60 0 {lab=xm}
N -60 0 -60 300 {lab=xm}
N -60 300 -20 300 {lab=xm}
N -60 300 -60 380 {lab=xm}
N -60 380 960 380 {lab=xm}
N 960 380 960 300 {lab=xm}
N 960 300 980 300 {lab=xm}
N 1020 -150 1020 -100 {lab=cmc}
N 1020 -100 1020 120 {lab=cmc}
N 1020 180 1020 270 {lab=ny}
T {cascode bias} -560 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -180 0 0 {name=MBP L=0.7 W=0.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -210 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -480 -180 0 1 {name=l29 lab=vdd}
T {0.72/0.7 diode at 2.5 uA:} -760 -260 0 0 0.2 0.2 {}
T {vcp splits vdd - cmc between MPY and MCY} -760 -240 0 0 0.2 0.2 {}
N -520 -180 -540 -180 {lab=vcp}
N -540 -180 -540 -120 {lab=vcp}
N -540 -120 -480 -120 {lab=vcp}
N -480 -150 -480 -120 {lab=vcp}
N -480 -120 -480 -80 {lab=vcp}
N -480 -80 -480 -30 {lab=vcp}
N -480 -80 -420 -80 {lab=vcp}
C {lab_pin.sym} -420 -80 0 1 {name=l30 lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=MBPN L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 0 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} -480 0 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -480 30 0 1 {name=l33 lab=vss}
T {1.5/1: quarter vbn unit} -760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -180 0 0 {name=MBNP L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -210 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} -320 -180 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} -280 -180 0 1 {name=l36 lab=vdd}
T {5/2: quarter vbp unit} -260 -240 0 0 0.2 0.2 {}
N -280 -150 -280 -80 {lab=vcn}
N -280 -80 -280 -60 {lab=vcn}
N -280 -60 -280 -30 {lab=vcn}
N -320 0 -340 0 {lab=vcn}
N -340 0 -340 -60 {lab=vcn}
N -340 -60 -280 -60 {lab=vcn}
N -280 -80 -220 -80 {lab=vcn}
C {lab_pin.sym} -220 -80 0 1 {name=l37 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MBN L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 0 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -280 30 0 1 {name=l39 lab=vss}
T {0.5/4 diode: 0.15 V over Vdsat for MNBX and MNBY} -360 60 0 0 0.2 0.2 {}
T {output network and power-down} 1240 -700 0 0 0.3 0.3 {}
N 1020 -100 1320 -100 {lab=cmc}
N 1320 -100 1500 -100 {lab=cmc}
N 1500 -100 1600 -100 {lab=cmc}
C {opin.sym} 1600 -100 0 0 {name=p6 lab=cmc}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MPD L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1280 -300 0 0 {name=l41 lab=pdb}
C {lab_pin.sym} 1320 -300 0 1 {name=l42 lab=vdd}
N 1320 -270 1320 -100 {lab=cmc}
T {1/0.35: cmc to vdd in PD,} 1180 -250 0 0 0.2 0.2 {}
T {pA of leakage when off} 1180 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -150 0 0 {name=CZ model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
N 1500 -120 1500 -100 {lab=cmc}
T {24x24 MIM, 1.15 pF: bottom plate on cmc} 1540 -160 0 0 0.2 0.2 {}
N 1500 -180 1500 -190 {lab=gs}
N 1500 -190 1500 -200 {lab=gs}
N 1500 -200 1500 -360 {lab=gs}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -390 0 0 {name=RZ2 L=32.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -390 0 0 {name=l45 lab=vss}
N 1500 -420 1500 -440 {lab=rz1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -470 0 0 {name=RZ1 L=32.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -470 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1500 -500 0 1 {name=l47 lab=vbq}
T {2 x 0.35/32.3 high-po, 60 kohm: with CZ, a zero near 2.3 MHz} 1540 -380 0 0 0.2 0.2 {}
T {under both crossovers; 90 kohm and 1.8 pF left a slow tail on a CM kick} 1540 -360 0 0 0.2 0.2 {}
N 1500 -190 1440 -190 {lab=gs}
N 1440 -190 1440 -560 {lab=gs}
N 1440 -560 940 -560 {lab=gs}
N 940 -560 940 -300 {lab=gs}
N 940 -300 980 -300 {lab=gs}
C {lab_pin.sym} 320 -240 0 0 {name=l48 lab=fx}
C {lab_pin.sym} 960 -240 0 0 {name=l49 lab=fy}
C {lab_pin.sym} 420 130 0 0 {name=l50 lab=tail_a}
C {lab_pin.sym} 820 130 0 0 {name=l51 lab=tail_b}
C {lab_pin.sym} 20 0 0 1 {name=l52 lab=xm}
C {lab_pin.sym} 20 180 0 1 {name=l53 lab=nx}
C {lab_pin.sym} 1020 180 0 1 {name=l54 lab=ny}
C {lab_pin.sym} 1500 -190 0 1 {name=l55 lab=gs}
C {lab_pin.sym} 1500 -420 0 1 {name=l58 lab=rz1}
