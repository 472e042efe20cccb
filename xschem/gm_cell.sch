v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_cell: degenerated lvt pair, cascoded PMOS loads split 80/20 between a fixed bias and cmc} -300 -900 0 0 0.3 0.3 {}
T {supply rails} -300 -740 0 0 0.2 0.2 {}
N -300 -700 20 -700 {lab=vdd}
N 20 -700 320 -700 {lab=vdd}
N 320 -700 1220 -700 {lab=vdd}
N 1220 -700 1520 -700 {lab=vdd}
N 1520 -700 2220 -700 {lab=vdd}
N 2220 -700 2520 -700 {lab=vdd}
N 2520 -700 2820 -700 {lab=vdd}
N -300 800 20 800 {lab=vss}
N 20 800 320 800 {lab=vss}
N 320 800 1220 800 {lab=vss}
N 1220 800 1520 800 {lab=vss}
N 1520 800 2220 800 {lab=vss}
N 2220 800 2520 800 {lab=vss}
N 2520 800 2820 800 {lab=vss}
C {iopin.sym} -300 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 800 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -380 0 1 {name=p5 lab=outn}
C {opin.sym} 1700 -380 0 0 {name=p6 lab=outp}
C {ipin.sym} -300 -820 0 0 {name=p7 lab=cmc}
C {ipin.sym} -300 -800 0 0 {name=p8 lab=vbp}
C {ipin.sym} -300 -780 0 0 {name=p9 lab=vbn}

T {outn side: loads, cascode, inp half of the pair, two tail units} -300 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -620 0 0 {name=MP1 L=4 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {64/4: 16 uA fixed share at the} 40 -680 0 0 0.16 0.16 {}
T {density of the MPD diode} 40 -664 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -620 0 0 {name=MC1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {16/2: 4 uA from cmc, the 20% share;} 340 -680 0 0 0.16 0.16 {}
T {at the density of the 12/2 it replaces} 340 -664 0 0 0.16 0.16 {}
N 20 -700 20 -650 {lab=vdd}
N 320 -700 320 -650 {lab=vdd}
N 20 -590 20 -540 {lab=loadn}
N 320 -590 320 -540 {lab=loadn}
N 20 -540 320 -540 {lab=loadn}
N 20 -540 20 -510 {lab=loadn}
C {lab_pin.sym} 320 -540 0 1 {name=l1 lab=loadn}
C {lab_pin.sym} -20 -620 0 0 {name=l2 lab=load_bias}
C {lab_pin.sym} 280 -620 0 0 {name=l3 lab=cmc}
C {lab_pin.sym} 20 -620 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 320 -620 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -480 0 0 {name=MPC1 L=0.5 W=184 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {184/0.5: low Vdsat, so load and} 60 -500 0 0 0.16 0.16 {}
T {cascode both fit under node 2} 60 -484 0 0 0.16 0.16 {}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=vcasc}
C {lab_pin.sym} 20 -480 0 1 {name=l7 lab=vdd}
N 20 -450 20 -380 {lab=outn}
N 20 -380 20 -330 {lab=outn}
N 20 -380 320 -380 {lab=outn}
N 320 -380 320 -330 {lab=outn}
N -300 -380 20 -380 {lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1A L=1 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {30/1 lvt, one of two halves, wide} 60 -330 0 0 0.16 0.16 {}
T {for a low Vgs above the I Rs drop} 60 -314 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=M1B L=1 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {30/1 lvt, outer of ABBA} 360 -330 0 0 0.16 0.16 {}
N -300 -300 -20 -300 {lab=inp}
C {lab_pin.sym} 280 -300 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 20 -300 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=l10 lab=vss}
N 20 -270 20 -200 {lab=tail_p}
N 320 -270 320 -200 {lab=tail_p}
N 20 -200 320 -200 {lab=tail_p}
N 320 -200 770 -200 {lab=tail_p}
C {lab_pin.sym} 320 -200 0 0 {name=l52 lab=tail_p}
N 20 0 320 0 {lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l11 lab=tail}
N 20 0 20 70 {lab=tail}
N 320 0 320 70 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MT1 L=2 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {30/2 at 10 uA. At L = 3 the CM loops rang} 60 150 0 0 0.16 0.16 {}
T {on a wake, 2.2 us at ss_cold extracted} 60 166 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MT2 L=2 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {30/2 tail unit} 360 150 0 0 0.16 0.16 {}
C {lab_pin.sym} -20 100 0 0 {name=l12 lab=tail_bias}
C {lab_pin.sym} 280 100 0 0 {name=l13 lab=tail_bias}
C {lab_pin.sym} 20 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
N 20 130 20 800 {lab=vss}
N 320 130 320 800 {lab=vss}

T {degeneration halves from each source to the shared tail} 700 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -200 1 0 {name=R1 W=2.85 L=61 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1000 -200 1 0 {name=R2 W=2.85 L=61 model=res_high_po_2p85 spiceprefix=X mult=1}
T {2.85/61 each: Rs 7.1 kohm, Gm 94 uS at tt.} 720 -160 0 0 0.16 0.16 {}
T {I Rs is the linear range and the tail's lost headroom} 720 -144 0 0 0.16 0.16 {}
N 830 -200 900 -200 {lab=tail}
N 900 -200 970 -200 {lab=tail}
C {lab_pin.sym} 900 -200 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 800 -220 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1000 -220 0 1 {name=l20 lab=vss}
N 1030 -200 1220 -200 {lab=tail_n}
C {lab_pin.sym} 1220 -200 0 1 {name=l51 lab=tail_n}

T {outp side: loads, cascode, inn half of the pair, two tail units} 1180 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -620 0 0 {name=MP2 L=4 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {64/4: as MP1} 1240 -680 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -620 0 0 {name=MC2 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {16/2: as MC1} 1540 -680 0 0 0.16 0.16 {}
N 1220 -700 1220 -650 {lab=vdd}
N 1520 -700 1520 -650 {lab=vdd}
N 1220 -590 1220 -540 {lab=loadp}
N 1520 -590 1520 -540 {lab=loadp}
N 1220 -540 1520 -540 {lab=loadp}
N 1220 -540 1220 -510 {lab=loadp}
C {lab_pin.sym} 1520 -540 0 1 {name=l21 lab=loadp}
C {lab_pin.sym} 1180 -620 0 0 {name=l22 lab=load_bias}
C {lab_pin.sym} 1480 -620 0 0 {name=l23 lab=cmc}
C {lab_pin.sym} 1220 -620 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1520 -620 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -480 0 0 {name=MPC2 L=0.5 W=184 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {184/0.5: as MPC1} 1260 -500 0 0 0.16 0.16 {}
C {lab_pin.sym} 1180 -480 0 0 {name=l26 lab=vcasc}
C {lab_pin.sym} 1220 -480 0 1 {name=l27 lab=vdd}
N 1220 -450 1220 -380 {lab=outp}
N 1220 -380 1220 -330 {lab=outp}
N 1220 -380 1520 -380 {lab=outp}
N 1520 -380 1520 -330 {lab=outp}
N 1520 -380 1700 -380 {lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=M2A L=1 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {30/1 lvt, inner of ABBA} 1260 -330 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -300 0 0 {name=M2B L=1 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {30/1 lvt, inner of ABBA} 1560 -330 0 0 0.16 0.16 {}
C {lab_pin.sym} 1180 -300 0 0 {name=l28 lab=inn}
C {lab_pin.sym} 1480 -300 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 1220 -300 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1520 -300 0 1 {name=l31 lab=vss}
N 1220 -270 1220 -200 {lab=tail_n}
N 1520 -270 1520 -200 {lab=tail_n}
N 1220 -200 1520 -200 {lab=tail_n}
N 1220 0 1520 0 {lab=tail}
C {lab_pin.sym} 1520 0 0 1 {name=l32 lab=tail}
N 1220 0 1220 70 {lab=tail}
N 1520 0 1520 70 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MT3 L=2 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {30/2 tail unit} 1260 150 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MT4 L=2 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {30/2 tail unit} 1560 150 0 0 0.16 0.16 {}
C {lab_pin.sym} 1180 100 0 0 {name=l33 lab=tail_bias}
C {lab_pin.sym} 1480 100 0 0 {name=l34 lab=tail_bias}
C {lab_pin.sym} 1220 100 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l37 lab=vss}
N 1220 130 1220 800 {lab=vss}
N 1520 130 1520 800 {lab=vss}

T {bias branches: tail replica from vbp, load replica from vbn, cascode replica from vbn} 2100 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -620 0 0 {name=MPT L=3 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {30/3: vbp unit, 10 uA. Its Vds follows vdd,} 2240 -680 0 0 0.16 0.16 {}
T {so L = 3 keeps the cutoff's supply step} 2240 -664 0 0 0.16 0.16 {}
T {under 1%, and M8 in cgm_bias is 90/3 to match} 2240 -648 0 0 0.16 0.16 {}
C {lab_pin.sym} 2180 -620 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 2220 -620 0 1 {name=l40 lab=vdd}
N 2220 -700 2220 -650 {lab=vdd}
N 2220 -590 2220 40 {lab=tail_bias}
N 2220 40 2220 70 {lab=tail_bias}
N 2180 100 2180 40 {lab=tail_bias}
N 2180 40 2220 40 {lab=tail_bias}
C {lab_pin.sym} 2180 40 0 0 {name=l41 lab=tail_bias}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MTB L=2 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {30/2 diode: one tail unit,} 2240 150 0 0 0.16 0.16 {}
T {so the four units sink 40 uA} 2240 166 0 0 0.16 0.16 {}
C {lab_pin.sym} 2220 100 0 1 {name=l42 lab=vss}
N 2220 130 2220 800 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -620 0 0 {name=MPD L=4 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {40/4 diode at 10 uA: the loads} 2540 -680 0 0 0.16 0.16 {}
T {carry 64/40 of it} 2540 -664 0 0 0.16 0.16 {}
C {lab_pin.sym} 2520 -620 0 1 {name=l43 lab=vdd}
N 2520 -700 2520 -650 {lab=vdd}
N 2480 -620 2480 -560 {lab=load_bias}
N 2480 -560 2520 -560 {lab=load_bias}
N 2520 -590 2520 -560 {lab=load_bias}
N 2520 -560 2520 70 {lab=load_bias}
C {lab_pin.sym} 2480 -560 0 0 {name=l44 lab=load_bias}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MND L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {6/1: vbn unit, 10 uA} 2540 150 0 0 0.16 0.16 {}
C {lab_pin.sym} 2480 100 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 2520 100 0 1 {name=l46 lab=vss}
N 2520 130 2520 800 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -620 0 0 {name=MB L=0.5 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {0.7/0.5 diode at 5 uA: the cascode's} 2840 -680 0 0 0.16 0.16 {}
T {length at 45 times its current density} 2840 -664 0 0 0.16 0.16 {}
C {lab_pin.sym} 2820 -620 0 1 {name=l47 lab=vdd}
N 2820 -700 2820 -650 {lab=vdd}
N 2780 -620 2780 -560 {lab=vcasc}
N 2780 -560 2820 -560 {lab=vcasc}
N 2820 -590 2820 -560 {lab=vcasc}
N 2820 -560 2820 70 {lab=vcasc}
C {lab_pin.sym} 2780 -560 0 0 {name=l48 lab=vcasc}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MBN L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3/1: half a vbn unit, 5 uA} 2840 150 0 0 0.16 0.16 {}
C {lab_pin.sym} 2780 100 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 2820 100 0 1 {name=l50 lab=vss}
N 2820 130 2820 800 {lab=vss}
