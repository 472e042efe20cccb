* gmc_lpf2 levels above the leaf cells (hand-written)

* Core: both integrators, their capacitors and CM loops, the buffer, the bias and the input CM divider.
* Each integrator's cmc net comes out twice (amplifier side, load side) so a bench can open the loop.
* The bias cell has its own supply pin, so a bench can read the reference through a port current.
.subckt gmc_lpf2_core vdd vss inp inn outp outn pd cmc1_amp cmc1_load cmc2_amp cmc2_load vdd_bias

* bias
xbias vdd_bias vss pd pdb vbn vbp rdy rdyb vdd cgm_bias

* input CM sense, 2 x 94 kohm: loads the 1 kohm source by 0.5%, carries no supply current
xrcmp inp vref vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=200
xrcmn inn vref vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=200

* 2.2 pF on vref: the amplifiers' sense gates kicked it by 50 mV as their tails started
xcref1 vref vss sky130_fd_pr__cap_mim_m3_1 W=22.61 L=22.61 MF=1
xcref2 vref vss sky130_fd_pr__cap_mim_m3_1 W=22.61 L=22.61 MF=1

* Hold sources for the wake, from PD falling until rdy: vcopy follows vref for node 1 and the
* outputs, vnode2 sits one follower Vgs above it for node 2, and the cell's own switches hold
* cmc1 and cmc2 on replicas of cmfb_amp's balance level. All are off in PD and once rdy is high.
* In PD node 1 is parked on vref and node 2 at vss through the cell.
xhold vdd vss pd rdy vbn vref vcopy vnode2 cmc1_load cmc2_load wake_hold

* first integrator: Gm (vin - vout) into C1
xgin vdd vss inp inn n1p n1n cmc1_load vbp vbn gm_cell
xgfb vdd vss outn outp n1p n1n cmc1_load vbp vbn gm_cell
xcm1 vdd vss n1p n1n vref cmc1_amp vbn vbp pd pdb cmfb_amp

* Node 1 on vcopy until rdy. The cells' start-up currents (up to about 150 uA) pass these gates,
* so they are 8/0.15 and 16/0.35 lvt; the first cut's 2/0.15 and 4/0.35 dropped 100 mV at ss_cold.
xhold1pn n1p rdyb vcopy vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xhold1pp n1p rdy vcopy vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xhold1nn n1n rdyb vcopy vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xhold1np n1n rdy vcopy vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* C1 per side, 4 x 1.14 pF MIM plus the node's parasitics: f3db 4.696 MHz at tt with gm_cell and
* cmfb_amp extracted (signoff run, ac bench), 3.588 to 6.238 MHz over the corners
xc1p1 n1p vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1
xc1p2 n1p vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1
xc1p3 n1p vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1
xc1p4 n1p vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1
xc1n1 n1n vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1
xc1n2 n1n vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1
xc1n3 n1n vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1
xc1n4 n1n vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1

* second integrator: a Gm (v1 - vout) into C2, with the buffer inside the loop
xgint vdd vss n1p n1n n2p n2n cmc2_load vbp vbn gm_cell
xgq vdd vss outn outp n2p n2n cmc2_load vbp vbn gm_cell
xcm2 vdd vss outp outn vref cmc2_amp vbn vbp pd pdb cmfb_amp

* node 2 on vnode2 until rdy, gates as for node 1
xhold2pn n2p rdyb vnode2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xhold2pp n2p rdy vnode2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xhold2nn n2n rdyb vnode2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xhold2np n2n rdy vnode2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* C2 per side, 2 x 0.98 pF MIM plus parasitics and the buffer input: sets Q to 0.707 with C1
xc2p1 n2p vss sky130_fd_pr__cap_mim_m3_1 W=21.30 L=21.30 MF=1
xc2p2 n2p vss sky130_fd_pr__cap_mim_m3_1 W=21.30 L=21.30 MF=1
xc2n1 n2n vss sky130_fd_pr__cap_mim_m3_1 W=21.30 L=21.30 MF=1
xc2n2 n2n vss sky130_fd_pr__cap_mim_m3_1 W=21.30 L=21.30 MF=1

* output buffer: the followers run from PD falling, and their outputs stay on vcopy until rdy
xbuf vdd vss n2p n2n outp outn pd vcopy rdy pdb sf_buffer

* wire loads between blocks, estimated
cw_n1p n1p vss 40f
cw_n1n n1n vss 40f
cw_n2p n2p vss 40f
cw_n2n n2n vss 40f
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_vref vref vss 15f
cw_vcopy vcopy vss 15f
cw_vnode2 vnode2 vss 15f
cw_vbn vbn vss 60f
cw_vbp vbp vss 60f
cw_pdb pdb vss 10f
cw_cmc1a cmc1_amp vss 10f
cw_cmc1l cmc1_load vss 10f
cw_cmc2a cmc2_amp vss 10f
cw_cmc2l cmc2_load vss 10f
.ends gmc_lpf2_core

* The macro: the core with both CM loops closed
.subckt gmc_lpf2 inp inn outp outn pd vdd vss
xcore vdd vss inp inn outp outn pd cmc1 cmc1 cmc2 cmc2 vdd gmc_lpf2_core
.ends gmc_lpf2
